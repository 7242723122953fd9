"""Block figures of one corner, from short ngspice runs of the corner's netlist.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, takes vbt from the bias block and loads
each block with its next stage. ``characterise`` returns a medrx.model.Figures.
"""

import os
import subprocess
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from medrx import channel, measure, model, stimulus

ROOT = Path(__file__).resolve().parent.parent
UI = stimulus.UI
SUMMER_LOADS = ROOT / "benches" / "summer_loads.spice"
PARENTS = ["frontend", "dfe", "clocking"]
SUPPLIES = {"vcc": "vcc", "vdd": "vdd", "vterm": "vcc", "vtx": "vcc"}

# front end: 1 / AC_STEP is the pulse record, which must outlast the channel's tail
AC_STEP = 100e6
AC_POINTS = 400
PULSE_STEP = 0.25e-12
SPLIT = 0.55
RETRY_SPLIT = 0.6
BASELINE_END = 1.0e-9
NOISE_BANDWIDTH = 16e9
INPUT_NOISE = 1e-3

# stored pulse: a common time axis for every boost code, fine around the main cursor and coarse on
# the tail, which still sums to about 3 mV of ISI beyond 30 UI
STORE_STEP = 1e-12
STORE_BEFORE = 4 * UI
TAIL_AFTER = 16 * UI
TAIL_STEP = 10e-12
STORE_AFTER = 110 * UI

# trim
TRIM_TARGET = 43.0
TRIM_TEMP = 27

# dc thresholds at the summer output, latches held transparent
SWEEP_LIMIT = 0.45
SWEEP_STEP = 16e-3
CML_HIGH_DROP = 0.0
CML_LOW_DROP = 0.25
CML_RESISTANCE = 250.0
CTLE_RESISTANCE = 200.0

# slicer transient
CLOCK_HIGH_BELOW_VCC = 0.75
CLOCK_LOW_BELOW_VCC = 1.0
SLICER_EDGE = 5e-12
LARGE_INPUT = 0.15
TIMING_INPUT = 0.035
SENSITIVITY_INPUTS = [4e-3, 6e-3, 8e-3, 10e-3, 12e-3, 14e-3, 16e-3, 18e-3, 20e-3, 24e-3, 28e-3, 32e-3]
APERTURE_INPUT = 0.035
APERTURE_OFFSETS = np.arange(-40e-12, 0.1e-12, 4e-12)
# setup: a 25 mV bit after 150 mV of the other sign, stepped at these times before the closing edge
SETUP_INPUT = 0.025
SETUP_OFFSETS = -UI / 2 + 2e-12 * np.arange(-3, 12)
READ_AFTER = 0.8 * UI

# bias
VBT_START = 0.9

# clock path
CLOCK_SWING = 0.5
CLOCK_BELOW_VCC = 0.875
POWER_UP = 300e-12
CLOCK_START = 3.0e-9
# At the slow corner the buffer's swing still grows by about 1 percent every 100 ps at 4.5 ns,
# which left too few full-swing edges, so the deck runs on to 5 ns.
CLOCK_STOP = 5.0e-9
CLOCK_SETTLE = 0.4e-9
FULL_SWING = 0.9
MAX_STEP = 2e-12


def bits(name, count):
    return [f"{name}{index}" for index in range(count)]


def code_bits(value, count):
    if not 0 <= value < 2 ** count:
        raise ValueError(f"code {value} does not fit {count} bits")
    return [(value >> index) & 1 for index in range(count)]


def signed_code_bits(value, count):
    if not -(2 ** (count - 1)) <= value < 2 ** (count - 1):
        raise ValueError(f"signed code {value} does not fit {count} bits")
    return code_bits(value % 2 ** count, count)


def code_levels(name, value, count=6, signed=False):
    return dict(zip(bits(name, count), (signed_code_bits if signed else code_bits)(value, count)))


# The logic decodes the tap code and registers every element of the summers' tap dac: the bit 0
# and bit 1 cells, units 1 to 15 of bits 2 to 5 in thermometer order, then the same elements of
# the complement dac.
TAP_ELEMENTS = ["bit0", "bit1"] + [f"unit{unit}" for unit in range(1, 16)]
TAP_COMPLEMENTS = ["bitc0", "bitc1"] + [f"unitc{unit}" for unit in range(1, 16)]
TAP_PORTS = [f"tap{name}" for name in TAP_ELEMENTS + TAP_COMPLEMENTS]


def tap_levels(code):
    """Levels of TAP_PORTS for a tap code, as the logic drives them."""
    enables = code_bits(code, 6)[:2] + [int(code >> 2 >= unit) for unit in range(1, 16)]
    return dict(zip(TAP_PORTS, enables + [1 - level for level in enables]))


def tap_nets(code, high, low):
    """TAP_PORTS tied to the nets high and low for a fixed tap code."""
    return [high if level else low for level in tap_levels(code).values()]


def corner():
    return {"name": os.environ.get("SIGNOFF_CORNER", "unknown"),
            "vcc": float(os.environ["SIGNOFF_VCC"]), "vdd": float(os.environ["SIGNOFF_VDD"])}


def includes(parents=()):
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return lines + [f'.include "{ROOT / "circuits" / (name + ".spice")}"' for name in parents]


def supply_lines(ramp=None):
    if ramp is None:
        lines = [f"V{name} {name} 0 DC {{{level}}}" for name, level in SUPPLIES.items()]
    else:
        lines = [f"V{name} {name} 0 {ramp_to(level)}" for name, level in SUPPLIES.items()]
    return lines + ["Vss vss 0 0"]


def ramp_to(level):
    """Supplies and static levels rise from zero, so a transient needs no operating point."""
    return f"PWL(0 0 {stimulus.grid_time(POWER_UP)} {{{level}}})"


def static_levels(levels, powered=False):
    lines = []
    for name, level in levels.items():
        value = (ramp_to("vdd") if powered else "DC {vdd}") if level else "DC 0"
        lines += [f"V{name} {name}_src 0 {value}", f"R{name} {name}_src {name} 100"]
    return lines


def bias_lines(powered=False):
    lines = static_levels({"bias_en": 1}, powered) + ["Xbias bias_en vbt vcc vdd vss bias",
                                                      "Xwvbt vbt vss cparasitic c=200f"]
    if powered:
        return lines

    # the operating point of the dfe at the cold corner failed every stepping method until vbt
    # was given a starting value near its running level
    return lines + [f".nodeset v(vbt)={VBT_START:g}"]


def alter_levels(levels, vdd):
    return [f"alter V{name} dc = {vdd if level else 0}" for name, level in levels.items()]


def run_ngspice(deck, folder, name, strict=True):
    """Run one deck in folder and return its CPU seconds; a failed run raises. When not strict,
    only a run that ngspice itself ends with an error raises, and the caller checks its outputs."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    failed = status != 0 or strict and any(word in text for word in ["simulation(s) aborted", "Timestep too small",
                                                                     "no such vector", "doAnalyses: ", "Error:"])
    if failed:
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu_{name}_s = {cpu:.1f}")
    return cpu


def read_waves(path):
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"garbled waveform file {path}")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_ac(path):
    """Frequency and the complex responses of an ac wrdata file, a real and an imaginary column each."""
    data = np.loadtxt(path, ndmin=2)
    if data.ndim != 2 or data.shape[1] < 3 or data.shape[1] % 2 != 1:
        raise ValueError(f"garbled ac file {path}")
    return data[:, 0], [data[:, 2 * k + 1] + 1j * data[:, 2 * k + 2] for k in range(data.shape[1] // 2)]


def read_printed(path, names):
    """Values echoed as 'name = value' in an ngspice log."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            found[parts[0].strip()] = float(parts[1].split()[0])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return found


def netlist_label(path):
    """'extracted summer and slicer' or 'schematic', from the cells of a sign-off netlist."""
    drawn = [cell for cell, extracted in netlist_sources(path).items() if extracted]
    return f"extracted {' and '.join(drawn)}" if drawn else "schematic"


def netlist_sources(path):
    """Cells of a sign-off netlist, each marked True where its body is an extracted layout."""
    sources, before = {}, ""
    for line in Path(path).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            sources[fields[1]] = before.startswith(f"* {fields[1]}, extracted")
        if line.strip():
            before = line.strip()
    if not sources:
        raise ValueError(f"{path} holds no subcircuit")
    return sources


def crossings(t, v, level, rising=None):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# termination trim

def trim_deck():
    """Leg resistance of every trim code at 27 C on the corner's process, seen at the pad."""
    lines = ["* medrx termination trim", ".option sparse", *includes(["frontend"]), f'.include "{SUMMER_LOADS}"',
             *supply_lines(), *bias_lines(),
             "Vportp portp 0 DC {vcc-0.43} AC 0.5", "Vportn portn 0 DC {vcc-0.43} AC -0.5",
             "Rportp portp padp 50", "Rportn portn padn 50",
             f"Xfrontend padp padn cp cn {' '.join(bits('trim', 4) + bits('boost', 5))} mute vbt vterm vcc vdd vss frontend",
             *summer_pairs("cp", "cn")]
    lines += static_levels(code_levels("trim", 0, 4) | code_levels("boost", 16, 5) | {"mute": 0})
    control = [".control", f"option temp={TRIM_TEMP}"]
    vdd = corner()["vdd"]
    for code in range(16):
        control += alter_levels(code_levels("trim", code, 4), vdd)
        control += ["ac lin 1 10e6 10e6",
                    "let zd = real((v(padp) - v(padn))/((v(portp) - v(padp))/50))",
                    f"let leg{code} = zd/2", f"echo \"leg_{code} = $&leg{code}\"", "destroy"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def summer_pairs(plus, minus):
    """Main pairs of both summers with their tails, the ctle's load where no tap is needed."""
    lines = []
    for side in ("e", "o"):
        lines += [f"XQs{side}p cs{side}n {plus} es{side} vss npn13G2 Nx=1",
                  f"XQs{side}n cs{side}p {minus} es{side} vss npn13G2 Nx=1",
                  f"XQs{side}t es{side} vbt ts{side} vss npn13G2 Nx=1 m=6",
                  f"XRs{side}t ts{side} fs{side} vss rppd w=1u l=1.28u m=6",
                  f"XMs{side}f fs{side} vdd vss vss sg13_lv_nmos w=120u l=0.13u",
                  f"XRs{side}u vdd fs{side} vss rhigh w=0.5u l=100u",
                  f"XRs{side}a vcc cs{side}n vss rppd w=2u l=1.2u",
                  f"XRs{side}b vcc cs{side}p vss rppd w=2u l=1.2u"]
    return lines


def trim_code(folder):
    cpu = run_ngspice(trim_deck(), folder, "trim")
    legs = read_printed(Path(folder) / "trim.log", [f"leg_{code}" for code in range(16)])
    legs = np.array([legs[f"leg_{code}"] for code in range(16)])
    if not np.all(np.isfinite(legs)) or np.any(legs <= 0):
        raise ValueError("trim run gave no leg resistance")
    code = int(np.argmin(np.abs(legs - TRIM_TARGET)))
    return code, float(legs[code]), cpu


# front end

def front_end_deck(trim, boosts, prefix, split=SPLIT):
    """Small-signal admittance at the pads and gain from the pads to the even summer, per boost code.

    The channel is not in the deck, because with its ladder every boost code's operating point
    needed true gmin stepping at the slow corner (about 9 CPU seconds a code). It is put back in
    front_end_pulses from the same ladder evaluated as a two-port. The pads are driven from the
    driver's pull-ups and the channel's DC resistance. The driver's current is split evenly, so
    the front end is linearised at the middle of the data swing, where the inner eye lies; with
    the driver sending zeros, the DC level compresses the CTLE and the summer and h0 reads 15
    percent low. The split is 55 to 45, because an exact balance left Newton without a solution
    (boost 4 at the fast corner). The tap pairs' inputs sit at one level, so the tap adds no signal. Each tap dac keeps one step on,
    because a dac with every cell off leaves the tap pair's emitters floating and the operating
    point fails. Each summer is loaded by the data inputs of its two slicers in their tracking half.
    A mismatch sample of this deck would draw one set of deviations for both summers.
    """
    current = stimulus.DRIVER_CURRENT
    series = channel.R_DC * channel.LENGTH
    # Every boost code's operating point fails direct Newton and takes gmin stepping, which is
    # most of the run, so the deck skips the direct attempt and solves under KLU. KLU needs the
    # 1 Gohm shunt for the floating emitters of the dac cells that the tap code turns off, or
    # the slow corner finds no operating point.
    lines = ["* medrx front end ac", ".option klu rshunt=1e9 noopiter", *includes(["frontend"]),
             f'.include "{SUMMER_LOADS}"', *supply_lines(), *bias_lines(),
             f"Itxp txp 0 DC {current * split:.6g} AC -1", f"Itxn txn 0 DC {current * (1 - split):.6g} AC 1",
             f"Rtxp vtx txp {stimulus.DRIVER_RESISTANCE:g}", f"Rtxn vtx txn {stimulus.DRIVER_RESISTANCE:g}",
             f"Rchp txp chp {series:.6g}", f"Rchn txn chn {series:.6g}",
             "Vpadp chp padp DC 0", "Vpadn chn padn DC 0",
             "Vtap tapmid 0 DC {vcc-0.125}", f"Rtapp tapmid tapp {CML_RESISTANCE:g}", f"Rtapn tapmid tapn {CML_RESISTANCE:g}"]
    lines += static_levels(code_levels("trim", trim, 4) | code_levels("boost", 0, 5) | tap_levels(1) | {"mute": 0})
    taps = " ".join(TAP_PORTS)
    # Both summers see the same inputs, codes and loads, so one instance of two in parallel with
    # all four slicer loads is the same circuit and takes 40 percent less CPU time.
    lines += [f"Xfrontend padp padn cp cn {' '.join(bits('trim', 4) + bits('boost', 5))} mute vbt vterm vcc vdd vss frontend",
              f"Xsum cp cn tapp tapn sep sen {taps} vbt vcc vdd vss summer m=2",
              "Xloadde sep sen vbt vcc vss slicer_inputs", "Xloadee sep sen vbt vcc vss slicer_inputs",
              "Xloaddo sep sen vbt vcc vss slicer_inputs", "Xloadeo sep sen vbt vcc vss slicer_inputs"]
    control = [".control", "set wr_singlescale"]
    vdd = corner()["vdd"]
    for boost in boosts:
        control += alter_levels(code_levels("boost", boost, 5), vdd)
        control += [f"ac lin {AC_POINTS} {AC_STEP:g} {AC_STEP * AC_POINTS:g}",
                    f"wrdata {prefix}{boost}.txt v(sep) - v(sen) v(padp) - v(padn) i(Vpadp) - i(Vpadn)", "destroy"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def through_channel(f, summer, pad, current):
    """Summer and pad responses to an odd-mode current at the far end, through the channel ladder.

    summer and pad are the differential voltages and current the differential pad current of the
    deck, which give the pads' odd-mode admittance and the gain from pads to summer. The far end
    is the driver's pull-up and pin capacitance, and the channel is one line of the pair (its odd
    mode), so the pad voltage of each line is half the differential one.
    """
    admittance = current / pad
    gain = summer / pad
    a, b, c, d = (channel.ladder_network(f, end_caps=False).a[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    source = 1 / stimulus.DRIVER_RESISTANCE + 2j * np.pi * f * stimulus.DRIVER_PIN_CAPACITANCE
    line = 1 / (source * (a + b * admittance) + c + d * admittance)
    return gain * 2 * line, 2 * line


def front_end_pulses(path):
    """(t, summer pulse, pad pulse, f, summer over pad) from one ac file, the pulse launched at 0.

    measure.pulse_response takes the real part of the lowest frequency as the DC value, and the
    channel's delay turns that phase by about 50 degrees at 100 MHz, so every pulse sits on a
    constant of about -0.4 mV. The record before BASELINE_END, which the channel's delay leaves
    empty, gives that constant, and it is taken off.
    """
    f, (summer, pad, current) = read_ac(path)
    summer, pad = through_channel(f, summer, pad, current)
    edge = float(stimulus.on_grid(stimulus.DRIVER_EDGE * stimulus.RAMP_PER_20_80))
    scale = stimulus.DRIVER_CURRENT / 2
    t, v = measure.pulse_response(f, scale * summer, UI, edge, PULSE_STEP)
    _, v_pad = measure.pulse_response(f, scale * pad, UI, edge, PULSE_STEP)
    before = t < BASELINE_END
    return t, v - np.mean(v[before]), v_pad - np.mean(v_pad[before]), f, summer / pad


def output_noise(f, transfer, bandwidth=NOISE_BANDWIDTH, rms=INPUT_NOISE):
    """rms at the summer of white noise of rms over 0 to bandwidth at the pads, through transfer."""
    inside = f <= bandwidth
    grid = np.concatenate([[0.0], f[inside], [bandwidth]])
    gain = np.abs(transfer[inside])
    power = np.concatenate([[gain[0] ** 2], gain ** 2, [np.interp(bandwidth, f, np.abs(transfer)) ** 2]])
    return rms * np.sqrt(np.trapezoid(power, grid) / bandwidth)


def front_end(folder, trim, boosts, tap_limit):
    """Pulses at the even summer output for each boost code on one time axis, with sampling instants,
    pad arrival and output noise. tap_limit (V) is the largest h1 that the tap can take off."""
    for boost in boosts:
        (Path(folder) / f"ac_boost{boost}.txt").unlink(missing_ok=True)
    cpu = run_ngspice(front_end_deck(trim, boosts, "ac_boost"), folder, "front_end", strict=False)

    # a code whose operating point failed gets a run of its own, further off the balance
    for boost in boosts:
        if not (Path(folder) / f"ac_boost{boost}.txt").exists():
            cpu += run_ngspice(front_end_deck(trim, [boost], "ac_boost", RETRY_SPLIT), folder, f"front_end_{boost}")
    return stored_pulses(folder, boosts, tap_limit) | {"cpu": cpu}


def stored_pulses(folder, boosts, tap_limit):
    """Pulses of the front end's ac files on the stored time axis, with instants, noise and pad arrival."""
    raw = {boost: front_end_pulses(Path(folder) / f"ac_boost{boost}.txt") for boost in boosts}
    samples = {boost: model.sampling_instant(t, v, UI, tap_limit) for boost, (t, v, *_) in raw.items()}
    start = float(np.floor((min(samples.values()) - STORE_BEFORE) / STORE_STEP) * STORE_STEP)
    tail = start + STORE_STEP * int(np.ceil((max(samples.values()) + TAIL_AFTER - start) / STORE_STEP))
    axis = np.concatenate([np.arange(start, tail - STORE_STEP / 2, STORE_STEP),
                           np.arange(tail, max(samples.values()) + STORE_AFTER, TAIL_STEP)])
    pulses, noise, pad = {}, {}, {}
    for boost, (t, v, v_pad, f, transfer) in raw.items():
        if axis[-1] > t[-1]:
            raise ValueError("the ac grid's record is shorter than the stored pulse")
        pulses[boost] = np.interp(axis, t, v)
        noise[boost] = output_noise(f, transfer)
        pad[boost] = float(t[np.argmax(v_pad)])
    return {"start": start, "step": STORE_STEP, "tail_start": tail, "tail_step": TAIL_STEP, "pulses": pulses, "samples": samples,
            "noise": noise, "pad": pad}


# summer and slicer thresholds

# states of the dc sweep: (ode, ref, tap, tap sense), the tap's sense 1 with tapp high. The reference
# step is taken between low codes, whose thresholds stay inside the summer's output range even
# when its gain is low. The first SWEPT_STATES are swept at the input, the rest read at zero input.
# The upper tap code is 62, which leaves the complement dac's smallest cell on, so the complement
# pair's common emitter does not float in any state, and the tap code changes only once.
DC_STATES = [(0, 0, 1, 1), (31, 8, 1, 1), (-32, 0, 1, 1), (0, 0, 1, -1), (0, 0, 62, -1), (0, 0, 62, 1)]
SWEPT_STATES = 3
RAMP_POINTS = 16


def dc_path(limit=SWEEP_LIMIT / 2, step=SWEEP_STEP / 2, ramp=RAMP_POINTS):
    """Breakpoints (point, state, input) of one continuous dc path through every state, and the
    points (point numbers, inputs) at which each state is read.

    The swept states run up and down in turn, with the codes moving between them in ramp points at
    the end of a sweep. The other states are read at zero input. The tap code changes at the top
    of the sweep, with the summer driven fully to one side, which is where a step of the code found
    its operating point at every corner.
    """
    count = int(round(2 * limit / step))
    path, reads, point = [(0, 0, -limit)], {}, 0

    def move(state, value, points=ramp):
        nonlocal point
        if path[-1][1:] != (state, value):
            point += points
            path.append((point, state, value))

    for state, (_, _, tap, _) in enumerate(DC_STATES):
        if state < SWEPT_STATES:
            move(state, path[-1][2])
            reads[state] = (np.arange(point, point + count + 1), np.linspace(path[-1][2], -path[-1][2], count + 1))
            move(state, -path[-1][2], count)
            continue
        level = limit if tap != DC_STATES[state - 1][2] else 0.0
        move(state - 1, level)
        move(state, level)
        move(state, 0.0)
        reads[state] = (np.array([point]), np.array([0.0]))
    return path, reads


def path_source(name, path, values, step=False):
    """Behavioural bench source that follows the path: values[state] at each breakpoint. With step,
    a new state's value is taken at the first point of the ramp into it."""
    corners = [(path[0][0], values[path[0][1]])]
    for (first, state, _), (last, after, _) in zip(path, path[1:]):
        if step and values[after] != values[state]:
            corners.append((first + 1, values[after]))
        corners.append((last, values[after]))
    points = ", ".join(f"{point}, {value:g}" for point, value in corners)
    return f"B{name} {name} 0 V = pwl(v(path), {points})"


def dfe_dc_deck(output, path, tap_step, shunt="1e10"):
    """Even summer with its data and error slicers held transparent, driven along one dc path
    through every state, so the operating point is found once.

    The tap pair is driven fully switched from CML levels through the slicer's load resistance.
    Each slicer output carries the slave latch (also transparent, since a held latch has no single
    operating point) and the tap pair of the other path's summer.
    """
    vcc, vdd = corner()["vcc"], corner()["vdd"]
    cml = f"{CML_RESISTANCE:g}"
    # KLU with a 10 Gohm shunt: the dac cells that a code turns off leave floating emitters. The
    # shunt draws a few nA, below a thousandth of the smallest dac cell.
    lines = ["* medrx dfe dc", f".option klu rshunt={shunt}", *includes(), *supply_lines(), *bias_lines(),
             "Vin_cm in_cm 0 DC {vcc-0.3}", "Ein in_n in_cm in_p in_cm -1",
             f"Rinp in_p inp {CTLE_RESISTANCE:g}", f"Rinn in_n inn {CTLE_RESISTANCE:g}",
             f"Vckp ckp_src 0 DC {{vcc-{CLOCK_HIGH_BELOW_VCC}}}", f"Vckn ckn_src 0 DC {{vcc-{CLOCK_LOW_BELOW_VCC}}}",
             "Rckp ckp_src ckp 50", "Rckn ckn_src ckn 50",
             f"Xsum inp inn tapp tapn yp yn {' '.join(TAP_PORTS)} vbt vcc vdd vss summer",
             "Xwyp yp vss cparasitic c=6f", "Xwyn yn vss cparasitic c=6f",
             f"Xdata yp yn ckp ckn dqp dqn {' '.join(bits('ode', 6))} vss vss vss vss vss vss vbt vcc vdd vss slicer",
             f"Xerror yp yn ckp ckn eqp eqn {' '.join(bits('oee', 6) + bits('ref', 6))} vbt vcc vdd vss slicer"]
    for name in ("d", "e"):
        lines += [f"Xslave{name} {name}qp {name}qn ckp ckn {name}sp {name}sn vbt vcc vdd vss cml_latch",
                  f"Xtap{name} tin tin {name}qp {name}qn {name}tp {name}tn {' '.join(tap_nets(63, 'hi', 'vss'))} vbt vcc vdd vss summer",
                  f"Xw{name}p {name}qp vss cparasitic c=10f", f"Xw{name}n {name}qn vss cparasitic c=10f"]
    lines += ["Vtin tin_src 0 DC {vcc-0.3}", f"Rtin tin_src tin {CTLE_RESISTANCE / 2:g}", "Vhi hi 0 DC {vdd}"]

    # path, input and the code and tap levels along it
    last = path[-1][0]
    lines += ["Vpath path 0 DC 0", "Bin in_p in_cm V = pwl(v(path), "
              + ", ".join(f"{point}, {value:g}" for point, _, value in path) + ")"]
    columns = {}
    for ode, ref, tap, sense in DC_STATES:
        levels = code_levels("ode", ode, signed=True) | code_levels("ref", ref) | tap_levels(tap)
        for name, level in levels.items():
            columns.setdefault(name, []).append(vdd * level)
        columns.setdefault("tapp", []).append(vcc - (CML_HIGH_DROP if sense > 0 else CML_LOW_DROP))
        columns.setdefault("tapn", []).append(vcc - (CML_LOW_DROP if sense > 0 else CML_HIGH_DROP))
    for name, values in columns.items():
        resistance = cml if name.startswith("tap") and name[3:4] in "pn" else "100"
        stepped = tap_step and name[:3] == "tap" and name[3:4] not in "pn"
        lines += [path_source(f"{name}_src", path, values, stepped), f"R{name} {name}_src {name} {resistance}"]
    lines += static_levels(code_levels("oee", 0, signed=True))
    # foot gate buffers start on, or the slow and fast corners find no operating point
    lines += [".nodeset " + " ".join(f"v({cell}.footgate)={{vdd}} v({cell}.footgateb)=0"
                                     for cell in ("xsum", "xdata", "xerror", "xtapd"))]
    control = [".control", "set wr_singlescale", f"dc Vpath 0 {last} 1",
               f"wrdata {output}_sweep.txt v(path) v(yp) - v(yn) v(dqp) - v(dqn) v(eqp) - v(eqn)"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def zero_crossing(x, y):
    """x where y first crosses zero, from a cubic through the sweep points."""
    index = np.nonzero(np.sign(y[1:]) != np.sign(y[:-1]))[0]
    if index.size == 0:
        raise ValueError("the sweep never crosses zero")
    k = index[0]
    spline = CubicSpline(x, y)
    return float(brentq(spline, x[k], x[k + 1]))


def dfe_dc(folder):
    """Thresholds, dac steps with their signs, tap weight and gain at the summer output (mV)."""
    path, reads = dc_path()
    # The tap code steps in one point. Its ramp lost Newton at the slow corner, but it is the last
    # fallback, and both gave the same figures to 0.001 percent at fast. Without the summer's
    # decoder the slow corner's first point needs the 1 Gohm shunt.
    attempts = [("dfe_dc", True, "1e10"), ("dfe_dc_shunt", True, "1e9"), ("dfe_dc_ramp", False, "1e9")]
    for name, step, shunt in attempts:
        try:
            cpu = run_ngspice(dfe_dc_deck("dfe_dc", path, tap_step=step, shunt=shunt), folder, name)
            break
        except RuntimeError:
            if name == attempts[-1][0]:
                raise
    return dc_figures(np.loadtxt(Path(folder) / "dfe_dc_sweep.txt", ndmin=2), path, reads) | {"cpu": cpu}


def dc_figures(waves, path, reads):
    """Figures of the dc path's output: columns point, summer output, data and error slicer outputs."""
    if waves.ndim != 2 or waves.shape[1] != 5 or waves.shape[0] != path[-1][0] + 1:
        raise ValueError("garbled dc file dfe_dc_sweep.txt")
    if not np.allclose(waves[:, 0], np.arange(waves.shape[0]), atol=1e-6):
        raise ValueError("the dc file's points are not the path's")
    data, error, tap = {}, {}, {}
    for state, (ode, ref, code, sense) in enumerate(DC_STATES):
        points, source = reads[state]
        order = np.argsort(source)
        points, source = points[order], source[order]
        y = waves[points, 2]
        if state < SWEPT_STATES:
            data[ode], error[ref] = 1e3 * zero_crossing(y, waves[points, 3]), 1e3 * zero_crossing(y, waves[points, 4])
        if state == 0:
            gain = float(CubicSpline(source, y)(0.0, 1)) / 2
        zero = np.nonzero(np.isclose(source, 0.0, atol=1e-9))[0]
        value = y[zero[0]] if zero.size else CubicSpline(source, y)(0.0)
        tap.setdefault((code, sense), 1e3 * float(value))
    weight = {code: (tap[code, -1] - tap[code, 1]) / 2 for code in (1, 62)}
    return {"threshold_zero_mv": data[0], "error_threshold_zero_mv": error[0],
            "offset_mv_per_code": (data[31] - data[-32]) / 63,
            "ref_mv_per_code": (error[8] - error[0]) / 8,
            "tap_mv_per_code": (weight[62] - weight[1]) / 61,
            "summer_gain_db": float(20 * np.log10(abs(gain)))}


# slicer timing, sensitivity and aperture

def slicer_pattern(sensitivity=True):
    """Cycles of the slicer transient: (kind, value, input at the closing edge, step time or None).

    An input with no step time moves during the hold phase of the cycle before. The timing cycles
    alternate in sign, as data bits of one path do, and each moves to a large input of the other
    sign (the other path's bit) in the hold phase before it and steps to its own small one half a
    UI before the closing edge. The aperture cycles step from -APERTURE_INPUT to +APERTURE_INPUT at
    the given offset from the edge, and the setup cycles move as the timing cycles do and step to
    SETUP_INPUT at the given offset.

    Without sensitivity two guard cycles stand in for the sensitivity cycles: the first one's input,
    which follows the last timing cycle, and the last one's, which sets the decision that the first
    aperture cycle starts from.
    """
    cycles = [("swing", 1, LARGE_INPUT, None), ("swing", -1, -LARGE_INPUT, None)]
    for _ in range(2):
        cycles += [("timing", 1, TIMING_INPUT, -UI / 2), ("timing", -1, -TIMING_INPUT, -UI / 2)]
    if sensitivity:
        for amplitude in SENSITIVITY_INPUTS:
            cycles += [("sensitivity", amplitude, amplitude, None), ("sensitivity", -amplitude, -amplitude, None)]
    else:
        cycles += [("guard", value, value, None) for value in (SENSITIVITY_INPUTS[0], -SENSITIVITY_INPUTS[-1])]
    for offset in APERTURE_OFFSETS:
        cycles += [("aperture", offset, APERTURE_INPUT, offset)]
    for offset in SETUP_OFFSETS:
        cycles += [("setup", offset, SETUP_INPUT, offset), ("setup", offset, -SETUP_INPUT, offset)]
    return cycles


def slicer_deck(output, first_closing, half, sensitivity=True):
    """Data slicer clocked at 8 GHz, its input from the summer's load resistance, loaded by its slave
    latch and the other path's summer tap pair, whose own outputs carry that path's slicer inputs."""
    vcc = corner()["vcc"]
    cycles = slicer_pattern(sensitivity)
    high, low = vcc - CLOCK_HIGH_BELOW_VCC, vcc - CLOCK_LOW_BELOW_VCC
    ramp = float(stimulus.on_grid(stimulus.CLOCK_EDGE * stimulus.RAMP_PER_20_80))
    times, levels = [0.0], [high]
    for n in range(len(cycles) + 1):
        closing = first_closing + 2 * half * n
        times += [closing - ramp / 2, closing + ramp / 2, closing + half - ramp / 2, closing + half + ramp / 2]
        levels += [high, low, low, high]
    stop = first_closing + 2 * half * len(cycles) + half

    # input: each value holds from the hold phase before its cycle; aperture cycles step near closing
    edge = float(stimulus.on_grid(SLICER_EDGE))
    input_times, input_levels = [0.0], [-LARGE_INPUT]
    for n, (kind, _, value, offset) in enumerate(cycles):
        closing = first_closing + 2 * half * n
        move = closing - 2 * half + half / 3
        if kind == "aperture":
            input_times += [move, move + edge, closing + offset - edge / 2, closing + offset + edge / 2]
            input_levels += [input_levels[-1], -value, -value, value]
        elif kind in ("setup", "timing"):
            large = -LARGE_INPUT * np.sign(value)
            input_times += [move, move + edge, closing + offset - edge / 2, closing + offset + edge / 2]
            input_levels += [input_levels[-1], large, large, value]
        elif offset is not None:
            input_times += [closing + offset - edge / 2, closing + offset + edge / 2]
            input_levels += [input_levels[-1], value]
        else:
            input_times += [move, move + edge]
            input_levels += [input_levels[-1], value]
    # The summer on the slicer's output has floating dac cells, which the operating point needs shunted.
    # At the slow corner the first direct Newton solve turns NaN and gmin and source stepping start from
    # it and fail, so the solve goes straight to gmin stepping.
    lines = ["* medrx slicer timing", ".option sparse rshunt=1e12 noopiter", *includes(), f'.include "{SUMMER_LOADS}"',
             *supply_lines(), *bias_lines(),
             *pwl_lines("Vckp", "ckp_src", "0", times, levels),
             *pwl_lines("Vckn", "ckn_src", "0", times, [high + low - level for level in levels]),
             f"Rckp ckp_src ckp {stimulus.CLOCK_RESISTANCE:g}", f"Rckn ckn_src ckn {stimulus.CLOCK_RESISTANCE:g}",
             "Vy_cm y_cm 0 DC {vcc-0.2}",
             *pwl_lines("Vy", "yp_src", "y_cm", input_times, [level / 2 for level in input_levels]),
             "Eyn yn_src y_cm yp_src y_cm -1", "Rdp yp_src dp 190", "Rdn yn_src dn 190",
             f"Xdut dp dn ckp ckn qp qn {' '.join(['vss'] * 12)} vbt vcc vdd vss slicer",
             "Xwqp qp vss cparasitic c=10f", "Xwqn qn vss cparasitic c=10f",
             "Xslave qp qn ckn ckp sqp sqn vbt vcc vdd vss cml_latch",
             "Vtin tin_src 0 DC {vcc-0.3}", f"Rtin tin_src tin {CTLE_RESISTANCE / 2:g}", "Vhi hi 0 DC {vdd}",
             f"Xtap tin tin qp qn sump sumn {' '.join(tap_nets(63, 'hi', 'vss'))} vbt vcc vdd vss summer",
             "Xwsp sump vss cparasitic c=6f", "Xwsn sumn vss cparasitic c=6f",
             "Xloadd sump sumn vbt vcc vss slicer_inputs", "Xloade sump sumn vbt vcc vss slicer_inputs",
             # no operating point at the slow corner unless the feet's gate buffers start on
             ".nodeset v(xdut.footgate)={vdd} v(xslave.footgate)={vdd} v(xtap.footgate)={vdd}",
             f".tran 0.5p {stimulus.grid_time(stop)} 0 1p",
             ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "let clock = v(ckp) - v(ckn)", "let q = v(qp) - v(qn)", "let tap = v(sump) - v(sumn)",
             "let y = v(dp) - v(dn)", f"wrdata {output} clock q tap y", ".endc", ".end"]
    return "\n".join(lines) + "\n", cycles


def pwl_lines(name, plus, minus, times, values):
    points = " ".join(f"{stimulus.grid_time(float(stimulus.on_grid(t)))} {v:.6g}" for t, v in zip(times, values))
    return [f"{name} {plus} {minus} PWL({points})"]


def decided(held, sense, swing):
    """A held output decides its bit when it reaches half the swing with the bit's sign."""
    return bool(np.sign(held) == np.sign(sense) and abs(held) >= swing / 2)


def slicer_sensitivity(cycles, held, swing):
    """Smallest input, after a decision of the other sign, from which every larger one is held at
    half the swing, with the held output of each cycle."""
    passed = {}
    for n, (kind, amplitude, _, _) in enumerate(cycles):
        if kind == "sensitivity":
            good = decided(held[n], amplitude, swing)
            passed[abs(amplitude)] = passed.get(abs(amplitude), True) and bool(good)
    if not passed:
        raise ValueError("no sensitivity cycles")
    sizes = sorted(passed)
    if not passed[sizes[-1]]:
        raise ValueError(f"the slicer does not resolve {1e3 * sizes[-1]:g} mV within the hold phase")
    sensitivity = sizes[-1]
    for size in reversed(sizes):
        if not passed[size]:
            break
        sensitivity = size
    return sensitivity


def slicer_timing(folder, sensitivity=True):
    """Clock to output, tap delay and rise at the loading summer, aperture and, with sensitivity,
    the slicer's sensitivity."""
    first = float(stimulus.on_grid(3 * UI))
    deck, cycles = slicer_deck("slicer.txt", first, UI, sensitivity)
    try:
        cpu = run_ngspice(deck, folder, "slicer")
    except RuntimeError:
        # with the slicer's output buffer the fast corner's gmin stepping failed where a first
        # direct Newton solve converged; the other corners start with gmin stepping as before
        cpu = run_ngspice(deck.replace(" noopiter", ""), folder, "slicer_newton")
    waves = read_waves(Path(folder) / "slicer.txt")
    figures = slicer_figures(waves["time"], waves["clock"], waves["q"], waves["tap"], cycles, UI, sensitivity)
    return figures | {"cpu": cpu}


def last_crossing(t, v, level, rising, start, end):
    """The last crossing of level in the given direction within start to end, or None."""
    window = (t >= start) & (t <= end)
    found = crossings(t[window], v[window], level, rising=rising)
    return float(found[-1]) if found.size else None


def decision_timing(t, q, tap, closing, held, half):
    """Clock to output and the tap's times of one decided cycle, by the slicer testbench's
    definition: from the closing clock crossing to the output's crossing of half its held value
    (held, read within the cycle's own hold phase). The output crosses within its own cycle, from
    the opening edge half a UI before the closing edge to the end of the hold phase, and the last
    crossing there counts, so a slicer that passes half its swing while still transparent reads
    a negative delay, and the next bit's track phase is never read. The tap is read likewise,
    from its level at the opening edge to its level at the end of the hold phase. Raises where the
    output or the tap makes no crossing."""
    rising = held > 0
    output = last_crossing(t, q, held / 2, rising, closing - half, closing + half)
    if output is None:
        raise ValueError(f"the slicer output does not reach half its held {1e3 * held:.1f} mV within its cycle")
    before, after = np.interp([closing - half, closing + half], t, tap)
    times = []
    for share in (0.1, 0.5, 0.9):
        when = last_crossing(t, tap, before + share * (after - before), after > before, closing - half, closing + half)
        if when is None:
            raise ValueError("the loading summer's tap does not follow the slicer within the cycle")
        times.append(when)
    return output - closing, times[1] - closing, times[2] - times[0]


def slicer_figures(t, clock, q, tap, cycles, half, sensitivity=True):
    """The slicer's figures from its transient: clock, output and tap waveforms over t, and the
    cycles of slicer_pattern. A timing cycle whose held output at the end of its hold phase is not
    at least half the swing of its own sign leaves the bit undecided, and the run fails."""
    closings = crossings(t, clock, 0.0, rising=False)
    if closings.size < len(cycles):
        raise ValueError("the slicer clock shows too few closing edges")
    closings = closings[:len(cycles)]
    held = np.interp(closings + READ_AFTER, t, q)
    swing = np.median(np.abs(held[[n for n, cycle in enumerate(cycles) if cycle[0] == "swing"]]))

    # clock to output and the tap at the loading summer, worst of both senses
    delays, taps, rises = [], [], []
    for n, (kind, sense, value, _) in enumerate(cycles):
        if kind != "timing":
            continue
        if not decided(held[n], sense, swing):
            raise ValueError(f"the slicer leaves a {1e3 * value:+.0f} mV bit after one of the other sign undecided: "
                             f"{1e3 * held[n]:.1f} mV held against a swing of {1e3 * swing:.1f} mV")
        delay, tap_delay, rise = decision_timing(t, q, tap, closings[n], held[n], half)
        delays.append(delay)
        taps.append(tap_delay)
        rises.append(rise)

    least = slicer_sensitivity(cycles, held, swing) if sensitivity else None

    # aperture: the spread of input step times that leave the held output short of half the swing,
    # and the step time that the decision follows
    offsets = np.array([cycle[1] for cycle in cycles if cycle[0] == "aperture"])
    outputs = np.array([held[n] for n, cycle in enumerate(cycles) if cycle[0] == "aperture"])
    if not (outputs[-1] < 0 < outputs[0]):
        raise ValueError("the aperture sweep does not cover the sampling instant")
    fine = np.linspace(offsets[0], offsets[-1], 1001)
    shares = np.interp(fine, offsets, outputs) / swing
    unresolved = fine[np.abs(shares) < 0.5]
    aperture = float(unresolved[-1] - unresolved[0]) if unresolved.size else float(offsets[1] - offsets[0])
    instant = float(fine[np.argmin(np.abs(shares))])
    setup = slicer_setup(cycles, held, swing)
    return {"clock_to_output_s": float(max(delays)), "tap_delay_s": float(max(taps)),
            "tap_rise_s": float(max(rises)), "sensitivity_mv": None if least is None else 1e3 * least,
            "aperture_s": aperture, "sampling_offset_s": instant, "held_swing_mv": 1e3 * float(swing),
            "setup_s": setup}


def slicer_setup(cycles, held, swing, edge=SLICER_EDGE):
    """Setup: the shortest time from the 90 percent point of a setup step to the closing edge for
    which that step and every earlier one of the same sense hold half the swing of their own sign,
    worse of both senses. A step at the earliest offset that is not so decided fails the run."""
    worst = None
    for sense in (1, -1):
        steps = sorted((offset, held[n]) for n, (kind, offset, value, _) in enumerate(cycles)
                       if kind == "setup" and np.sign(value) == sense)
        if not steps:
            raise ValueError("no setup cycles")
        latest = None
        for offset, value in steps:
            if not decided(value, sense, swing):
                break
            latest = offset
        if latest is None:
            raise ValueError(f"the slicer leaves a {1e3 * SETUP_INPUT:g} mV bit stepped {-1e12 * steps[0][0]:.1f} ps "
                             f"before the closing edge undecided")
        setup = -(latest + 0.4 * edge)
        worst = setup if worst is None else max(worst, setup)
    return float(worst)


# clock buffer delay

def clock_deck(output):
    """The clock path from power-up with the bias, loaded by both paths' latches; no channel or front end.

    The summers' inputs sit at the ctle's output common mode through its load resistance.
    """
    vcc = corner()["vcc"]
    codes = tap_levels(1) | code_levels("ref", 0)
    for name in ("ode", "oee", "odo", "oeo"):
        codes |= code_levels(name, 0, signed=True)
    ports = TAP_PORTS + bits("ref", 6) + bits("ode", 6) + bits("oee", 6) + bits("odo", 6) + bits("oeo", 6)
    lines = ["* medrx clock path", ".option klu rshunt=1e12", *includes(["dfe", "clocking"]),
             *supply_lines(ramp=True), *bias_lines(powered=True),
             f"Vclock_cm clock_cm 0 PWL(0 0 {stimulus.grid_time(POWER_UP)} {vcc - CLOCK_BELOW_VCC:g})"]
    lines += stimulus.clock_lines("ck8p", "ck8n", 0.0, CLOCK_SWING, 0.0, CLOCK_STOP, reference="clock_cm").splitlines()
    lines += static_levels(codes, powered=True)
    lines += [f"Vreset reset_src 0 PWL(0 0 {stimulus.grid_time(POWER_UP)} 0 {stimulus.grid_time(CLOCK_START - 0.5e-9)} 0 "
              f"{stimulus.grid_time(CLOCK_START - 0.45e-9)} {{vdd}})", "Rreset reset_src reset_n 100",
              f"Vclock_en clock_en_src 0 PWL(0 0 {stimulus.grid_time(CLOCK_START)} 0 "
              f"{stimulus.grid_time(CLOCK_START + 50e-12)} {{vdd}})", "Rclock_en clock_en_src clock_en 100",
              f"Vcm cm_src 0 {ramp_to('vcc-0.3')}", f"Rcmp cm_src cp {CTLE_RESISTANCE / 2:g}",
              f"Rcmn cm_src cn {CTLE_RESISTANCE / 2:g}",
              f"Xdfe cp cn c8p c8n dep den eep een dop don eop eon {' '.join(ports)} vbt vcc vdd vss dfe",
              "Xclocking ck8p ck8n c8p c8n c4ip c4in c4qp c4qn c2ep c2en c2op c2on ck1g clock_en reset_n vbt vcc vdd vss clocking",
              f".tran 1p {stimulus.grid_time(CLOCK_STOP)} 0 {MAX_STEP:g}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {output} v(c8p) v(c8n) v(vbt)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_delay(folder):
    cpu = run_ngspice(clock_deck("clock.txt"), folder, "clock")
    waves = read_waves(Path(folder) / "clock.txt")
    return buffer_delay(waves["time"], waves["v(c8p)"] - waves["v(c8n)"], CLOCK_START + CLOCK_SETTLE), cpu


def buffer_delay(t, clock, after):
    """Delay of the clock buffer, c8 rising after the given time against the source's rising edges
    at 0 mod 2 UI.

    Only edges whose cycle swings within FULL_SWING of the last cycle count, because a clock that
    starts late shows runt edges at another delay.
    """
    rises = crossings(t, clock, 0.0, rising=True)
    rises = rises[rises > after]
    swing = np.array([np.ptp(clock[(t > rise - 2 * UI) & (t <= rise)]) for rise in rises])
    rises = rises[swing >= FULL_SWING * swing[-1]] if rises.size else rises
    if rises.size < 3:
        raise ValueError("the clock buffer output does not run at full swing")
    return float(np.median(np.mod(rises, 2 * UI)))


# whole corner

SCOPES = ("all", "model", "lane")


def characterise(folder, generated_by, scope="all"):
    """Figures of the corner. The model (scope "model") needs every slicer figure and no clock
    delay. The lane (scope "lane") needs the clock buffer's delay for its clock phase and, of the
    slicer figures, only the tap's delay and rise and the sampling offset, so its slicer run has
    no sensitivity cycles. Scope "all" measures both."""
    if scope not in SCOPES:
        raise ValueError(f"scope must be one of {', '.join(SCOPES)}, not {scope!r}")
    trim, leg, cpu_trim = trim_code(folder)
    dc = dfe_dc(folder)
    response = front_end(folder, trim, range(model.BOOST_CODES), 1e-3 * (model.TAP_CODES - 1) * max(dc["tap_mv_per_code"], 0.0))
    cpu = {"trim": cpu_trim, "front_end": response["cpu"], "dfe_dc": dc["cpu"]}
    delay = None
    if scope != "model":
        delay, cpu["clock"] = clock_delay(folder)
    timing = slicer_timing(folder, sensitivity=scope != "lane")
    cpu["slicer"] = timing.pop("cpu")
    notes = {"leg_27c_ohm": leg, "summer_gain_db": dc["summer_gain_db"], "cpu_s": cpu,
             "netlist": netlist_label(os.environ["SIGNOFF_NETLIST"])}
    notes["held_swing_mv"] = timing.pop("held_swing_mv")
    return model.Figures(
        corner=corner()["name"], ui=UI, pulse_start=response["start"], pulse_step=response["step"],
        tail_start=response["tail_start"], tail_step=response["tail_step"],
        pulses_mv={boost: 1e3 * pulse for boost, pulse in response["pulses"].items()},
        sampling_s=response["samples"], noise_mv={boost: 1e3 * value for boost, value in response["noise"].items()},
        tap_mv_per_code=dc["tap_mv_per_code"], ref_mv_per_code=dc["ref_mv_per_code"],
        offset_mv_per_code=dc["offset_mv_per_code"], threshold_zero_mv=dc["threshold_zero_mv"],
        error_threshold_zero_mv=dc["error_threshold_zero_mv"], trim=trim, generated_by=generated_by,
        clock_delay_s=delay, pad_arrival_s=response["pad"], notes=notes, **timing)
