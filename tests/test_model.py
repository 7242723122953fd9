import json

import numpy as np
import pytest

from medrx import model, stimulus

UI = 62.5e-12
STEP = 0.25e-12
INSTANT = 1.0e-9


def figures_of(shape, noise_mv=0.0, tap_step=2.0, offset_step=1.0, ref_step=4.0, **extra):
    """Figures whose every boost code has the pulse shape(t - INSTANT), in mV."""
    axis = np.arange(INSTANT - 6 * UI, INSTANT + 12 * UI, STEP)
    pulses = {boost: shape(axis - INSTANT) for boost in range(model.BOOST_CODES)}
    pulses |= extra.pop("pulses", {})
    return model.Figures(
        corner="test", ui=UI, pulse_start=float(axis[0]), pulse_step=STEP,
        tail_start=float(axis[-1]), tail_step=STEP, pulses_mv=pulses,
        sampling_s={boost: INSTANT for boost in range(model.BOOST_CODES)},
        noise_mv={boost: noise_mv for boost in range(model.BOOST_CODES)},
        tap_mv_per_code=tap_step, ref_mv_per_code=ref_step, offset_mv_per_code=offset_step,
        threshold_zero_mv=0.5 * offset_step, error_threshold_zero_mv=0.5 * offset_step,
        trim=7, generated_by="tests", **extra)


def cursor_shape(cursors):
    """Piecewise-linear pulse through cursors {n: mV} at n UI, zero one UI beyond the outer ones."""
    points = sorted(cursors.items())
    n = [points[0][0] - 1] + [k for k, _ in points] + [points[-1][0] + 1]
    v = [0.0] + [value for _, value in points] + [0.0]
    return lambda t: np.interp(t, UI * np.array(n, dtype=float), v, left=0.0, right=0.0)


def rectangle(height, edge=2e-12):
    """Lossless channel: a one-UI pulse with short linear edges."""
    return lambda t: height * np.clip((UI / 2 + edge / 2 - np.abs(t)) / edge, 0.0, 1.0)


def triangle(height):
    return lambda t: height * np.clip(1 - np.abs(t) / UI, 0.0, None)


def codes(**values):
    return {"boost": 0, "tap": 0, "ref": 0, "ode": 0, "oee": 0, "odo": 0, "oeo": 0} | values


HAND = {-1: 5.0, 0: 100.0, 1: 30.0, 2: -10.0, 3: 4.0}


def test_cursors_at_the_sampling_instant():
    figures = figures_of(cursor_shape(HAND))
    cursors = figures.cursors_mv(0)
    assert cursors[:6] == pytest.approx([0.0, 5.0, 100.0, 30.0, -10.0, 4.0])


@pytest.mark.parametrize("tap, eye", [(0, 2 * (100 - 5 - 30 - 10 - 4)), (10, 2 * (100 - 5 - 10 - 10 - 4)),
                                      (15, 2 * (100 - 5 - 10 - 4)), (20, 2 * (100 - 5 - 10 - 10 - 4))])
def test_peak_eye_by_hand(tap, eye):
    assert model.peak_eye_mv(figures_of(cursor_shape(HAND)), 0, tap) == pytest.approx(eye)


def test_best_codes_finds_the_better_code_in_either_order():
    better = cursor_shape(HAND | {0: 120.0})
    axis = np.arange(INSTANT - 6 * UI, INSTANT + 12 * UI, STEP)
    for boost in (3, 29):
        figures = figures_of(cursor_shape(HAND), pulses={boost: better(axis - INSTANT)})
        assert model.best_codes(figures) == (boost, 15)


def test_swapped_tap_sign_closes_the_eye():
    right = figures_of(cursor_shape(HAND), tap_step=2.0)
    swapped = figures_of(cursor_shape(HAND), tap_step=-2.0)
    assert model.peak_eye_mv(swapped, 0, 15) == pytest.approx(2 * (100 - 5 - 60 - 10 - 4))
    sent = stimulus.prbs7(127)
    assert model.lane_eye(swapped, codes(tap=15), sent, 20)[0] < model.lane_eye(right, codes(tap=15), sent, 20)[0] - 100


def test_lossless_channel():
    figures = figures_of(rectangle(50.0))
    assert model.peak_eye_mv(figures, 0, 0) == pytest.approx(100.0)
    assert model.best_codes(figures) == (0, 0)
    height, width = model.lane_eye(figures, codes(), stimulus.prbs7(127), 20)
    assert height == pytest.approx(100.0, abs=0.5)
    assert width == pytest.approx(1.0, abs=0.05)


def test_lane_eye_sees_the_tap():
    figures = figures_of(cursor_shape({0: 100.0, 1: 30.0}))
    sent = stimulus.prbs7(127)
    without, _ = model.lane_eye(figures, codes(tap=0), sent, 20)
    with_tap, _ = model.lane_eye(figures, codes(tap=15), sent, 20)
    # the eye's sampling phases miss the peak by half a phase step
    assert without == pytest.approx(2 * (100 - 30), abs=4)
    assert with_tap == pytest.approx(200, abs=4)


def test_margins_of_a_known_eye():
    # the inner level of a triangle falls as 1 - 2 |phase| / UI, with slope 2 height / UI
    height, noise = 100.0, 1.0
    figures = figures_of(triangle(height), noise_mv=noise)
    margin_mv, margin_ui = model.margins(figures, codes())
    assert margin_mv == pytest.approx(height - model.Q * noise - 0.5, abs=0.05)
    sigma = np.hypot(noise, model.JITTER_RMS * 2 * height / UI)
    assert margin_ui == pytest.approx(0.5 * (1 - (model.Q * sigma + 0.5) / height), abs=0.005)
    assert model.Q == pytest.approx(7.034, abs=0.001)


def test_margins_fall_with_noise():
    quiet = model.margins(figures_of(triangle(100.0), noise_mv=1.0), codes())
    loud = model.margins(figures_of(triangle(100.0), noise_mv=2.0), codes())
    assert loud[0] == pytest.approx(quiet[0] - model.Q, abs=0.05)
    assert loud[1] < quiet[1]


def test_muted_slice_shows_offsets_and_tap():
    figures = figures_of(rectangle(50.0))
    data, error = model.Slice(figures, offsets_mv=(3, 0, -3, 0)).run(codes(), np.ones(8, dtype=int), mute=True)
    assert list(data) == [0, 1] * 4
    assert list(error) == [0] * 8
    data, _ = model.Slice(figures).run(codes(tap=10), np.zeros(6, dtype=int), mute=True)
    assert list(data) == [1, 0] * 3


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_offset_code_moves_the_muted_slicer_by_its_sign(step):
    figures = figures_of(rectangle(50.0), noise_mv=2.0, offset_step=step)
    ones = []
    for code in (-4, 4):
        data, _ = model.Slice(figures, seed=1).run(codes(ode=code, odo=code), np.zeros(2000, dtype=int), mute=True)
        ones.append(data.mean())
    assert (ones[1] < ones[0]) == (step > 0)


def test_slice_decides_the_sent_bits_and_the_reference():
    figures = figures_of(cursor_shape(HAND))
    sent = stimulus.prbs7(200)
    slice_ = model.Slice(figures, seed=3)
    data, error = slice_.run(codes(tap=15, ref=20), sent[:100])
    more, _ = slice_.run(codes(tap=15, ref=20), sent[100:])
    assert np.array_equal(np.concatenate([data, more])[10:], sent[10:])
    assert np.all(error[10:][sent[10:100] == 0] == 0)


def test_save_and_load_keep_the_figures(tmp_path):
    figures = figures_of(cursor_shape(HAND), noise_mv=1.2)
    figures.save(tmp_path / "figures.json")
    assert json.loads((tmp_path / "figures.json").read_text())["generated_by"] == "tests"
    again = model.Figures.load(tmp_path / "figures.json")
    assert again.cursors_mv(5) == pytest.approx(figures.cursors_mv(5), abs=1e-3)
    assert again.noise_mv[5] == 1.2


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.Figures.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"corner": "x"}'])
def test_garbled_figures_file_fails(tmp_path, text):
    (tmp_path / "figures.json").write_text(text)
    with pytest.raises(ValueError):
        model.Figures.load(tmp_path / "figures.json")


def test_figures_without_a_boost_code_fail(tmp_path):
    figures_of(cursor_shape(HAND)).save(tmp_path / "figures.json")
    data = json.loads((tmp_path / "figures.json").read_text())
    del data["pulses_mv"]["31"]
    (tmp_path / "figures.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        model.Figures.load(tmp_path / "figures.json")


def test_codes_out_of_range_fail():
    figures = figures_of(cursor_shape(HAND))
    with pytest.raises(ValueError):
        model.margins(figures, codes(tap=64))
    with pytest.raises(ValueError):
        model.Slice(figures).run(codes(ode=32), np.zeros(4, dtype=int))


def test_sampling_instant_is_the_eye_centre():
    t = np.arange(0, 20 * UI, STEP)
    pulse = 100.0 * np.exp(-0.5 * ((t - 5 * UI) / (0.6 * UI)) ** 2)
    assert model.sampling_instant(t, pulse, UI, tap_limit=0.0) == pytest.approx(5 * UI, abs=STEP)
    # the tap opens the eye on its early side, where h1 grows, so the centre moves early
    assert model.sampling_instant(t, pulse, UI, tap_limit=126.0) < 5 * UI - 0.05 * UI
    # a triangle's inner level is open from -UI/2 to UI/2 around its peak
    assert model.sampling_instant(t, triangle(100.0)(t - 7 * UI), UI, tap_limit=0.0) == pytest.approx(7 * UI, abs=STEP)
