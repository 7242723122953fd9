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

Every row of the specification at every corner, from the clean-clone CI run of this design ("CI 12",
`bash .ci/run` on 8 cores, 1,550 s of wall time and 8,789 CPU s in the table of its configurations).
The summers and slicers of every transistor run are the extracted layout and the other blocks are
schematics ("extracted" below). The margins are estimates of the peak-distortion model at an error
rate of 1e-12, one-sided, with 1 mV rms of input-referred noise and 1 ps rms of clock jitter, on
block figures that the model bench measures at the same corner. A run of 127 bits proves no low
error rate, and ngspice's devices are silent in transient. CI 13, a clean-clone run after a code
tidy, passed in 1,174 s and 6,464 CPU s with the same figures. The latency row is from CI 14, a
clean-clone run of the final code (1,977 s and 11,669 CPU s on a slower machine), which repeated
every other lane figure of CI 12.

| Row | Limit | typical | slow | cold | fast | Source | Run |
|---|---|---|---|---|---|---|---|
| PRBS7 errors at 16 GBd (prbs_typical, prbs_corners), of 127 bits (prbs_bits) | 0 | 0 | 0 | 0 | 0 | extracted | lane, CI 12 |
| Eye at the summer output, worse path (mVppd, UI) | 50, 0.35 at slow | 211.2, 0.87 | 205.3, 0.87 | 193.0, 0.86 | 190.6, 0.88 | extracted | lane, CI 12 |
| Model against transistors, eye height (%) | 20 | 0.1 | 2.2 | 0.5 | 0.8 | model and extracted | lane, CI 12 |
| Differential return loss to 8 GHz (dB) | 9 | 11.1 | 9.7 | 10.2 | 11.0 | schematic | input, CI 12 |
| CTLE boost at 8 GHz, lowest and highest code (dB) | 4, 12 | 2.90, 13.65 | 2.94, 13.47 | 2.76, 14.64 | 2.91, 12.86 | schematic | ctle, CI 12 |
| Slicer offset after trim, before trim (mV) | 5, reported | 1.14 to 3.85, 11.2 to 41.4 (30 samples, read with mute released) | | | | extracted | offset, CI 12 |
| Latency, pad to word, worst bit (UI) | 400 | 334 | 341 | 341 | 329 | extracted and RTL | lane, CI 14 |
| Idle to the first error-free word (ns) | 1000 | 386.2 | 386.3 | 386.2 | 386.1 | extracted and RTL | wake, CI 12 |
| Voltage and timing margin at 1e-12 (mV, UI) | 20, 0.1 | 66.7, 0.211 | 61.7, 0.189 | 60.4, 0.197 | 55.0, 0.215 | model | model, CI 12 |
| Energy, both supplies (pJ/bit), stretch | 5 at typical | 10.60 | 9.13 | 8.80 | 12.40 | extracted | lane, CI 12, missed |
| Idle power of active power (%), stretch | 5 at typical | 1.58 | 1.61 | 1.29 | 1.63 | extracted | wake, CI 12 |
| Logic bench failures, unknown outputs in the reset test | 0, 0 | 0, 0 | | | | RTL | logic, CI 12 |
| Routed logic: setup and hold slack at the slow and fast libraries (ns), violations | 0, 0, 0 | 0.241, 0.062, 0 | | | | OpenROAD flow | flow, CI 12 |

`signoff run signoff/medrx.toml` ends SIGNOFF OPEN: everything that failed stands in
`signoff/pending` with its reason, among it error_pairing, the operating-area rows, the listed miss
of the bias replica fault, and the CPU of the lane, wake, ctle and offset benches. `signoff/slicer.toml`
ends SIGNOFF OPEN on the slicer's clock-to-output and decision-memory rows, and
`signoff/summer.toml` ends SIGNOFF PASS. Only SIGNOFF PASS is signed off.
The project's own rows, the lane's and model's detail, the block, layout, wake and code-step
figures, the planted faults and the CPU table are in the datasheet (`doc/datasheet.rst`).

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
`make logic` (the logic bench),
`make trace` (the training trace), `make figures` (the model's figures at typical for the logic
bench, `tb/figures_typical.json`), `make margin-plot` (the margin scan at slow), `make codes` (the
test codes of `tests/cases/lane_codes.toml`, trained at typical), `make code-step` and `make
crossed` (the block testbenches at the crossed corners).

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a block: leaf blocks and the parents that instantiate them |
| layout/ | the drawing scripts of the summer and the slicer (KLayout PCells) |
| benches/ | every testbench of `signoff/medrx.toml` by its bench name: the ngspice decks of the blocks and the Python command testbenches (lane, model, code_step, soa, wake, wake_order, logic, flow, offset), the lane testbench's load subcircuits, the configuration of the crossed corners, and the behavioural stand-ins used to bring the lane testbench up |
| medrx/ | the Python library that the testbenches share: channel, stimulus, measurements, characterisation, model, training, RTL latency count, CPU table |
| rtl/, tb/ | SystemVerilog logic, its cocotb testbenches and Icarus tests, the model's figures at typical |
| flow/ | the logic's configuration and SDC for the stock OpenROAD flow |
| signoff/ | medrx.limits.toml (copy of the locked limits), medrx.toml, summer.toml, slicer.toml, pending |
| doc/ | datasheet, interfaces, design review, design notes, plots |
| tests/ | pytest, tests/cases/ (own inputs), tests/faults/ (planted faults); nothing is taken from elsewhere, so there is no tests/fixtures/ |
