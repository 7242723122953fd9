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

The block and lane figures come from transistor simulations and name their netlist: the schematic
(transistors with estimated wire loads) or the extracted layout. The even path's summer and data
slicer cells are drawn, and since the last change every summer and slicer of the lane, the model
bench and the block testbenches of `signoff/medrx.toml` runs on their extracted netlists
(capacitance only). The margins come from the peak-distortion model on block figures that the model
bench measures at the same corner. A run of 127 bits proves no low error rate, and ngspice's devices
are silent in transient.

The lane testbench (bench `lane`, `signoff sim signoff/medrx.toml lane --corner CORNER`) characterises
the blocks at each corner, trains the logic in Verilator on the model with those figures, and runs
the transistor lane with the codes that the logic found. The table is the clean-clone CI run of
this design ("CI 5", `bash .ci/run` on 8 cores shared with other runs), in which every summer and
slicer of the lane is the extracted layout and the other blocks are schematics. CI 5 failed only on
a pending row that its run showed met. The next clean-clone run of the same circuits (CI 6)
passed in 3,864 s of wall time with the same lane and model figures, and the CPU times below are
CI 5's.

| Lane, codes trained at each corner, CI 5 (extracted summer and slicer) | typical | slow | cold | fast |
|---|---|---|---|---|
| Codes trained on the model (boost, tap, ref) | 26, 0, 31 | 19, 1, 24 | 21, 0, 30 | 30, 0, 34 |
| Errors in 127 PRBS7 bits at the converter outputs, and in the 1:8 words | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Eye at the summer outputs, worse path (mVppd, UI) | 206.7, 0.87 | 192.9, 0.87 | 189.2, 0.86 | 189.1, 0.88 |
| Model's eye over the same bits, difference (%) | 1.2 | 6.7 | 0.5 | 0.9 |
| DFE loop margin after the slicer setup (ps) | 35.4 | 16.5 | 35.4 | 43.6 |
| Latency, pad to word, worst bit, transistors plus 3 RTL cycles (UI) | 296 | 318 | 318 | 292 |
| Energy, both supplies (pJ/bit) | 9.93 | 8.52 | 8.23 | 11.62 |
| Margin from settling to the first compared bit (ns) | 2.23 | 0.73 | 1.15 | 3.12 |
| Error-pairing decisive mismatches, of decisive pairs | 3 of 24 | 0 of 16 | 2 of 18 | 0 of 29 |
| CPU time of the whole bench, of it the transient (s) | 1,843, 1,211 | 1,887, 1,173 | 2,010, 1,479 | 2,166, 1,512 |

The lane sends 56 warm-up bits, so that the first compared bit reaches the pads after vbt and the
vcc current have settled at every corner (lane notes). The RTL part of the latency is 3 clk250
cycles (192 UI), counted in Icarus by `tb/latency_test.sv`. The eyes at typical and slow are in
`doc/eye_summer_typical.png` (drawn from the waveforms of CI 5) and `doc/eye_summer_slow.png` (a
single lane run at slow of the same design, 1,790 CPU s, whose figures equal the CI's). The energy row is a stretch row and is missed at every corner.

| Model (bench `model`, block figures from the slice with the extracted summer and slicer, CI 5) | typical | slow | cold | fast |
|---|---|---|---|---|
| Codes of the largest peak-distortion eye (boost, tap) | 29, 0 | 21, 0 | 22, 0 | 22, 0 |
| Voltage margin at 1e-12, one-sided (mV) | 61.8 | 53.4 | 57.6 | 54.6 |
| Timing margin at 1e-12, one-sided (UI) | 0.201 | 0.148 | 0.194 | 0.214 |
| Peak-distortion eye at the summer output (mVppd) | 182.1 | 182.0 | 170.5 | 162.9 |
| Output noise from 1 mV rms at the input (mV rms) | 1.74 | 1.07 | 1.52 | 1.69 |
| Tap, reference and offset DAC steps (mV a code) | 2.17, 4.22, 2.13 | 2.23, 4.70, 2.35 | 2.00, 3.73, 1.91 | 2.12, 3.78, 1.93 |
| CPU time of the bench (s) | 636 | 708 | 565 | 682 |

The margins are estimates at an error rate of 1e-12, one-sided, with 1 mV rms of input-referred
noise and 1 ps rms of clock jitter (`doc/notes/model.rst`). The margin scan at slow is in
`doc/margin_slow.png` (`make margin-plot`, a single model run at slow of the same design, whose
margins equal the CI's). At slow the model's slicer run steps a 35 mV input half a UI before the
closing edge after a 150 mV input of the other sign, and the slicer leaves the hold phase short of
a decision, so the clock-to-output and tap delay that it reads there come from the next cycle
(`model-clock-to-output` in `signoff/pending`). The same run reads an aperture of 7.1 ps at slow
against 2.0 to 4.4 ps at the other corners, and the model takes the aperture as the window over
which the slicer averages its input.

The logic (bench `logic`, `make logic`) trains from boost 16, tap 0 and ref 32 around the model at
typical (`tb/figures_typical.json`) to boost 26, tap 0 and ref 31 in 4,107 clk250 cycles, an eye of
179.9 mVppd against 182.1 mVppd for the best code set of an exhaustive search of the model, and its
checker then counts 0 errors in 21,952 bits. It wakes from idle to locked in 436 ns, and an
untrainable slice ends in the fault state at its time-out. Every one of its seven cases has 0
failures, and the reset test in Icarus finds 0 unknown outputs. The trace is in
`doc/training_trace.png` (`make trace`, the same run).

| Block figure (CI 5 where the testbench is a bench of `signoff/medrx.toml`, otherwise schematic runs before the tail foot) | typical | slow | cold | fast | Testbench |
|---|---|---|---|---|---|
| Return loss to 8 GHz (dB), trim found at 27 C | 11.1 | 9.8 | 10.2 | 11.0 | benches/input.sp (row return_loss, CI 5) |
| CTLE boost, lowest code (dB) | 2.93 | 2.93 | 2.80 | 2.93 | benches/ctle.sp (row boost_low, CI 5) |
| CTLE boost, highest code (dB) | 13.65 | 13.28 | 14.66 | 12.89 | benches/ctle.sp (row boost_high, CI 5) |
| CTLE largest step (dB) | 0.44 | 0.52 | 0.56 | 0.36 | benches/ctle.sp (row ctle_step, CI 5) |
| CTLE boost switch gates settled after a code step, slowest (ps) | 626 | 924 | 701 | 437 | benches/ctle_gates.sp (row ctle_gate_settle, CI 5) |
| Bias settling after power-up to 1 % (ns) | 4.8 | 5.5 | 4.8 | 4.0 | benches/clk_bias.sp |
| CMOS 1:8 errors in 48 bits | 0 | 0 | 0 | 0 | benches/cmos_demux.sp |
| Converter delay, data (ps) | 327 | 435 | 450 | 251 | benches/cmos_conv.sp |
| Largest Vce of any CML HBT except the summer and slicer DAC cells, after the tail foot (V) | 1.57 | 1.44 | 1.56 | 1.65 | bench soa (rows soa_*_vce) |
| Largest Vce of the summer and slicer DAC cells in idle, after the tail foot (V) | 2.08 | 2.10 | 1.80 | 2.06 | bench soa |

The logic goes through the kit's stock OpenROAD flow (bench `flow`, `make flow`, a run after the last RTL change):

| Logic flow (ORFS, ihp-sg13g2, slow and fast libraries, 5 percent derate) | Value |
|---|---|
| Setup slack, slow / fast (ns) | 0.302 / 1.408 |
| Hold slack, slow / fast (ns) | 0.144 / 0.063 |
| Detailed-route and antenna violations | 0, 0 |
| Cells without fill, area (um2), utilisation | 6,237, 108,560, 46 % |
| CPU time of the flow (s) | 814 |

| Drawn blocks (`signoff run signoff/summer.toml`, `signoff/slicer.toml`) | summer | slicer |
|---|---|---|
| Size (um) | 564 x 245 | 447 x 228 |
| DRC errors in the kit's KLayout deck | 0 | 0 |
| LVS | 286 devices, 16 ports match | 142 devices, 22 ports match |
| Extracted wiring capacitance (fF) | 4,192 | 2,095 |
| Own row on the extracted block, typical / slow / cold / fast | tap at code 63: 136.7 / 140.5 / 125.8 / 133.3 mV (101 to 151) | clock to output: 23.8 / 38.7 / 25.3 / 11.4 ps (at most 22) |
| Planted layout fault | tap pair inputs crossed, caught by LVS | none |

The summer's configuration ends SIGNOFF PASS. The slicer's clock-to-output row misses the plan's
22 ps share of the DFE loop at typical, slow and cold and stands in `signoff/pending`; the loop
itself is held by the lane's row dfe_loop_margin. The layouts are in `doc/layout_summer.png` and
`doc/layout_slicer.png`.

| Wake (bench `wake`, CI 5: bias and clock buffers on transistors without 8 GHz activity, sequencer cycles in RTL) | typical | slow | cold | fast |
|---|---|---|---|---|
| Idle to the first error-free word (ns), row wake | 390.1 | 390.2 | 390.1 | 390.0 |
| vbt and the vcc current settled after bias_en (ns) | 10.3 | 9.5 | 12.5 | 8.9 |
| Codes retained through idle and wake | yes | yes | yes | yes |
| Idle power / power with every tail on (mW), percent | 9.53 / 157.2, 5.94 % | 8.12 / 134.8, 5.81 % | 7.13 / 130.0, 5.39 % | 11.56 / 184.0, 6.20 % |
| Divider outputs whose phase moves between two restarts (bench `wake_order`, row wake_order_phase) | 0 | 0 | 0 | 0 |

The wake figures come from the slice with the extracted summer and slicer, and the idle power
leaves out the cfg_clk logic. The wake bench took 397 to 432 CPU s a corner. The logic's bias wait of 320 ns covers the measured settling
at every corner.

At typical only, the code-step bench (bench `code_step`, CI 5, extracted summer and slicer) stepped
the tap from 31 to 32 and back and the boost from 15 to 16 and back with PRBS7 running and made no
error in 127 bits, with tap disturbances of 10.6 and 20.2 mV and boost disturbances of 26.0 and
28.4 mV at the summer output (1,092 CPU s). The binary tap DAC that the thermometer DAC replaced
made one error at each tap step. The bench `wake_order` moved no divider output between two
restarts at any corner in CI 5 (row wake_order_phase).

The offset bench (`make offset`, `benches/offset.toml`) mutes the CTLE, measures the four slicers
on transistors and trims them with the logic's own calibration in Icarus. It takes about 220 CPU s
a mismatch sample on the schematic and 950 to 1,210 CPU s on the drawn summer and slicer, so it runs
outside CI. 13 of its 30 samples were run on the schematic before the summer and slicer were drawn:
14.9 to 55.3 mV before trim and 1.7 to 3.8 mV after. The first 4 samples on the drawn design gave
22.5 to 43.3 mV before trim and 1.48 to 2.68 mV after. Every calibration ended before its time-out
(`doc/notes/offset.rst`). The row offset_trimmed stands in `signoff/pending` until all 30 samples
run on the current design.

The safe-operating-area rows (bench `soa`) after the tail foot: every block's Vce is within 1.6 V
running and idle except the summer's and slicer's DAC cells in idle (1.79 to 2.10 V) and the 1 GHz
converter at fast (1.65 V). The base-collector forward bias is over its limit in most blocks
(`doc/notes/operating_area.rst`). These rows stand in `signoff/pending`. The block testbenches
also ran at five crossed corners and two skewed MOS corners outside CI (`make crossed`,
`doc/notes/corners.rst`), before the tail foot. The CTLE's highest boost and the converter's duty
cycle and tail Vce miss there. Rows that are not met or not built are listed in `signoff/pending`.

| Planted fault (a patch that signoff applies to a copy) | Aimed at | Caught by |
|---|---|---|
| `tests/faults/circuit_termination_width.patch`: fixed termination legs drawn 2 um wide, about 77 ohm | row return_loss (bench input) | return_loss at slow (8.32 dB, a faults-only `signoff run`) |
| `tests/faults/circuit_ctle_midcap.patch`: the CTLE's mid-node capacitors drawn 40 um long instead of 4 um | row margin_voltage (bench model) | margin_voltage: 15.0 mV and margin_timing 0.094 UI at typical on a patched copy (`signoff sim ... model --corner typical`) |
| `tests/faults/circuit_bias_replica.patch`: the bias replica's tail resistor at half its length | row margin_voltage (bench model) | not caught, a listed miss in `signoff/pending`: 57.0 mV at typical against 61.8 mV without it, because the tails fall by about a fifth (tap, reference and offset steps 15 to 21 percent lower) |
| `tests/faults/logic_clock_before_release.patch`: clock_en raised before the dividers are released | row logic_control_order (bench logic) | logic_control_order |
| `tests/faults/layout_summer_tap_crossed.patch`: the tap pair's inputs crossed in the summer's drawing | LVS of `signoff/summer.toml` | LVS |

## Use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, KLayout with the kit's PCells,
Yosys, OpenROAD with its stock flow under `$FLOW_HOME`, Verilator, Icarus, Python 3.11 with the
packages in `requirements.txt`, and `signoff`, the sign-off tool of this flow. `signoff run` ends
with one line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

On a fresh machine, one command installs the Python packages, draws the layouts and runs the lane
at the typical corner, and one passes the tests (unit tests, the layouts, `signoff run` on each
configuration in `signoff/`, the CPU table of every run, the wall time, then the pending list):

```
make lane
bash .ci/run
```

Other targets: `make layout-plot` (the layout pictures), `make eye` (the lane at typical and slow and their eye plots), `make flow` (the logic's OpenROAD flow),
`make offset` (the 30-sample mismatch offset bench, outside CI), `make logic` (the logic bench),
`make trace` (the training trace), `make figures` (the model's figures at typical for the logic
bench, `tb/figures_typical.json`), `make margin-plot` (the margin scan at slow), `make codes` (the
test codes of `tests/cases/lane_codes.toml`, trained at typical), `make code-step` and `make
crossed` (the block testbenches at the crossed corners).

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaf blocks and the parents that instantiate them |
| layout/ | the drawing scripts of the summer and the slicer (KLayout PCells) |
| benches/ | every testbench of `signoff/medrx.toml` by its bench name: the ngspice decks of the blocks and the Python command testbenches (lane, model, code_step, soa, wake, wake_order, logic, flow, offset), the lane testbench's load subcircuits, the configurations of the crossed corners and the offset bench, and the behavioural stand-ins used to bring the lane testbench up |
| medrx/ | the Python library that the testbenches share: channel, stimulus, measurements, characterisation, model, training, RTL latency count, CPU table |
| rtl/, tb/ | SystemVerilog logic, its cocotb testbenches and Icarus tests, the model's figures at typical |
| flow/ | the logic's configuration and SDC for the stock OpenROAD flow |
| signoff/ | medrx.limits.toml (copy of the locked limits), medrx.toml, summer.toml, slicer.toml, pending |
| doc/ | datasheet, interfaces, design review, design notes, plots |
| tests/ | pytest, tests/cases/ (own inputs), tests/faults/ (planted faults); nothing is taken from elsewhere, so there is no tests/fixtures/ |
