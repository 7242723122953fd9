"""Slicer offsets of one mismatch sample before and after the logic's own calibration, transistors.

Run by signoff as the command bench ``offset``, once for each sample at the typical corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from medrx import channel, characterise, stimulus
from medrx.report import cpu_seconds, print_figure

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "tb" / "offset_tb.sv", ROOT / "rtl" / "adaptation.sv", ROOT / "rtl" / "adaptive_code.sv"]

# slicer: slave outputs, master outputs, code ports in dfe, instance, summer output
SLICERS = {
    "de": ("dep", "den", "xdfe.qep", "xdfe.qen", "ode", "xdfe.xdatae", "xdfe.sep", "xdfe.sen"),
    "ee": ("eep", "een", "xdfe.rep", "xdfe.ren", "oee", "xdfe.xerrore", "xdfe.sep", "xdfe.sen"),
    "do": ("dop", "don", "xdfe.qop", "xdfe.qon", "odo", "xdfe.xdatao", "xdfe.sop", "xdfe.son"),
    "eo": ("eop", "eon", "xdfe.rop", "xdfe.ron", "oeo", "xdfe.xerroro", "xdfe.sop", "xdfe.son"),
}
EVEN, ODD = ("de", "ee"), ("do", "eo")
CODES = list(range(-32, 32))

# calibration as the logic runs it: mute on, tap and ref at 0, the reset trim and boost
TRIM, BOOST = 8, 16
LATENCY = 2                       # clk250 cycles from a code to the decisions that it makes at the logic
CALIBRATION_CYCLES = 64 * 64 * 2  # the sequencer's reset time-out, 64 x 64 cfg_clk cycles of two clk250 each
DECISIONS = 32                    # decisions of each slicer in a clk250 cycle
WINDOW = 1024                     # the logic's settling window, clk250 cycles
ENDING = 9                        # clk250 cycles from calibration_done until calibrate falls through the sequencer

# clocked check
REPLICA_UNITS = 10
PERIOD = 2 * stimulus.UI
CLOCK_HIGH = 0.75                 # below vcc
CLOCK_LOW = 1.0
READ_AFTER = 10e-12               # decisions are read this long after c8 starts to rise, where every slave holds
SETTLE_CYCLES = 16                # the clocked slice moves its ladders by some mV for about 2 ns after the dc start
STAIR_STEP = 2e-3                 # summer input, differential, a step of about 1.4 mV at the summer output
STAIR_LIMIT = 20e-3               # beyond the decision memory of about 10 mV and the clocked offset
PROBE_LIMIT = 0.128
REFERENCE_CYCLES = 2
RELEASE_CYCLES = 6


def subckt_ports(name):
    """Ports of a parent or block, read from its file in circuits/."""
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise ValueError(f"circuits/{name}.spice defines no subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def instance(name, cell, nodes):
    """An instance line whose ports take the nodes given by name and otherwise the port's own name."""
    return f"X{name} " + " ".join(nodes.get(port, port) for port in subckt_ports(cell)) + f" {cell}"


def fixed_levels():
    levels = characterise.code_levels("trim", TRIM, 4) | characterise.code_levels("boost", BOOST, 5)
    return levels | characterise.tap_levels(0) | characterise.code_levels("ref", 0) | {"mute": 1}


def code_sources(name, port):
    """Offset code bits that follow the slicer's own selector plus the common sweep, index 0 for code
    -32. The dc sweeps run with every selector at 0, and the clocked check sets each selector alone."""
    vdd = characterise.corner()["vdd"]
    lines = [f"Vselect_{name} select_{name} 0 DC 0"]
    for bit in range(6):
        points = ", ".join(f"{index}, {vdd * characterise.signed_code_bits(code, 6)[bit]:g}"
                           for index, code in enumerate(CODES))
        lines += [f"B{port}{bit} {port}{bit}_src 0 V = pwl(v(select_{name}) + v(sweep), {points})",
                  f"R{port}{bit} {port}{bit}_src {port}{bit} 100"]
    return lines


def deck(nodesets=None, control=()):
    """Front end muted, both summers, the four slicers and their slaves, clocked from the bench.

    The pads set no offset but stay, because their capacitors draw mismatch values ahead of the
    blocks that follow, and without them every sample would be drawn afresh."""
    current = stimulus.DRIVER_CURRENT / 2
    series = channel.R_DC * channel.LENGTH
    ramp = float(stimulus.on_grid(stimulus.CLOCK_EDGE * stimulus.RAMP_PER_20_80))
    width = float(stimulus.on_grid(PERIOD / 2 - ramp))
    swing = (CLOCK_LOW - CLOCK_HIGH) / 2
    edge = f"{ramp * 1e12:.2f}p"
    lines = ["* medrx slicer offsets", ".option klu rshunt=1e12", *characterise.includes(["frontend", "dfe"]),
             *characterise.supply_lines(),

             # tail bias replica
             # vbt is common to every tail, so the bias block adds no offset. Ten replica units at
             # its 0.1 V a unit resistor set vbt here with a low source impedance.
             "Vunit unit 0 1", "XRunit unit 0 0 rppd w=1u l=1.28u",
             f"Bbias vcc vbt I = {0.1 * REPLICA_UNITS:g}*(-i(Vunit))",
             f"XQrep vbt vbt erep 0 npn13G2 Nx=1 m={REPLICA_UNITS}",
             f"XRrep erep 0 0 rppd w=1u l=1.28u m={REPLICA_UNITS}",
             "Xwvbt vbt vss cparasitic c=200f",

             # idle far-end driver, half its current each side
             f"Itxp txp 0 DC {current:.6g}", f"Itxn txn 0 DC {current:.6g}",
             f"Rtxp vtx txp {stimulus.DRIVER_RESISTANCE:g}", f"Rtxn vtx txn {stimulus.DRIVER_RESISTANCE:g}",
             f"Rchp txp padp {series:.6g}", f"Rchn txn padn {series:.6g}",
             instance("frontend", "frontend", {}),

             # probe source between the ctle and both summers, 0 V but for the clocked check
             "Vprobep cpi cp DC 0", "Vproben cni cn DC 0",
             instance("dfe", "dfe", {"cp": "cpi", "cn": "cni"}),

             # the clock's dc level holds one path's latches transparent for the code sweeps
             f"Vclock_cm clock_cm 0 DC {{vcc-{(CLOCK_HIGH + CLOCK_LOW) / 2:g}}}",
             f"Vckp ckp_src clock_cm DC {-swing:g} PULSE({-swing:g} {swing:g} 0 {edge} {edge} {width * 1e12:.2f}p {PERIOD * 1e12:.2f}p)",
             f"Eckn ckn_src clock_cm ckp_src clock_cm -1",
             f"Rckp ckp_src c8p {stimulus.CLOCK_RESISTANCE:g}", f"Rckn ckn_src c8n {stimulus.CLOCK_RESISTANCE:g}",
             "Vsweep sweep 0 DC 0"]
    lines += characterise.static_levels(fixed_levels())
    for name, nodes in SLICERS.items():
        lines += code_sources(name, nodes[4])
    if nodesets:
        lines.append(f'.include "{nodesets}"')
    return "\n".join(lines + list(control) + [".end"]) + "\n"


def nominal_nodesets(folder):
    """Node voltages of the sample's circuit without mismatch, the start of its operating point.

    Without them, the operating point of some mismatch samples failed every stepping method with
    KLU and with Sparse, and a start from zero supplies left the ladders drifting for more than
    10 ns towards their dc levels."""
    folder = Path(folder)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    nominal = folder / "nominal_header.spice"
    nominal.write_text(header.replace("_mismatch", ""))
    text = deck(control=[".control", "op", "wrnodev nominal.ic", ".endc"])
    text = text.replace(f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{nominal}"')
    characterise.run_ngspice(text, folder, "nominal")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in (folder / "nominal.ic").read_text().splitlines()
             if line.startswith(".ic ")]
    if len(lines) < 100:
        raise RuntimeError("the nominal operating point gave no node voltages")
    path = folder / "nominal.nodeset"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_sweep(path, count):
    """The columns of a code sweep's wrdata file, one row a code."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (len(CODES), count + 1) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled sweep file {path}")
    return data[:, 1:]


class Spice:
    """One ngspice session in pipe mode, so that one sample's mismatch serves every analysis."""

    def __init__(self, folder, text, name="offset"):
        self.folder = Path(folder)
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w", buffering=1)
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.time = 0.0
        self.started = False

    def command(self, lines):
        for line in lines + ["echo @@end"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice ended; see {self.log.name}")
            self.log.write(line)
            if line.strip() == "@@end":
                break
            reply.append(line.rstrip("\n"))
        failed = [line for line in reply if re.search(r"(?i)^\s*error|timestep too small|aborted|no such", line)]
        if failed:
            raise RuntimeError(f"ngspice: {failed[0].strip()}; see {self.log.name}")
        return reply

    def sweep(self, output, vectors):
        """dc sweep of every offset code at once, written to output and read back."""
        self.command(["dc vsweep 0 63 1", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {output} " + " ".join(vectors), "destroy all"])
        return read_sweep(self.folder / output, len(vectors))

    def run_to(self, time, horizon):
        # the transient is opened once to its horizon and then stopped and resumed
        stop = [f"stop when time > {time:.6g}"]
        if self.started:
            self.command(["delete all"] + stop + ["resume"])
        else:
            self.command(stop + [f"tran 1p {horizon:.6g} 0 2p"])
            self.started = True
        self.time = time

    def next_cycles(self, cycles, horizon):
        cycle = round((self.time - READ_AFTER) / PERIOD)
        self.run_to((cycle + cycles) * PERIOD + READ_AFTER, horizon)

    def values(self, expressions):
        reply = self.command([f"print ({text})[length(time)-1]" for text in expressions])
        found = [float(line.split("=")[1]) for line in reply if re.match(r"^\(.*\)\[length\(time\)-1\] = ", line)]
        if len(found) != len(expressions):
            raise RuntimeError(f"ngspice gave {len(found)} of {len(expressions)} values; see {self.log.name}")
        return found

    def probe(self, volts):
        self.command([f"alter Vprobep dc = {volts / 2:.6g}", f"alter Vproben dc = {-volts / 2:.6g}"])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        self.process.wait()
        self.log.close()


class Logic:
    """The logic's adaptation module in Icarus, fed one clk250 cycle of decisions at a time."""

    def __init__(self, folder):
        folder = Path(folder)
        compiled = folder / "offset_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(compiled), *map(str, RTL)], check=True)
        self.process = subprocess.Popen(["vvp", "-n", str(compiled)], text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE)
        self.state = self.read()

    def read(self):
        line = self.process.stdout.readline()
        words = line.split()
        if len(words) != 8 or words[0] != "codes" or "x" in line:
            raise RuntimeError(f"the logic bench printed {line!r}")
        numbers = [int(word) for word in words[1:]]
        return {"de": numbers[0], "ee": numbers[1], "do": numbers[2], "eo": numbers[3],
                "ref": numbers[4], "done": numbers[5], "limit": numbers[6]}

    def cycle(self, ones_even, error_even, ones_odd, error_odd):
        self.process.stdin.write(f"{ones_even} {error_even} {ones_odd} {error_odd}\n")
        self.process.stdin.flush()
        self.state = self.read()
        return self.state

    def close(self):
        self.process.stdin.close()
        self.process.wait()


def cycle_decisions(table, code, previous):
    """Ones among a slicer's decisions in one clk250 cycle at one code, and its last decision, each
    decision taken from table[code, previous decision]."""
    ones, decision = 0, previous
    for _ in range(DECISIONS):
        decision = table[code, decision]
        ones += decision
    return ones, decision


def calibrate(logic, tables, start):
    """Run the logic until calibration is done, at a limit or timed out, each slicer deciding from
    its table at the code it held LATENCY cycles before, starting from the decisions in start.
    Calibration goes on for ENDING cycles after it is done, as the sequencer takes that long to
    end it. Returns the cycles run, the codes of the last window and the logic's last state."""
    history = [dict(logic.state)] * (LATENCY + 1)
    previous = dict(start)
    window = []
    ending = None
    for cycle in range(CALIBRATION_CYCLES):
        applied = history[-1 - LATENCY]
        ones = {}
        for name in SLICERS:
            ones[name], previous[name] = cycle_decisions(tables[name], applied[name], previous[name])
        state = logic.cycle(ones["de"], previous["ee"], ones["do"], previous["eo"])
        history.append(dict(state))
        window = (window + [applied])[-WINDOW:]
        if state["limit"]:
            return cycle + 1, window, state
        if state["done"] and ending is None:
            ending = (cycle, dict(state))
        if ending is not None and cycle == ending[0] + ENDING:
            return ending[0] + 1, window, dict(ending[1], **{name: state[name] for name in SLICERS})
    return CALIBRATION_CYCLES, window, logic.state


def decision_table(ladder, code, after_zero, after_one):
    """Next decision from (code, previous decision), from the clocked thresholds after a zero and
    after a one (summer output mV, relative to its muted level) measured at one code, moved by the
    dac's dc ladder voltage (mV) of every other code."""
    table = {}
    for other in CODES:
        shift = ladder[other] - ladder[code]
        table[other, 0] = int(after_zero + shift < 0)
        table[other, 1] = int(after_one + shift < 0)
    return table


def trim_code(decisions):
    """Highest code at which the slicer, held transparent, still decides one, or the nearer end."""
    ones = [code for code in CODES if decisions[code]]
    return max(ones) if ones else CODES[0]


def turns(levels, outputs):
    """Summer output moves (mV) at which a slicer turned on the way up and on the way down.

    levels holds the summer output of each step of the staircase, up and then back down, and
    outputs the slicer's decision read at each step. Each turn is the middle of the two steps
    around it, or None where the slicer never turned."""
    up = down = None
    for k in range(1, len(levels)):
        if outputs[k] != outputs[k - 1]:
            middle = (levels[k] + levels[k - 1]) / 2
            if outputs[k] and up is None:
                up = middle
            elif not outputs[k] and up is not None and down is None:
                down = middle
    return up, down


def offsets(ladder, code, after_zero, after_one, final, window, moved=0.0):
    """Offset (mV at the summer output, positive where the threshold lies above the summer output)
    at code 0, and after calibration at the final code, or the worst over the codes of the last
    window where window is given, the threshold being the middle of those after a zero and after a
    one measured at code. moved is how far the summer output has moved since the thresholds were
    measured."""
    def at(other):
        return (after_zero + after_one) / 2 + ladder[other] - ladder[code] - moved

    return at(0), max(abs(at(other)) for other in set(window) | {final})


def staircase(spice, horizon):
    """Summer output levels (mV, relative to the probe at 0) and decisions of each slicer, the probe
    stepped up and back down at the summer inputs, one clock cycle a step.

    A step is applied just after c8 starts to rise, so an even slicer decides on it at the falling
    edge of the same cycle, and an odd slicer only at the next rising edge. The odd decisions are
    therefore paired with the level of the step before."""
    count = round(STAIR_LIMIT / STAIR_STEP)
    values = [STAIR_STEP * k for k in range(-count, count + 1)]
    values += values[-2::-1]
    reads = []
    for volts in values:
        spice.probe(volts)
        spice.next_cycles(1, horizon)
        reads.append(spice.values([f"v({nodes[0]})-v({nodes[1]})" for nodes in SLICERS.values()]
                                  + ["v(xdfe.sep)-v(xdfe.sen)", "v(xdfe.sop)-v(xdfe.son)"]))
    spice.probe(0.0)
    reads = np.array(reads)
    levels = 1e3 * (reads[:, 4:] - reads[count, 4:])
    found = {}
    for index, name in enumerate(SLICERS):
        if name in EVEN:
            found[name] = (levels[:, 0], reads[:, index] > 0)
        else:
            found[name] = (levels[:-1, 1], reads[1:, index] > 0)
    return found


def probe_turns(spice, name, horizon):
    """Thresholds after a zero and after a one (summer output mV, relative to the probe at 0) of a
    slicer that did not turn twice within the staircase: the summer input is moved in steps against
    its decision until it turns, and then back until it turns again."""
    nodes = SLICERS[name]
    spice.probe(0.0)
    spice.next_cycles(2, horizon)
    decision, rest = spice.values([f"v({nodes[0]})-v({nodes[1]})", f"v({nodes[6]})-v({nodes[7]})"])
    decision = decision > 0
    found = {}
    volts, step = 0.0, -STAIR_STEP if decision else STAIR_STEP
    level = rest
    while len(found) < 2:
        if abs(volts + step) > PROBE_LIMIT:
            raise RuntimeError(f"slicer {name} did not turn within {1e3 * PROBE_LIMIT:g} mV at the summer input")
        volts += step
        spice.probe(volts)
        spice.next_cycles(2, horizon)
        output, summer = spice.values([f"v({nodes[0]})-v({nodes[1]})", f"v({nodes[6]})-v({nodes[7]})"])
        if (output > 0) != decision:
            found["one" if decision else "zero"] = 1e3 * ((summer + level) / 2 - rest)
            decision, step = not decision, -step
        level = summer
    spice.probe(0.0)
    return found["zero"], found["one"]


def release_shift(spice, horizon):
    """How far each path's summer output moves (mV) when mute is released with the driver idle,
    read once a cycle where every slave holds, the probe at 0. Returns the shift of the even and
    the odd path and their change over the last cycle."""
    spice.probe(0.0)
    reads = []
    for cycle in range(REFERENCE_CYCLES + RELEASE_CYCLES):
        if cycle == REFERENCE_CYCLES:
            spice.command(["alter vmute dc = 0"])
        spice.next_cycles(1, horizon)
        reads.append(spice.values(["v(xdfe.sep)-v(xdfe.sen)", "v(xdfe.sop)-v(xdfe.son)"]))
    reads = 1e3 * np.array(reads)
    return reads[-1] - reads[REFERENCE_CYCLES - 1], reads[-1] - reads[-2]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start = cpu_seconds()
    swing = (CLOCK_LOW - CLOCK_HIGH) / 2
    nodesets = nominal_nodesets(folder)
    spice = Spice(folder, deck(nodesets))
    horizon = (SETTLE_CYCLES + 4 * STAIR_LIMIT / STAIR_STEP + 8 * PROBE_LIMIT / STAIR_STEP
               + REFERENCE_CYCLES + RELEASE_CYCLES) * PERIOD
    try:
        # dc sweeps, each path's masters transparent in turn
        ladders, decisions = {}, {}
        for level, path in ((swing, EVEN), (-swing, ODD)):
            spice.command([f"alter Vckp dc = {level:g}"])
            vectors = [f"v({SLICERS[n][5]}.vrp)-v({SLICERS[n][5]}.vrn)" for n in path]
            vectors += [f"v({SLICERS[n][2]})-v({SLICERS[n][3]})" for n in path]
            data = spice.sweep(f"sweep_{path[0][1]}.txt", vectors)
            for index, name in enumerate(path):
                ladders[name] = dict(zip(CODES, 1e3 * data[:, index]))
                decisions[name] = dict(zip(CODES, (data[:, len(path) + index] > 0).astype(int)))

        # clocked thresholds, each slicer at the code where its transparent threshold meets the muted summer output
        held = {name: trim_code(decisions[name]) for name in SLICERS}
        for name in SLICERS:
            spice.command([f"alter Vselect_{name} dc = {held[name] - CODES[0]}"])
        spice.next_cycles(SETTLE_CYCLES, horizon)
        thresholds, memory = {}, {}
        for name, (levels, outputs) in staircase(spice, horizon).items():
            up, down = turns(levels, outputs)
            if up is None or down is None:
                up, down = probe_turns(spice, name, horizon)
            memory[name] = up - down
            thresholds[name] = (up, down)

        # summer outputs muted and released, in the same transient
        shift, settling = release_shift(spice, horizon)
        moved = {name: shift[0 if name in EVEN else 1] for name in SLICERS}
    finally:
        spice.close()

    tables = {name: decision_table(ladders[name], held[name], *thresholds[name]) for name in SLICERS}
    logic = Logic(folder)
    try:
        cycles, window, state = calibrate(logic, tables, {name: decisions[name][0] for name in SLICERS})
    finally:
        logic.close()
    figures = {}
    for name in SLICERS:
        up, down = thresholds[name]
        # a calibration that did not end leaves its codes moving over the last window's range
        used = [] if state["done"] else [codes[name] for codes in window]
        before, after = offsets(ladders[name], held[name], up, down, state[name], used, moved[name])
        _, after_muted = offsets(ladders[name], held[name], up, down, state[name], used)
        figures[name] = before, after, after_muted

    for name, (before, after, after_muted) in figures.items():
        print_figure(f"code_{name}", state[name])
        print_figure(f"before_{name}_mv", before)
        print_figure(f"after_{name}_mv", after)
        print_figure(f"after_muted_{name}_mv", after_muted)
        print_figure(f"memory_{name}_mv", memory[name])
        step = (ladders[name][CODES[-1]] - ladders[name][CODES[0]]) / (len(CODES) - 1)
        print_figure(f"dac_step_{name}_mv", step)
    for index, path in ((0, "even"), (1, "odd")):
        print_figure(f"release_shift_{path}_mv", float(shift[index]))
    print_figure("release_settling_mv", float(np.max(np.abs(settling))))
    print_figure("before_mv", max(abs(values[0]) for values in figures.values()))
    print_figure("after_mv", max(values[1] for values in figures.values()))
    print_figure("after_muted_mv", max(values[2] for values in figures.values()))
    print_figure("calibration_cycles", cycles)
    print_figure("calibration_done", state["done"])
    print_figure("calibration_limit", state["limit"])
    print_figure("cpu_total_s", cpu_seconds() - start)


if __name__ == "__main__":
    sys.exit(main())
