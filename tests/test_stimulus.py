import subprocess

import numpy as np
import pytest

from medrx import stimulus

# first bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state
PRBS7_START = "11111110000001000001100001010001111"


def run_deck(tmp_path, body, probes, stop):
    deck = "\n".join(["stimulus check", body, ".control", "set num_threads=1",
                      f"tran 0.5p {stop} 0 0.5p", f"wrdata out.txt {probes}", ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return np.loadtxt(tmp_path / "out.txt")


def test_prbs7_first_bits():
    bits = stimulus.prbs7(len(PRBS7_START))
    assert "".join(map(str, bits)) == PRBS7_START


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert all(not np.array_equal(bits[:127], bits[p:p + 127]) for p in range(1, 127))
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_seed():
    assert stimulus.prbs7(7, seed=0x41).tolist() == [1, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0x80)


def test_driver_edges_and_jitter():
    bits = stimulus.prbs7(2000)
    times, fraction = stimulus.steering(bits, start=100e-12)
    rising = np.nonzero(np.diff(fraction) > 0)[0]
    assert np.allclose(0.6 * (times[rising + 1] - times[rising]), 15e-12)

    centre = (times[rising] + times[rising + 1]) / 2
    nominal = 100e-12 + np.round((centre - 100e-12) / stimulus.UI) * stimulus.UI
    offset = centre - nominal
    assert 0.25e-12 < np.std(offset) < 0.35e-12
    assert abs(np.mean(offset)) < 0.05e-12

    again, _ = stimulus.steering(bits, start=100e-12)
    other, _ = stimulus.steering(bits, start=100e-12, seed=2)
    assert np.array_equal(times, again)
    assert not np.array_equal(times, other)


def test_driver_bad_bits():
    with pytest.raises(ValueError):
        stimulus.steering([])
    with pytest.raises(ValueError):
        stimulus.steering([0, 2, 1])


def test_driver_swing_and_common_mode(tmp_path):
    bits = [0] * 8 + [1] * 8 + [0] * 8
    body = "\n".join([
        "vsupply vcc 0 2.5",
        stimulus.driver_lines(bits, "dp", "dn", "vcc", start=50e-12),
        "rloadp dp vcc 50",
        "rloadn dn vcc 50",
    ])
    data = run_deck(tmp_path, body, "v(dp) v(dn)", "1.6n")
    t, vp, vn = data[:, 0], data[:, 1], data[:, 3]
    ui = stimulus.UI

    one = 50e-12 + 12 * ui
    zero = 50e-12 + 20 * ui
    high = np.interp(one, t, vp - vn)
    low = np.interp(zero, t, vp - vn)
    assert high - low == pytest.approx(0.8, rel=0.01)
    assert high == pytest.approx(0.4, rel=0.01)
    assert np.interp(one, t, vp + vn) / 2 == pytest.approx(2.3, abs=0.005)


def test_clock_phase_and_swing(tmp_path):
    body = "\n".join([
        stimulus.clock_lines("cp", "cn", 30e-12, 0.5, 2.0, 0.6e-9),
        "rloadp cp 0 1g",
        "rloadn cn 0 1g",
    ])
    data = run_deck(tmp_path, body, "v(cp) v(cn)", "0.6n")
    t, vp, vn = data[:, 0], data[:, 1], data[:, 3]

    crossing = rising_crossings(t, vp - vn, 0.0)
    assert np.allclose(crossing[:4], 30e-12 + 125e-12 * np.arange(4), atol=0.2e-12)
    assert vp.max() == pytest.approx(2.25, abs=1e-3)
    assert vp.min() == pytest.approx(1.75, abs=1e-3)

    edge = rising_crossings(t, vp, 2.15)[1:3] - rising_crossings(t, vp, 1.85)[1:3]
    assert np.allclose(edge, 20e-12, atol=0.3e-12)


def pwl_points(text, name):
    block = text.split(f"{name} ")[1].split("\n+ )")[0]
    words = [word for line in block.splitlines()[1:] for word in line.lstrip("+").split()]
    return np.array([float(word[:-1]) * 1e-12 for word in words[::2]]), np.array([float(word) for word in words[1::2]])


def test_clock_holds_high_and_stays_on_grid():
    text = stimulus.clock_lines("cp", "cn", 30.1e-12, 0.5, 2.0, 1e-9, hold=0.5e-9)
    times, levels = pwl_points(text, "Vclockp")
    assert np.allclose(times / stimulus.GRID, np.round(times / stimulus.GRID), atol=1e-6)
    assert times[-1] == pytest.approx(1e-9)
    assert levels[-1] == pytest.approx(2.25) and levels[-3] == pytest.approx(1.75)
    assert times[-2] < 0.5e-9


def test_driver_corners_on_grid():
    times, _ = stimulus.steering(stimulus.prbs7(200), start=1.03e-9)
    assert np.allclose(times / stimulus.GRID, np.round(times / stimulus.GRID), atol=1e-6)


def rising_crossings(t, v, level):
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def synthetic_pulse(bump=0.0):
    """Pulse with a flat top from -0.3 to 0.3 UI; the rule's answer is its 0 UI point."""
    ui = stimulus.UI
    x = [-3.0, -1.0, -0.3, 0.3, 1.0, 1.5, 2.6, 6.0]
    y = [0.0, 0.0, 1.0, 1.0, 0.4, 0.3, 0.0, 0.0]
    t = np.arange(0, 1.5e-9, 0.1e-12)
    position = (t - 0.5e-9) / ui
    v = np.interp(position, x, y)
    v += bump * np.interp(position, [0.7, 1.0, 1.3], [0.0, 1.0, 0.0], left=0, right=0)
    return t, v


def test_sampling_phase_known_answer():
    t, v = synthetic_pulse()
    assert stimulus.sampling_phase(t, v, stimulus.UI) == pytest.approx(0.5e-9, abs=0.5e-12)


def test_sampling_phase_ignores_first_postcursor():
    t, v = synthetic_pulse(bump=0.5)
    assert stimulus.sampling_phase(t, v, stimulus.UI) == pytest.approx(0.5e-9, abs=0.5e-12)


def test_sampling_phase_bad_input():
    t, v = synthetic_pulse()
    v[100] = np.nan
    with pytest.raises(ValueError):
        stimulus.sampling_phase(t, v, stimulus.UI)
    with pytest.raises(ValueError):
        stimulus.sampling_phase(t[::-1], v, stimulus.UI)
