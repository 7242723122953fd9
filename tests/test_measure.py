import numpy as np
import pytest

from medrx import measure
from medrx.stimulus import prbs7

UI = 62.5e-12


def nrz(bits, amplitude, edge, isi=0.0, t0=100e-12, levels=None):
    """NRZ with linear edges centred on the bit boundaries and a first post-cursor of isi."""
    symbols = 2 * np.asarray(bits) - 1
    if levels is None:
        levels = amplitude * (symbols + isi * np.concatenate([[symbols[0]], symbols[:-1]]))
    boundaries = t0 + UI * np.arange(len(bits) + 1)
    times = [0.0]
    values = [levels[0]]
    for k in range(1, len(bits)):
        times += [boundaries[k] - edge / 2, boundaries[k] + edge / 2]
        values += [levels[k - 1], levels[k]]
    times.append(boundaries[-1] + UI)
    values.append(levels[-1])
    t = np.arange(0, boundaries[-1] + UI, 0.05e-12)
    return t, np.interp(t, times, values)


# compare_lanes

def four_lanes(shift=3):
    sent = prbs7(127)
    stream = np.concatenate([[0] * shift, sent, [0] * 5])
    lanes = [stream[i::4].copy() for i in range(4)]
    lane_map = {i: (i, 4) for i in range(4)}
    return sent, lanes, lane_map


def test_compare_lanes_clean_and_one_error():
    sent, lanes, lane_map = four_lanes()
    assert measure.compare_lanes(sent, lanes, lane_map, 3) == (0, 127)

    lanes[2][10] ^= 1
    assert measure.compare_lanes(sent, lanes, lane_map, 3) == (1, 127)


def test_compare_lanes_swapped_lanes_and_wrong_shift_fail():
    sent, lanes, lane_map = four_lanes()
    swapped = [lanes[0], lanes[2], lanes[1], lanes[3]]
    assert measure.compare_lanes(sent, swapped, lane_map, 3)[0] > 20
    assert measure.compare_lanes(sent, lanes, lane_map, 4)[0] > 20


@pytest.mark.parametrize("change", [
    lambda s, lanes, m: (s, [], m),
    lambda s, lanes, m: (s, lanes, {0: (0, 4), 1: (1, 4), 2: (2, 4)}),
    lambda s, lanes, m: (s, lanes, {**m, 3: (2, 4)}),
    lambda s, lanes, m: (s, lanes, {**m, 3: (3, 0)}),
    lambda s, lanes, m: (s, lanes, {**m, 3: (3,)}),
    lambda s, lanes, m: (s, lanes, [(0, 4), (1, 4), (2, 4), (3, 4)]),
    lambda s, lanes, m: (s, lanes[:3] + [[0, 1, 5]], m),
    lambda s, lanes, m: (None, lanes, m),
])
def test_compare_lanes_rejects_bad_input(change):
    sent, lanes, lane_map = change(*four_lanes())
    with pytest.raises(ValueError):
        measure.compare_lanes(sent, lanes, lane_map, 3)


# best_alignment

def late_stream(start, length=180):
    """Eight lanes of a stream whose position p holds sent bit p + start."""
    sent = prbs7(159)
    stream = np.array([sent[p + start] if 0 <= p + start < sent.size else 0 for p in range(length)])
    lanes = [stream[i::8].copy() for i in range(8)]
    return sent, lanes, {i: (i, 8) for i in range(8)}


def test_alignment_of_a_stream_that_starts_after_the_first_bit():
    sent, lanes, lane_map = late_stream(4)
    assert measure.best_alignment(sent, 32, lanes, lane_map, range(-159, 180)) == (-4, 0, 127)


def test_alignment_of_a_stream_that_starts_before_the_first_bit():
    sent, lanes, lane_map = late_stream(-9)
    assert measure.best_alignment(sent, 32, lanes, lane_map, range(-159, 180)) == (9, 0, 127)


def test_alignment_counts_errors_and_ignores_partial_shifts():
    sent, lanes, lane_map = late_stream(4, length=160)
    lanes[3][10] ^= 1
    lanes[5][12] ^= 1
    shift, errors, compared = measure.best_alignment(sent, 32, lanes, lane_map, range(-159, 160))
    assert (shift, errors, compared) == (-4, 2, 127)


def test_alignment_fails_when_no_shift_covers_the_bits():
    sent, lanes, lane_map = late_stream(4, length=100)
    with pytest.raises(ValueError):
        measure.best_alignment(sent, 32, lanes, lane_map, range(-159, 100))


# running_mean

def test_running_mean_of_a_step_and_a_square_wave():
    t = np.arange(0, 10e-9, 1e-12)
    square = np.where(np.mod(t, 1e-9) < 0.5e-9, 1.0, 3.0)
    mean = measure.running_mean(t, square, 1e-9)
    assert np.allclose(mean[1000:-1000], 2.0, atol=0.01)
    step = np.where(t < 5e-9, 0.0, 1.0)
    mean = measure.running_mean(t, step, 2e-9)
    assert mean[3990] == pytest.approx(0.0) and mean[5000] == pytest.approx(0.5, abs=0.01) and mean[6000] == pytest.approx(1.0)


def test_running_mean_rejects_a_nonuniform_grid():
    t = np.array([0.0, 1.0, 3.0])
    with pytest.raises(ValueError):
        measure.running_mean(t, np.ones(3), 1.0)


# pulse_response

F = 50e6 * np.arange(1, 2001)


def test_pulse_through_a_delay_and_gain():
    t, v = measure.pulse_response(F, 2 * np.exp(-2j * np.pi * F * 100e-12), UI, 25e-12, 0.25e-12)
    assert np.interp(100e-12 + UI / 2, t, v) == pytest.approx(2.0, rel=0.01)
    assert np.interp(100e-12, t, v) == pytest.approx(1.0, rel=0.01)
    assert np.interp(100e-12 + UI, t, v) == pytest.approx(1.0, rel=0.01)
    assert abs(np.interp(100e-12 + 2 * UI, t, v)) < 0.02


def test_pulse_through_an_inverting_low_pass():
    tau, edge, step = 20e-12, 25e-12, 0.25e-12
    t, v = measure.pulse_response(F, -1 / (1 + 2j * np.pi * F * tau), UI, edge, step)
    grid = np.arange(-100e-12, 400e-12, step)
    pulse = np.interp(grid, [-edge / 2, edge / 2, UI - edge / 2, UI + edge / 2], [0, 1, 1, 0])
    expected = -np.convolve(pulse, np.exp(-np.arange(0, 300e-12, step) / tau) * step / tau)[:grid.size]
    for when in [UI / 2, UI, 2 * UI]:
        assert np.interp(when, t, v) == pytest.approx(np.interp(when, grid, expected), abs=0.01)


def test_pulse_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.pulse_response(F, np.ones(F.size - 1), UI, 25e-12, 0.25e-12)
    with pytest.raises(ValueError):
        measure.pulse_response(F * 1.5 + 1e6, np.ones(F.size), UI, 25e-12, 0.25e-12)
    response = np.ones(F.size, dtype=complex)
    response[7] = np.nan
    with pytest.raises(ValueError):
        measure.pulse_response(F, response, UI, 25e-12, 0.25e-12)
    with pytest.raises(ValueError):
        measure.pulse_response(F, np.ones(F.size), UI, 25e-12, 20e-12)


# eye

def test_eye_clean_nrz():
    bits = prbs7(60)
    t, v = nrz(bits, 0.05, 0.3 * UI)
    height, width = measure.eye(t, v, UI, 100e-12)
    assert height == pytest.approx(100.0, rel=1e-3)
    assert width == pytest.approx(1.0, abs=1e-3)
    assert measure.eye(t, v, UI, 100e-12, bits=bits) == pytest.approx((height, width))


def test_eye_isi_step():
    bits = prbs7(60)
    t, v = nrz(bits, 0.05, 0.4 * UI, isi=0.25)
    height, width = measure.eye(t, v, UI, 100e-12, bits=bits)
    assert height == pytest.approx(2 * 50 * 0.75, rel=1e-3)
    assert width == pytest.approx(1 - 0.25 * 0.4 / 2, abs=2e-3)


def test_eye_threshold_and_sign():
    bits = prbs7(60)
    t, v = nrz(bits, 0.05, 0.3 * UI)
    height, _ = measure.eye(t, v + 0.02, UI, 100e-12, threshold=0.02, bits=bits)
    assert height == pytest.approx(100.0, rel=1e-3)
    inverted, _ = measure.eye(t, v, UI, 100e-12, bits=1 - bits)
    assert inverted == pytest.approx(-100.0, rel=1e-3)


@pytest.mark.parametrize("weak", [3, 50])
def test_eye_picks_worst_level_in_either_order(weak):
    bits = prbs7(60)
    levels = 0.05 * (2 * bits - 1)

    # weak bits sit between opposite neighbours, so their flat top is their worst point
    isolated = np.nonzero((bits[1:-1] != bits[:-2]) & (bits[1:-1] != bits[2:]))[0] + 1
    ones = isolated[bits[isolated] == 1]
    zeros = isolated[bits[isolated] == 0]
    one = ones[np.argmin(np.abs(ones - weak))]
    zero = zeros[np.argmin(np.abs(zeros - (60 - weak)))]
    levels[one] = 0.03
    levels[zero] = -0.04
    t, v = nrz(bits, 0.05, 0.3 * UI, levels=levels)
    height, _ = measure.eye(t, v, UI, 100e-12, bits=bits)
    assert height == pytest.approx(70.0, rel=1e-3)


def test_eye_rejects_bad_input():
    bits = prbs7(20)
    t, v = nrz(bits, 0.05, 0.3 * UI)
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        measure.eye(t, broken, UI, 100e-12)
    with pytest.raises(ValueError):
        measure.eye(t[::-1], v, UI, 100e-12)
    with pytest.raises(ValueError):
        measure.eye(t, v[:-1], UI, 100e-12)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, -1e-12)
    with pytest.raises(ValueError):
        measure.eye(t, v, UI, 100e-12, bits=prbs7(40))
    with pytest.raises(ValueError):
        measure.eye(t, v, 0.0, 100e-12)
    with pytest.raises(ValueError):
        measure.eye(t, np.abs(v) + 0.01, UI, 100e-12)
    with pytest.raises(ValueError):
        measure.eye([], [], UI, 0.0)


# latency

def test_latency_scalar():
    assert measure.latency_ui(1e-9, 1e-9 + 300 * UI, UI) == pytest.approx(300.0)


@pytest.mark.parametrize("order", [1, -1])
def test_latency_worst_in_either_order(order):
    t_pad = np.array([1e-9, 2e-9])[::order]
    t_out = t_pad + np.array([300 * UI, 310 * UI])[::order]
    assert measure.latency_ui(t_pad, t_out, UI) == pytest.approx(310.0)


@pytest.mark.parametrize("t_pad, t_out, ui", [
    (1e-9 + 300 * UI, 1e-9, UI),
    (None, 1e-9, UI),
    ([], [], UI),
    (float("nan"), 1e-9, UI),
    ([1e-9, 2e-9], [3e-9], UI),
    (1e-9, 2e-9, 0.0),
    (1e-9, 2e-9, None),
])
def test_latency_rejects_bad_input(t_pad, t_out, ui):
    with pytest.raises(ValueError):
        measure.latency_ui(t_pad, t_out, ui)


# energy

def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    currents = {"vcc": np.full(t.size, 32e-3), "vdd": 20e-3 * t / t[-1]}
    volts = {"vcc": 2.5, "vdd": 1.2}
    expected = (2.5 * 32e-3 + 1.2 * 10e-3) / 16e9 * 1e12
    assert measure.energy_pj(currents, volts, t, 16e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("currents, volts, bitrate", [
    ({"vcc": -np.full(11, 32e-3)}, {"vcc": 2.5}, 16e9),
    ({"vcc": np.full(11, 32e-3)}, {"vdd": 2.5}, 16e9),
    ({"vcc": np.full(10, 32e-3)}, {"vcc": 2.5}, 16e9),
    ({"vcc": np.full(11, np.nan)}, {"vcc": 2.5}, 16e9),
    ({"vcc": np.full(11, 32e-3)}, {"vcc": None}, 16e9),
    ({"vcc": np.full(11, 32e-3)}, {"vcc": 2.5}, 0.0),
    ({}, {}, 16e9),
    ([np.full(11, 32e-3)], [2.5], 16e9),
])
def test_energy_rejects_bad_input(currents, volts, bitrate):
    with pytest.raises(ValueError):
        measure.energy_pj(currents, volts, np.linspace(0, 1e-9, 11), bitrate)


# error pairing

def test_error_pairing_counts_mismatches():
    data = [1, 0, 1, 1, 0]
    summer = [120.0, -130.0, 80.0, 150.0, -90.0]
    assert measure.error_pairing(data, [1, 0, 0, 1, 0], summer, 100.0) == 0
    assert measure.error_pairing(data, [0, 0, 0, 1, 0], summer, 100.0) == 1
    assert measure.error_pairing(data, [0, 1, 1, 0, 1], summer, 100.0) == 5
    assert measure.error_pairing(data, [1, 0, 1, 1, 0], summer, 60.0) == 0


@pytest.mark.parametrize("data, errors, summer, ref", [
    ([1, 0], [1, 0, 0], [120.0, -80.0], 100.0),
    ([1, 0], [1, 0], [120.0], 100.0),
    ([1, 0], [1, 0], [120.0, np.nan], 100.0),
    ([1, 2], [1, 0], [120.0, -80.0], 100.0),
    ([1, 0], [1, 0], [120.0, -80.0], None),
    ([], [], [], 100.0),
])
def test_error_pairing_rejects_bad_input(data, errors, summer, ref):
    with pytest.raises(ValueError):
        measure.error_pairing(data, errors, summer, ref)


# dfe loop

STEP = 0.25e-12


def low_pass(u, tau):
    a = np.exp(-STEP / tau)
    y = np.empty_like(u)
    y[0] = u[0]
    for n in range(1, u.size):
        y[n] = a * y[n - 1] + (1 - a) * 0.5 * (u[n] + u[n - 1])
    return y


def loop(delay_rise=20e-12, delay_fall=20e-12, tau=5e-12, seed=3):
    """Summer output of a path whose other slicer decides a fixed delay after its own closing edge,
    with random data on the main pair, and the closing edges of both paths."""
    rng = np.random.default_rng(seed)
    t = np.arange(0, 6e-9, STEP)
    closing = 200e-12 + 2 * UI * np.arange(45)
    other = closing - UI
    bits = rng.integers(0, 2, other.size)
    times, levels = [0.0], [-0.25]
    for edge, bit in zip(other, bits):
        when = edge + (delay_rise if bit else delay_fall)
        times += [when - 0.25e-12, when + 0.25e-12]
        levels += [levels[-1], 0.5 * bit - 0.25]
    decision = np.interp(t, times, levels)
    tail = -100e-6
    main = np.interp(t, UI * np.arange(100), 400e-6 * (rng.integers(0, 2, 100) - 0.5))
    v = 190.0 * low_pass(main + tail * np.tanh(decision / (2 * VT)), tau)
    return t, v, main, decision, tail, closing, other


VT = 0.0257


def test_load_time_constant_known_answer():
    t, v, main, decision, tail, *_ = loop(tau=5e-12)
    r, tau = measure.load_time_constant(t, v, main + tail * np.tanh(decision / (2 * VT)))
    assert r == pytest.approx(190.0, rel=0.01) and tau == pytest.approx(5e-12, rel=0.03)


def test_loop_margin_known_answer():
    t, v, main, decision, tail, closing, other = loop()
    share, tau = measure.tap_share(t, v, main, decision, tail, VT)
    margins = measure.loop_margins(t, share, decision, closing, other, 10e-12)
    expected = UI - 20e-12 - tau * np.log(10) - 10e-12
    assert margins["rise"][0] == pytest.approx(expected, abs=0.3e-12)
    assert margins["fall"][0] == pytest.approx(expected, abs=0.3e-12)
    assert margins["rise"][1] == pytest.approx(20e-12 + 5e-12 * np.log(10), abs=0.3e-12)


def test_loop_margin_tells_the_edges_apart():
    t, v, main, decision, tail, closing, other = loop(delay_rise=25e-12, delay_fall=15e-12)
    share, _ = measure.tap_share(t, v, main, decision, tail, VT)
    margins = measure.loop_margins(t, share, decision, closing, other, 10e-12)
    late = UI - 5e-12 * np.log(10) - 10e-12
    assert margins["rise"][0] == pytest.approx(late - 25e-12, abs=0.3e-12)
    assert margins["fall"][0] == pytest.approx(late - 15e-12, abs=0.3e-12)


def test_loop_margin_of_a_tap_that_arrives_late_is_negative():
    t, v, main, decision, tail, closing, other = loop(delay_rise=50e-12, delay_fall=50e-12)
    share, _ = measure.tap_share(t, v, main, decision, tail, VT)
    margins = measure.loop_margins(t, share, decision, closing, other, 10e-12)
    assert margins["rise"][0] == pytest.approx(UI - 50e-12 - 5e-12 * np.log(10) - 10e-12, abs=0.3e-12)
    assert margins["rise"][0] < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_loop_margin_of_two_paths_in_either_order(order):
    paths = {"even": {"rise": (12e-12, 30e-12), "fall": (20e-12, 25e-12)},
             "odd": {"rise": (15e-12, 28e-12), "fall": (8e-12, 40e-12)}}
    ordered = dict(list(paths.items())[::order])
    assert measure.worst_loop_margin(ordered) == (8e-12, "odd", "fall")
    swapped = {"even": paths["odd"], "odd": paths["even"]}
    assert measure.worst_loop_margin(dict(list(swapped.items())[::order])) == (8e-12, "even", "fall")


@pytest.mark.parametrize("change", ["nan", "short", "uniform", "constant", "interleave", "vt", "sign"])
def test_loop_margin_rejects_garbled_input(change):
    t, v, main, decision, tail, closing, other = loop()
    vt = VT
    if change == "nan":
        v[1000] = np.nan
    if change == "short":
        decision = decision[:-1]
    if change == "uniform":
        t = t.copy()
        t[5] += 0.1e-12
    if change == "constant":
        decision = np.full(t.size, 0.25)
    if change == "interleave":
        other = closing + 2 * UI
    if change == "vt":
        vt = None
    if change == "sign":
        v = -v
    with pytest.raises(ValueError):
        share, _ = measure.tap_share(t, v, main, decision, tail, vt)
        measure.loop_margins(t, share, decision, closing, other, 10e-12)


@pytest.mark.parametrize("paths", [{}, {"even": {"rise": (1e-12, 1e-12)}}, {"even": {"rise": (None, 0), "fall": (1e-12, 0)}}, None])
def test_worst_loop_margin_rejects_garbled_input(paths):
    with pytest.raises(ValueError):
        measure.worst_loop_margin(paths)
