import numpy as np
import pytest

from benches import offset


def staircase(threshold_up, threshold_down, steps=np.arange(-6.0, 6.5, 1.0)):
    """Summer output levels of a staircase up and back down, and a slicer that turns to one above
    threshold_up on the way up and to zero below threshold_down on the way down."""
    levels = list(steps) + list(steps[-2::-1])
    outputs, decision = [], False
    for level in levels:
        decision = level > threshold_up if not decision else level > threshold_down
        outputs.append(decision)
    return np.array(levels), np.array(outputs)


def test_turns_of_a_slicer_with_memory():
    up, down = offset.turns(*staircase(1.4, -2.3))
    assert up == pytest.approx(1.5)
    assert down == pytest.approx(-2.5)


def test_turns_without_memory_meet():
    up, down = offset.turns(*staircase(-0.6, -0.6))
    assert up == pytest.approx(-0.5) and down == pytest.approx(-0.5)


def test_a_slicer_beyond_the_staircase_never_turns():
    assert offset.turns(*staircase(9.0, 9.0)) == (None, None)


def test_offsets_at_start_and_over_the_window():
    ladder = {code: 1.1 * code for code in offset.CODES}
    before, after = offset.offsets(ladder, 5, 2.8, -2.2, 5, [4, 5, 6])
    assert before == pytest.approx(0.3 - 5.5)
    assert after == pytest.approx(1.4)


def test_offsets_take_the_worst_code_in_either_order():
    ladder = {code: 1.0 * code for code in offset.CODES}
    assert offset.offsets(ladder, 0, 0.2, 0.2, 0, [-3, 2])[1] == pytest.approx(2.8)
    assert offset.offsets(ladder, 0, 0.2, 0.2, 0, [2, -3])[1] == pytest.approx(2.8)


def test_offsets_of_a_code_never_swept_fail():
    with pytest.raises(KeyError):
        offset.offsets({0: 0.0, 1: 1.0}, 1, 0.0, 0.0, 1, [2])


def test_decision_table_moves_both_thresholds_with_the_ladder():
    ladder = {code: 1.0 * code for code in offset.CODES}
    table = offset.decision_table(ladder, 4, 3.5, -2.5)
    # after a zero the threshold lies 3.5 mV above the output at code 4, so it turns to one below code 0.5
    assert [table[code, 0] for code in (-1, 0, 1)] == [1, 1, 0]
    # after a one it lies 2.5 mV below, so the slicer keeps deciding one up to code 6
    assert [table[code, 1] for code in (5, 6, 7)] == [1, 1, 0]


def test_cycle_decisions_follow_the_memory():
    table = {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}
    assert offset.cycle_decisions(table, 0, 0) == (32, 1)
    assert offset.cycle_decisions(table, 1, 0) == (0, 0)
    assert offset.cycle_decisions(table, 1, 1) == (32, 1)


def test_trim_code_is_the_last_code_that_decides_one():
    assert offset.trim_code({code: int(code < -7) for code in offset.CODES}) == -8
    assert offset.trim_code({code: int(code < 9) for code in offset.CODES}) == 8
    assert offset.trim_code({code: 0 for code in offset.CODES}) == -32


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep a b\n" + "\n".join(f"{k} 0.1 0.2" for k in range(64)) + "\n")
    assert offset.read_sweep(path, 2).shape == (64, 2)
    path.write_text("v-sweep a b\n" + "\n".join(f"{k} 0.1" for k in range(64)) + "\n")
    with pytest.raises(RuntimeError):
        offset.read_sweep(path, 2)
    path.write_text("v-sweep a b\n0 0.1 0.2\n")
    with pytest.raises(RuntimeError):
        offset.read_sweep(path, 2)


def test_ports_are_read_from_the_circuits():
    ports = offset.subckt_ports("dfe")
    assert ports[:3] == ["cp", "cn", "c8p"]
    assert "ode5" in ports and "vss" in ports
    line = offset.instance("dfe", "dfe", {"cp": "cpi"})
    assert line.startswith("Xdfe cpi cn c8p") and line.endswith(" dfe")


def test_a_missing_subckt_fails():
    with pytest.raises((ValueError, FileNotFoundError)):
        offset.subckt_ports("nokit")


def test_logic_moves_each_code_by_the_sign_of_ones_minus_zeros(tmp_path):
    logic = offset.Logic(tmp_path)
    try:
        for _ in range(35):
            state = logic.cycle(32, 1, 0, 0)
        # data slicers step every 256 decisions, error slicers every 32 samples, each step two
        # cycles after its group for the count's register stages
        assert state["de"] == 4 and state["do"] == -4
        assert state["ee"] == 1 and state["eo"] == -1
        assert state["ref"] == 0
    finally:
        logic.close()


def memoryless(threshold):
    return {(code, previous): int(code < threshold) for code in offset.CODES for previous in (0, 1)}


def test_logic_trims_to_each_threshold(tmp_path):
    thresholds = {"de": -7, "ee": 5, "do": 12, "eo": -20}
    tables = {name: memoryless(threshold) for name, threshold in thresholds.items()}
    logic = offset.Logic(tmp_path)
    try:
        cycles, window, state = offset.calibrate(logic, tables, {name: 1 for name in offset.SLICERS})
    finally:
        logic.close()
    assert state["done"] == 1 and state["limit"] == 0
    for name, threshold in thresholds.items():
        assert threshold - 1 <= state[name] <= threshold
        assert {codes[name] for codes in window} <= {threshold - 1, threshold}


def test_memory_cycle_ends_at_its_middle(tmp_path):
    # a slicer that holds its decision over six codes cycles from -4 to 3, and the logic leaves it
    # at the middle once two windows see the same range
    tables = {name: memoryless(0) for name in offset.SLICERS}
    tables["de"] = {(code, previous): int(code < (3 if previous else -3)) for code in offset.CODES for previous in (0, 1)}
    logic = offset.Logic(tmp_path)
    try:
        cycles, window, state = offset.calibrate(logic, tables, {name: 1 for name in offset.SLICERS})
    finally:
        logic.close()
    assert state["done"] == 1 and cycles < offset.CALIBRATION_CYCLES
    assert {codes["de"] for codes in window} >= {-4, 3}
    assert -2 <= state["de"] <= 0


def test_offsets_after_a_calibration_that_ends_take_the_final_code_alone():
    ladder = {code: 1.0 * code for code in offset.CODES}
    assert offset.offsets(ladder, 0, 0.2, 0.2, 1, [])[1] == pytest.approx(1.2)


def test_a_reversed_dac_runs_the_logic_to_a_limit(tmp_path):
    tables = {name: {(code, previous): int(code > 3) for code in offset.CODES for previous in (0, 1)}
              for name in offset.SLICERS}
    logic = offset.Logic(tmp_path)
    try:
        _, _, state = offset.calibrate(logic, tables, {name: 0 for name in offset.SLICERS})
    finally:
        logic.close()
    assert state["limit"] == 1
    assert state["de"] in (-32, 31)


def test_a_garbled_logic_line_fails():
    logic = offset.Logic.__new__(offset.Logic)

    class Pipe:
        def readline(self):
            return "codes 1 2 x 4 0 0 0\n"

    logic.process = type("Process", (), {"stdout": Pipe()})()
    with pytest.raises(RuntimeError):
        logic.read()


def test_offsets_follow_the_summer_output_that_mute_release_moves():
    ladder = {code: 2.0 * code for code in offset.CODES}
    # thresholds 1.5 mV above the muted output; the output rises by 0.5 mV, the offset falls
    before, after = offset.offsets(ladder, 0, 3.0, 0.0, 0, [], moved=0.5)
    assert before == pytest.approx(1.0) and after == pytest.approx(1.0)
    before, after = offset.offsets(ladder, 0, 3.0, 0.0, 0, [], moved=-0.5)
    assert before == pytest.approx(2.0) and after == pytest.approx(2.0)

