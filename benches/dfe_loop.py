"""Bit check and loop timing of the dfe loop testbench.

Run after benches/dfe_loop.sp, it reads the waveforms that the deck wrote into $SIGNOFF_DIR and
prints figures as "name = number". With --pwl it prints the deck's input source instead.
"""

import os
import sys

import numpy as np

UI = 62.5e-12
FIRST_EDGE = 70e-12         # first closing edge of the even slicer, where bit 0 is sampled
WARMUP = 16
COMPARED = 127
AMPLITUDE = 0.2             # differential NRZ level ahead of the RC, volts
EDGE = 15e-12
START = 8e-12               # start of bit 0 at the source, which puts the closing edges near the eye centre
HOLD = 45e-12               # decisions are read this long after each closing edge


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def bit_count():
    return WARMUP + COMPARED + 3


def pwl_text():
    bits = 2 * prbs7(bit_count()) - 1
    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        start = START + index * UI
        value = AMPLITUDE * bit / 2
        if value != level:
            points.append((start - EDGE / 2, level))
            points.append((start + EDGE / 2, value))
            level = value
    points.append((START + len(bits) * UI, level))
    words = [f"{t * 1e12:.2f}p {v:g}" for t, v in points]
    lines = []
    for i in range(0, len(words), 8):
        lines.append(("Vnrz nrzp 0 pwl(" if i == 0 else "+ ") + " ".join(words[i:i + 8]))
    lines[-1] += ")"
    return "\n".join(lines)


def load(path):
    data = np.loadtxt(path)
    time = data[:, 0]
    columns = data[:, 1::2]
    return time, columns


def crossings(time, wave, falling):
    sign = np.sign(wave)
    if falling:
        index = np.where((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    else:
        index = np.where((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


NAMES = ["ckp", "ckn", "evenp", "evenn", "oddp", "oddn", "qevenp", "qevenn", "qoddp", "qoddn"]


def decisions(time, columns):
    wave = dict(zip(NAMES, columns.T))
    clock = wave["ckp"] - wave["ckn"]
    even_edges = crossings(time, clock, falling=True)
    odd_edges = crossings(time, clock, falling=False)
    result = {}
    for edges, prefix in ((even_edges, "even"), (odd_edges, "odd")):
        q = wave[f"q{prefix}p"] - wave[f"q{prefix}n"]
        y = wave[f"{prefix}p"] - wave[f"{prefix}n"]
        for edge in edges:
            index = int(round((edge - FIRST_EDGE) / UI))
            if index < 0 or index >= bit_count():
                continue
            decided = 1 if np.interp(edge + HOLD, time, q) > 0 else 0
            result[index] = (decided, np.interp(edge, time, y), edge, prefix)
    return result


def compared(result):
    return [k for k in range(WARMUP, WARMUP + COMPARED) if k in result]


def loop_timing(time_on, columns_on, time_off, columns_off, result_on):
    """Closing edge of the odd slicer to 90 percent of the tap step at the even summer output.

    The tap's share of the even summer output is the difference between the run with the tap and
    the run without it, because the summer input is the same in both runs.
    """
    grid = np.arange(time_on[0], time_on[-1], 0.1e-12)
    on = dict(zip(NAMES, columns_on.T))
    off = dict(zip(NAMES, columns_off.T))
    tap = np.interp(grid, time_on, on["evenp"] - on["evenn"]) - np.interp(grid, time_off, off["evenp"] - off["evenn"])
    q = np.interp(grid, time_on, on["qoddp"] - on["qoddn"])
    delays, clock_to_q = [], []
    for index in compared(result_on):
        decided, _, edge, prefix = result_on[index]
        if prefix != "odd" or index - 2 not in result_on or result_on[index - 2][0] == decided:
            continue
        start = np.searchsorted(grid, edge - 25e-12)
        stop = np.searchsorted(grid, edge + UI)
        final = tap[stop]
        initial = tap[start]
        target = initial + 0.9 * (final - initial)
        window = tap[start:stop] - target
        hit = np.where(np.sign(window) == np.sign(final - initial))[0]
        if len(hit):
            delays.append(grid[start + hit[0]] - edge)
        swing = q[stop]
        window = q[start:stop] - 0.5 * swing
        hit = np.where(np.sign(window) == np.sign(swing))[0]
        if len(hit):
            clock_to_q.append(grid[start + hit[0]] - edge)
    return np.array(delays), np.array(clock_to_q)


def fitted_cursors(result, bits):
    rows, values = [], []
    for index in compared(result):
        rows.append([2 * bits[index] - 1, 2 * bits[index - 1] - 1, 2 * bits[index - 2] - 1, 1.0])
        values.append(result[index][1])
    return np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]


def eye(result, bits):
    inner = [result[k][1] * (2 * bits[k] - 1) for k in compared(result)]
    return 2 * min(inner)


SOA = [
    # summer: collector, base, emitter
    ("evenn", "inp", "xse.emitp"), ("evenp", "inn", "xse.emitn"),
    ("evenp", "qoddp", "xse.taptail"), ("evenn", "qoddn", "xse.taptail"),
    ("xse.taptail", "xse.cascb", "xse.dacsum"), ("evenp", "xse.cascb", "xse.compcm"),
    ("xse.emitp", "vbt", "xse.tailp"), ("xse.dacsum", "vbt", "xse.ue1"),
    ("xse.compcm", "vbt", "xse.ve1"), ("xse.cbc", "vbt", "xse.cbe"),
    # even data slicer
    ("qevenn", "evenp", "xde.emita"), ("qevenp", "xde.vrp", "xde.emita"),
    ("qevenp", "evenn", "xde.emitb"), ("qevenn", "xde.vrn", "xde.emitb"),
    ("qevenn", "qevenp", "xde.emitr"), ("qevenp", "qevenn", "xde.emitr"),
    ("xde.emita", "ckp", "xde.taila"), ("xde.emitr", "ckn", "xde.taila"),
    ("xde.emitb", "ckp", "xde.tailb"), ("xde.taila", "vbt", "xde.tailea"),
    ("xde.vrp", "xde.cascb", "xde.sinkp"), ("xde.sinkn", "vbt", "xde.efn"),
    # even error slicer, whose reference pulls one input pair lower
    ("eevenp", "evenn", "xee.emitb"), ("eevenn", "xee.vrn", "xee.emitb"),
    ("xee.emitb", "ckp", "xee.tailb"), ("xee.vrn", "xee.cascb", "xee.sinkn"),
]


def soa(path):
    data = np.loadtxt(path)
    columns = data[:, 1::2]
    nodes = []
    for device in SOA:
        for node in device:
            if node not in nodes:
                nodes.append(node)
    wave = dict(zip(nodes, columns.T))
    vce = max(np.max(wave[c] - wave[e]) for c, b, e in SOA)
    vbc = max(np.max(wave[b] - wave[c]) for c, b, e in SOA)
    return vce, vbc


def main():
    if "--pwl" in sys.argv:
        print(pwl_text())
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    bits = prbs7(bit_count())
    time_off, columns_off = load(os.path.join(folder, "loop_tap_off.dat"))
    time_on, columns_on = load(os.path.join(folder, "loop_tap_on.dat"))
    result_off = decisions(time_off, columns_off)
    result_on = decisions(time_on, columns_on)
    checked = compared(result_on)
    if len(checked) != COMPARED or len(compared(result_off)) != COMPARED:
        print("loop: a run ended early", file=sys.stderr)
        return 1
    errors_on = sum(result_on[k][0] != bits[k] for k in checked)
    errors_off = sum(result_off[k][0] != bits[k] for k in compared(result_off))
    cursors = fitted_cursors(result_off, bits)
    delays, clock_to_q = loop_timing(time_on, columns_on, time_off, columns_off, result_on)
    vce_on, vbc_on = soa(os.path.join(folder, "loop_soa_on.dat"))
    vce_off, vbc_off = soa(os.path.join(folder, "loop_soa_off.dat"))
    figures = {
        "loop_bits": COMPARED,
        "loop_errors_tap_on": errors_on,
        "loop_errors_tap_off": errors_off,
        "loop_h0_mv": 1e3 * cursors[0],
        "loop_h1_mv": 1e3 * cursors[1],
        "loop_h2_mv": 1e3 * cursors[2],
        "loop_eye_tap_on_mv": 1e3 * eye(result_on, bits),
        "loop_eye_tap_off_mv": 1e3 * eye(result_off, bits),
        "loop_clk_q_ps": 1e12 * np.max(clock_to_q),
        "loop_clk_q_mean_ps": 1e12 * np.mean(clock_to_q),
        "loop_tap_90_ps": 1e12 * np.max(delays),
        "loop_tap_90_mean_ps": 1e12 * np.mean(delays),
        "loop_transitions": len(delays),
        "loop_vce_max_v": max(vce_on, vce_off),
        "loop_vbc_forward_max_v": max(vbc_on, vbc_off),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
