import numpy as np
import pytest

from benches import wake_order

STEP = 2.5e-12
VDD = 1.2
PERIOD = 125e-12

# clock_en rises at START and falls at STOP, reset_n falls at ASSERT and rises at RELEASE
START = [8e-9, 82.5e-9, 157.25e-9]
STOP = [10.5e-9, 85.25e-9]
ASSERT = [42.5e-9, 117.25e-9]
RELEASE = [50.5e-9, 125.25e-9]
FINISH = 160e-9
DELAY = 30e-12
EDGES = [19, 22]

PHASES = {"c4i": 30e-12, "c4q": 92.5e-12, "c2e": 60e-12, "c2o": 155e-12, "ck1g": 410e-12}


def step(t, times, first):
    """Logic level that starts at first and toggles at each of times, with 50 ps edges."""
    level = np.full_like(t, float(first))
    for index, time in enumerate(times):
        target = float(first) if index % 2 else 1.0 - float(first)
        ramp = np.clip((t - time) / 50e-12, 0, 1)
        level = np.where(t >= time, level + (target - level) * ramp, level)
    return level * VDD


def waves(second=None, edges=EDGES):
    """A run with the given phases after the second restart (the first always has PHASES)."""
    second = PHASES if second is None else second
    t = np.arange(int(round(FINISH / STEP))) * STEP
    origins = [np.ceil((start - 50e-12) / PERIOD) * PERIOD + 57.5e-12 + DELAY for start in START]
    c8 = np.full_like(t, -0.25)
    counts = edges + [None]
    for origin, count in zip(origins, counts):
        live = t >= origin - STEP / 10
        if count is not None:
            live &= t < origin + count * PERIOD
        c8 = np.where(live, 0.25 * np.sin(2 * np.pi * (t - origin) / PERIOD), c8)
    result = {"time": t, "bench": 0.25 * np.sin(2 * np.pi * (t - 57.5e-12) / PERIOD), "c8": c8}
    ends = [origin + count * PERIOD for origin, count in zip(origins, edges)] + [FINISH]
    segments = list(zip(origins, ends, [PHASES, PHASES, second]))
    for name, ratio in wake_order.RATIOS.items():
        wave = np.full_like(t, -0.25)
        for begin, end, phases in segments:
            live = (t >= begin + phases[name] - STEP / 10) & (t < end)
            wave = np.where(live, 0.25 * np.sin(2 * np.pi * (t - begin - phases[name]) / (ratio * PERIOD)), wave)
        result[name] = wave
    result["v(ck1g)"] = VDD / 2 + 2 * result.pop("ck1g")
    result["v(clock_en)"] = step(t, sorted(START + STOP), 0)
    result["v(reset_n)"] = step(t, [4e-9] + sorted(ASSERT + RELEASE), 0)
    result["v(vdd)"] = np.full_like(t, VDD)
    return result


def write(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


@pytest.fixture(scope="module")
def same(tmp_path_factory):
    return write(tmp_path_factory.mktemp("wake") / "wake_order.txt", waves())


def test_known_phases(same):
    result = wake_order.figures(wake_order.load(same))
    for name, phase in PHASES.items():
        assert result[f"phase_{name}_1"] == pytest.approx(phase * 1e12, abs=0.5)
        assert result[f"phase_{name}_2"] == pytest.approx(phase * 1e12, abs=0.5)
    assert result["phase_mismatches"] == 0


def test_edge_counts_and_delay(same):
    result = wake_order.figures(wake_order.load(same))
    assert (result["stop_edges_1"], result["stop_edges_2"]) == (19, 22)
    assert [result[f"release_state_{index}"] for index in range(3)] == [0, 0, 0]
    assert result["first_edge_ps_1"] == pytest.approx(62.5, abs=0.5)
    assert result["first_edge_ps_2"] == pytest.approx(62.5, abs=0.5)


def test_edge_counts_other_order(tmp_path):
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", waves(edges=[22, 19]))))
    assert (result["stop_edges_1"], result["stop_edges_2"]) == (22, 19)


@pytest.mark.parametrize("name", list(PHASES))
def test_one_slipped_edge_is_caught(tmp_path, name):
    shifted = dict(PHASES, **{name: PHASES[name] + PERIOD})
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", waves(shifted))))
    assert result["phase_mismatches"] == 1
    assert result[f"phase_{name}_2"] == pytest.approx((PHASES[name] + PERIOD) * 1e12 % (wake_order.RATIOS[name] * 125), abs=0.5)


def test_inverted_ck1g_is_caught(tmp_path):
    inverted = dict(PHASES, ck1g=PHASES["ck1g"] - 4 * PERIOD)
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", waves(inverted))))
    assert result["phase_mismatches"] == 1
    assert result["phase_ck1g_2"] == pytest.approx((PHASES["ck1g"] + 4 * PERIOD) * 1e12 % 1000, abs=0.5)


def test_swapped_pair_is_caught(tmp_path):
    swapped = dict(PHASES, c2e=PHASES["c2o"], c2o=PHASES["c2e"])
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", waves(swapped))))
    assert result["phase_mismatches"] == 2


def test_small_shift_is_no_slip(tmp_path):
    moved = {name: phase + 10e-12 for name, phase in PHASES.items()}
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", waves(moved))))
    assert result["phase_mismatches"] == 0


def test_mismatch_is_symmetric():
    later = dict(PHASES, c4q=PHASES["c4q"] + PERIOD)
    assert wake_order.mismatches(PHASES, later) == ["c4q"]
    assert wake_order.mismatches(later, PHASES) == ["c4q"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wake_order.load(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time c8\n0 0.1\n1e-12 nonsense\n")
    with pytest.raises(ValueError):
        wake_order.load(path)


def test_missing_column_fails(tmp_path):
    columns = waves()
    del columns["c2o"]
    with pytest.raises(ValueError, match="c2o"):
        wake_order.load(write(tmp_path / "w.txt", columns))


def test_stopped_divider_fails(tmp_path):
    columns = waves()
    late = columns["time"] > START[2]
    columns["c2e"] = np.where(late, -0.25, columns["c2e"])
    with pytest.raises(ValueError, match="c2e"):
        wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))


def test_missing_restart_fails(tmp_path):
    columns = waves()
    columns["v(clock_en)"] = step(columns["time"], sorted(START[:2] + STOP), 0)
    with pytest.raises(ValueError, match="clock_en"):
        wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))


def test_main_prints_figures(same, capsys):
    wake_order.main(["wake_order", str(same)])
    lines = capsys.readouterr().out.splitlines()
    assert "phase_mismatches = 0" in lines
    assert "phase_ck1g_1 = 410.0" in lines


def test_state_bits():
    t = np.array([0.0, 1e-9])
    high, low = np.full(2, 0.2), np.full(2, -0.2)
    columns = {"time": t, "c4i": high, "c4q": low, "c2e": high, "c2o": low, "ck1g": high}
    assert wake_order.state(columns, 0.5e-9) == 0b10101
    columns.update(c4i=low, ck1g=low, c2o=high)
    assert wake_order.state(columns, 0.5e-9) == 0b00110


def test_state_before_release(tmp_path):
    columns = waves()
    held = (columns["time"] > RELEASE[0] - 1e-9) & (columns["time"] < RELEASE[0])
    columns["c2e"] = np.where(held, 0.25, columns["c2e"])
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))
    assert [result[f"release_state_{index}"] for index in range(3)] == [0, 0b00100, 0]


def test_missing_release_fails(tmp_path):
    columns = waves()
    columns["v(reset_n)"] = step(columns["time"], sorted(ASSERT + RELEASE), 0)
    with pytest.raises(ValueError, match="reset_n"):
        wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))


def test_frozen_state_is_read_before_the_reset(tmp_path):
    columns = waves()
    t = columns["time"]
    held = (t > ASSERT[0] - 1e-9) & (t < ASSERT[0] + 0.3e-9)
    columns["c4i"] = np.where(held, 0.25, columns["c4i"])
    result = wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))
    assert (result["frozen_state_1"], result["frozen_state_2"]) == (0b10000, 0)


def test_reset_before_the_stop_fails(tmp_path):
    columns = waves()
    columns["v(reset_n)"] = step(columns["time"], [4e-9] + sorted([STOP[0] - 1e-9, ASSERT[1]] + RELEASE), 0)
    with pytest.raises(ValueError, match="before clock_en"):
        wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))


def test_missing_assertion_fails(tmp_path):
    columns = waves()
    columns["v(reset_n)"] = step(columns["time"], [4e-9, ASSERT[0], RELEASE[0]], 0)
    with pytest.raises(ValueError, match="reset_n"):
        wake_order.figures(wake_order.load(write(tmp_path / "w.txt", columns)))
