"""Slicer offsets of one mismatch sample before and after the logic's own calibration, transistors.

Run by signoff as the command bench ``offset``, once for each sample at the typical corner. One
ngspice session holds the sample: dc at a few offset codes gives every slicer's dac ladder and the
code of its transparent threshold, a two-point dc sweep of mute gives the summer outputs' move on
release, and one clocked transient, with a probe at each slicer's input that follows the slicer's
decisions, gives each slicer's clocked thresholds after a zero and after a one. The logic's adaptation module then runs in
Icarus on decisions built from those thresholds.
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
SWEEP_CODES = [0, 1, 2, 4, 8, 16, -32]  # code 0 and each bit alone: the ladder of every code by superposition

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

# Clocked thresholds. A probe in series with each slicer's input follows the slicer's own
# decisions: an integrator that the slave output discharges while it decides one and charges while
# it decides zero moves the slicer input by STEP a clock cycle, so the probe walks to the
# threshold after a zero, turns, walks to the threshold after a one, and turns again, as on a
# staircase, with the decision before each turn a close one, as in calibration. For the first
# FAST_CYCLES the step is FAST times larger, to reach the slicer's band from the code of its
# transparent threshold, which lies up to about 17 mV from its clocked one. A turn counts when
# the PRIOR decisions before it, of the other kind, were taken on the fine step after
# SETTLE_CYCLES, since the ladders move by about 3 mV when the clock starts and settle with a time
# constant of 2 to 3 cycles. The transient runs CYCLES cycles, and EXTRA more at a time while a
# slicer lacks a counted turn of either kind.
STEP = 1.4e-3                     # V a cycle at the slicer input, differential
FAST, FAST_CYCLES = 3, 4
SETTLE_CYCLES = 6
PRIOR = 1
CYCLES, EXTRA, MORE_LIMIT = 30, 8, 3
LOOP_CAPACITANCE = 1e-12
LOOP_SCALE = 0.05                 # V of slave output over which the integrator current turns
# The probe is a current through a small series resistor, since a voltage source in series with a
# slicer input stopped every transient at its first time point. The slicer's base current through it
# moves the input by about 0.1 mV on both sides alike.
PROBE_RESISTANCE = 10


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
    """Offset code bits of one slicer from an index, v(select_name) + v(sweep): indices 0 on are
    the codes of SWEEP_CODES, which the dc sweeps run through with every selector at 0, and index
    len(SWEEP_CODES) + code + 32 holds a code, which the transient sets with each selector."""
    vdd = characterise.corner()["vdd"]
    table = SWEEP_CODES + CODES
    lines = [f"Vselect_{name} select_{name} 0 DC 0"]
    for bit in range(6):
        points = ", ".join(f"{index}, {vdd * characterise.signed_code_bits(code, 6)[bit]:g}"
                           for index, code in enumerate(table))
        lines += [f"B{port}{bit} {port}{bit}_src 0 V = pwl(v(select_{name}) + v(sweep), {points})",
                  f"R{port}{bit} {port}{bit}_src {port}{bit} 100"]
    return lines


def held_index(code):
    return len(SWEEP_CODES) + code - CODES[0]


def probed_dfe():
    """The dfe parent of circuits/dfe.spice as subckt dfe_probed, with a port loop first and a
    probe in series with each slicer's input that follows that slicer's decisions.

    The instances keep their order, so each draws the same mismatch as in the dfe parent."""
    text = (ROOT / "circuits" / "dfe.spice").read_text()
    text, count = re.subn(r"(?m)^\.subckt dfe ", ".subckt dfe_probed loop ", text)
    if count != 1:
        raise ValueError("circuits/dfe.spice holds no subckt dfe")
    gain = STEP * LOOP_CAPACITANCE / PERIOD
    lines = []
    for name, nodes in SLICERS.items():
        slicer = nodes[5].split(".")[1]
        summer_p, summer_n = (node.split(".")[1] for node in nodes[6:8])
        text, count = re.subn(rf"(?im)^({slicer}) {summer_p} {summer_n} ", rf"\1 {summer_p}_{name} {summer_n}_{name} ", text)
        if count != 1:
            raise ValueError(f"circuits/dfe.spice connects no slicer {slicer} to {summer_p} {summer_n}")
        lines += [f"R{name}p {summer_p} {summer_p}_{name} {PROBE_RESISTANCE:g}",
                  f"R{name}n {summer_n} {summer_n}_{name} {PROBE_RESISTANCE:g}",
                  f"B{name}p {summer_p} {summer_p}_{name} I = v(walk_{name}) / {2 * PROBE_RESISTANCE:g}",
                  f"B{name}n {summer_n} {summer_n}_{name} I = -v(walk_{name}) / {2 * PROBE_RESISTANCE:g}",
                  f"B{name}i 0 walk_{name} I = -{gain:.6g} * v(loop) * tanh((v({nodes[0]}) - v({nodes[1]})) / {LOOP_SCALE:g})",
                  f"C{name}i walk_{name} 0 {LOOP_CAPACITANCE:g}"]
    text, count = re.subn(r"(?m)^\.ends dfe\b", "\n".join(lines) + "\n.ends dfe_probed", text)
    if count != 1:
        raise ValueError("circuits/dfe.spice does not end subckt dfe")
    return text


def deck(nodesets=None, control=()):
    """Front end muted, both summers, the four slicers and their slaves, clocked from the bench.

    The pads set no offset but stay, because their capacitors draw mismatch values ahead of the
    blocks that follow, and without them every sample would be drawn afresh."""
    current = stimulus.DRIVER_CURRENT / 2
    series = channel.R_DC * channel.LENGTH
    ramp = clock_ramp()
    width = float(stimulus.on_grid(PERIOD / 2 - ramp))
    swing = (CLOCK_LOW - CLOCK_HIGH) / 2
    edge = f"{ramp * 1e12:.2f}p"
    lines = ["* medrx slicer offsets", ".option klu rshunt=1e12", *characterise.includes(["frontend"]),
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

             # both summers and the four slicers, each slicer behind its probe, whose loop gain
             # is 0 at the operating point and FAST, then 1, in the transient
             "Xdfe loop " + " ".join(subckt_ports("dfe")) + " dfe_probed",
             f"Vloop loop 0 DC 0 PWL(0 0 {READ_AFTER:g} {FAST} {FAST_CYCLES * PERIOD:g} {FAST} "
             f"{FAST_CYCLES * PERIOD + READ_AFTER:g} 1)",

             # the clock's dc level holds one path's latches transparent for the code sweeps
             f"Vclock_cm clock_cm 0 DC {{vcc-{(CLOCK_HIGH + CLOCK_LOW) / 2:g}}}",
             f"Vckp ckp_src clock_cm DC {-swing:g} PULSE({-swing:g} {swing:g} 0 {edge} {edge} {width * 1e12:.2f}p {PERIOD * 1e12:.2f}p)",
             "Eckn ckn_src clock_cm ckp_src clock_cm -1",
             f"Rckp ckp_src c8p {stimulus.CLOCK_RESISTANCE:g}", f"Rckn ckn_src c8n {stimulus.CLOCK_RESISTANCE:g}",
             "Vsweep sweep 0 DC 0"]
    lines += characterise.static_levels(fixed_levels())
    for name, nodes in SLICERS.items():
        lines += code_sources(name, nodes[4])
    lines.append(probed_dfe())
    if nodesets:
        lines.append(f'.include "{nodesets}"')
    # every analysis keeps what the bench reads
    saved = {f"v({node})" for nodes in SLICERS.values()
             for node in nodes[:4] + nodes[6:] + (f"{nodes[5]}.vrp", f"{nodes[5]}.vrn")}
    saved |= {f"v({nodes[6]}_{name})" for name, nodes in SLICERS.items()}
    saved |= {f"v({nodes[7]}_{name})" for name, nodes in SLICERS.items()}
    lines.append(".save " + " ".join(sorted(saved)))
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


def read_sweep(path, rows, count):
    """The columns of a dc sweep's wrdata file, one row a sweep point."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (rows, count + 1) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled sweep file {path}")
    return data[:, 1:]


def superposed(values):
    """Ladder voltage of every code from its value at code 0 and with each bit alone, in the order
    of SWEEP_CODES. The dac's cells are binary weighted and feed linear resistors, so the bits add:
    over the 64 codes of a full sweep, this differed from the swept ladder by at most 0.03 mV."""
    base = values[0]
    steps = [value - base for value in values[1:]]
    return {code: base + sum(step for bit, step in enumerate(steps)
                             if characterise.signed_code_bits(code, 6)[bit]) for code in CODES}


def held_code(ladder, ladders, outputs):
    """Highest code at which the slicer, held transparent, still decides one, or the nearer end.

    The transparent master output is linear in the ladder voltage over the swept codes (a gain of
    about -1.45, 4 percent less at the ends of the ladder), so a line through the master outputs
    against the ladder voltages at the swept codes gives the output at every code."""
    slope, offset = np.polyfit(ladders, outputs, 1)
    ones = [code for code in CODES if offset + slope * ladder[code] > 0]
    return max(ones) if ones else CODES[0]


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

    def sweep(self, analysis, output, vectors, rows):
        """One dc sweep, its vectors written to output and read back."""
        self.command([analysis, "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {output} " + " ".join(vectors), "destroy all"])
        return read_sweep(self.folder / output, rows, len(vectors))

    def waveforms(self, output, vectors):
        """Time and vectors of the transient so far, written to output and read back."""
        self.command(["set wr_singlescale", "set wr_vecnames", f"wrdata {output} " + " ".join(vectors)])
        data = np.loadtxt(self.folder / output, skiprows=1, ndmin=2)
        if data.shape[1] != len(vectors) + 1 or len(data) < 2 or not np.all(np.isfinite(data)):
            raise RuntimeError(f"garbled waveform file {output}")
        return data[:, 0], data[:, 1:]

    def cpu(self):
        """CPU seconds of the ngspice process so far."""
        fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def run_to(self, time, horizon):
        # the transient is opened once to its horizon and then stopped and resumed
        stop = [f"stop when time > {time:.6g}"]
        if self.started:
            self.command(["delete all"] + stop + ["resume"])
        else:
            self.command(stop + [f"tran 1p {horizon:.6g} 0 2p"])
            self.started = True
        self.time = time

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


def clock_ramp():
    return float(stimulus.on_grid(stimulus.CLOCK_EDGE * stimulus.RAMP_PER_20_80))


def sample_times(name, cycles):
    """Instants at which a slicer's master closes in cycles 1 to cycles: the middle of c8's fall
    for the even path and of its rise for the odd path."""
    offset = PERIOD / 2 if name in EVEN else 0.0
    return np.array([cycle * PERIOD + offset + clock_ramp() / 2 for cycle in range(1, cycles + 1)])


def read_times(samples):
    """Instants at which the slave holds each decision: READ_AFTER into the next clock edge."""
    return samples + PERIOD / 2 - clock_ramp() / 2 + READ_AFTER


def loop_turns(levels, decisions, first):
    """Thresholds after a zero and after a one (mV) of a slicer in its probe loop, from its input
    level (mV) at each decision and the decisions: the middle of the two levels around the last
    change to one and the last change to zero whose PRIOR decisions before it, all of the other
    kind, lie at index first or later. None where there is no such change."""
    up = down = None
    for k in range(first + PRIOR, len(decisions)):
        before = [bool(value) for value in decisions[k - PRIOR:k]]
        if decisions[k] and not any(before):
            up = (levels[k] + levels[k - 1]) / 2
        elif not decisions[k] and all(before):
            down = (levels[k] + levels[k - 1]) / 2
    return up, down


def read_loops(times, values, cycles):
    """Each slicer's thresholds after a zero and after a one (mV, relative to its summer output's
    mean over the counted cycles), from the transient's waveforms: per slicer in SLICERS' order its
    slave output, then per slicer its input, then the even and odd summer outputs."""
    first = max(SETTLE_CYCLES, FAST_CYCLES + 1) - 1
    found = {}
    for index, name in enumerate(SLICERS):
        samples = sample_times(name, cycles)
        reads = read_times(samples)
        count = int(np.sum(reads <= times[-1]))
        summer = values[:, 8 + (0 if name in EVEN else 1)]
        reference = np.mean(np.interp(samples[first:count], times, summer))
        levels = 1e3 * (np.interp(samples[:count], times, values[:, 4 + index]) - reference)
        decisions = np.interp(reads[:count], times, values[:, index]) > 0
        found[name] = loop_turns(levels, decisions, first)
    return found


def offsets(ladder, code, after_zero, after_one, final, window, moved=0.0):
    """Offset (mV at the summer output, positive where the threshold lies above the summer output)
    at code 0, and after calibration at the final code, or the worst over the codes of the last
    window where window is given, the threshold being the middle of those after a zero and after a
    one measured at code. moved is how far the summer output has moved since the thresholds were
    measured."""
    def at(other):
        return (after_zero + after_one) / 2 + ladder[other] - ladder[code] - moved

    return at(0), max(abs(at(other)) for other in set(window) | {final})


def release_shift(spice):
    """How far each path's summer output moves (mV) when mute is released with the driver idle: a
    dc sweep of mute from on to off, the clock held."""
    vdd = characterise.corner()["vdd"]
    data = spice.sweep(f"dc vmute {vdd:g} 0 {-vdd:g}", "release.txt",
                       ["v(xdfe.sep)-v(xdfe.sen)", "v(xdfe.sop)-v(xdfe.son)"], 2)
    return 1e3 * (data[1] - data[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    start = cpu_seconds()
    swing = (CLOCK_LOW - CLOCK_HIGH) / 2
    nodesets = nominal_nodesets(folder)
    cpu = {"nominal": cpu_seconds() - start}
    spice = Spice(folder, deck(nodesets))
    horizon = (CYCLES + EXTRA * MORE_LIMIT + 2) * PERIOD
    try:
        # dc at a few codes, each path's masters transparent in turn
        ladders, held, start_decisions = {}, {}, {}
        for level, path in ((swing, EVEN), (-swing, ODD)):
            spice.command([f"alter Vckp dc = {level:g}"])
            vectors = [f"v({SLICERS[n][5]}.vrp)-v({SLICERS[n][5]}.vrn)" for n in path]
            vectors += [f"v({SLICERS[n][2]})-v({SLICERS[n][3]})" for n in path]
            data = spice.sweep(f"dc vsweep 0 {len(SWEEP_CODES) - 1} 1", f"sweep_{path[0][1]}.txt", vectors,
                               len(SWEEP_CODES))
            for index, name in enumerate(path):
                ladders[name] = superposed(1e3 * data[:, index])
                outputs = data[:, len(path) + index]
                held[name] = held_code(ladders[name], 1e3 * data[:, index], outputs)
                start_decisions[name] = int(outputs[0] > 0)
        shift = release_shift(spice)
        moved = {name: shift[0 if name in EVEN else 1] for name in SLICERS}
        cpu["dc"] = spice.cpu()

        # one clocked transient, each slicer at the code of its transparent threshold
        for name in SLICERS:
            spice.command([f"alter Vselect_{name} dc = {held_index(held[name])}"])
        vectors = [f"v({nodes[0]})-v({nodes[1]})" for nodes in SLICERS.values()]
        vectors += [f"v({nodes[6]}_{name})-v({nodes[7]}_{name})" for name, nodes in SLICERS.items()]
        vectors += ["v(xdfe.sep)-v(xdfe.sen)", "v(xdfe.sop)-v(xdfe.son)"]
        clocked = CYCLES
        for more in range(MORE_LIMIT + 1):
            spice.run_to((clocked + 1) * PERIOD + 2 * READ_AFTER, horizon)
            times, values = spice.waveforms("loops.txt", vectors)
            thresholds = read_loops(times, values, clocked)
            missing = [name for name, turns in thresholds.items() if None in turns]
            if not missing:
                break
            clocked += EXTRA
        else:
            raise RuntimeError(f"slicers {', '.join(missing)} made no counted turn of both kinds in {clocked} cycles")
        cpu["transient"] = spice.cpu() - cpu["dc"]
    finally:
        spice.close()

    logic_start = cpu_seconds()
    tables = {name: decision_table(ladders[name], held[name], *thresholds[name]) for name in SLICERS}
    logic = Logic(folder)
    try:
        cycles, window, state = calibrate(logic, tables, start_decisions)
    finally:
        logic.close()
    cpu["logic"] = cpu_seconds() - logic_start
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
        print_figure(f"held_{name}", held[name])
        print_figure(f"before_{name}_mv", before)
        print_figure(f"after_{name}_mv", after)
        print_figure(f"after_muted_{name}_mv", after_muted)
        print_figure(f"threshold_after_zero_{name}_mv", float(thresholds[name][0]))
        print_figure(f"threshold_after_one_{name}_mv", float(thresholds[name][1]))
        print_figure(f"memory_{name}_mv", float(thresholds[name][0] - thresholds[name][1]))
        step = (ladders[name][CODES[-1]] - ladders[name][CODES[0]]) / (len(CODES) - 1)
        print_figure(f"dac_step_{name}_mv", float(step))
    for index, path in ((0, "even"), (1, "odd")):
        print_figure(f"release_shift_{path}_mv", float(shift[index]))
    print_figure("clocked_cycles", clocked)
    print_figure("before_mv", max(abs(values[0]) for values in figures.values()))
    print_figure("after_mv", max(values[1] for values in figures.values()))
    print_figure("after_muted_mv", max(values[2] for values in figures.values()))
    print_figure("calibration_cycles", cycles)
    print_figure("calibration_done", state["done"])
    print_figure("calibration_limit", state["limit"])
    for part, seconds in cpu.items():
        print_figure(f"cpu_{part}_s", float(seconds))
    print_figure("cpu_total_s", cpu_seconds() - start)


if __name__ == "__main__":
    sys.exit(main())
