import numpy as np
import pytest

from medrx import measure
from benches import wake

TAU = 2e-9


def exponential(rise=True, stop=60e-9, start=5e-9):
    t = np.linspace(0.0, stop, int(round(stop / 5e-12)) + 1)
    step = np.where(t > start, 1 - np.exp(-(t - start) / TAU), 0.0)
    return t, (0.9 * step if rise else 0.9 + 0.5 * (1 - step))


# settling_time

def test_exponential_from_below_settles_at_tau_ln_100():
    t, v = exponential()
    assert measure.settling_time(t, v, 5e-9, 60e-9) == pytest.approx(TAU * np.log(100), abs=5e-12)


def test_exponential_from_above_settles_at_its_own_time():
    t, v = exponential(rise=False)
    # 0.5 V decays to within 1 percent of 0.9 V
    expected = TAU * np.log(0.5 / 0.009)
    assert measure.settling_time(t, v, 5e-9, 60e-9) == pytest.approx(expected, abs=5e-12)


def test_negative_final_value_uses_its_magnitude():
    t, v = exponential()
    assert measure.settling_time(t, -v, 5e-9, 60e-9) == pytest.approx(TAU * np.log(100), abs=5e-12)


def test_time_counts_from_start_not_from_the_record():
    t, v = exponential()
    late = measure.settling_time(t, v, 5e-9, 60e-9)
    assert measure.settling_time(t, v, 4e-9, 60e-9) == pytest.approx(late + 1e-9, abs=5e-12)


def test_ringing_takes_its_last_excursion():
    t = np.linspace(0.0, 100e-9, 50001)
    v = 1.0 - np.exp(-t / 10e-9) * np.cos(2 * np.pi * 1e9 * t)
    result = measure.settling_time(t, v, 0.0, 100e-9)
    envelope = 10e-9 * np.log(100)
    assert envelope - 1e-9 < result <= envelope
    assert abs(v[np.searchsorted(t, result) - 2] - 1.0) > 0.009


def test_a_late_glitch_sets_the_time():
    t, v = exponential()
    v = v + 0.05 * ((t > 30e-9) & (t < 30.5e-9))
    assert measure.settling_time(t, v, 5e-9, 60e-9) == pytest.approx(25.5e-9, abs=10e-12)


def test_settled_from_the_start_is_zero():
    t = np.linspace(0.0, 10e-9, 101)
    assert measure.settling_time(t, np.full(t.size, 0.9), 0.0, 10e-9) == 0.0


def test_a_drift_through_the_final_stretch_fails():
    t = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(t, 0.9 + 1e8 * t, 0.0, 10e-9)


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "short", "outside", "zero", "missing"])
def test_garbled_inputs_fail(case):
    t, v = exponential()
    start, stop = 5e-9, 60e-9
    if case == "empty":
        t, v = [], []
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1]
    elif case == "short":
        v = v[:-1]
    elif case == "outside":
        stop = 70e-9
    elif case == "zero":
        v = np.zeros_like(v)
    elif case == "missing":
        v = None
    with pytest.raises(ValueError):
        measure.settling_time(t, v, start, stop)


# supply_power_mw

def test_power_of_two_supplies():
    assert measure.supply_power_mw({"vcc": 0.062, "vdd": 0.0014}, {"vcc": 2.5, "vdd": 1.2}) == pytest.approx(156.68)


def test_power_is_the_mean_over_t():
    t = np.linspace(0.0, 1e-9, 101)
    current = np.where(t < 0.5e-9, 0.01, 0.03)
    assert measure.supply_power_mw({"vcc": current}, {"vcc": 2.5}, t) == pytest.approx(50.0, rel=0.01)


def test_a_supply_that_only_sinks_fails():
    with pytest.raises(ValueError):
        measure.supply_power_mw({"vcc": -0.01}, {"vcc": 2.5})


@pytest.mark.parametrize("currents, volts", [({"vcc": 0.01}, {"vdd": 1.2}), ({}, {}), ({"vcc": float("nan")}, {"vcc": 2.5}),
                                             ({"vcc": 0.01}, {"vcc": None}), (None, {"vcc": 2.5})])
def test_garbled_supplies_fail(currents, volts):
    with pytest.raises(ValueError):
        measure.supply_power_mw(currents, volts)


def test_a_waveform_of_another_length_fails():
    with pytest.raises(ValueError):
        measure.supply_power_mw({"vcc": np.ones(5)}, {"vcc": 2.5}, np.linspace(0, 1e-9, 6))


# edges_between and first_clean_word

def test_edges_after_start_up_to_stop():
    edges = 8000 * np.arange(100)
    assert measure.edges_between(edges, 80000, 400000) == 40
    assert measure.edges_between(edges, 79000, 401000) == 41


def test_edges_garbled_fail():
    with pytest.raises(ValueError):
        measure.edges_between([3.0, 2.0, 4.0], 0.0, 5.0)
    with pytest.raises(ValueError):
        measure.edges_between([1.0, 2.0], 2.0, 1.0)
    with pytest.raises(ValueError):
        measure.edges_between([], 0.0, 1.0)


def test_first_clean_word_on_a_word_boundary():
    # the groups judged after edges 2 and 3 belong to two words when phase is 1 after edge 2
    clean = [0, 0, 1, 1, 1, 1, 1, 1]
    assert measure.first_clean_word([1, 0, 1, 0, 1, 0, 1, 0], clean) == 4
    assert measure.first_clean_word([0, 1, 0, 1, 0, 1, 0, 1], clean) == 3


def test_one_unclean_group_moves_the_word():
    assert measure.first_clean_word([0, 1, 0, 1, 0, 1, 0, 1], [0, 1, 1, 0, 1, 1, 1, 1]) == 5


@pytest.mark.parametrize("phase, clean", [([0, 1, 0, 1], [0, 0, 0, 0]), ([0, 0, 1, 0], [1, 1, 1, 1]),
                                          ([0, 1, 0], [1, 1]), ([0, 1, 2, 1], [1, 1, 1, 1]), ([], [])])
def test_no_or_garbled_word_fails(phase, clean):
    with pytest.raises(ValueError):
        measure.first_clean_word(phase, clean)


# the logic's outcome

def outcome(codes_after=None):
    codes = {"trim": 7, "boost": 25, "tap": 0, "ref": 30, "ode": -1, "oee": -1, "odo": -1, "oeo": 0}
    released = 1000
    cfg = [released + 137 + 8000 * k for k in range(80)]
    bias_on, release, clock_on, locked = cfg[2], cfg[42], cfg[46], cfg[54]
    fast = [clock_on + 700 + 4004 * k for k in range(30)]
    samples = [(time, k % 2, int(k >= 3), codes_after or codes) for k, time in enumerate(fast)]
    return {"released_ps": released, "cfg_edges_ps": cfg, "clk250_samples": samples, "codes_before": codes,
            "codes_idle": codes, "errors_after": 0,
            "control_edges": [(bias_on, "bias_en", 1), (release, "divider_reset_n", 1), (clock_on, "clock_en", 1),
                              (locked, "locked", 1)]}


def test_wake_counts_of_a_known_run():
    counts = wake.wake_counts(outcome())
    assert counts["cfg_to_bias_en"] == 3
    assert counts["cfg_bias_wait"] == 40
    assert counts["cfg_release_to_clock_en"] == 4
    assert counts["bias_wait_ns"] == pytest.approx(320.0)
    # groups clean from edge 3 on and phase 0 after edge 4, so the word is presented at edge 5, the sixth
    assert counts["clk250_to_word"] == 6
    assert counts["rtl_word_ns"] == pytest.approx((8000 * 46 + 137 + 700 + 5 * 4004) / 1e3)
    assert counts["codes_retained"] == 1


def test_a_changed_code_is_not_retained():
    changed = outcome()["codes_before"] | {"tap": 1}
    assert wake.wake_counts(outcome(codes_after=changed))["codes_retained"] == 0


def test_clock_before_release_fails():
    run = outcome()
    edges = run["control_edges"]
    run["control_edges"] = [edges[0], (edges[1][0], "clock_en", 1), (edges[2][0], "divider_reset_n", 1), edges[3]]
    with pytest.raises(wake.WakeError):
        wake.wake_counts(run)


def test_echoed_figures_read_and_garbled_fail():
    text = "idle_vcc_v 2.5\nidle_vcc_a 0.0036\nnoise\n"
    assert wake.read_echoed(text, ("idle_vcc_v", "idle_vcc_a")) == {"idle_vcc_v": 2.5, "idle_vcc_a": 0.0036}
    with pytest.raises(wake.WakeError):
        wake.read_echoed(text, ("idle_vcc_v", "idle_vdd_a"))
    with pytest.raises(wake.WakeError):
        wake.read_echoed("idle_vcc_a 1 2\n", ("idle_vcc_a",))
    with pytest.raises(ValueError):
        wake.read_echoed("idle_vcc_a oops\n", ("idle_vcc_a",))


def test_pacing_corners_thin_out_after_each_event():
    lines = wake.pacing([(10e-9, 1e-9)])
    corners = [float(word.rstrip("p")) for line in lines[1:-2] for word in line[2:].split()[0::2]]
    steps = np.diff(corners)
    assert steps[0] == pytest.approx(10.0)
    assert steps[-1] > 500.0 and np.all(np.diff(steps) >= -1e-6)
