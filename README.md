# medrx

medrx is a 16 GBd NRZ receive slice for the host-side interface of an optical-module retimer, in
IHP SG13G2. It takes the signal from its two pads through a direct-coupled termination, a
two-stage HBT CTLE and a half-rate one-tap DFE whose tap is driven straight from the opposite
path's data slicer, then demultiplexes in CML to 2 Gb/s, converts to CMOS and collects the bits
in a CMOS 1:8. The high-speed path is npn13G2 CML on vcc = 2.5 V and everything at 2 Gb/s and
below is CMOS on vdd = 1.2 V.

```
padp/padn -> pad_esd -> termination -> ctle -+-> summer even -> slicers even (data, error) -> slaves -> CML 1:4 (4 GHz I, 2 GHz even) -> 5 x cml_to_cmos -+
                                             |      ^  tap from odd data slicer                                                                          +-> CMOS 1:8 -> word
                                             +-> summer odd  -> slicers odd  (data, error) -> slaves -> CML 1:4 (4 GHz Q, 2 GHz odd)  -> 5 x cml_to_cmos -+
                                                    ^  tap from even data slicer
ck8 -> clock_buffer (clock_en) -> slicers, slaves, cml_divider 8->4 (I, Q) -> 4->2 even (I), 4->2 odd (Q) -> 2->1 -> cml_to_cmos -> CMOS 500 MHz, 250 MHz
bias (bias_en) -> vbt, the base line of every CML tail
```

## Results

Every figure below comes from a simulation of the schematic (transistors, with estimated wire
loads). Nothing is drawn or extracted yet, and no figure comes from the model, which is not built
yet. The lane figures come from `signoff run signoff/medrx.toml` (bench `lane`); the block figures
from the block testbenches named in the last column. A run of 127 bits proves no low error rate.

The lane does not close yet. In the first whole run of `signoff run signoff/medrx.toml` the
pulse runs finished at every corner (cursors at the even summer output, typical: h0 117 mV,
h1 -3.3 mV, with the codes of `tests/cases/lane_codes.toml`), but the lane transient stopped at
5.4 ns (typical), 6.1 ns (slow) and 5.5 ns (cold) of its 23.9 ns with a NaN from the HBT
self-heating model and "timestep too small", before any compared bit reached the slicers. No lane
figure (errors, bits, eye, pairing, latency, energy) exists yet, and every lane row stands in
`signoff/pending`. The lane testbench itself closed on the behavioural stand-ins with 0 errors in
127 bits at the converter outputs (bring-up only, not a result of the IP).

| Pulse run at the even summer output | typical | slow | cold | fast |
|---|---|---|---|---|
| h0 (mV) | 116.9 | 101.3 | 87.3 | 100.3 |
| h1 (mV) | -3.3 | 10.8 | 9.4 | 1.1 |
| CPU time of the pulse run (s) | 637 | 420 | 532 | 617 |

| Block figure | typical | slow | cold | fast | Testbench |
|---|---|---|---|---|---|
| Return loss to 8 GHz (dB), trim found at 27 C | 11.1 | 9.8 | 10.2 | 11.0 | benches/input.sp (row return_loss) |
| CTLE boost, lowest code (dB) | 2.9 | 2.9 | 2.8 | 3.0 | benches/ctle.sp (row boost_low) |
| CTLE boost, highest code (dB) | 13.6 | 13.4 | 14.8 | 12.8 | benches/ctle.sp (row boost_high) |
| CTLE largest step (dB) | 0.44 | 0.52 | 0.56 | 0.35 | benches/ctle.sp (row ctle_step) |
| Tap DAC (mV a code) | 2.02 | 2.04 | 1.91 | | benches/dfe_summer.sp |
| DFE loop, closing edge to 90 % tap, worst (ps) | 25.3 | 56.4 | 29.1 | | benches/dfe_loop.sp |
| DFE loop errors in 127 bits, tap on / off | 0 / 15 | 0 / 22 | 0 / 19 | | benches/dfe_loop.sp |
| Bias settling after power-up to 1 % (ns) | 4.7 | 5.6 | 4.7 | 4.0 | benches/clk_bias.sp |
| Converter delay, data (ps) | 327 | 435 | 450 | 251 | benches/cmos_conv.sp |

The slow corner leaves about 6 ps of setup in the one-UI DFE loop, against the 20 ps that the
plan reserves. Rows that are not met or not built yet are listed in `signoff/pending`.

## Use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the sign-off tool of this flow. `signoff run` ends with one line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Set up and run the lane at the typical corner:

```
make deps
make lane CORNER=typical
```

Pass the tests on a fresh machine (unit tests, `signoff run` on each configuration in `signoff/`,
then the pending list):

```
bash .ci/run
```

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaf blocks and the parents that instantiate them |
| benches/ | ngspice decks of the blocks, and the behavioural stand-ins used to bring the lane testbench up |
| medrx/ | Python: channel, stimulus, measurements, lane testbench |
| signoff/ | medrx.limits.toml (copy of the locked limits), medrx.toml, pending |
| doc/ | interfaces, design review, design notes, plots |
| tests/ | pytest, tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere) |
