"""Lane testbench: PRBS7 from the far-end driver through the channel and the transistor slice.

Run by signoff as the command bench ``lane`` at each corner, or by hand with --standins to bring the
bench up on the behavioural stand-ins in benches/standins/.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from medrx import channel, characterise, latency, measure, model, stimulus, train
from medrx.characterise import (CLOCK_BELOW_VCC, CLOCK_SETTLE, CLOCK_SWING, MAX_STEP, POWER_UP, bits, code_bits, crossings,
                                read_waves, run_ngspice, signed_code_bits)
from medrx.report import cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BITRATE = 1 / UI
# the first compared bit reaches the pads after vbt and the vcc current settle (9.3 ns at slow)
WARMUP_BITS = 56
COMPARED_BITS = 127
PAIRING_MARGIN_MV = 10.0
SETTLE_SHARE = 0.01
SETTLE_WINDOW = 1e-9
CODES = ROOT / "tests" / "cases" / "lane_codes.toml"
STANDINS = ROOT / "benches" / "standins" / "standins.spice"
LOADS = ROOT / "benches" / "lane_loads.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
GENERATED_BY = "python3 -m benches.lane (bench lane)"
PARENTS = ["frontend", "dfe", "demux2", "demux4", "clocking", "slice", "cmos_flop", "cmos_stage1", "cmos_demux8", "cmos_clocks"]

# timing of a run, every instant on the bench grid
# the 4 to 2 and 2 to 1 dividers take their reset only at 4.4 ns at the slow corner (divider notes)
RESET_RELEASE = 4.75e-9
CLOCK_START = 5.25e-9
CMOS_RESET_RELEASE = 5.5e-9
DATA_START = 5.0e-9
CONVERTER_LATENCY = 1.6e-9
STOP_AFTER = 1.0e-9
WORD_READ = 1e-9
LOOP_STEP = 0.25e-12
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


# converter outputs, error lanes and word outputs of the 1:8
LANES = ["e0", "e1", "e2", "e3", "o0", "o1", "o2", "o3"]
ERROR_LANES = ["erre", "erro"]
WORD = [f"w{index}" for index in range(8)]
SUMMERS = {"even": ("xdfe.sep", "xdfe.sen"), "odd": ("xdfe.sop", "xdfe.son")}
DATA_SLICERS = {"even": ("xdfe.qep", "xdfe.qen"), "odd": ("xdfe.qop", "xdfe.qon")}
SUMMER_CELLS = {"even": "xdfe.xsume", "odd": "xdfe.xsumo"}

# summer devices by the output they pull down: main pair, tap pair, complement pair
SUMMER_PLUS = ["xq2", "xq3", "xqs1"]
SUMMER_MINUS = ["xq1", "xq4", "xqs2"]
TAP_PAIR = ("xq3", "xq4")

# fixed by the design: stream position of each output's sample within its group of 8 bits (its
# place in the word), and for the 1:8 of every lane the ck1g sample that each word output presents,
# counted from the ck1g rising edge that makes the ck250 rising edge presenting it
LANE_ORDER = {"e3": 0, "o3": 1, "e1": 2, "o1": 3, "e2": 4, "o2": 5, "e0": 6, "o0": 7}
ERROR_ORDER = {"erre": 6, "erro": 7}
WORD_SAMPLE = {f"w{index}": index - 14 for index in range(8)}


def read_codes(path=CODES):
    with open(path, "rb") as stream:
        codes = tomllib.load(stream)["codes"]
    return codes, levels_of(codes)


def with_boost(levels, boost):
    return levels | dict(zip(bits("boost", 5), code_bits(boost, 5)))


SUPPLIES = {"vcc": "vcc", "vdd": "vdd", "vterm": "vcc", "vtx": "vcc"}
CODE_PORTS = (characterise.TAP_PORTS + bits("ref", 6) + bits("ode", 6) + bits("oee", 6) + bits("odo", 6) + bits("oeo", 6))
SLICE_PORTS = (["padp", "padn", "ck8p", "ck8n"] + LANES + ERROR_LANES + ["ck1g"]
               + bits("trim", 4) + bits("boost", 5) + ["mute"] + CODE_PORTS
               + ["bias_en", "clock_en", "reset_n", "vterm", "vcc", "vdd", "vss"])


def ramp(level):
    """Supplies and static levels rise from zero at power-up, so the operating point is trivial."""
    return f"PWL(0 0 {stimulus.grid_time(POWER_UP)} {{{level}}})"


def static_levels(levels, powered):
    lines = []
    for name, level in levels.items():
        value = (ramp("vdd") if powered else "DC {vdd}") if level else "DC 0"
        lines += [f"V{name} {name}_src 0 {value}", f"R{name} {name}_src {name} 100"]
    return lines


def release(name, time):
    """A control line that rises from 0 to vdd with a 50 ps edge, through 100 ohm."""
    return [f"V{name} {name}_src 0 PWL(0 0 {stimulus.grid_time(time)} 0 {stimulus.grid_time(time + 50e-12)} {{vdd}})",
            f"R{name} {name}_src {name} 100"]


def includes(standins, cmos):
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    lines.append(f'.include "{STANDINS}"' if standins else f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    if cmos:
        lines += [f'.include "{STDCELLS}"', f'.include "{LOADS}"']
    lines += [f'.include "{ROOT / "circuits" / (name + ".spice")}"' for name in PARENTS if cmos or not name.startswith("cmos")]
    return lines


def powered_bench(sent, levels, clock_phase, stop, hold=None):
    """Supplies, driver, channel, clock and controls of a transient from power-up."""
    vcc = float(os.environ["SIGNOFF_VCC"])
    lines = [f"V{name} {name} 0 {ramp(level)}" for name, level in SUPPLIES.items()] + ["Vss vss 0 0"]
    lines += stimulus.driver_lines(sent, "txp", "txn", "vtx", ui=UI, start=DATA_START).splitlines()
    lines += [f"Vclock_cm clock_cm 0 PWL(0 0 {stimulus.grid_time(POWER_UP)} {vcc - CLOCK_BELOW_VCC:g})"]
    lines += stimulus.clock_lines("ck8p", "ck8n", clock_phase, CLOCK_SWING, 0.0, stop,
                                  reference="clock_cm", hold=hold).splitlines()
    lines += static_levels(levels | {"bias_en": 1}, powered=True)
    lines += release("reset_n", RESET_RELEASE) + release("clock_en", CLOCK_START)
    return lines


def tran_control(stop, output, probes, extra=(), uic=False):
    return [f".tran 1p {stimulus.grid_time(stop)} 0 {MAX_STEP:g}" + (" uic" if uic else ""),
            ".control", "run",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"wrdata {output} " + " ".join(f"v({node})" for node in probes) + " i(Vvcc) i(Vvdd)",
            *extra, ".endc", ".end"]


def emitter_current(path, device):
    return f"@q.xslice.{SUMMER_CELLS[path]}.{device}.qnpn13g2[ie]"


def emitter_key(path, device):
    return emitter_current(path, device).replace("xslice.", "")


def lane_deck(sent, levels, clock_phase, standins, output, stop):
    body = ["Xslice " + " ".join(SLICE_PORTS) + " slice",
            "Xclocks ck1g ck500 ck250 cmos_reset_n vdd vss cmos_clocks",
            "Xdemux8 e0 ck1g ck500 ck250 " + " ".join(WORD) + " vdd vss cmos_demux8"]
    body += [f"Xload{name} {name} ck1g vdd vss stage1_inputs" for name in LANES + ERROR_LANES if name != "e0"]
    probes = (["padp", "padn", "ck1g", "ck250", "c8p", "c8n", "vbt"] + LANES + ERROR_LANES + WORD
              + [node for pair in SUMMERS.values() for node in pair]
              + [node for pair in DATA_SLICERS.values() for node in pair])
    probes = [node if node in SLICE_PORTS + WORD + ["ck250"] else f"xslice.{node}" for node in probes]
    currents = [emitter_current(path, device) for path in SUMMERS for device in SUMMER_PLUS + SUMMER_MINUS]
    lines = ["* medrx lane", ".option klu rshunt=1e12", *includes(standins, cmos=True),
             channel.spice_netlist(), "Xchannel txp txn padp padn channel"]
    lines += powered_bench(sent, levels, clock_phase, stop)
    lines += release("cmos_reset_n", CMOS_RESET_RELEASE)
    lines += body
    # Every supply, level and reference starts at zero, so the operating point is the zero state
    # and uic skips a costly solve of it. Only the vectors that the analysis reads are kept.
    lines += [f".tran 1p {stimulus.grid_time(stop)} 0 {MAX_STEP:g} uic",
              ".control", "save " + " ".join(probes + currents + ["vvcc#branch", "vvdd#branch"]), "run",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {output} " + " ".join([f"v({node})" for node in probes] + currents) + " i(Vvcc) i(Vvdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample(t, v, times, level):
    return (np.interp(times, t, v) > level).astype(int)


def clock_phase_for(t_sample, delay):
    """Source phase that puts the even slicer's closing edge (c8 falling) on bit 0's main cursor."""
    return float(stimulus.on_grid(np.mod(DATA_START + t_sample - UI - delay, 2 * UI)))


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


def word_anchors(t, ck1g, level, edges, words):
    """Index in edges of the ck1g rising edge that makes each ck250 rising edge in words.

    ck250 follows the ck1g rising edge that clocks its divider by less than a ck1g period but by
    more or less than half of one with the corner, so the anchor is the last rising edge before.
    """
    rising = crossings(t, ck1g, level, rising=True)
    anchors = rising[np.searchsorted(rising, words) - 1]
    index = np.searchsorted(edges, anchors - 1e-13)
    if np.any(np.abs(edges[np.minimum(index, edges.size - 1)] - anchors) > 1e-13):
        raise ValueError("a ck250 edge has no ck1g rising edge among the edges read")
    return index


def sent_position(edge, place, shift):
    """Index in the sent bits of the sample that ck1g edge number edge takes at place (0 to 7)."""
    return 8 * edge + place - shift


def word_latency(words, anchors, shift, first_pad, sent_count, ui=UI, order=LANE_ORDER, sample=WORD_SAMPLE):
    """Worst time in UI from a bit at the pad to the ck250 rising edge that presents it, over every
    half-word of which all 64 bits were sent.

    words are the ck250 rising edges read, anchors the index in the ck1g edges of the rising edge
    that makes each, shift the alignment of the converter outputs and first_pad the time at which
    sent bit 0 reaches the pad. The 1:8s of all eight lanes run on the same ck1g and ck250, so each
    ck250 edge presents the samples of the same ck1g edges from every lane: output w of lane L
    holds stream position 8 (anchor + sample[w]) + order[L] - shift. The worst bit is the one sent
    first, the lane of place 0 at the earliest output, and it falls in the warm-up in this bench:
    its timing, not its value, is read.
    """
    words = np.atleast_1d(np.asarray(words, dtype=float))
    anchors = np.atleast_1d(np.asarray(anchors))
    if words.size != anchors.size:
        raise ValueError("words and anchors differ in length")
    t_pad, t_out = [], []
    for when, anchor in zip(words, anchors):
        positions = [sent_position(int(anchor) + sample[output], order[name], shift) for name in order for output in sample]
        if min(positions) >= 0 and max(positions) < sent_count:
            t_pad += [first_pad + position * ui for position in positions]
            t_out += [when] * len(positions)
    if not t_out:
        raise ValueError("no ck250 edge read presents a half-word of sent bits")
    return measure.latency_ui(t_pad, t_out, ui)


def alignment(sent, lanes, edges, first=WARMUP_BITS):
    """(shift, errors, compared) of the converter outputs: stream position 8 n + order holds sent
    bit 8 n + order - shift, searched over every shift that compares all of the compared bits.

    The stream starts at the first ck1g edge read, so the shift is negative when that edge holds a
    bit sent after the first one.
    """
    lane_map = {index: (LANE_ORDER[name], 8) for index, name in enumerate(LANES)}
    streams = [lanes[name] for name in LANES]
    shifts = range(-len(sent), 8 * edges.size)
    return measure.best_alignment(sent, first, streams, lane_map, shifts)


def settling(t, v, until):
    """Last time before until at which the 1 ns running mean of v is off its value at until by more
    than SETTLE_SHARE."""
    grid = np.arange(t[0], until, 1e-12)
    mean = measure.running_mean(grid, np.interp(grid, t, v), SETTLE_WINDOW)
    final = mean[-1]
    off = np.nonzero(np.abs(mean - final) > SETTLE_SHARE * abs(final))[0]
    return float(grid[off[-1]]) if off.size else float(grid[0])


def dfe_loop(waves, start, stop, temp, setup):
    """Loop margins of both paths, and the time constants of their summer outputs.

    Closing edges are the c8 crossings (even on c8 falling, odd on c8 rising) between start and
    stop. Each summer output is fitted against its own devices' emitter currents on a LOOP_STEP
    grid, with the tap pair modelled from the other data slicer's output.
    """
    t = waves["time"]
    grid = np.arange(start, stop, LOOP_STEP)
    clock = waves["v(c8p)"] - waves["v(c8n)"]
    closing = {"even": crossings(t, clock, 0.0, rising=False), "odd": crossings(t, clock, 0.0, rising=True)}
    closing = {path: edges[(edges > start + UI) & (edges < stop - 2 * UI)] for path, edges in closing.items()}
    vt = BOLTZMANN * (temp + 273.15) / CHARGE

    def on_grid(name):
        return np.interp(grid, t, waves[name])

    margins, taus = {}, {}
    for path, other in [("even", "odd"), ("odd", "even")]:
        plus, minus = SUMMERS[path]
        current = {device: on_grid(emitter_key(path, device)) for device in SUMMER_PLUS + SUMMER_MINUS}
        driven = (sum(current[device] for device in SUMMER_PLUS if device not in TAP_PAIR)
                  - sum(current[device] for device in SUMMER_MINUS if device not in TAP_PAIR))
        tail = float(np.mean(current[TAP_PAIR[0]] + current[TAP_PAIR[1]]))
        qp, qn = DATA_SLICERS[other]
        decision = on_grid(f"v({qp})") - on_grid(f"v({qn})")
        share, taus[path] = measure.tap_share(grid, on_grid(f"v({plus})") - on_grid(f"v({minus})"), driven,
                                              decision, tail, vt)
        margins[path] = measure.loop_margins(grid, share, decision, closing[path], closing[other], setup)
    return margins, taus


def analyse(waves, sent, pulse, thresholds, vcc, vdd, temp, setup):
    t = waves["time"]
    t_first = DATA_START + pulse["t_sample"]
    edges = crossings(t, waves["v(ck1g)"], vdd / 2)
    edges = edges[edges > CLOCK_START + 2 * CLOCK_SETTLE]
    if edges.size < 8:
        raise ValueError("too few ck1g edges")

    # settling before the first compared bit
    first_pad = DATA_START + WARMUP_BITS * UI + pulse["t_pad"]
    last_pad = DATA_START + len(sent) * UI + pulse["t_pad"]
    settle_vbt = settling(t, waves["v(vbt)"], last_pad)
    settle_vcc = settling(t, -waves["i(vvcc)"], last_pad)
    first_edge = float(edges[0])
    window = (t > first_pad) & (t < last_pad)
    swing = float(np.ptp(waves["v(c8p)"][window]))

    # one alignment for every converter output
    lanes = received(waves, LANES, edges, vdd / 2)
    shift, lane_errors, lane_bits = alignment(sent, lanes, edges)

    # full 1:8 of lane e0: a word is presented at a clk250 rising edge and read WORD_READ later
    words = crossings(t, waves["v(ck250)"], vdd / 2, rising=True)
    words = words[(words > CMOS_RESET_RELEASE + 1e-9) & (words + WORD_READ < t[-1])]
    word_bits = received(waves, WORD, words + WORD_READ, vdd / 2)
    nearest = word_anchors(t, waves["v(ck1g)"], vdd / 2, edges, words)
    word_errors, word_count = 0, 0
    for name in WORD:
        for m, n in enumerate(nearest):
            position = sent_position(n + WORD_SAMPLE[name], LANE_ORDER["e0"], shift)
            if WARMUP_BITS <= position < len(sent):
                word_count += 1
                word_errors += int(word_bits[name][m] != sent[position])
    latency = word_latency(words, nearest, shift, DATA_START + pulse["t_pad"], len(sent))

    # error pairing against the summer output less each error slicer's threshold, at its data bit
    errors_at = received(waves, ERROR_LANES, edges, vdd / 2)
    mismatches, decisive_mismatches, pairs, decisive_pairs = 0, 0, 0, 0
    for name, path_bits in [("erre", "even"), ("erro", "odd")]:
        plus, minus = SUMMERS[path_bits]
        threshold = thresholds[path_bits]
        data, error, summer = [], [], []
        for n in range(edges.size):
            position = sent_position(n, ERROR_ORDER[name], shift)
            if WARMUP_BITS <= position < len(sent):
                when = t_first + position * UI
                data.append(sent[position])
                error.append(errors_at[name][n])
                summer.append(1e3 * np.interp(when, t, waves[f"v({plus})"] - waves[f"v({minus})"]))
        decisive = [index for index, value in enumerate(summer) if abs(value - threshold) >= PAIRING_MARGIN_MV]
        mismatches += measure.error_pairing(data, error, summer, threshold)
        decisive_mismatches += measure.error_pairing(*[[values[index] for index in decisive]
                                                       for values in (data, error, summer)], threshold)
        pairs += len(error)
        decisive_pairs += len(decisive)

    # dfe loop over the compared bits
    loop, taus = dfe_loop(waves, t_first - UI, t_first + (len(sent) - WARMUP_BITS) * UI, temp, setup)
    loop_margin, _, _ = measure.worst_loop_margin(loop)

    eyes = [summer_eye(waves, sent, t_first, path_bits) for path_bits in ("even", "odd")]
    energy = measure.energy_pj({"vcc": -waves["i(vvcc)"][window], "vdd": -waves["i(vvdd)"][window]},
                               {"vcc": vcc, "vdd": vdd}, t[window], BITRATE)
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
        "pairing_pairs": pairs,
        "pairing_decisive_mismatches": decisive_mismatches,
        "pairing_decisive_pairs": decisive_pairs,
        "latency_transistor_ui": latency,
        "energy_pj": energy,
        "settle_vbt_ns": 1e9 * settle_vbt,
        "settle_vcc_ns": 1e9 * settle_vcc,
        "first_ck1g_ns": 1e9 * first_edge,
        "first_bit_pad_ns": 1e9 * first_pad,
        "settle_margin_ns": 1e9 * (first_pad - max(settle_vbt, settle_vcc, first_edge)),
        "clock_swing_mv": 1e3 * swing,
        "dfe_loop_margin_ps": 1e12 * loop_margin,
        **{f"dfe_loop_margin_{path}_{edge}_ps": 1e12 * loop[path][edge][0] for path in loop for edge in ("rise", "fall")},
        **{f"dfe_loop_tap_{path}_ps": 1e12 * max(loop[path][edge][1] for edge in ("rise", "fall")) for path in loop},
        **{f"summer_tau_{path}_ps": 1e12 * taus[path] for path in taus},
    }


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
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def levels_of(codes):
    levels = {}
    for name, count in [("trim", 4), ("boost", 5), ("ref", 6)]:
        levels.update(zip(bits(name, count), code_bits(codes[name], count)))
    levels.update(characterise.tap_levels(codes["tap"]))
    for name in ["ode", "oee", "odo", "oeo"]:
        levels.update(zip(bits(name, 6), signed_code_bits(codes[name], 6)))
    levels["mute"] = 0
    return levels


def error_thresholds(figures, codes):
    """Threshold (mV) of each path's error slicer at the summer output, from the corner's dac transfers."""
    return {path: figures.error_threshold_zero_mv + figures.ref_mv_per_code * codes["ref"]
            + figures.offset_mv_per_code * codes[offset] for path, offset in (("even", "oee"), ("odd", "oeo"))}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--standins", action="store_true", help="behavioural stand-ins in place of the leaf blocks")
    parser.add_argument("--codes", help="run with the codes of this file in place of the trained ones")
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vcc, vdd = float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"])
    sent = stimulus.prbs7(WARMUP_BITS + COMPARED_BITS)

    # what training and the clock phase need, then the logic trained on the model of this corner
    before = cpu_seconds()
    figures = characterise.characterise(folder, GENERATED_BY, scope="lane")
    figures.save(folder / "figures.json")
    print(f"cpu_characterise_s = {cpu_seconds() - before:.1f}")
    if options.codes:
        codes, _ = read_codes(options.codes)
    else:
        before = cpu_seconds()
        codes = train.train(folder / "figures.json", folder / "train")
        print(f"cpu_train_s = {cpu_seconds() - before:.1f}")
    levels = levels_of(codes)
    for name, value in codes.items():
        print(f"code_{name} = {value}")
    boost = codes["boost"]
    pulse = {"t_sample": figures.sampling_s[boost], "t_pad": figures.pad_arrival_s[boost]}
    print("cursors_mv = " + " ".join(f"{value:.1f}" for value in figures.cursors_mv(boost)[:model.PRECURSORS + 6]))
    print(f"clock_delay_ps = {1e12 * figures.clock_delay_s:.2f}")
    print(f"sampling_offset_ps = {1e12 * figures.sampling_offset_s:.2f}")
    print(f"slicer_setup_ps = {1e12 * figures.setup_s:.2f}")

    # The slicer decides a few ps before its closing clock crossing, so the crossing goes that much
    # after the eye centre, where the pairing check then reads the summer.
    phase = clock_phase_for(pulse["t_sample"] - figures.sampling_offset_s, figures.clock_delay_s)
    print(f"clock_phase_ps = {1e12 * phase:.2f}")

    stop = DATA_START + len(sent) * UI + pulse["t_pad"] + CONVERTER_LATENCY + STOP_AFTER
    run_ngspice(lane_deck(sent, levels, phase, options.standins, "lane.txt", stop), folder, "lane")
    waves = {name.replace("xslice.", ""): values for name, values in read_waves(folder / "lane.txt").items()}
    results = analyse(waves, sent, pulse, error_thresholds(figures, codes), vcc, vdd, float(os.environ["SIGNOFF_TEMP"]),
                      figures.setup_s)

    # logic cycles from the 1:8's half-word to the word, counted in the RTL
    cycles = latency.rtl_cycles(folder / "latency")
    results["latency_rtl_cycles"] = cycles
    results["latency_ui"] = results["latency_transistor_ui"] + cycles * latency.CLK250_PERIOD_NS * 1e-9 / UI

    # the model's eye over exactly the lane's bits, from the same start
    model_mv, model_ui = model.lane_eye(figures, codes, sent, WARMUP_BITS)
    results["model_eye_mv"] = model_mv
    results["model_eye_ui"] = model_ui
    results["model_error_pct"] = 100 * abs(model_mv - results["eye_mv"]) / results["eye_mv"]

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    source = figures.notes["netlist"]
    print(f"netlist: {source}")
    plot_eye(waves, sent, pulse, folder / "eye.png",
             f"summer outputs, {COMPARED_BITS} PRBS7 bits, {source}, {corner}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
