"""Divider phases after each restart of the wake_order testbench.

Run after benches/wake_order.sp. Reads wake_order.txt from $SIGNOFF_DIR (or the path given) and
prints figures as "name = number".
"""

import os
import sys
from pathlib import Path

import numpy as np

CLOCK_PERIOD = 125e-12

# division ratio of each output against the 8 GHz clock
RATIOS = {"c4i": 2, "c4q": 2, "c2e": 4, "c2o": 4, "ck1g": 8}

# a whole slipped 8 GHz edge moves a phase by one clock period, so half of one separates the cases
SLIP = CLOCK_PERIOD / 2

WINDOW = 2.5e-9
BEFORE_RESET = 0.1e-9
COLUMNS = ["bench", "c8", "c4i", "c4q", "c2e", "c2o", "v(ck1g)", "v(clock_en)", "v(reset_n)", "v(vdd)"]


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path} holds a line that is not numbers") from error
    if len(names) < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path} has {data.shape[1]} columns against {len(names)} names")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if len(waves["time"]) < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(waves["time"]) <= 0):
        raise ValueError(f"{path} holds no increasing finite time series")
    waves["ck1g"] = waves.pop("v(ck1g)") - waves["v(vdd)"] / 2
    return waves


def crossings(t, v, rising):
    """Times where v crosses zero in the given direction, interpolated."""
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def controls(waves):
    """(starts, stops) of clock_en as rising and falling crossings of half vdd."""
    level = waves["v(clock_en)"] - waves["v(vdd)"] / 2
    return crossings(waves["time"], level, True), crossings(waves["time"], level, False)


def first_edge(t, v, after):
    edges = crossings(t, v, True)
    edges = edges[edges > after]
    if not edges.size:
        raise ValueError(f"no rising edge after {after * 1e9:.3f} ns")
    return float(edges[0])


def phases(waves, start):
    """Phase of each output after a restart at start, in seconds.

    The phase is the time of the output's first rising edge after start, taken from the first
    rising edge of the 8 GHz clock after start and reduced modulo the output's period. Every
    output must also repeat at its period within the window, or a ValueError names it.
    """
    t = waves["time"]
    origin = first_edge(t, waves["c8"], start)
    result = {}
    for name, ratio in RATIOS.items():
        period = ratio * CLOCK_PERIOD
        edges = crossings(t, waves[name], True)
        edges = edges[(edges > start) & (edges < start + WINDOW)]
        if edges.size < 2:
            raise ValueError(f"{name} has fewer than two rising edges after the restart at {start * 1e9:.3f} ns")
        spacing = np.diff(edges)
        if np.any(np.abs(spacing - period) > SLIP):
            raise ValueError(f"{name} does not repeat at {period * 1e12:.0f} ps after the restart at {start * 1e9:.3f} ns")
        result[name] = float(np.mod(edges[0] - origin, period))
    return result


def mismatches(first, second):
    """Names whose phases differ by more than half an 8 GHz period, modulo their own period."""
    names = []
    for name, ratio in RATIOS.items():
        period = ratio * CLOCK_PERIOD
        difference = np.mod(second[name] - first[name] + period / 2, period) - period / 2
        if abs(difference) > SLIP:
            names.append(name)
    return names


def edge_count(waves, start, stop):
    """Rising 8 GHz edges passed from start until the clock has stopped after stop."""
    edges = crossings(waves["time"], waves["c8"], True)
    return int(np.count_nonzero((edges > start) & (edges < stop + 2e-9)))


def state(waves, time):
    """Levels of the outputs at time as a number, c4i the highest bit and ck1g the lowest."""
    code = 0
    for name in RATIOS:
        code = 2 * code + int(np.interp(time, waves["time"], waves[name]) > 0)
    return code


def figures(waves):
    starts, stops = controls(waves)
    if starts.size != 3 or stops.size != 2:
        raise ValueError(f"clock_en rose {starts.size} times and fell {stops.size} times, against 3 and 2")
    reset = waves["v(reset_n)"] - waves["v(vdd)"] / 2
    releases = crossings(waves["time"], reset, True)
    asserts = crossings(waves["time"], reset, False)
    if releases.size != 3 or asserts.size != 2:
        raise ValueError(f"reset_n rose {releases.size} times and fell {asserts.size} times, against 3 and 2")
    if np.any(asserts < stops):
        raise ValueError("reset_n fell before clock_en")
    result = {f"release_state_{index}": state(waves, release - BEFORE_RESET) for index, release in enumerate(releases)}
    found = []
    for index in (1, 2):
        result[f"stop_edges_{index}"] = edge_count(waves, starts[index - 1], stops[index - 1])
        result[f"frozen_state_{index}"] = state(waves, asserts[index - 1] - BEFORE_RESET)
        result[f"first_edge_ps_{index}"] = (first_edge(waves["time"], waves["c8"], starts[index]) - starts[index]) * 1e12
        found.append(phases(waves, starts[index]))
        for name, value in found[-1].items():
            result[f"phase_{name}_{index}"] = value * 1e12
    result["phase_mismatches"] = len(mismatches(*found))
    return result


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "wake_order.txt"
    for name, value in figures(load(path)).items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
