"""Lane testbench: PRBS7 from the far-end driver through the channel and the transistor slice.

Run by signoff as the command bench ``lane`` at each corner, or by hand with --standins to bring the
bench up on the behavioural stand-ins in benches/standins/.
"""

import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from medrx import channel, measure, stimulus

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BITRATE = 1 / UI
WARMUP_BITS = 32
PAIRING_MARGIN_MV = 10.0
COMPARED_BITS = 127
CODES = ROOT / "tests" / "cases" / "lane_codes.toml"
STANDINS = ROOT / "benches" / "standins" / "standins.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["frontend", "dfe", "demux2", "demux4", "clocking", "cmos_stage1", "cmos_demux8", "cmos_clocks", "cmos", "slice"]

# timing of the run
CLOCK_SWING = 0.5
CLOCK_BELOW_VCC = 0.875
POWER_UP = 100e-12
RESET_RELEASE = 5.5e-9
CMOS_RESET_RELEASE = 6.5e-9
DATA_START = 4.5e-9
TAIL = 9.5e-9
PULSE_TAIL = 1.0e-9
PULSE_BASELINE = 0.4e-9
PULSE_SETTLE = 1.0e-9
MAX_STEP = 2e-12
WORD_READ = 2e-9

# converter outputs, error lanes and word outputs of the 1:8
LANES = ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
ERROR_LANES = ["erre", "erro"]
WORD = [f"w{index}" for index in range(8)]
SUMMERS = {"even": ("xdfe.sep", "xdfe.sen"), "odd": ("xdfe.sop", "xdfe.son")}

# fixed by the design: stream position of each output's sample within its group of 8 bits, and
# for the 1:8 of lane e0 the ck1g sample that each word output presents, counted from the ck1g
# edge that makes the ck250 rising edge presenting it
LANE_ORDER = {"e3": 0, "o3": 1, "e1": 2, "o1": 3, "e2": 4, "o2": 5, "e0": 6, "o0": 7}
ERROR_ORDER = {"erre": 6, "erro": 7}
WORD_SAMPLE = {f"w{index}": index - 14 for index in range(8)}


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


def read_codes(path=CODES):
    with open(path, "rb") as stream:
        codes = tomllib.load(stream)["codes"]
    levels = {}
    for name, count in [("trim", 4), ("boost", 5), ("tap", 6), ("ref", 6)]:
        levels.update(zip(bits(name, count), code_bits(codes[name], count)))
    for name in ["ode", "oee", "odo", "oeo"]:
        levels.update(zip(bits(name, 6), signed_code_bits(codes[name], 6)))
    levels["mute"] = 0
    return codes, levels


SUPPLIES = {"vcc": "vcc", "vdd": "vdd", "vterm": "vcc", "vtx": "vcc"}

SLICE_PORTS = (["padp", "padn", "ck8p", "ck8n"] + LANES + ERROR_LANES + WORD + ["ck1g", "ck250"]
               + bits("trim", 4) + bits("boost", 5) + ["mute"] + bits("tap", 6) + bits("ref", 6)
               + bits("ode", 6) + bits("oee", 6) + bits("odo", 6) + bits("oeo", 6)
               + ["bias_en", "clock_en", "reset_n", "cmos_reset_n", "vterm", "vcc", "vdd", "vss"])


def ramp(level):
    """Supplies and static levels rise from zero at power-up, so the operating point is trivial."""
    return f"PWL(0 0 {POWER_UP:g} {{{level}}})"


def static_levels(levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_src 0 {ramp('vdd') if level else 0}")
        lines.append(f"R{name} {name}_src {name} 100")
    return lines


def release(name, time):
    """A control line that rises from 0 to vdd with a 50 ps edge, through 100 ohm."""
    return [f"V{name} {name}_src 0 PWL(0 0 {time:.4g} 0 {time + 50e-12:.4g} {{vdd}})", f"R{name} {name}_src {name} 100"]


def includes(standins):
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    lines.append(f'.include "{STANDINS}"' if standins else f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines.append(f'.include "{STDCELLS}"')
    lines += [f'.include "{ROOT / "circuits" / (name + ".spice")}"' for name in PARENTS]
    return lines


def deck(sent, levels, clock_phase, standins, body, probes, output, tail):
    """Bench around a body of instances: supplies, driver, channel, clock, codes and controls."""
    stop = DATA_START + len(sent) * UI + tail
    vcc = float(os.environ["SIGNOFF_VCC"])
    lines = ["* medrx lane", ".option sparse rshunt=1e12", *includes(standins), channel.spice_netlist()]
    lines += [f"V{name} {name} 0 {ramp(level)}" for name, level in SUPPLIES.items()] + ["Vss vss 0 0"]
    lines += stimulus.driver_lines(sent, "txp", "txn", "vtx", ui=UI, start=DATA_START).splitlines()
    lines += ["Xchannel txp txn padp padn channel"]
    lines += [f"Vclock_cm clock_cm 0 PWL(0 0 {POWER_UP:g} {vcc - CLOCK_BELOW_VCC:g})"]
    lines += stimulus.clock_lines("ck8p", "ck8n", clock_phase, CLOCK_SWING, 0.0, reference="clock_cm").splitlines()
    lines += static_levels(levels | {"bias_en": 1, "clock_en": 1})
    lines += release("reset_n", RESET_RELEASE) + release("cmos_reset_n", CMOS_RESET_RELEASE)
    lines += body
    lines += [f".tran 1p {stop:.4g} 0 {MAX_STEP:g}",
              ".control", "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {output} " + " ".join(f"v({node})" for node in probes) + " i(Vvcc) i(Vvdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane_deck(sent, levels, clock_phase, standins, output):
    body = ["Xslice " + " ".join(SLICE_PORTS) + " slice"]
    probes = (["padp", "padn", "ck1g", "ck250", "c8p", "c8n"] + LANES + ERROR_LANES + WORD
              + [node for pair in SUMMERS.values() for node in pair])
    probes = [node if node in SLICE_PORTS else f"xslice.{node}" for node in probes]
    return deck(sent, levels, clock_phase, standins, body, probes, output, TAIL)


def pulse_deck(sent, levels, standins, output):
    """The front end, the dfe and the clocks alone: enough to load the summers and the clock buffer."""
    codes = " ".join(bits("tap", 6) + bits("ref", 6) + bits("ode", 6) + bits("oee", 6) + bits("odo", 6) + bits("oeo", 6))
    body = [f"Xfrontend padp padn cp cn {' '.join(bits('trim', 4) + bits('boost', 5))} mute vbt vterm vcc vdd vss frontend",
            f"Xdfe cp cn c8p c8n dep den eep een dop don eop eon {codes} vbt vcc vdd vss dfe",
            "Xclocking ck8p ck8n c8p c8n c4ip c4in c4qp c4qn c2ep c2en c2op c2on ck1g clock_en reset_n vbt vcc vdd vss clocking",
            "Xbias bias_en vbt vcc vdd vss bias",
            "Xwvbt vbt vss cparasitic c=200f"]
    probes = ["padp", "padn", "c8p", "c8n"] + [node for pair in SUMMERS.values() for node in pair]
    return deck(sent, levels, 0.0, standins, body, probes, output, PULSE_TAIL)


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    failed = status != 0 or any(word in text for word in ["simulation(s) aborted", "Timestep too small", "no such vector"])
    if failed:
        raise RuntimeError(f"ngspice failed on {name}; see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{name}_cpu_s = {cpu:.1f}")
    return cpu


def read_waves(path):
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"garbled waveform file {path}")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(t, v, level, rising=None):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def sample(t, v, times, level):
    return (np.interp(times, t, v) > level).astype(int)


def pulse_bits():
    return [0] * 12 + [1] + [0] * 28


PULSE_INDEX = 12
BOOST_CANDIDATES = [0, 4, 8, 12, 16, 20, 24, 28, 31]
CODE_WORKERS = 4


def pulse_response(folder, codes, levels, standins):
    """Pulse response at the even summer output (tap off) and the clock buffer's delay."""
    quiet = levels | dict(zip(bits("tap", 6), [0] * 6))
    run_ngspice(pulse_deck(pulse_bits(), quiet, standins, "pulse.txt"), folder, "pulse")
    return pulse_figures(read_waves(Path(folder) / "pulse.txt"))


def pulse_figures(waves):
    """Cursors at the even summer output, the pulse's arrival at the pad and the clock buffer's delay.

    Baselines are taken at the end of the record, after the pulse has passed, and the pulse is
    looked for only after PULSE_SETTLE from its launch, when the bias has settled.
    """
    t = waves["time"]
    summer = waves["v(xdfe.sep)"] - waves["v(xdfe.sen)"]
    pad = waves["v(padp)"] - waves["v(padn)"]
    launch = DATA_START + PULSE_INDEX * UI
    settled = t > t[-1] - PULSE_BASELINE
    window = t > launch + PULSE_SETTLE
    if not settled.any() or not window.any():
        raise ValueError("the pulse run is too short for its baseline and window")
    pulse = (summer - np.median(summer[settled])) / 2
    pad_pulse = (pad - np.median(pad[settled])) / 2
    t_sample = stimulus.sampling_phase(t[window], pulse[window], UI)
    t_pad = t[t > launch][np.argmax(pad_pulse[t > launch])]

    clock = waves["v(c8p)"] - waves["v(c8n)"]
    rises = crossings(t, clock, 0.0, rising=True)
    rises = rises[rises > launch + PULSE_SETTLE]
    if rises.size == 0:
        raise ValueError("the clock buffer output never rises")
    delay = float(np.median(np.mod(rises, 2 * UI)))
    cursors = np.interp(t_sample + UI * np.arange(-2, 6), t, pulse)
    return {"t_sample": t_sample - launch, "t_pad": t_pad - launch, "clock_delay": delay, "cursors": cursors}


def clock_phase_for(pulse):
    """Source phase that puts the even slicer's closing edge (c8 falling) on bit 0's main cursor."""
    t_even = DATA_START + pulse["t_sample"]
    return float(np.mod(t_even - UI - pulse["clock_delay"], 2 * UI))


def received(waves, names, times, level):
    t = waves["time"]
    return {name: sample(t, waves[f"v({name})"], times, level) for name in names}


def summer_eye(waves, sent, t_first, path_bits):
    """Eye at one summer output over its own bits: each bit's window of one UI around its sample."""
    t = waves["time"]
    plus, minus = SUMMERS[path_bits]
    v = waves[f"v({plus})"] - waves[f"v({minus})"]
    parity = 0 if path_bits == "even" else 1
    indices = [k for k in range(WARMUP_BITS, len(sent)) if k % 2 == parity]
    grid = np.linspace(-UI / 2, UI / 2 * (1 - 1e-9), 64)
    segments_t = np.concatenate([index * UI + grid + UI / 2 for index in range(len(indices))])
    segments_v = np.concatenate([np.interp(t_first + k * UI + grid, t, v) for k in indices])
    return measure.eye(segments_t, segments_v, UI, 0.0, bits=[sent[k] for k in indices])


def analyse(waves, sent, pulse, codes, vcc, vdd):
    t = waves["time"]
    t_first = DATA_START + pulse["t_sample"]
    edges = crossings(t, waves["v(ck1g)"], vdd / 2)
    edges = edges[edges > CMOS_RESET_RELEASE + 1e-9]
    if edges.size < 8:
        raise ValueError("too few ck1g edges")

    # one alignment: bit index of a sample = 8 n + order - shift
    lanes = received(waves, LANES, edges, vdd / 2)
    compared = sent[WARMUP_BITS:]
    best = None
    lane_map = {index: (LANE_ORDER[name], 8) for index, name in enumerate(LANES)}
    for shift in range(8 * edges.size - len(sent)):
        errors, count = measure.compare_lanes(compared, [lanes[name] for name in LANES], lane_map, shift + WARMUP_BITS)
        if best is None or errors < best[1]:
            best = (shift, errors, count)
    if best is None:
        raise ValueError("no alignment covers the compared bits")
    shift, lane_errors, lane_bits = best

    # full 1:8 of lane e0: a word is presented at a clk250 rising edge and read half a period later
    words = crossings(t, waves["v(ck250)"], vdd / 2, rising=True)
    words = words[(words > CMOS_RESET_RELEASE + 1e-9) & (words + WORD_READ < t[-1])]
    word_bits = received(waves, WORD, words + WORD_READ, vdd / 2)
    nearest = np.searchsorted(edges, words) - 1
    word_errors, word_count, t_out, t_pad = 0, 0, [], []
    for name in WORD:
        for m, n in enumerate(nearest):
            position = 8 * (n + WORD_SAMPLE[name]) + LANE_ORDER["e0"] - shift
            if WARMUP_BITS <= position < len(sent):
                word_count += 1
                word_errors += int(word_bits[name][m] != sent[position])
                t_out.append(words[m])
                t_pad.append(DATA_START + position * UI + pulse["t_pad"])

    # error pairing against the summer output less the reference, at each error bit's data bit
    errors_at = received(waves, ERROR_LANES, edges, vdd / 2)
    ref_mv = 4.0 * codes["ref"]
    pairs_data, pairs_error, pairs_summer = [], [], []
    for name, path_bits in [("erre", "even"), ("erro", "odd")]:
        plus, minus = SUMMERS[path_bits]
        for n in range(edges.size):
            position = 8 * n + ERROR_ORDER[name] - shift
            if WARMUP_BITS <= position < len(sent):
                when = t_first + position * UI
                summer = np.interp(when, t, waves[f"v({plus})"] - waves[f"v({minus})"])
                pairs_data.append(sent[position])
                pairs_error.append(errors_at[name][n])
                pairs_summer.append(1e3 * summer)
    mismatches = measure.error_pairing(pairs_data, pairs_error, pairs_summer, ref_mv)
    decisive = [index for index, value in enumerate(pairs_summer) if abs(value - ref_mv) >= PAIRING_MARGIN_MV]
    decisive_mismatches = measure.error_pairing(*[[values[index] for index in decisive]
                                                  for values in (pairs_data, pairs_error, pairs_summer)], ref_mv)

    eyes = [summer_eye(waves, sent, t_first, path_bits) for path_bits in ("even", "odd")]
    window = (t > t_first + WARMUP_BITS * UI) & (t < DATA_START + len(sent) * UI)
    energy = measure.energy_pj({"vcc": -waves["i(vvcc)"][window], "vdd": -waves["i(vvdd)"][window]},
                               {"vcc": vcc, "vdd": vdd}, t[window], BITRATE)
    latency = measure.latency_ui(t_pad, t_out, UI) if t_out else float("nan")
    return {
        "errors": lane_errors + word_errors,
        "bits": lane_bits,
        "lane_errors": lane_errors,
        "word_errors": word_errors,
        "word_bits": word_count,
        "alignment": shift,
        "eye_mv": min(eye[0] for eye in eyes),
        "eye_ui": min(eye[1] for eye in eyes),
        "pairing_mismatches": mismatches,
        "pairing_pairs": len(pairs_error),
        "pairing_decisive_mismatches": decisive_mismatches,
        "pairing_decisive_pairs": len(decisive),
        "latency_transistor_ui": latency,
        "energy_pj": energy,
    }


def choose_codes(folder, standins, output):
    """Codes for the lane, chosen at typical from the pulse response at the summer output.

    The boost code is the one of BOOST_CANDIDATES whose pulse has the least residual ISI over h0:
    the sum of |h_k| for k not 0, less h1 where h1 is positive, because the tap cancels only a
    positive h1. The tap is h1 in 2 mV steps, the reference level h0 in 4 mV steps, the trim the
    code that puts the termination legs nearest 43 ohm at 27 C, and every offset code is zero
    because the lane has no mismatch.
    """
    base, levels = read_codes(CODES)

    def pulse_at(boost):
        trial = levels | dict(zip(bits("boost", 5), code_bits(boost, 5))) | dict(zip(bits("tap", 6), [0] * 6))
        run_ngspice(pulse_deck(pulse_bits(), trial, standins, f"pulse_boost{boost}.txt"), folder, f"pulse_boost{boost}")
        return pulse_figures(read_waves(Path(folder) / f"pulse_boost{boost}.txt"))

    with ThreadPoolExecutor(CODE_WORKERS) as pool:
        pulses = list(pool.map(pulse_at, BOOST_CANDIDATES))
    write_codes(base, dict(zip(BOOST_CANDIDATES, (figures["cursors"] for figures in pulses))), output)


def residual_isi(cursors):
    h0, h1 = cursors[2], cursors[3]
    return (np.abs(cursors).sum() - abs(h0) - max(h1, 0.0)) / h0


def write_codes(base, cursors_by_boost, output):
    for boost, cursors in cursors_by_boost.items():
        print(f"boost{boost}_residual = {residual_isi(cursors):.4f}")
    boost = min(cursors_by_boost, key=lambda code: residual_isi(cursors_by_boost[code]))
    cursors = cursors_by_boost[boost]
    codes = {"trim": base["trim"], "boost": boost,
             "tap": int(min(63, max(0, round(1e3 * cursors[3] / 2.0)))),
             "ref": int(min(63, max(0, round(1e3 * cursors[2] / 4.0)))),
             "ode": 0, "oee": 0, "odo": 0, "oeo": 0}
    lines = ["# generated by python3 -m medrx.lane --choose-codes (make codes) at the typical corner",
             f"# residual isi {residual_isi(cursors):.3f} of h0; h0 {1e3 * cursors[2]:.1f} mV, h1 {1e3 * cursors[3]:.1f} mV",
             "[codes]"] + [f"{name} = {value}" for name, value in codes.items()]
    Path(output).write_text("\n".join(lines) + "\n")
    for name, value in codes.items():
        print(f"code_{name} = {value}")


def plot_eye(waves, sent, pulse, path, title):
    """Overlay of both summer outputs, two UI around each of their own compared bits."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = waves["time"]
    t_first = DATA_START + pulse["t_sample"]
    grid = np.linspace(-UI, UI, 161)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for parity, (name, (plus, minus)) in enumerate(SUMMERS.items()):
        v = waves[f"v({plus})"] - waves[f"v({minus})"]
        for k in range(WARMUP_BITS + parity % 2, len(sent), 2):
            axes.plot(1e12 * grid, 1e3 * np.interp(t_first + k * UI + grid, t, v), color=f"C{parity}", lw=0.5, alpha=0.5)
        axes.plot([], [], color=f"C{parity}", label=f"{name} summer")
    axes.axvline(0, color="black", lw=0.8, ls="--")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("summer output (mV differential)")
    axes.set_title(title)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--standins", action="store_true", help="behavioural stand-ins in place of the leaf blocks")
    parser.add_argument("--codes", default=str(CODES))
    parser.add_argument("--choose-codes", action="store_true", help="write the codes file from pulse runs at this corner")
    options = parser.parse_args(argv)
    if options.choose_codes:
        return choose_codes(Path(os.environ["SIGNOFF_DIR"]), options.standins, options.codes)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    codes, levels = read_codes(options.codes)
    sent = stimulus.prbs7(WARMUP_BITS + COMPARED_BITS)

    pulse = pulse_response(folder, codes, levels, options.standins)
    print("cursors_mv = " + " ".join(f"{1e3 * value:.1f}" for value in pulse["cursors"]))
    phase = clock_phase_for(pulse)
    print(f"clock_phase_ps = {1e12 * phase:.2f}")

    cpu = run_ngspice(lane_deck(sent, levels, phase, options.standins, "lane.txt"), folder, "lane")
    waves = {name.replace("xslice.", ""): values for name, values in read_waves(folder / "lane.txt").items()}
    figures = analyse(waves, sent, pulse, codes, vcc, vdd)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    plot_eye(waves, sent, pulse, folder / "eye.png",
             f"summer outputs, {COMPARED_BITS} PRBS7 bits, schematic, {corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
