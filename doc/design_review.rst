Design review
=============

The plan of the slice was reviewed before any design work, and a second review of the plan followed.
Each finding is kept here with its failing case, its severity, the fix and the test or run that covers
it. A finding whose covering run does not exist yet says so, and its part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rsil drifts by 3100 ppm/K. A leg trimmed to 50 ohm at 27 C reads 62 ohm at 105 C and return
       loss at 8 GHz falls below 9 dB.
     - high
     - Trim aims at 43 ohm at 27 C. Pin capacitance is held at 260 fF at the worst capacitor corner.
       The input bench finds the code at 27 C on the corner's process and measures at the corner's
       temperature.
     - input bench, row return_loss, every corner. Schematic: 11.1, 9.8, 10.2 and 11.0 dB at
       typical, slow, cold and fast, with the codes 7, 14, 14 and 1 found at 27 C.
   * - R2
     - 16 codes of 0.6 dB span 9 dB, and both boost rows cannot hold once the corners move the ends.
     - high
     - A 5-bit monotonic boost code spanning about 2.5 to 14.5 dB at typical.
     - ctle bench, rows boost_low, boost_high, ctle_step and ctle_monotonic, every corner.
       Schematic: lowest code 2.8 to 3.0 dB, highest 12.8 to 14.8 dB, largest step 0.56 dB (cold).
   * - R3
     - An error slicer without a slave latch is valid for 1 UI, and the even error flop sampled a
       transparent latch.
     - high
     - A slave latch after every slicer. The odd path runs on the quadrature 4 GHz phase and its own
       4 to 2 divider. Each error sample is carried on its path's clocks and timed as data lane 0.
     - lane bench, row error_pairing, every corner. The check compares each error bit with the
       summer output less its slicer's threshold from the corner's dc transfers, read at the
       slicer's decision instant. With the trained codes it leaves 0, 0, 2 and 0 decisive
       mismatches at typical, slow, cold and fast (schematic, last whole CI run), and 3 at typical
       with the extracted slicer in a later single run. The mismatches come from the
       slicer's memory of its previous decision (6 to 14 mV, offset notes), so the row stays in
       ``signoff/pending``.
   * - R4
     - A peak-distortion eye reads 29 to 43 percent below the eye of 127 PRBS7 bits.
     - high
     - The model's eye for the comparison runs the pulse response over exactly the bits that the lane
       sends.
     - lane bench, row model_agreement, every corner: the model's eye over the lane's own bits
       reads 1.5, 3.2, 1.3 and 0.9 percent from the transistor eye at typical, slow, cold and fast
       (model on the corner's schematic figures against the schematic lane, trained codes).
   * - R5
     - Idle during training, a runt clock edge at idle entry, and dividers restarting in one of
       eight states.
     - high
     - Idle only from active, frozen LMS before reset and clock stop, reverse order at wake,
       clock_en on the clock buffer and reset_n on every CML divider.
     - logic bench (bench ``logic``), cases idle_wake, control_order and fault_idle, each held at
       0 failures by a row of the project's own: met (model at typical). The wake bench (bench
       ``wake``, every corner, schematic and RTL) wakes to the first error-free word in 390 ns with
       every code retained. The wake_order bench (row wake_order_phase, every corner, schematic)
       restarts the clocking parent twice in the sequencer's order and finds every divider output
       at the same phase after both restarts. The clock buffer holds c8 below 15 mVpp of clock
       while clock_en is low (``doc/notes/clock_buffer.rst``).
   * - R6
     - The offset trim never ran on transistors and the CTLE's own offset sat outside the loop.
     - medium
     - Mute at the CTLE input stage, a wider offset DAC, and the logic's rule run on the mismatch
       bench.
     - offset bench (bench ``offset`` of ``signoff/medrx.toml``), rows offset_trimmed and
       offset_untrimmed: the four slicers with the CTLE muted, trimmed on transistors by the
       logic's own ``adaptation`` module in Icarus, at the 30 mismatch samples in sign-off. On the
       extracted summer and slicer and the input short (``signoff sim signoff/medrx.toml offset --corner typical``): 8.4 to 57.5 mV before trim
       and 1.32 to 3.68 mV after, read with ``mute`` released (offset notes). The muted offsets
       reach 57 mV, so the offset step is 2 mV, and the slicer's memory of its last decision (8 to
       15 mV) makes the calibration end at the middle of a repeated code range.
   * - R7
     - A 250 mV tap left 48 of 63 codes unused and a 4 mV step cost up to 8 mVppd of eye.
     - medium
     - A 0 to 126 mV tap in 2 mV steps, codes moved only when a sign accumulator crosses its
       threshold.
     - summer testbench ``benches/dfe_summer.sp`` and the lane's eye figures. Schematic: 2.02, 2.04
       and 1.91 mV a code at typical, slow and cold, 120 to 128 mV at code 63.
   * - R8
     - A 50 mVppd eye leaves 18 mV one-sided after noise and jitter, below the 20 mV row.
     - medium
     - One-sided margins, and the design aims at 70 mVppd and 0.45 UI at the summer output at slow.
     - model bench, rows margin_voltage and margin_timing, every corner: 66.3, 63.9, 62.1 and
       57.0 mV and 0.211, 0.179, 0.204 and 0.221 UI at typical, slow, cold and fast (model on the
       schematic's block figures, 1 mV rms input noise, 1 ps rms jitter). The scan at slow is
       ``doc/margin_slow.png``.
   * - R9
     - The planned power was 5.5 pJ/bit and left out the converters' followers.
     - medium
     - Currents and swings scaled to each stage's rate, every converter counted.
     - lane bench, stretch row energy, typical: 9.9 pJ/bit (lane bench at typical with the extracted summer, and in the last whole CI run), about twice the
       plan. Each block's share from its own testbench is in ``doc/notes/energy.rst``: the CML 1:4
       with its error flops and the clock tree take 107 of 160 mW. The row stands in
       ``signoff/pending``.
   * - R10
     - The lane runs about 300 UI, not 160, and faults rerun it at four corners.
     - medium
     - A CPU budget for every bench and fault, lane faults aimed at prbs_typical.
     - the CPU time of each bench run, which ``make check`` prints after ``signoff run``, and the
       wall time of the CI run, which ``.ci/run`` prints. The whole lane bench, with
       characterisation and training, took 845 to 1086 CPU s a corner (schematic), against the 15
       CPU minutes now planned (see L1). A whole ``.ci/run`` on a clean clone took 1,320 s of wall
       time on 8 cores and 6,971 CPU s over every bench run and both faults.
   * - R11
     - At -40 C and 2.375 V a stack with its clock pair under the data pair reaches 0.42 V of
       base-collector forward bias.
     - medium
     - 250 mV swings, tails that track the load resistor, and a base-collector limit of 0.4 V at
       -40 C and 0.3 V at 105 C.
     - block testbenches' operating-point figures at the cold and fast corners, printed by
       ``benches/ctle.sp``, ``benches/clk_tree.sp``, ``benches/dfe_loop.sp`` and
       ``benches/cmos_conv.sp``. Schematic, in operation: largest base-collector forward bias
       0.38 V at cold (error slicer clock pair, latch tails), 0.29 V at slow (converter pair),
       largest Vce 1.58 V at fast (converter). The project's rows for these figures are not in
       the configuration yet, and off devices in idle exceed 1.6 V (second review, case 3).
       After its redesign the clock buffer reads at most 0.38 V at cold and 0.301 V at slow (a
       retiming hold pair), from the lane's analog body with separate supplies, schematic. The
       ``soa`` bench now holds every CML block running and idle at every corner with rows of the
       project's own. Running, the base-collector forward bias reaches 0.40 V in the CTLE input
       pair at typical (from the low-frequency pad swing) and up to 0.52 V in latch and divider
       clock pairs at cold, so these rows are listed in ``signoff/pending``
       (``doc/notes/operating_area.rst``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The dividers leave reset while the 8 GHz clock runs. A reset that reaches one 4 to 2 divider
       late makes it miss an edge, and the even and odd 2 GHz clocks end up 4 UI from their intended
       relation after a wake.
     - high
     - At wake, release divider_reset_n after the bias settles and before clock_en rises, with the
       clock buffer retiming clock_en so that its first pulse is whole. At idle entry, stop the clock
       before asserting the reset.
     - logic bench, case control_order: the logic releases divider_reset_n with the clock stopped
       and raises clock_en four cfg_clk cycles later (met, and the planted logic fault that raises
       clock_en first is caught there). The clock buffer retimes clock_en (``benches/clk_tree.sp``
       shows whole first pulses). The wake_order bench (row wake_order_phase, every corner,
       schematic) stops and restarts the clocking parent twice in the sequencer's order, after stops
       at different divider counts, and every divider output restarts at the same phase within
       0.3 ps. It also found that the lane released the resets at 4.0 ns of its power-up, before the
       4 to 2 and 2 to 1 dividers take their reset at slow (4.4 ns), which had left ck1g inverted in
       one lane run. The lane now releases them at 4.75 ns.
   * - S2
     - A settled LMS code dithers across a binary transition (tap 31 to 32, CTLE 15 to 16). A late
       top bit passes the DAC through code 0 for more than one UI, and a bit can fail in live traffic.
     - medium
     - Drive the tap and CTLE elements from registered thermometer codes, so that one step switches
       one element, and step the tap code on transistors with data running.
     - code_step bench, typical (row code_step): the binary tap DAC made one error at each of the
       two tap steps in 127 bits, glitching towards code 63 by 56 to 60 mV at the summer output.
       Tap bits 2 to 5 now switch fifteen thermometer units, whose enables the logic decodes and
       registers on clk250, and the bench makes no error at any step in 84 compared bits (disturbance
       13.0 and 22.6 mV with the extracted summer, CI 7; 9.9 and 20.1 mV with the earlier decoder in
       the summer). The boost steps made no error either way. The run also
       found the CTLE's boost switch gates settling over 11 to 22 ns, now 0.4 to 0.9 ns with gate
       drivers (``ctle_gates`` bench, rows ctle_gate_settle, ctle_gate_powerup, ctle_gate_skew).
   * - S3
     - In idle at 2.625 V and 105 C the tails are off, the pairs' emitters rise, and the tail HBTs and
       the converters' LV gates exceed their voltage limits for as long as the part stays idle.
     - high
     - Isolate the tails with series HV MOS in idle, clamp the converters' LV gates, and check HBT and
       LV MOS voltages in active and idle, at 105 C with high supplies too.
     - ``soa`` bench, every corner, rows soa_BLOCK_vce and soa_BLOCK_vbc. Every CML block's idle Vce
       was 1.84 to 2.62 V. An LV NMOS foot under every tail and the bias replica, lifted to vdd in
       idle, now holds the Vce of the CTLE, latches, dividers, clock buffer and bias within 1.6 V
       running and idle at every corner (schematic). The summer's and slicer's DAC cells still reach
       1.79 to 2.10 V in idle, and most base-collector rows are still over their limits, so those
       rows stand in ``signoff/pending`` with the attempts in ``doc/notes/operating_area.rst``. The
       converters keep their NMOS gates at or below 1.15 V with vbt at vss
       (``benches/cmos_conv.sp``).
   * - S4
     - No configuration of kind analog checks DRC and LVS of the drawn summer and slicer, so a
       spacing error in the drawing would pass every row.
     - medium
     - A configuration of kind analog for the drawn summer and slicer, with DRC, LVS and the
       extracted simulation, and the layout fault planted there. The lane uses the same extracted
       netlists.
     - ``signoff/summer.toml`` and ``signoff/slicer.toml`` (kind analog, four corners): zero DRC
       errors in the kit's deck and an LVS match for both drawn blocks, each with a row on its
       extracted netlist. The summer's configuration carries the layout fault (the tap pair's inputs
       crossed), which LVS catches. The lane and every bench of ``signoff/medrx.toml`` run on the same
       extracted netlists: in CI 5 the lane decided 127 bits with no error at every corner, with eyes
       of 192.9 and 189.2 mVppd at slow and cold. The slicer's own row (clock-to-output) is missed
       at typical, slow and cold and stands in ``signoff/pending`` after four recorded attempts.
   * - S5
     - The sequencer's bias wait is a fixed count. A wait shorter than the real settling at the slow
       corner starts the clock and dividers on unsettled tails, while the wake row still adds up
       below 1 us.
     - medium
     - The wake bench fails unless the logic's bias wait at the fastest allowed cfg_clk exceeds the
       measured settling at every corner, and the wake time is computed from the actual sequence.
     - wake bench (bench ``wake``, every corner): vbt and the vcc current settle to 1 percent within
       8.9 to 12.5 ns of bias_en without 8 GHz activity (extracted summer and slicer, CI 5), well inside the logic's bias
       wait of 40 cfg_clk cycles (320 ns, a register), and the wake time is counted from the RTL's
       own sequence: 390 ns at every corner.

Review of the later work
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane must start its compared bits after the bias settles and ran until the last bit left
       the CMOS 1:8, about 24 ns, which with a transistor pulse run for the clock phase takes 18 to
       30 CPU minutes a corner.
     - high
     - Stop 1 ns after the last compared bit can reach the converter outputs, check the full 1:8 on
       the words it has presented by then, characterise by ac and one short transient, compact flops
       in the 1:8, input-device loads on the other lanes, KLU, and print each run's CPU time.
     - lane bench, the lines ``cpu_trim_s``, ``cpu_dfe_dc_s``, ``cpu_front_end_s``,
       ``cpu_clock_s``, ``cpu_slicer_s``, ``cpu_lane_s`` and ``cpu_total_s`` of every corner's log.
       The whole bench took 1,303 to 1,697 CPU s a corner in CI 7 (extracted summer and slicer),
       against 900, of which the transient took 978 to 1,383 s (``lane-cpu`` in
       ``signoff/pending``). The transient's length is set by the bias block's settling, and the
       lane sends 56 warm-up bits so that the first compared bit reaches the pads 0.73 to 3.12 ns
       after vbt and the vcc current have settled (row ``lane_settled``, met at every corner in
       CI 5).
   * - L2
     - Releasing the dividers with the clock running can leave the odd 2 GHz clock 4 UI off.
     - high
     - On idle entry clock_en drops before divider_reset_n is asserted. On wake the dividers are
       released with the clock stopped, and clock_en rises after.
     - logic bench, case control_order (row logic_control_order, met; the logic fault is aimed
       there), and the ``wake_order`` bench (row wake_order_phase, 0 divider outputs moved between
       two restarts at every corner, schematic). The lane bench releases the divider resets at
       4.75 ns and raises clock_en at 5.25 ns.
   * - L3
     - The benches first planned add up to more than 120 minutes on a 2-core machine.
     - high
     - The wake row's bench without 8 GHz activity, bit order after wake on the clocking parent alone,
       the code-step bench at typical only, the DFE loop margin read from the lane's waveforms, and
       a CPU table of every bench.
     - the CPU time of each bench run, which ``make check`` prints from the runs' logs after
       ``signoff run`` (``medrx/cpu_table.py``), and the wall time that ``.ci/run`` prints at its
       end. The last clean-clone CI run (CI 7) passed in 1,907 s of wall time on 8 cores, with
       11,634 CPU s in its table, within the plan of about 200 CPU minutes: the lane 1,303 to
       1,697 s a corner, wake 434 to 493 s, code_step 727 s, flow 639 s, the model 106 to 170 s and
       the two model faults 217 s. CI 8 of the same circuits took 1,683 s and 10,321 CPU s. CI 12,
       with the offset bench's 30 samples in sign-off (1,414 CPU s), passed in 1,550 s and 8,789
       CPU s: the lane 678 to 807 s a corner, wake 183 to 223 s, code_step 356 s, flow 606 s and
       the model 84 to 115 s.
   * - L4
     - With one failure count for the whole logic bench, a listed miss keeps it failing and the
       logic fault can catch nothing.
     - medium
     - One failure count for each case, each held at 0 by a row of the project's own, and the logic
       fault aimed at the row of the case it breaks.
     - logic bench: seven case counts, each held at 0 by a row of the project's own (logic_training,
       logic_offset_calibration, logic_idle_wake, logic_control_order, logic_untrainable,
       logic_fault_idle, logic_register_refusal). The logic fault is aimed at
       logic_control_order.
   * - L5
     - An idle request during a failed training waits for active, which never comes.
     - medium
     - Idle is served in the fault state with the codes marked untrained, its wake trains again, and a
       register command retrains from the fault state.
     - logic bench, cases untrainable and fault_idle (rows logic_untrainable and logic_fault_idle,
       met, model at typical): an untrainable slice ends in the fault state with cause 4 (training
       errors) at its time-out, idle is served there, and the wake onto a trainable slice trains to
       active.

Review of the closing work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Mute steers the CTLE's input tail into an undegenerated replica pair, whose own mismatch
       (about 36 mV sigma at the first stage's loads) is trimmed and leaves when mute is released,
       while the input pair's offset is never seen.
     - high
     - Mute by a differential short behind the termination with the input stage running, drop the
       replica, read after_mv with mute released and the far-end driver idle, and give the model
       the measured trimmed offset.
     - ``circuits/ctle.spice`` holds the short and no replica, and the input and ctle benches show
       return loss, both boost rows and the step row within 0.1 dB with ``mute`` low (CTLE notes).
       The offset bench, in sign-off, reads the offsets with ``mute`` released and the driver
       idle: 1.32 to 3.68 mV after trim over the 30 samples (``signoff sim signoff/medrx.toml offset --corner typical``), and on samples 1
       to 4 2.14 to 2.69 mV, against 1.66 to 18.6 mV on the replica mute read the same way by the
       staircase bench (offset notes). Not yet run: the model's measured trimmed offset
       (``model-trimmed-offset`` in ``signoff/pending``).
   * - C2
     - An error slicer's memory of its previous decision misreads the errors of ones near the
       reference level, and a preamplifier in front of it would move its sampling instant away from
       the data slicer's.
     - high
     - Bring the error slicers' memory to 3 mV or less by a faster track phase or by a preamplifier
       whose differential difference input takes the ladders and whose delay the error slicer's
       clock replicates, so both slicers of a path decide within 2 ps.
     - ``signoff run signoff/slicer.toml``, row ``slicer_decision_memory`` (extracted, every
       corner): the memory was traced to the slave latch's kick on the latch nodes, and the output
       buffer that now keeps the slave and the tap pair off them brought the spread from 13.0 to
       4.0 mV on the schematic at typical, and to 6.0, 8.0, 6.5 and 6.0 mV on the extraction
       (slicer notes). The lane on the buffered slicer (``signoff sim signoff/medrx.toml lane``)
       gave 4, 0, 0 and 2 decisive pairing mismatches at typical, slow, cold and fast. Not yet
       run: the preamplifier before each error slicer and the row of the decision instants
       (``slicer:spec:slicer_decision_memory``, ``error-decision-instant`` and ``error_pairing``
       in ``signoff/pending``).
   * - C3
     - At slow the drawn slicer leaves a 35 mV bit stepped half a UI before the closing edge
       undecided, while the lane's DFE loop margin subtracts a constant setup from the schematic.
     - high
     - Sweep the step time on the extracted slicer at each corner for its setup, subtract that
       corner's setup in the lane, fail a characterisation whose hold phase ends undecided, and mend
       the slicer where the loop comes up short.
     - ``signoff run signoff/slicer.toml``, row ``slicer_resolution`` (extracted, every corner): a
       25 mV bit half a UI after 150 mV of the other sign holds 1.02, 0.89, 1.02 and 1.01 of the
       held swing at typical, slow, cold and fast with the output buffer, against 0.12 before it
       (schematic, slow). The slicer runs of the lane and the model bench fail on a bit left
       undecided and measure the setup of a 25 mV bit (19.25, 25.25, 21.25 and 15.25 ps), which
       the lane's ``dfe_loop_margin`` subtracts: 36.6, 14.6, 30.4 and 46.8 ps (``signoff sim
       signoff/medrx.toml lane``, each corner). Not yet met: the slicer's clock-to-output at slow
       (28.6 ps against 22) and the model's agreement with it within 3 ps (2.7 to 3.5 ps apart),
       both in ``signoff/pending``.
   * - C4
     - The offset bench, the lane and a whole CI run do not fit their CPU budgets with the cuts
       first listed.
     - high
     - Start the lane from an operating point of the whole slice, aim the two model faults at a
       typical-only row, move the summers' tap decoders into the logic, cut the characterisation
       to what each bench needs, and time every changed bench before its figure enters the CPU
       table.
     - the CPU table of CI 12 (``bash .ci/run`` on a clean clone, 8 cores): 8,789 CPU s and 1,550 s
       of wall time, within the 200 CPU minutes, with the offset bench's 30 samples in sign-off. The
       summers' decoders are in the logic, both model faults rerun one model bench at typical (106
       and 127 CPU s), and the model bench takes 84 to 115 CPU s a corner. No operating point of the
       whole slice converged in the recorded attempts (lane notes), but the lane takes 678 to 807
       CPU s a corner, within its 15 minutes, and soa 65 to 77 s and code_step 356 s are within
       their shares. The wake bench (183 to 223 s against 120) and the offset bench (37.7 to 63.5
       CPU s a sample against 60) stay over (``wake-cpu`` and ``offset-cpu`` in
       ``signoff/pending``). CI 14, on a slower machine, took 11,669 CPU s and 1,977 s, with the
       lane at 947 to 1,203 CPU s a corner, over its 15 minutes (``lane-cpu`` in
       ``signoff/pending``).
   * - C5
     - The idle forward-bias figures read the simulator's node shunt, and a keep-alive current
       raises them.
     - medium
     - rhigh pull-ups onto the floating emitter nodes, the running slice brought to converge at
       fast with them, and every idle figure shown unchanged when the shunt moves by a factor of
       100.
     - not yet run. The idle operating-area rows stand in ``signoff/pending``.
   * - C6
     - The lane's latency read only lane e0's compared word bits, not the word's earliest bit.
     - medium
     - Read lane e3's bit at w0 to its ck250 edge.
     - ``tests/test_lane.py`` (known answer); lane bench, row ``latency``.
