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
yet. The lane figures come from the lane testbench (bench `lane`, `signoff sim signoff/medrx.toml
lane --corner CORNER`, the same bench that `signoff run signoff/medrx.toml` runs), with the codes of
`tests/cases/lane_codes.toml` at every corner. A run of 127 bits proves no low error rate, and
ngspice's devices are silent in transient.

| Lane | typical | slow | cold | fast |
|---|---|---|---|---|
| Errors in 127 PRBS7 bits at the eight converter outputs | 0 | 0 | 0 | 0 |
| Errors in the bits that the full 1:8 of lane e0 presented (bits) | 0 (5) | 0 (8) | 0 (7) | 0 (5) |
| Eye at the summer outputs, worse path (mVppd) | 181 | 202 | 188 | 155 |
| Eye width at the summer outputs, worse path (UI) | 0.88 | 0.85 | 0.85 | 0.84 |
| Energy, both supplies (pJ/bit) | 9.9 | 8.5 | 8.2 | 11.6 |
| Pad to word output of lane e0, transistors only, worst bit (UI) | 112 | 142 | 134 | 108 |
| Margin from settling to the first compared bit at the pads (ns) | 1.76 | 0.14 | -1.27 | 0.03 |
| Clock swing at the slicers, single-ended (mV) | 293 | 255 | 313 | 312 |
| Error-pairing mismatches, decisive pairs | 1 of 29 | 12 of 27 | 0 of 29 | 0 of 20 |
| CPU time of the whole bench (s) | 902 | 861 | 1048 | 1082 |

The settling margin is the time from the latest of vbt and the vcc current settling to 1 percent
and the first ck1g edge to the first compared bit at the pads. At the cold corner the vcc current
settles 1.3 ns late, and the error pairing compares with the nominal reference level. Both stand
in `signoff/pending`, as does the CPU time, which is above the 15 minutes a corner planned. The eye
at typical is in `doc/eye_summer_typical.png`, from the same run. A whole `bash .ci/run` on a clean clone
(8 cores) ended SIGNOFF OPEN in 1,126 s of wall time, with the lane bench at 855 to 1,117 CPU s a
corner and the same lane figures.

| Block figure | typical | slow | cold | fast | Testbench |
|---|---|---|---|---|---|
| Return loss to 8 GHz (dB), trim found at 27 C | 11.1 | 9.8 | 10.2 | 11.0 | benches/input.sp (row return_loss) |
| CTLE boost, lowest code (dB) | 2.9 | 2.9 | 2.8 | 2.9 | benches/ctle.sp (row boost_low) |
| CTLE boost, highest code (dB) | 13.6 | 13.3 | 14.7 | 12.9 | benches/ctle.sp (row boost_high) |
| CTLE largest step (dB) | 0.44 | 0.52 | 0.56 | 0.36 | benches/ctle.sp (row ctle_step) |
| Tap DAC (mV a code) | 2.02 | 2.04 | 1.91 | | benches/dfe_summer.sp |
| DFE loop, closing edge to 90 % tap, worst (ps) | 25.3 | 56.4 | 29.1 | | benches/dfe_loop.sp |
| DFE loop errors in 127 bits, tap on / off | 0 / 15 | 0 / 22 | 0 / 19 | | benches/dfe_loop.sp |
| Bias settling after power-up to 1 % (ns) | 4.8 | 5.5 | 4.8 | 4.0 | benches/clk_bias.sp |
| CMOS 1:8 errors in 48 bits | 0 | 0 | 0 | 0 | benches/cmos_demux.sp |
| Converter delay, data (ps) | 327 | 435 | 450 | 251 | benches/cmos_conv.sp |

The slow corner leaves about 6 ps of setup in the one-UI DFE loop, against the 20 ps that the
plan reserves (`benches/dfe_loop.sp`, run before the clock buffer and divider changes). Rows that are
not met or not built yet are listed in `signoff/pending`.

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
| benches/ | ngspice decks of the blocks, the lane testbench's load subcircuits, and the behavioural stand-ins used to bring the lane testbench up |
| medrx/ | Python: channel, stimulus, measurements, lane testbench |
| signoff/ | medrx.limits.toml (copy of the locked limits), medrx.toml, pending |
| doc/ | interfaces, design review, design notes, plots |
| tests/ | pytest, tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere) |
