Peak-distortion model
=====================

The model (``medrx/model.py``) describes the receive slice at the summer output, where the slicers
decide. It takes the block figures of one corner (``medrx.model.Figures``), which the bench
``model`` measures on the corner's netlist (``medrx/characterise.py``), and gives the margins at an
estimated error rate of 1e-12, the eye that the lane testbench should see, and a bit-level slice
(``Slice``) around which the logic is trained.

Figures
-------

Every figure comes from a simulation of the schematic at the corner. The table lives in
``figures.json`` in the bench's run folder, and the one of the typical corner is kept in
``tb/figures_typical.json`` (``make figures``).

=========================  ==========================================================  ============
Figure                     Meaning                                                     Run
=========================  ==========================================================  ============
pulses_mv                  response of the even summer output to one +1 symbol, for    front_end
                           every boost code, launched at 0 (1 ps steps to 16 UI after
                           the main cursor, 10 ps steps to 110 UI)
sampling_s                 main cursor time of each boost code (eye centre, below)     front_end
noise_mv                   rms at the summer of 1 mV rms at the pads (below)           front_end
tap_mv_per_code            tap taken off the summer output after a one, a code         dfe_dc
ref_mv_per_code            rise of the error slicer's threshold, a level code          dfe_dc
offset_mv_per_code         rise of a slicer's threshold, an offset code                dfe_dc
threshold_zero_mv          data slicer threshold at codes 0 (half an offset step)      dfe_dc
error_threshold_zero_mv    error slicer threshold at codes 0                           dfe_dc
tap_delay_s, tap_rise_s    closing edge to half the tap step at the other summer's     slicer
                           output within the hold phase, and its 10 to 90 percent rise
clock_to_output_s          closing edge to the output's first crossing of half its     slicer
                           held value within the hold phase, worse sense
setup_s                    shortest time from a 25 mV step after 150 mV of the other   slicer
                           sign to the closing edge that is decided right, with every
                           earlier step
sensitivity_mv             smallest input that overturns a held decision of the other  slicer (model)
                           sign to half the swing within the hold phase
aperture_s                 spread of input step times that leave the decision short    slicer
                           of half the swing
sampling_offset_s          input step time, from the closing edge, that the decision   slicer
                           follows
clock_delay_s              c8 rising against the bench clock source, modulo 2 UI        clock (lane)
trim                       termination code nearest 43 ohm at 27 C on the corner's     trim
                           process
=========================  ==========================================================  ============

Signs are kept as measured. A tap, reference or offset DAC built with the wrong sign gives a
negative step, and the model then moves the threshold or the tap the wrong way.

Equations
---------

Bit k is launched at k UI. With a[k] = +1 for a one and -1 for a zero, and p(t) the pulse of the
boost code, the summer output is

    y(t) = sum over k of a[k] p(t - k UI) - w T q(t)

where w is ``tap_mv_per_code``, T the tap code and q(t) the other path's data slicer output in
units of its decision. The cursors are h[n] = p(t_s + n UI) at the code's sampling instant t_s.
The tap takes w T s off h1, where s is the share of the tap step reached one UI after the closing
edge (a raised-cosine edge of ``tap_rise_s``, half way at ``tap_delay_s``).

A slicer decides sign(y - threshold) with

    threshold = threshold_zero + ref_step x ref + offset_step x offset + input offset

(ref is 0 for the data slicers).

The inner level of a one at a phase offset u from t_s is

    L(u) = h0(u) - sum over n not 0 of ``|h_n(u)|``

with h1 replaced by h1 - w T s. The peak-distortion eye (``peak_eye_mv``) is 2 L(0), and
``best_codes`` searches every boost and tap code for its largest value.

The slicer sees the pulse through its aperture, taken as the mean over a window of ``aperture_s``.
Noise and jitter add as Gaussians:

    sigma(u)^2 = noise_mv^2 + (1 ps x dL/du)^2

The jitter term grows on the edges of the eye. The level that is left at 1e-12 is

    D(u) = L(u) - Q sigma(u) - sensitivity - residual offset

with Q = 7.03 (one-sided normal tail of 1e-12) and the residual offset after trim taken as half an
offset step. The voltage margin is D(0), which is how far the data slicer's threshold can move
from its trimmed value either way, and the timing margin is the smaller distance from u = 0 to a
zero of D on either side, in UI. The estimated error rate at a phase is the normal tail of
(L - sensitivity - residual offset) / sigma.

Noise. The 1 mV rms at the pads is taken as white from 0 to 16 GHz (one bit rate) and shaped by
the gain from the pads to the summer output. That band holds the CTLE's peaking (12.6 GHz at the
top code) and stops where the summer and the slicer's input roll off. The output noise is
1 mV x sqrt(mean of ``|H(f)|^2`` over 0 to 16 GHz).

Sampling instant. Each code's instant is the centre of its inner eye at half height: the middle of
the phases at which L, with the tap taking off any positive h1 up to its 126 mV, is at least half
its highest value. The highest point is often a cusp where a cursor crosses zero, and a phase set
there loses timing margin on the steep side. The eye is also asymmetric, and its width at zero is
far wider than what the slicer's sensitivity and the noise leave.

Lane eye. ``lane_eye`` superposes the pulse for exactly the bits that the lane sends, with the
driver holding the first bit's level before them, subtracts the tap waveform that follows the
other path's decisions, and measures each summer output over one UI around each of its own bits
from the given start with ``medrx.measure.eye``, as the lane testbench measures its transistor
eye. The worse of the two paths is taken.

Slice. ``Slice.run`` decides each bit from the cursors at the sampling instant, the previous data
decision through the tap, the four slicers' thresholds and, when seeded, Gaussian noise of
``noise_mv`` drawn once a bit and shared by the path's data and error slicers. The channel's memory
and the last decision are kept between calls. Precursors of bits not yet passed to ``run`` count
as zero.

Characterisation
----------------

Every run includes the corner's header and netlist, takes ``vbt`` from the ``bias`` block and loads
each block with its next stage.

==========  =======================================================================================
Run         Deck
==========  =======================================================================================
trim        pads, termination and CTLE with the summers' main pairs, driven through 50 ohm a side,
            leg resistance of the 16 codes at 10 MHz and 27 C
dfe_dc      even summer driven through 200 ohm, its data and error slicers held transparent, each
            slicer output loaded by a transparent slave latch and the other summer's tap pair; one
            DC sweep along a path through every state (thresholds by a cubic through the sweep),
            the tap at codes 1 and 63 in both senses read at zero input
front_end   pads, termination, CTLE, one summer instance of two in parallel with the data inputs
            of all four slicers, driven from the driver's pull-ups with its current split 55 to
            45; AC of every boost code from 100 MHz to 40 GHz in 100 MHz steps, giving the pads'
            admittance and the gain to the even summer
slicer      data slicer at 8 GHz from the bench clock through 50 ohm, input through 190 ohm,
            output loaded by its slave latch and the other summer's tap pair
clock       clock buffer and dividers with both paths' latches from power-up, clock_en at 3 ns,
            no channel or front end, 5 ns
==========  =======================================================================================

The channel is applied to the front-end AC in Python, from the same ladder that ngspice runs
(``medrx.channel.ladder_network``), as a two-port between the driver's pull-up with its pin
capacitance and the pads' admittance. The pulse comes from ``medrx.measure.pulse_response``, with
the driver's edge. The AC step sets a 10 ns record, which holds the channel's tail.

The DC path of ``dfe_dc`` holds each state while the input is swept, up in one state and down in
the next, and between states it moves the code and tap levels in eight steps at a fixed input, so
every point starts Newton near its solution and the operating point is found only once. The
swept states read the thresholds, the states after them are reached with the input brought to
zero and read there.

``characterise(folder, generated_by, scope)`` measures what its caller needs:

=========  =================================================================  ===================
Scope      Runs                                                               Caller
=========  =================================================================  ===================
model      trim, dfe_dc, front_end, slicer with every cycle (43), no clock    bench ``model``
lane       trim, dfe_dc, front_end, clock, slicer with two guard cycles in    bench ``lane``
           place of the 24 sensitivity cycles (21)
all        every run and every slicer cycle                                   default
=========  =================================================================  ===================

The model's margins use no clock delay, and the lane reads only ``sampling_offset_s``,
``tap_delay_s`` and ``tap_rise_s`` of the slicer run, so the lane's figures file has no
sensitivity and the model's none of the clock delay. The lane calls
``characterise(folder, GENERATED_BY, scope="lane")``.

The guard cycles matter. The last timing cycle's output and tap windows reach one cycle into the
next, and without guards the first aperture cycle's input step fell inside them: at typical the
slicer output's zero crossing read 102 ps and the tap's rise 142 ps against -2.9 and 52.8 ps. The
first guard repeats the input of the first sensitivity cycle and the second that of the last, so
the timing cycles and the first aperture cycle see the inputs of the full run. With the guards the
lane's slicer run gave the same clock to output, tap delay and tap rise as the full run at typical
and slow (extracted summer and slicer, the corner netlists of the model bench's runs above), and a
sampling offset 0.04 ps (typical) and 0.20 ps (slow) earlier, a twentieth of the aperture sweep's
4 ps step, with the aperture the same and 0.20 ps wider. A third guard left the typical figures as
they were. The lane's slicer run took 39 and 40 CPU s against 70 and 81 for the full run.

Results
-------

Model on schematic figures, bench ``model`` (``python3 -m benches.model model``) at each corner,
with the codes of ``best_codes``, the reference at h0 and the offsets at 0. Delays are in ps,
cursors in mV at the sampling instant.

===============================================  =======================  ======================  =======================  =====================
Figure                                           typical                  slow                    cold                     fast
===============================================  =======================  ======================  =======================  =====================
Boost and tap codes                              29, 0                    21, 0                   22, 0                    22, 0
Voltage margin (mV)                              66.3                     63.9                    62.1                     57.0
Timing margin (UI)                               0.211                    0.179                   0.204                    0.221
Peak-distortion eye (mVppd)                      182.1                    181.8                   170.5                    162.8
h-1, h0, h1, h2                                  0.5, 136.1, -20.4, -0.2  1.4, 115.0, -1.1, -1.7  0.6, 115.1, -10.7, -0.1  0.3, 112.7, -1.7, 6.5
Noise at the summer (mV rms)                     1.75                     1.07                    1.52                     1.70
Tap step (mV a code)                             2.08                     2.14                    1.92                     2.03
Reference step (mV a code)                       4.11                     4.57                    3.63                     3.67
Offset step (mV a code)                          1.026                    1.143                   0.907                    0.917
Threshold at codes 0 (mV)                        0.52                     0.56                    0.48                     0.48
Slicer sensitivity (mV)                          12                       18                      12                       12
Slicer aperture (ps)                             2.1                      5.3                     2.2                      2.0
Sampling offset (ps)                             -6.0                     -3.5                    -6.0                     -6.0
Slicer output zero crossing (ps)                 -8.6                     -1.8                    -4.6                     -13.5
Tap half way, 10 to 90 percent (ps)              0.6, 41.9                10.3, 67.2              6.6, 41.8                -6.3, 32.7
Clock buffer delay (ps)                          24.6                     31.9                    27.5                     18.4
Termination trim code                            7                        14                      14                       1
CPU: trim, dfe_dc, front_end, clock, slicer (s)  10, 13, 48, 54, 25       12, 45, 62, 41, 27      11, 22, 49, 62, 26       14, 32, 64, 70, 26
CPU of the whole bench (s)                       152                      189                     173                      208
===============================================  =======================  ======================  =======================  =====================

The slicer's output zero crossing and the tap's half-way point are negative where they come before
the closing edge, because the output follows the input while the latch is transparent. The aperture
sweep steps the input every 4 ps, so the aperture and the sampling offset are known to about that
step. The sensitivity is found on a 2 mV grid up to 20 mV and a 4 mV grid above.

With the codes of ``tests/cases/lane_codes.toml`` (boost 20, tap 3) and the lane's 32 warm-up and
127 compared bits, ``lane_eye`` gives 186, 198, 181 and 173 mVppd at the typical, slow, cold and
fast corners, against 181, 202, 188 and 155 mVppd from the lane testbench's last runs on the
schematic.

The margin scan at the slow corner is in ``doc/margin_slow.png`` (``make margin-plot``, from the
same bench's run at the slow corner).

Characterisation CPU
--------------------

The model bench's budget is 300 CPU s a corner. Its runs before and after the cuts of the
characterisation, on the extracted summer and slicer (``signoff sim signoff/medrx.toml model
--corner typical`` and ``--corner slow``, run folder ``build/signoff/medrx.sim.model/spec/model``),
are below. Every figure is the model's, from the bench's own output. The machine (8 cores) carried
a load average of 4.5 to 7.5 during these runs, which raises the CPU time of a run by up to a
half against an idle machine.

=================================================  =======================  ======================
Figure                                             typical, before / after  slow, before / after
=================================================  =======================  ======================
CPU of trim, dfe_dc, front_end, clock, slicer (s)  13, 62, 202, 108, 70 /   12, 67, 297, 109, 81 /
                                                   17, 24, 72, none, 98     13, 39, 70, none, 100
CPU of the whole bench (s)                         518 / 212                568 / 223
Boost and tap codes                                29, 0 / 29, 0            21, 0 / 21, 0
Voltage margin (mV)                                61.784 / 61.791          53.370 / 53.378
Timing margin (UI)                                 0.20073 / 0.20076        0.14837 / 0.14840
h0, h1 (mV)                                        135.792, -19.997 /       114.928, -0.910 /
                                                   135.810, -20.005         114.943, -0.914
Noise at the summer (mV rms)                       1.7421 / 1.7424          1.0710 / 1.0712
Tap step (mV a code)                               2.16814 / 2.16781        2.22716 / 2.22648
Reference step (mV a code)                         4.22029 / 4.22025        4.70468 / 4.70468
Offset step (mV a code)                            2.12989 / 2.13013        2.35109 / 2.35109
Threshold at codes 0 (mV)                          1.4516 / 1.4018          0.3521 / 0.3521
Slicer figures, trim code                          unchanged                unchanged
=================================================  =======================  ======================

Before the cut the dfe_dc deck failed once at typical and ran again with the 1 Gohm shunt. The
printed 62 s is the second run, and the failed first run is most of the 61 s that the bench's total
holds beyond the printed runs. No sampling instant or pad arrival moved, and no stored pulse moved
by more than 0.020 mV, which is the 1 Gohm shunt of the front-end deck (below). The threshold at
typical moved by 0.05 mV because the old figure came from the 1 Gohm retry and the new one from
the 10 Gohm deck. The tap step moved by 0.015 percent at typical and 0.03 percent at slow, because
it is now taken between codes 1 and 62 instead of 1 and 63. The slicer run is the same deck, and
its figures are the same to the last digit printed.

At cold and fast the same bench gave 57.61 mV and 0.1945 UI, and 54.56 mV and 0.2141 UI, against
57.6 mV and 0.194 UI, and 54.6 mV and 0.214 UI before, in 220 and 227 CPU s.

The lane's characterisation runs the clock deck and the slicer without its 24 sensitivity cycles,
and no sensitivity figure. Before the cut it took about 600 CPU s a corner in a clean-clone CI run.

Design notes
------------

Front end with the channel in the deck. With the channel's ladder in the AC deck, every boost
code's operating point failed Newton and took true gmin stepping at the slow corner, about 9 CPU
seconds a code (291 CPU seconds for the 32 codes). Without the ladder the operating point
converged directly, so the ladder was taken out of the deck and applied as a two-port. The pulses
agree with those of the deck with the ladder to 0.01 mV (typical, boost 0, 20 and 29).

Operating point of the AC runs. The lane's first AC pulse read h0 at 99.7 mV against 114.7 mV from
a transient pulse run (typical, boost 20). That AC run was linearised with the driver sending
zeros, where the DC level at the pads compresses the CTLE and the summer. With the driver's current
split evenly, which is the middle of the data swing where the inner eye lies, the same deck gives
h0 of 114.7 mV (97.9 mV with zeros), and 131.4 mV against 111.2 mV at boost 27. The front-end run
now uses the middle of the swing. The sampling instant moved by 1.6 ps between the two. At the
fast corner the exact balance left boost 4 without an operating point (every stepping method
failed, also with KLU), so the driver's current is split 55 to 45, and a code whose run still
fails is run again on its own at 60 to 40.

Pulse baseline. ``medrx.measure.pulse_response`` takes the real part of the lowest frequency as
the DC value. The channel's 1.5 ns delay turns that phase by about 54 degrees at 100 MHz, so every
pulse sat on a constant of -0.36 mV. Summed over 110 cursors in peak distortion that is about
40 mV. The constant is taken from the record before 1 ns, which the channel's delay leaves empty,
and subtracted.

Pulse tail. The cursors fall below 0.1 mV only after 28 UI, and the tail beyond 30 UI still sums
to about 3 mV, so the pulse is kept to 110 UI.

Reference DAC at high codes. At the slow corner the error slicer's threshold at level code 63
(280 mV) lies beyond the summer's output for a 450 mV input swing, so the DC sweep found no
crossing. With a summer of a third of the gain (the planted fault), code 20 was out of reach too.
The reference step is taken between codes 0 and 8. The DAC is linear enough for that: at the
typical corner the steps taken between codes 32 and 63, 8 and 40, and 4 and 20 agreed to 0.01
percent.

Slicer timing. The slicer run reads every decision within its own cycle, from the opening edge
half a UI before the closing edge to the end of the hold phase, by the slicer testbench's
definition: the closing clock crossing to the output's last crossing of half its held value there.
A timing bit whose output at the end of its hold phase is not at least half the swing, of its own
sign, fails the run, and so does a setup step at the earliest offset. Its timing bits alternate
in sign after the other path's 150 mV bit, as data does. Before this the run took the last zero
crossing in a window that reached into the next cycle's track phase, and printed -2.9, 71.7, 2.1
and -8.4 ps. The model bench and the slicer testbench, both on the extracted slicer with its output
buffer, the lane bench clock's edges and the drawn summer as load (``signoff sim signoff/medrx.toml
model --corner typical,slow,cold,fast``, ``signoff run signoff/slicer.toml``):

=====================================  ========  ========  ========  ========
Clock-to-output, worse sense (ps)      typical   slow      cold      fast
=====================================  ========  ========  ========  ========
Model bench, slicer run                18.9      32.1      20.2      11.3
Slicer testbench (``slicer_clk_q``)    16.2      28.6      17.1      8.0
Setup of a 25 mV bit, model bench      19.25     25.25     21.25     15.25
=====================================  ========  ========  ========  ========

They stay 2.7 to 3.5 ps apart. In the slicer run the rising bit takes 6 to 7 ps longer than the
falling one, against 1 to 2 ps in the testbench. A 15 ps input edge, a 0.2 ps time step, the tap
summer's loads, and the other path's bit arriving 31 instead of 21 ps after the closing edge each
moved the slicer run's figure by 0.7 ps or less (slow), so the cause is not found yet.

Slicer run at fast with the output buffer. The slicer run's operating point, which goes straight to
gmin stepping because the direct solve at slow once turned NaN, failed at fast once the slicer had
its output buffer (timestep too small at the bias block's XQ1). A direct Newton solve converged
there, and at slow as well. The run now retries without going straight to gmin stepping when the
first attempt fails.

Timing bits after a bit of their own sign. When the timing bits were first made to alternate, the
first one followed a swing bit of its own sign, so its output moved away and back within the track
phase and its tap read 50.7 ps (slow). The swing bits now end with the sign opposite to the first
timing bit.

Slicer sensitivity. A latch held in one state needs a clearly larger input to overturn than its
offset suggests. Its output starts the transparent phase at the full held swing and does not cross
zero within the half period for a small input, so the latch regenerates back to the old decision.
At the typical corner 10 mV of the other sign was not resolved and 12 mV was. The model takes this
as a loss of the level, since the worst case of peak distortion has the previous decision of the
same path opposite.

Operating point of the DC deck. With the summer loads of the planted fault at half their
resistance, the DC deck's operating point at the cold corner failed gmin stepping, source stepping
and the transient operating point, on the bias block. A starting value of 0.9 V on ``vbt``
(``.nodeset``), near its running level, lets it converge directly, and every deck that starts from
an operating point now sets it.

Planted faults. Both circuit faults aimed at the model fail the row ``margin_voltage_typical``,
the project's own copy of margin_voltage's limit at typical alone, so that each reruns one model
bench and not four. The circuit fault that moves a model row first doubled the summer's load
current (loads at m=3). The summer is now drawn and every bench runs its extraction, so a patch to
its schematic no longer reaches the model bench. The second draws the bias replica's tail resistor
at half its length (``tests/faults/circuit_bias_replica.patch``). The replica loop then lowers vbt,
but the tails fall by about a fifth, not a half, because each tail's Vbe falls with its current.
On a patched copy at typical the tap, reference and offset steps read 1.702, 3.607 and 1.801 mV a
code (21, 15 and 15 percent low), the model picked boost 28, and the margin read 57.0 mV against
61.8 mV, so the row does not catch it, and it stays a listed miss in ``signoff/pending``. The
fault that the row catches draws the CTLE's mid-node capacitors 40 um long instead of 4 um
(``tests/faults/circuit_ctle_midcap.patch``). The first stage's load pole falls near 2.5 GHz, the
model picks boost 31 and tap 11, and the margin reads 15.0 mV and margin_timing 0.094 UI at
typical. Both checks are ``signoff sim signoff/medrx.toml model --corner typical`` on a patched
copy of the extracted summer and slicer, 229 CPU s for the replica and 205 for the capacitors, on
a machine with a load average of 5.

The replica fault's model bench at slow stopped in a clean-clone CI run with "ngspice failed on
dfe_dc_retry". On the patched netlist at slow the nested sweep lost its operating point at the jump
into the last tap state (tap code 1 after 63, sense reversed), where gmin and source stepping from
zero failed (ngspice named the bias block's core transistor), and the 1 Gohm retry found no
operating point at its first point. Each jump of the nested sweep was a new operating point from
zero, with the emitters of the DAC cells that the new code turns off floating. The DC path reached
every state of the patched netlist at slow (57 CPU s) and at typical (24 CPU s), with tap,
reference and offset steps of 1.789, 4.097 and 2.026 mV a code at slow.

Operating point of the DC deck after the tail foot and the thermometer tap DAC. The DAC cells that a
code turns off leave their emitters floating, and the foot gates add nodes that start undefined.
At the slow and fast corners the deck then found no operating point for the tap states and fell
back to a transient operating point that ran for more than 30 CPU minutes, and at typical it
failed outright. The tap states now ride the nested sweep of the other states, the foot gates of
the summer and both slicers start from a ``.nodeset`` at vdd, and the deck runs under KLU with a
10 Gohm shunt on every node, or a 1 Gohm shunt where that finds no operating point (typical). Each
corner then takes 60 to 90 CPU s.

Operating point of the slicer deck at slow. With the drawn summer and slicer, the slicer timing deck
found no operating point at the slow corner, in the lane and the model bench alike. Its first direct
Newton solve gave NaN in the HBT self-heating, and gmin and source stepping, which start from that
solve, failed after it. The deck now skips the direct solve (``noopiter``) and starts with gmin
stepping, which converged at all four corners in 1 to 8 s, and the slow transient then ran to its
end. The same option did not help the DC deck, whose sweep at typical stopped in the fifth state.

DC path through the states. In the nested sweep every change of state was a jump of the codes and
the input together, at which Newton failed and ngspice started gmin stepping again from zero, six
times a run. At typical the 10 Gohm deck then failed in the fifth state and the 1 Gohm retry
passed, so the bench paid for two runs. The deck now follows one path (above). Its first version
ramped every code over eight or 16 points. That passed at typical in 24 CPU s, but at the slow
corner Newton failed half way up the ramp of the tap code from 1 to 63, with the code levels at
0.53 to 0.64 V whether the ramp had 8, 16 or 64 points, and gmin stepping from zero failed at
that point. A fresh operating point at tap code 63 failed at slow, and at typical dynamic gmin
stepping failed on it. A step of the tap code at zero input failed at typical and slow. A step at
the bottom of the sweep (the summer driven fully to one side) passed at typical, slow and cold and
failed at fast. A step at the top of the sweep, with the tap pair's sense reversed, passed at all
four corners and on the replica fault's netlist at typical and slow, and that is the deck. The ramp
stays as the fallback, and at fast and cold, where both pass, the two gave the same figures to
0.001 percent. The tap states come last, so the code changes once, and the upper code is 62, which keeps one
cell of the complement DAC on. At typical the path takes 24 CPU s against 62 for each of the two
runs of the nested sweep.

Front-end operating points. Each boost code's AC run starts with a new operating point, and that
operating point, not the AC, was the cost: four codes took 20.7 CPU s at one frequency and 23.4
CPU s at 400 (typical, Sparse). Fewer AC points would therefore save little, and they were not
kept: every fourth point with the rest interpolated moved the typical margin by 0.24 mV, because
the gain to the summer has a feature near 200 MHz. Direct Newton fails on every code and gmin
stepping takes 590 to 920 iterations. Under KLU with ``noopiter`` one operating point took 2.6
against 4.5 CPU s at typical, but KLU found none at the slow corner until the shunt went from
1 Tohm to 1 Gohm. Nodesets on every node from one code's operating point did not shorten gmin
stepping and made the run 13 times longer. The two summers in the deck see the same inputs, codes
and loads, so one instance of ``m=2`` with all four slicer loads stands for both; its AC matched
the two instances to 1.3e-5 of the largest value and its operating point took 40 percent less
CPU time.

Clock delay from an operating point. The clock deck spends most of its 5 ns on the power-up, and
at slow vbt is still rising at 5 ns (0.81 V at 3 ns, 0.876 V at 5 ns) while the buffer's swing
grows from 127 to 482 mV over the measured edges. Starting from an operating point with the clock
held, clock_en high and the dividers in reset would settle the bias, but no operating point of the
clocking parent with the DFE was found, under KLU with a 1 Tohm, 10 Gohm or 1 Gohm shunt and under
Sparse with 1 Tohm, each with every foot gate set. The deck is unchanged and runs for the lane only, since the model uses
no clock delay.

Slicer deck under KLU. At typical the slicer run took 70.8 CPU s under KLU against 70.4 under
Sparse, with the same figures, and at slow KLU found no operating point. It stays on Sparse.
