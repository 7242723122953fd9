import numpy as np
import pytest

from benches import offset


def walk(up, down, start, step=0.5, cycles=40, fast=0, fast_step=1.5):
    """Levels and decisions of a slicer in its probe loop: it decides one above up after a zero and
    above down after a one, and the probe moves by step against each decision (fast_step for the
    first fast cycles)."""
    levels, decisions, level, decision = [], [], start, False
    for cycle in range(cycles):
        decision = level > (down if decision else up)
        levels.append(level)
        decisions.append(decision)
        level += -(fast_step if cycle < fast else step) if decision else (fast_step if cycle < fast else step)
    return np.array(levels), np.array(decisions)


def test_loop_turns_of_a_slicer_with_memory():
    up, down = offset.loop_turns(*walk(1.4, -2.3, -6.0), first=0)
    assert up == pytest.approx(1.4, abs=0.25) and down == pytest.approx(-2.3, abs=0.25)


def test_loop_turns_from_above_in_either_direction():
    up, down = offset.loop_turns(*walk(3.1, -4.2, 9.0, cycles=60), first=0)
    assert up == pytest.approx(3.1, abs=0.25) and down == pytest.approx(-4.2, abs=0.25)


def test_loop_turns_without_memory_meet():
    up, down = offset.loop_turns(*walk(-0.6, -0.6, -5.0), first=0)
    assert up == pytest.approx(-0.6, abs=0.25) and down == pytest.approx(-0.6, abs=0.25)


def test_loop_turns_count_only_fine_steps_after_first():
    levels, decisions = walk(1.4, -2.3, -6.0, cycles=12, fast=10)
    assert offset.loop_turns(levels, decisions, first=9) == (None, None)


def test_a_slicer_that_never_turns_gives_none():
    levels = np.arange(-6.0, 6.0, 0.5)
    assert offset.loop_turns(levels, np.zeros(len(levels), bool), first=0) == (None, None)


def loop_waveforms(thresholds, summers=(0.004, -0.003), cycles=30, start=-6e-3):
    """Waveforms as the transient writes them: slave outputs, slicer inputs and summer outputs,
    with each slicer deciding at its own path's closing instant on the level it holds then."""
    times = np.arange(0.0, (cycles + 2) * offset.PERIOD, 0.25e-12)
    values = np.zeros((len(times), 10))
    for index, name in enumerate(offset.SLICERS):
        up, down = thresholds[name]
        summer = summers[0 if name in offset.EVEN else 1]
        levels, decisions = walk(1e-3 * up, 1e-3 * down, start, step=1.4e-3, cycles=cycles)
        samples = offset.sample_times(name, cycles)
        level = np.full(len(times), start) + summer
        slave = np.full(len(times), -0.3)
        for sample, value, decision in zip(samples, levels, decisions):
            level[times >= sample - offset.PERIOD / 2] = summer + value
            slave[times >= sample + offset.PERIOD / 4] = 0.3 if decision else -0.3
        values[:, index], values[:, 4 + index] = slave, level
        values[:, 8 + (0 if name in offset.EVEN else 1)] = summer
    return times, values


def test_read_loops_finds_each_slicers_thresholds():
    thresholds = {"de": (2.0, -7.5), "ee": (5.1, -3.0), "do": (-1.2, -12.4), "eo": (8.3, 0.6)}
    found = offset.read_loops(*loop_waveforms(thresholds), 30)
    for name, (up, down) in thresholds.items():
        assert found[name][0] == pytest.approx(up, abs=0.8)
        assert found[name][1] == pytest.approx(down, abs=0.8)


def test_read_loops_with_the_slave_outputs_swapped_misreads():
    # slave outputs of the wrong sign turn every change to one into a change to zero
    thresholds = {"de": (2.0, -7.5), "ee": (5.1, -3.0), "do": (-1.2, -12.4), "eo": (8.3, 0.6)}
    times, values = loop_waveforms(thresholds)
    values[:, :4] *= -1
    found = offset.read_loops(times, values, 30)
    for name in thresholds:
        assert found[name] != pytest.approx(thresholds[name], abs=0.8)


def test_read_loops_of_a_short_run_finds_no_turn():
    thresholds = {"de": (2.0, -7.5), "ee": (5.1, -3.0), "do": (-1.2, -12.4), "eo": (8.3, 0.6)}
    found = offset.read_loops(*loop_waveforms(thresholds, cycles=8), 8)
    assert all(None in turns for turns in found.values())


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


def test_superposed_ladder_adds_the_bits():
    weights = [2.1, 4.0, 8.3, 16.2, 33.0, -66.0]
    base = -1.5
    values = [base] + [base + weight for weight in weights]
    ladder = offset.superposed(values)
    assert ladder[0] == pytest.approx(base)
    assert ladder[3] == pytest.approx(base + 6.1)
    assert ladder[-1] == pytest.approx(base + sum(weights))
    assert ladder[-32] == pytest.approx(base - 66.0)
    assert ladder[31] == pytest.approx(base + 63.6)


def test_held_code_is_the_last_code_that_decides_one():
    ladder = {code: 2.0 * code for code in offset.CODES}
    swept = [2.0 * code for code in offset.SWEEP_CODES]
    # the output falls through zero at code 7.4, at a gain of -1.45
    outputs = [-1.45 * (value - 14.8) for value in swept]
    assert offset.held_code(ladder, swept, outputs) == 7
    outputs = [-1.45 * (value + 17.0) for value in swept]
    assert offset.held_code(ladder, swept, outputs) == -9
    assert offset.held_code(ladder, swept, [-1.0 - value for value in swept]) == -1
    assert offset.held_code(ladder, swept, [-200.0 - value for value in swept]) == -32
    assert offset.held_code(ladder, swept, [200.0 - value for value in swept]) == 31


def test_a_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep a b\n" + "\n".join(f"{k} 0.1 0.2" for k in range(7)) + "\n")
    assert offset.read_sweep(path, 7, 2).shape == (7, 2)
    path.write_text("v-sweep a b\n" + "\n".join(f"{k} 0.1" for k in range(7)) + "\n")
    with pytest.raises(RuntimeError):
        offset.read_sweep(path, 7, 2)
    path.write_text("v-sweep a b\n0 0.1 0.2\n")
    with pytest.raises(RuntimeError):
        offset.read_sweep(path, 7, 2)


def test_probed_dfe_puts_a_probe_before_each_slicer():
    text = offset.probed_dfe()
    assert text.count(".subckt dfe_probed loop cp cn ") == 1 and ".ends dfe_probed" in text
    assert "Xdatae sep_de sen_de c8p" in text and "Xerroro sop_eo son_eo c8n" in text
    for name in offset.SLICERS:
        assert f"C{name}i walk_{name} 0" in text
    # the summers still see the ctle and the taps unchanged
    assert "Xsume cp cn qop qon sep sen" in text


def test_probed_dfe_with_an_unknown_slicer_fails(monkeypatch):
    slicers = dict(offset.SLICERS)
    slicers["de"] = slicers["de"][:5] + ("xdfe.xnokit",) + slicers["de"][6:]
    monkeypatch.setattr(offset, "SLICERS", slicers)
    with pytest.raises(ValueError):
        offset.probed_dfe()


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

