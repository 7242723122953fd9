"""Code-step testbench: the tap and boost codes stepped across their major transitions while PRBS7
runs through the transistor slice.

Run by signoff as the command bench ``code_step``, at the typical corner only.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from medrx import channel, characterise, measure, stimulus
from medrx.report import cpu_seconds
from benches import lane

UI = lane.UI
WIDTHS = {"tap": 6, "boost": 5}

# code line drivers: a clk250 register output through 100 ohm
CODE_EDGE = 30e-12
CODE_RESISTANCE = 100
SKEW = 5e-12
TAP_LIMIT = 0.126   # largest h1 the tap takes off, for the sampling instant (V)

# A tap cell turns on faster than it turns off. A skewed tap step lets every enable and complement
# that rises lead those that fall, so cells turning on overlap those turning off for longer. A
# skewed boost step lets the switches turning off lead.
LEADING_LEVEL = {"tap": 1, "boost": 0}

# The tap glitch peaks about 75 ps after the code edge starts, so each step starts that long
# before the sampling instant of its bit.
STEP_AHEAD = 75e-12

# A window covers BEFORE bits ahead of its event and the event's count of bits after it.
BEFORE = 4

# settled summer level: offset, main cursor and two post-cursors, both summers in one fit
FIT_CURSORS = range(0, 3)

# (bit, code, value, skewed, bits after) in time order; bit None sets the code at power-up.
# The run holds boost 15 from power-up, and only the tap changes between the tap steps and the
# boost steps. Each tap step starts a run of three equal bits, which an over-large tap
# hurts most. The PRBS7 seed puts such runs at bits 28 and 48, so each static window ahead of a
# tap step holds the 8 bits that its fit needs and no more, and every static window holds
# repeated ones, repeated zeros and transitions.
SEQUENCE = [
    (None, "tap", 31, False, None),
    (None, "boost", 15, False, None),
    (28, "tap", 32, False, 8),
    (48, "tap", 31, True, 8),
    (60, "tap", 3, False, 4),
    (76, "boost", 16, True, 12),
    (100, "boost", 15, False, 8),
]
SENT_BITS = 108
SEED = 53
# 16 warm-up bits give the first compared bit 16 UI of channel history and more than 2 ns of
# running clock.
WARMUP_BITS = 16


def plan(sequence):
    """Events of a run from (bit, name, code, skewed, after) rows in time order.

    The first row of each name gives its code at power-up (bit None). A row with after None
    shares the window of the next row, which must fall on the same bit.
    """
    events, current = [], {}
    for bit, name, code, skewed, after in sequence:
        if name not in WIDTHS:
            raise ValueError(f"unknown code {name}")
        if not 0 <= code < 2 ** WIDTHS[name]:
            raise ValueError(f"code {code} does not fit {name}")
        if bit is None:
            if name in current:
                raise ValueError(f"{name} is set twice at power-up")
            current[name] = code
            continue
        if name not in current:
            raise ValueError(f"{name} has no code at power-up")
        if events and bit < events[-1]["bit"]:
            raise ValueError("events must be in time order")
        events.append({"bit": bit, "name": name, "start": current[name], "end": code,
                       "skewed": skewed, "after": after})
        current[name] = code
    return events


def initial_codes(sequence):
    return {name: code for bit, name, code, _, _ in sequence if bit is None}


def step_time(t_first, bit):
    return float(stimulus.on_grid(t_first + bit * UI - STEP_AHEAD))


def port_levels(name, code):
    """Level of each slice port that carries the code: the tap as the logic's element enables and
    complements, the boost as its bits."""
    if name == "tap":
        return characterise.tap_levels(code)
    return characterise.code_levels(name, code, WIDTHS[name])


def line_edges(name, start, end, time, skewed):
    """(port, time, level) of each code line that changes in a step starting at time."""
    before, after = port_levels(name, start), port_levels(name, end)
    changes = []
    for port, new in after.items():
        if before[port] == new:
            continue
        late = skewed and new != LEADING_LEVEL[name]
        changes.append((port, float(stimulus.on_grid(time + (SKEW if late else 0.0))), new))
    return changes


def code_sources(initial, events, times):
    """Sources of the stepped code lines, each rising with the supplies and driven through
    CODE_RESISTANCE with linear edges of CODE_EDGE from 20 to 80 percent."""
    ramp = float(stimulus.on_grid(CODE_EDGE * stimulus.RAMP_PER_20_80))
    corners = {}
    for name, code in initial.items():
        for port, level in port_levels(name, code).items():
            corners[port] = [(0.0, 0), (lane.POWER_UP, level)]
    for event, time in zip(events, times):
        for port, when, level in line_edges(event["name"], event["start"], event["end"], time, event["skewed"]):
            points = corners[port]
            if when <= points[-1][0]:
                raise ValueError("code edges overlap")
            points += [(when, points[-1][1]), (when + ramp, level)]
    lines = []
    for node, points in corners.items():
        text = " ".join(f"{stimulus.grid_time(t)} {'{vdd}' if level else 0}" for t, level in points)
        lines += [f"V{node} {node}_src 0 PWL({text})", f"R{node} {node}_src {node} {CODE_RESISTANCE}"]
    return lines


PROBES = (["padp", "padn", "ck1g", "c8p", "c8n", "vbt"] + lane.LANES + lane.ERROR_LANES
          + [node for pair in lane.SUMMERS.values() for node in pair]
          + [f"xfrontend.xctle.gate{index}" for index in range(5)])


def step_deck(sent, levels, initial, events, times, clock_phase, stop, output):
    """The slice from power-up, every converter output loaded by the first stage of a 1:8."""
    stepped = {port for name, code in initial.items() for port in port_levels(name, code)}
    lines = ["* medrx code step", ".option klu rshunt=1e12", *lane.includes(False, cmos=False),
             f'.include "{lane.LOADS}"', channel.spice_netlist(), "Xchannel txp txn padp padn channel"]
    lines += lane.powered_bench(sent, {name: level for name, level in levels.items() if name not in stepped},
                                clock_phase, stop)
    lines += code_sources(initial, events, times)
    lines += ["Xslice " + " ".join(lane.SLICE_PORTS) + " slice"]
    lines += [f"Xload{name} {name} ck1g vdd vss stage1_inputs" for name in lane.LANES + lane.ERROR_LANES]
    probes = [node if node in lane.SLICE_PORTS else f"xslice.{node}" for node in PROBES]
    # Every supply, level and reference starts at zero, as in the lane, so the operating point is
    # the zero state. Solving it failed with the CTLE's mute short in place.
    lines += lane.tran_control(stop, output, probes, uic=True)
    return "\n".join(lines) + "\n"


def bit_errors(sent, lanes, shift):
    """Per sent bit, 1 for an error, 0 for a match and -1 where no converter output holds it."""
    sent = np.asarray(sent)
    errors = np.full(sent.size, -1)
    for name, order in lane.LANE_ORDER.items():
        positions = 8 * np.arange(len(lanes[name])) + order - shift
        inside = (positions >= 0) & (positions < sent.size)
        errors[positions[inside]] = (np.asarray(lanes[name])[inside] != sent[positions[inside]]).astype(int)
    return errors


def step_label(event):
    return f"{event['name']}{event['start']}_{event['end']}" + ("_skewed" if event["skewed"] else "")


def windows(events, first, count):
    """Windows as (label, kind, first bit, end bit) in order, kind "static", "step" or "settle".

    A window covers BEFORE bits ahead of its event and its count of bits after it. An event with
    after None shares the window of the next one, at the same bit. An event that moves a code by
    more than one step opens a settle window, which the totals leave out. Static windows fill the bits
    between and are labelled with the code in force.
    """
    rows, position, joined, previous = [], first, [], None
    for event in events:
        joined.append(event)
        if event["after"] is None:
            continue
        start = event["bit"] - BEFORE
        if start < position or any(other["bit"] != event["bit"] for other in joined):
            raise ValueError(f"the step at bit {event['bit']} leaves no room for its window")
        single = len(joined) == 1 and abs(event["end"] - event["start"]) == 1
        if start > position:
            named = previous if previous and not single else None
            label = f"{named['name']}{named['end']}" if named else f"{joined[0]['name']}{joined[0]['start']}"
            rows.append((label, "static", position, start))
        previous = event
        label = step_label(event)
        position = event["bit"] + event["after"]
        rows.append((label if single else "settle", "step" if single else "settle", start, position))
        joined = []
    if joined:
        raise ValueError("the last event has no window")
    if position > count:
        raise ValueError("the last window runs past the sent bits")
    if position < count:
        rows.append((f"{events[-1]['name']}{events[-1]['end']}", "static", position, count))
    return rows


def count_errors(errors, first, end):
    part = np.asarray(errors)[first:end]
    if part.size == 0 or np.any(part < 0):
        raise ValueError(f"bits {first} to {end} are not all received")
    return int(part.sum()), int(part.size)


def summer_samples(waves, t_first, indices):
    t = waves["time"]
    samples = []
    for index in indices:
        plus, minus = lane.SUMMERS["even" if index % 2 == 0 else "odd"]
        samples.append(np.interp(t_first + index * UI, t, waves[f"v({plus})"] - waves[f"v({minus})"]))
    return np.array(samples)


def eye_of(waves, sent, t_first, indices):
    """(mVppd, UI) of both summer outputs overlaid, each over its own bits among indices."""
    t = waves["time"]
    grid = np.linspace(-UI / 2, UI / 2 * (1 - 1e-9), 64)
    segments_v = []
    for k in indices:
        plus, minus = lane.SUMMERS["even" if k % 2 == 0 else "odd"]
        segments_v.append(np.interp(t_first + k * UI + grid, t, waves[f"v({plus})"] - waves[f"v({minus})"]))
    segments_t = np.concatenate([n * UI + grid + UI / 2 for n in range(len(segments_v))])
    return measure.eye(segments_t, np.concatenate(segments_v), UI, 0.0, bits=[sent[k] for k in indices])


def cursor_matrix(sent, indices):
    symbols = 2 * np.asarray(sent) - 1
    columns = [np.ones(len(indices))]
    for j in FIT_CURSORS:
        columns.append(np.array([symbols[k - j] if 0 <= k - j < symbols.size else 0 for k in indices]))
    return np.column_stack(columns)


def disturbance(sent, samples, reference, window):
    """(largest deviation, fit rms), mV, of the summer samples in window from a linear cursor fit
    made on the samples in reference. samples maps each bit index to its sample in V."""
    reference, window = list(reference), list(window)
    if len(reference) < 2 * (len(FIT_CURSORS) + 1) or not window:
        raise ValueError("too few bits to fit the settled summer level")
    matrix = cursor_matrix(sent, reference)
    values = np.array([samples[k] for k in reference])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    deviation = np.array([samples[k] for k in window]) - cursor_matrix(sent, window) @ solution
    return 1e3 * float(np.max(np.abs(deviation))), 1e3 * float(np.sqrt(np.mean(residual ** 2)))


def parts(rows):
    """Rows split at each settle window, which belongs to no part."""
    groups = [[]]
    for row in rows:
        if row[1] == "settle":
            groups.append([])
        else:
            groups[-1].append(row)
    return [group for group in groups if group]


def analyse(waves, sent, t_first, rows, vdd):
    t = waves["time"]
    edges = lane.crossings(t, waves["v(ck1g)"], vdd / 2)
    edges = edges[edges > lane.CLOCK_START + 2 * lane.CLOCK_SETTLE]
    if edges.size < 8:
        raise ValueError("too few ck1g edges")
    lanes = lane.received(waves, lane.LANES, edges, vdd / 2)
    shift, _, _ = lane.alignment(sent, lanes, edges, WARMUP_BITS)
    errors = bit_errors(sent, lanes, shift)
    first = rows[0][2]
    samples = dict(zip(range(first, len(sent)), summer_samples(waves, t_first, range(first, len(sent)))))

    # errors in every window, settling left out of the totals
    figures = {"errors": 0, "bits": 0}
    statics = {}
    for label, kind, start, end in rows:
        count, size = count_errors(errors, start, end)
        if kind == "settle":
            figures["errors_settle"] = count
            continue
        figures["errors"] += count
        figures["bits"] += size
        if kind == "step":
            figures[f"errors_{label}"] = count
        else:
            statics.setdefault(label, []).extend(range(start, end))

    # summer disturbance of each step against the static window just ahead of it
    # A bit that follows a wrong decision is left out, because the tap then acts on that decision.
    for part in parts(rows):
        for index, (label, kind, start, end) in enumerate(part):
            if kind == "step":
                ahead = [row for row in part[:index] if row[1] == "static"]
                if not ahead:
                    raise ValueError(f"step {label} has no static window ahead of it")
                reference = range(ahead[-1][2], ahead[-1][3])
                window = [k for k in range(start, end) if errors[k - 1] == 0]
                figures[f"disturbance_mv_{label}"], figures[f"fit_rms_mv_{label}"] = disturbance(
                    sent, samples, reference, window)

    # each code on its own
    for label, indices in statics.items():
        figures[f"errors_static_{label}"] = int(errors[indices].sum())
        figures[f"eye_mv_{label}"], figures[f"eye_ui_{label}"] = eye_of(waves, sent, t_first, indices)
    figures["alignment"] = shift
    return figures


def main(argv=None):
    argparse.ArgumentParser().parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, levels = lane.read_codes()
    initial = initial_codes(SEQUENCE)
    levels = lane.with_boost(levels, initial["boost"])
    sent = stimulus.prbs7(SENT_BITS, SEED)

    # clock phase by the lane's rule, at the boost of the run
    trim, _, _ = characterise.trim_code(folder)
    response = characterise.front_end(folder, trim, [initial["boost"]], TAP_LIMIT)
    delay, _ = characterise.clock_delay(folder)
    pulse = {"t_sample": response["samples"][initial["boost"]], "t_pad": response["pad"][initial["boost"]]}
    phase = lane.clock_phase_for(pulse["t_sample"], delay)
    print(f"clock_phase_ps = {1e12 * phase:.2f}")
    t_first = lane.DATA_START + pulse["t_sample"]

    events = plan(SEQUENCE)
    rows = windows(events, WARMUP_BITS, len(sent))
    times = [step_time(t_first, event["bit"]) for event in events]
    for event, time in zip(events, times):
        print(f"step {event['name']} {event['start']} to {event['end']} at {1e9 * time:.4f} ns, bit {event['bit']}"
              + (", skewed" if event["skewed"] else ""))
    for label, kind, start, end in rows:
        print(f"window {label} ({kind}): bits {start} to {end}")

    # The ck1g edge that reads the last bit comes about 0.8 ns after that bit reaches the pads, so
    # the run ends at the converter latency without the lane's further margin.
    stop = lane.DATA_START + len(sent) * UI + pulse["t_pad"] + lane.CONVERTER_LATENCY
    deck = step_deck(sent, levels, initial, events, times, phase, stop, "code_step.txt")
    lane.run_ngspice(deck, folder, "code_step")
    waves = {name.replace("xslice.", ""): values for name, values in lane.read_waves(folder / "code_step.txt").items()}
    figures = analyse(waves, sent, t_first, rows, vdd)

    # lowest boost switch gate that the code in force turns on, at each boost step
    for event, time in zip(events, times):
        if event["name"] == "boost":
            on = [index for index, level in enumerate(lane.code_bits(event["start"], WIDTHS["boost"])) if level]
            figures[f"boost_gate_low_v_{step_label(event)}"] = min(
                float(np.interp(time, waves["time"], waves[f"v(xfrontend.xctle.gate{index})"])) for index in on)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_total_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    sys.exit(main())
