"""Safe operating area of every HBT of the CML blocks, in the slice, running and idle.

Run by signoff as the command bench ``soa`` at each corner. The HBTs are read from the netlist,
so a device added to a block is measured without an edit here.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from medrx import channel, stimulus
from medrx.report import cpu_seconds
from benches import lane

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ctle", "summer", "slicer", "cml_latch", "cml_divider", "clock_buffer", "cml_to_cmos", "bias"]
LEAVES = ["pad_esd", "termination"] + CELLS
PARENTS = ["frontend", "dfe", "demux2", "demux4", "clocking", "slice"]
HBT = "npn13g2"
KIT_DEVICES = {HBT, "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil",
               "cap_cmim", "cparasitic", "dantenna", "dpantenna", "diodevdd_2kv", "diodevss_2kv",
               "diodevdd_4kv", "diodevss_4kv"}
GROUND = {"0", "gnd"}

# running: power-up with the clock held, then dividers released and clock and data started
RESET_RELEASE = 4.0e-9
CLOCK_RUN = 4.0e-9
DATA_START = 4.0e-9
CLOCK_START = 4.2e-9
RUN_SAVED = 3.8e-9
RUN_STOP = 5.4e-9

# With a 20 ps step the transient stopped at 3.36 ns on the bias follower (typical), so keep 5 ps.
MAX_STEP = 5e-12

# Every node gets a shunt to vss, or the floating emitters of idle pairs leave no operating point.
# The shunt pulls those emitters down by some tens of millivolts, so the least that converges is used.
# A part tries the settings that converged for it at every corner first, because a failed
# operating point costs more than a good one.
IDLE_SOLVERS = [("sparse", 1e12), ("klu", 1e12), ("sparse", 1e11)]
IDLE_FIRST = {"dividers": ("klu", 1e12)}
IDLE_SWEEP_FROM = 0.9
IDLE_SWEEP_STEP = 0.025
DATA_BITS = 32


class NetlistError(ValueError):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


@dataclass(frozen=True)
class Device:
    block: str
    path: str
    collector: str
    base: str
    emitter: str


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return [(number, line.lower()) for number, line in lines]


def instance(words, number=0):
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
    if len(plain) < 2:
        raise NetlistError(f"line {number}: instance {words[0]} without nodes or model")
    return words[0], plain[:-1], plain[-1]


def read_subcircuits(text, known=None):
    """Every .subckt of text by name, each with its ports and its instances (name, nodes, model)."""
    subcircuits = dict(known or {})
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            if len(words) < 2 or not ports:
                raise NetlistError(f"line {number}: .subckt without a name or ports")
            current = Subcircuit(words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is not None and words[0].startswith("x"):
            current.instances.append(instance(words, number))
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subcircuits


def hbts(subcircuits, top, cells=CELLS):
    """Every HBT below the instances top (name, nodes, model), with the leaf cell that holds it."""
    devices = []

    def expand(instance, nodes, model, prefix, block):
        if model == HBT:
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}{instance}: an npn13G2 takes 4 nodes, not {len(nodes)}")
            if block is not None:
                devices.append(Device(block, prefix + instance, *nodes[:3]))
            return
        if model in KIT_DEVICES:
            return
        if model not in subcircuits:
            raise NetlistError(f"{prefix}{instance}: no subcircuit {model}")
        subcircuit = subcircuits[model]
        if len(nodes) != len(subcircuit.ports):
            raise NetlistError(f"{prefix}{instance}: {model} takes {len(subcircuit.ports)} nodes, not {len(nodes)}")
        inner = prefix + instance + "."
        net = dict(zip(subcircuit.ports, nodes))
        for name, child_nodes, child_model in subcircuit.instances:
            mapped = [net.get(node, node if node in GROUND else inner + node) for node in child_nodes]
            expand(name, mapped, child_model, inner, model if model in cells else block)

    for name, nodes, model in top:
        expand(name, nodes, model, "", None)
    return devices


def worst(devices, figures):
    """Largest vce and base-collector forward bias of each block, with the device that reaches it."""
    result = {}
    for device in devices:
        if device.path not in figures:
            raise NetlistError(f"no figure for {device.path}")
        vce, vbc = figures[device.path]
        entry = result.setdefault(device.block, {"vce": (float("-inf"), ""), "vbc": (float("-inf"), "")})
        if vce > entry["vce"][0]:
            entry["vce"] = (vce, device.path)
        if vbc > entry["vbc"][0]:
            entry["vbc"] = (vbc, device.path)
    return result


def bench_body():
    outputs = lane.LANES + lane.ERROR_LANES
    lines = ["Xslice " + " ".join(lane.SLICE_PORTS) + " slice"]
    lines += [f"Xload{name} {name} ck1g vdd vss stage1_inputs" for name in outputs]
    lines += ["Xloadck ck1g ck1g vdd vss stage1_inputs"]
    return lines


def top_instances(lines):
    return [instance(line.lower().split()) for line in lines]


def includes():
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
             f'.include "{lane.LOADS}"']
    return lines + [f'.include "{ROOT / "circuits" / (name + ".spice")}"' for name in PARENTS]


def measure_lines(devices, state, last=False):
    """Largest vce and vbc of each device over the run, or at its last point."""
    lines = ["let end = length(v(vcc)) - 1", "let vcc_end = v(vcc)[end]", 'echo "soa_vcc $&vcc_end"'] if last else []
    for index, device in enumerate(devices):
        lines += [f"let vce = v({device.collector}) - v({device.emitter})",
                  f"let vbc = v({device.base}) - v({device.collector})"]
        lines += ["let vce = vce[end]", "let vbc = vbc[end]"] if last else ["let vce = vecmax(vce)", "let vbc = vecmax(vbc)"]
        lines.append(f'echo "soa {state} {index} $&vce $&vbc"')
    return lines


def save_lines(devices, per_line=40):
    """Save commands for the nets of the devices alone. With every vector of the slice kept, the
    measurement after the running transient took about 40 CPU s."""
    nodes = sorted({node for device in devices for node in (device.collector, device.base, device.emitter)})
    return ["save " + " ".join(nodes[start:start + per_line]) for start in range(0, len(nodes), per_line)]


def powered_sources(levels):
    lines = [f"V{name} {name} 0 {lane.ramp(level)}" for name, level in lane.SUPPLIES.items()] + ["Vss vss 0 0"]
    return lines + lane.static_levels(levels, powered=True)


def clock_from(start, stop, reference):
    """The bench clock held with ckp low until start, then running at 8 GHz until stop."""
    period = 1 / stimulus.CLOCK_FREQUENCY
    ramp = float(stimulus.on_grid(stimulus.CLOCK_EDGE * stimulus.RAMP_PER_20_80))
    times, level = [0.0], [0.0]
    edge = start
    while edge + ramp < stop:
        times += [edge, edge + ramp]
        level += [level[-1], 1 - level[-1]]
        edge += period / 2
    times.append(stop)
    level.append(level[-1])
    low, high = -lane.CLOCK_SWING / 2, lane.CLOCK_SWING / 2
    points = {"p": [low + (high - low) * x for x in level], "n": [high - (high - low) * x for x in level]}
    lines = []
    for side, values in points.items():
        corners = " ".join(f"{stimulus.grid_time(t)} {v:.6g}" for t, v in zip(times, values))
        lines += [f"Vclock{side} clock_s{side} {reference} PWL({corners})",
                  f"Rclock{side} clock_s{side} ck8{side} {stimulus.CLOCK_RESISTANCE:g}"]
    return lines


# idle neighbours: every cml output rests at vcc behind its load, and the pads behind the termination
IDLE_PARTS = {
    "frontend": ("Xfrontend padp padn cp cn {trim} {boost} mute vbt vterm vcc vdd vss frontend", {"padp": 43, "padn": 43}),
    "dfe": ("Xdfe cp cn c8p c8n dep den eep een dop don eop eon {codes} vbt vcc vdd vss dfe",
            {"cp": 200, "cn": 200, "c8p": 1000, "c8n": 1000}),
    "clock_buffer": ("Xckbuf ck8p ck8n c8p c8n clock_en vbt vcc vdd vss clock_buffer", {}),
    "dividers": ("Xdiv4 c8p c8n c4ip c4in c4qp c4qn reset_n vbt vcc vdd vss cml_divider\n"
                 "Xdiv2e c4ip c4in c2ep c2en c2eqp c2eqn reset_n vbt vcc vdd vss cml_divider drive=3\n"
                 "Xdiv2o c4qp c4qn c2op c2on c2oqp c2oqn reset_n vbt vcc vdd vss cml_divider drive=3\n"
                 "Xdiv1 c2ep c2en c1p c1n c1qp c1qn reset_n vbt vcc vdd vss cml_divider drive=2\n"
                 "Xc1g c1p c1n ck1g vbt vcc vdd vss cml_to_cmos series=5.33u", {"c8p": 1000, "c8n": 1000}),
    "demux4": ("Xdemuxe dep den eep een c4ip c4in c2ep c2en e0 e1 e2 e3 erre vbt vcc vdd vss demux4",
               {"dep": 330, "den": 330, "eep": 330, "een": 330, "c4ip": 1000, "c4in": 1000, "c2ep": 1000, "c2en": 1000}),
}


def part_line(part):
    return IDLE_PARTS[part][0].format(trim=" ".join(lane.bits("trim", 4)), boost=" ".join(lane.bits("boost", 5)),
                                      codes=" ".join(lane.CODE_PORTS))


def idle_deck(part, devices, levels, solver="sparse", shunt=1e12, clock_high=True):
    """One part of the slice in idle, its inputs from idle neighbours.

    The operating point is reached by sweeping vcc up from IDLE_SWEEP_FROM with every vcc-level
    source tied to it, because a plain operating point of an idle clock buffer fails at the slow
    and cold corners.
    """
    vcc = float(os.environ["SIGNOFF_VCC"])
    line, inputs = part_line(part), IDLE_PARTS[part][1]
    lines = [f"* medrx soa idle {part}", f".option {solver} rshunt={shunt:g}", *includes()]
    lines += ["Vvcc vcc 0 DC {vcc}", "Vvdd vdd 0 DC {vdd}", "Vss vss 0 0"]
    lines += [f"V{name} {name} vcc DC 0" for name, level in lane.SUPPLIES.items() if level == "vcc" and name != "vcc"]
    lines += lane.static_levels(levels | {"bias_en": 0, "clock_en": 0, "reset_n": 0}, powered=False)
    lines += [f"Ridle{node} vcc {node} {resistance}" for node, resistance in inputs.items()]
    if part == "clock_buffer":
        low, high = -lane.CLOCK_BELOW_VCC - lane.CLOCK_SWING / 4, -lane.CLOCK_BELOW_VCC + lane.CLOCK_SWING / 4
        low, high = (low, high) if clock_high else (high, low)
        lines += [f"Vclockp clock_sp vcc DC {high:.6g}", f"Vclockn clock_sn vcc DC {low:.6g}",
                  f"Rclockp clock_sp ck8p {stimulus.CLOCK_RESISTANCE:g}", f"Rclockn clock_sn ck8n {stimulus.CLOCK_RESISTANCE:g}"]
    lines += line.splitlines() + ["Xbias bias_en vbt vcc vdd vss bias", "Xwvbt vbt vss cparasitic c=200f"]
    control = [".control", f"dc Vvcc {IDLE_SWEEP_FROM:g} {vcc:g} {IDLE_SWEEP_STEP:g}",
               *measure_lines(devices, "idle", last=True), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def active_deck(devices, levels):
    """From power-up with the bias on, then the dividers released, the clock started and data sent."""
    vcc = float(os.environ["SIGNOFF_VCC"])
    sent = stimulus.prbs7(DATA_BITS)
    lines = ["* medrx soa running", ".option klu rshunt=1e12", *includes(),
             channel.spice_netlist(), "Xchannel txp txn padp padn channel"]
    lines += powered_sources(levels | {"bias_en": 1})
    lines += lane.release("reset_n", RESET_RELEASE) + lane.release("clock_en", CLOCK_START)
    lines += stimulus.driver_lines(sent, "txp", "txn", "vtx", ui=lane.UI, start=DATA_START).splitlines()
    lines += [f"Vclock_cm clock_cm 0 {lane.ramp(vcc - lane.CLOCK_BELOW_VCC)}"]
    lines += clock_from(CLOCK_RUN, RUN_STOP, "clock_cm")
    lines += bench_body()
    control = [f".tran 1p {stimulus.grid_time(RUN_STOP)} {stimulus.grid_time(RUN_SAVED)} {MAX_STEP:g} uic",
               ".control", *save_lines(devices), "run", "rusage all", *measure_lines(devices, "active"), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def part_instances(part):
    return top_instances(part_line(part).splitlines() + ["Xbias bias_en vbt vcc vdd vss bias"])


def read_figures(text, devices, state):
    """Largest vce and vbc of each device over the soa lines of one state in an ngspice log."""
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "soa":
            continue
        if len(words) != 5 or words[1] != state:
            raise NetlistError(f"garbled soa line: {line!r}")
        index = int(words[2])
        if not 0 <= index < len(devices):
            raise NetlistError(f"soa line for no device: {line!r}")
        vce, vbc = float(words[3]), float(words[4])
        path = devices[index].path
        old = figures.get(path, (float("-inf"), float("-inf")))
        figures[path] = (max(old[0], vce), max(old[1], vbc))
    missing = [device.path for device in devices if device.path not in figures]
    if missing:
        raise NetlistError(f"{len(missing)} devices without figures, first {missing[0]}")
    return figures


def netlist_text_from(paths):
    return "\n".join(Path(path).read_text() for path in list(paths) + [lane.LOADS])


def netlist_text():
    return netlist_text_from([os.environ["SIGNOFF_NETLIST"]] + [ROOT / "circuits" / f"{name}.spice" for name in PARENTS])


def merge(results, more):
    for block, entry in more.items():
        old = results.setdefault(block, entry)
        for key in ("vce", "vbc"):
            if entry[key][0] > old[key][0]:
                old[key] = entry[key]


def run(deck, folder, name):
    """cpu seconds of one ngspice run and its log, or None when it fails."""
    try:
        cpu = lane.run_ngspice(deck, folder, name)
    except RuntimeError:
        return None, None
    return cpu, (Path(folder) / f"{name}.log").read_text(errors="replace")


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    folder = Path(os.environ["SIGNOFF_DIR"])
    subcircuits = read_subcircuits(netlist_text())
    _, levels = lane.read_codes()
    results = {"active": {}, "idle": {}}

    devices = hbts(subcircuits, top_instances(bench_body()))
    cpu, text = run(active_deck(devices, levels), folder, "active")
    if text is None:
        raise RuntimeError("the running slice failed; see active.log")
    results["active"] = worst(devices, read_figures(text, devices, "active"))

    # the bench clock may run on in idle, so the clock buffer is held in both of its input states
    runs = [(part, True) for part in IDLE_PARTS] + [("clock_buffer", False)]
    for part, clock_high in runs:
        devices = hbts(subcircuits, part_instances(part))
        name = f"idle_{part}" if clock_high else f"idle_{part}_inverted"
        first = IDLE_FIRST.get(part, IDLE_SOLVERS[0])
        for solver, shunt in [first] + [setting for setting in IDLE_SOLVERS if setting != first]:
            cpu, text = run(idle_deck(part, devices, levels, solver, shunt, clock_high), folder, f"{name}_{solver}_{shunt:g}")
            if text is not None:
                break
        else:
            raise RuntimeError(f"no idle operating point of {part} converged")
        ends = [float(line.split()[1]) for line in text.splitlines() if line.startswith("soa_vcc ")]
        if len(ends) != 1 or abs(ends[0] - float(os.environ["SIGNOFF_VCC"])) > 1e-3:
            raise RuntimeError(f"the idle sweep of {part} did not end at vcc")
        merge(results["idle"], worst(devices, read_figures(text, devices, "idle")))

    for block in CELLS:
        for key in ("vce", "vbc"):
            figures = {}
            for state in ("active", "idle"):
                if block not in results[state]:
                    raise RuntimeError(f"no {state} figures for {block}")
                value, path = results[state][block][key]
                figures[state] = value
                print(f"{block}_{key}_{state}_v = {value:.4f}")
                print(f"# {block} {key} {state} largest at {path}")
            print(f"{block}_{key}_v = {max(figures.values()):.4f}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
