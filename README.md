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

The lane and block figures come from simulations of the schematic (transistors, with estimated wire
loads), and the margins from the peak-distortion model on block figures that the model bench
measures on the schematic at the same corner. Nothing is drawn or extracted yet. The lane figures
come from the lane testbench (bench `lane`, `signoff sim signoff/medrx.toml lane --corner CORNER`,
the same bench that `signoff run signoff/medrx.toml` runs). At each corner it characterises the
blocks, trains the logic in Verilator on the model with those figures, and runs the transistor lane
with the codes that the logic found. A run of 127 bits proves no low error rate, and ngspice's
devices are silent in transient.

| Lane, codes trained at each corner | typical | slow | cold | fast |
|---|---|---|---|---|
| Codes trained on the model (boost, tap, ref) | 25, 0, 30 | 19, 1, 24 | 21, 0, 31 | 30, 0, 35 |
| Errors in 127 PRBS7 bits at the eight converter outputs | 0 | 0 | 0 | 0 |
| Errors in the bits that the full 1:8 of lane e0 presented (bits) | 0 (5) | 0 (7) | 0 (7) | 0 (5) |
| Eye at the summer outputs, worse path (mVppd) | 206 | 195 | 191 | 189 |
| Eye width at the summer outputs, worse path (UI) | 0.87 | 0.87 | 0.85 | 0.88 |
| Model's eye over the same bits (mVppd), difference (row model_agreement) | 209, 1.5 % | 202, 3.2 % | 193, 1.3 % | 191, 0.9 % |
| DFE loop margin after the slicer's setup, worse path (ps) | 44.5 | 26.6 | 22.3 | 48.8 |
| Energy, both supplies (pJ/bit) | 9.9 | 8.5 | 8.2 | 11.6 |
| Pad to word output of lane e0, transistors only, worst bit (UI) | 112 | 134 | 134 | 108 |
| Margin from settling to the first compared bit at the pads (ns) | 1.78 | 0.15 | -1.28 | 0.27 |
| Clock swing at the slicers, single-ended (mV) | 291 | 255 | 312 | 311 |
| Error-pairing mismatches, decisive pairs | 0 of 28 | 0 of 15 | 2 of 25 | 0 of 27 |
| CPU time of the whole bench (s) | 881 | 845 | 1015 | 1086 |

The settling margin is the time from the latest of vbt and the vcc current settling to 1 percent and
the first ck1g edge to the first compared bit at the pads. At the cold corner the vcc current
settles late because of the bias block's start-up (the bias notes give the cause and a trial fix).
That row, the error pairing where it is missed, the energy and the lane's CPU time stand in
`signoff/pending`. The eye at typical is in `doc/eye_summer_typical.png`. The figures come from a
whole `bash .ci/run` on a clean clone (8 cores), which ended SIGNOFF OPEN in 1,320 s of wall time,
with 6,971 CPU s over every bench run and both faults (the CPU table that `make check` prints).

| Model (bench `model`, block figures from the schematic) | typical | slow | cold | fast |
|---|---|---|---|---|
| Codes of the largest peak-distortion eye (boost, tap) | 29, 0 | 21, 0 | 22, 0 | 22, 0 |
| Voltage margin at 1e-12, one-sided (mV) | 66.3 | 63.9 | 62.1 | 57.0 |
| Timing margin at 1e-12, one-sided (UI) | 0.211 | 0.179 | 0.204 | 0.221 |
| Peak-distortion eye at the summer output (mVppd) | 182.1 | 181.8 | 170.5 | 162.8 |
| Output noise from 1 mV rms at the input (mV rms) | 1.75 | 1.07 | 1.52 | 1.70 |
| CPU time of the bench (s) | 173 | 212 | 166 | 209 |

The margins are estimates at an error rate of 1e-12, one-sided, with 1 mV rms of input-referred
noise and 1 ps rms of clock jitter (`doc/notes/model.rst`). The margin scan at slow is in
`doc/margin_slow.png` (`make margin-plot`).

The logic (bench `logic`, `make logic`) trains from boost 16, tap 0 and ref 32 around the model at
typical (`tb/figures_typical.json`) to boost 26, tap 0 and ref 31 in 4,107 clk250 cycles, an eye of
179.9 mVppd against 182.1 mVppd for the best code set of an exhaustive search of the model, and its
checker then counts 0 errors in 21,952 bits. It wakes from idle to locked in 436 ns, and an
untrainable slice ends in the fault state at its time-out. Every one of its seven cases has 0
failures, and the reset test in Icarus finds 0 unknown outputs. The trace is in
`doc/training_trace.png` (`make trace`, the same run).

| Block figure | typical | slow | cold | fast | Testbench |
|---|---|---|---|---|---|
| Return loss to 8 GHz (dB), trim found at 27 C | 11.1 | 9.8 | 10.2 | 11.0 | benches/input.sp (row return_loss) |
| CTLE boost, lowest code (dB) | 2.9 | 2.9 | 2.8 | 2.9 | benches/ctle.sp (row boost_low) |
| CTLE boost, highest code (dB) | 13.7 | 13.3 | 14.7 | 12.9 | benches/ctle.sp (row boost_high) |
| CTLE largest step (dB) | 0.44 | 0.52 | 0.56 | 0.36 | benches/ctle.sp (row ctle_step) |
| CTLE boost switch gates settled after a code step, slowest (ps) | 626 | 924 | 701 | 437 | benches/ctle_gates.sp (row ctle_gate_settle) |
| Tap DAC (mV a code) | 2.08 | 2.14 | 1.92 | 2.03 | bench model |
| Reference DAC (mV a code) | 4.11 | 4.57 | 3.63 | 3.67 | bench model |
| Slicer offset DAC (mV a code) | 1.03 | 1.14 | 0.91 | 0.92 | bench model |
| Bias settling after power-up to 1 % (ns) | 4.8 | 5.5 | 4.8 | 4.0 | benches/clk_bias.sp |
| CMOS 1:8 errors in 48 bits | 0 | 0 | 0 | 0 | benches/cmos_demux.sp |
| Converter delay, data (ps) | 327 | 435 | 450 | 251 | benches/cmos_conv.sp |
| Largest Vce of any CML HBT, running / idle (V) | 1.69 / 2.50 | 1.64 / 2.38 | 1.56 / 2.38 | 1.76 / 2.62 | bench soa (rows soa_*_vce) |
| Largest base-collector forward bias, running / idle (V) | 0.41 / 0.40 | 0.40 / 0.26 | 0.47 / 0.55 | 0.40 / 0.55 | bench soa (rows soa_*_vbc_*) |

At typical only, the code-step bench (bench `code_step`) made one error at each of the two tap steps
(31 to 32 and back) and none at the boost steps (15 to 16 and back) in 127 PRBS7 bits, because the
binary tap DAC glitches towards code 63. The safe-operating-area rows are missed in idle by every
block and in operation by some (`doc/notes/operating_area.rst`). Both stand in `signoff/pending`.
The block testbenches also ran at five crossed corners and two skewed MOS corners outside CI
(`make crossed`, `benches/crossed.toml`). The CTLE's highest boost and the converter's duty cycle
and tail Vce miss there, as the corners note (`doc/notes/corners.rst`) describes. Rows that are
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

Other targets: `make logic` (the logic bench), `make trace` (the training trace), `make figures`
(the model's figures at typical for the logic bench, `tb/figures_typical.json`), `make
margin-plot` (the margin scan at slow), `make codes` (the test codes of
`tests/cases/lane_codes.toml`, trained at typical), `make code-step` and `make crossed` (the block
testbenches at the crossed corners).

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
| medrx/ | Python: channel, stimulus, measurements, characterisation, model, training, lane and other command testbenches |
| rtl/, tb/ | SystemVerilog logic, its cocotb testbench and Icarus reset test, the model's figures at typical |
| signoff/ | medrx.limits.toml (copy of the locked limits), medrx.toml, pending |
| doc/ | interfaces, design review, design notes, plots |
| tests/ | pytest, tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere) |
