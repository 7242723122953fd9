import numpy as np
import pytest

from medrx import channel, characterise


def test_zero_crossing_of_a_line():
    x = np.linspace(-1, 1, 21)
    assert characterise.zero_crossing(x, 2 * (x - 0.37)) == pytest.approx(0.37, abs=1e-9)
    assert characterise.zero_crossing(x, -(x + 0.21)) == pytest.approx(-0.21, abs=1e-9)


def test_zero_crossing_missing_fails():
    x = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        characterise.zero_crossing(x, x + 1)


def test_output_noise_of_a_flat_gain():
    f = 100e6 * np.arange(1, 401)
    assert characterise.output_noise(f, np.full(f.size, 2.0 + 0j)) == pytest.approx(2e-3, rel=1e-6)


def test_output_noise_of_half_the_band():
    f = 100e6 * np.arange(1, 401)
    gain = np.where(f <= 8e9, 1.0, 0.0) + 0j
    assert characterise.output_noise(f, gain) == pytest.approx(1e-3 * np.sqrt(0.5), rel=0.01)


def test_channel_at_low_frequency_is_its_dc_resistance():
    # a 50 ohm load on each line, driven from the 50 ohm pull-up through the ladder's DC resistance
    f = np.array([1e6, 2e6])
    pad = np.ones(f.size, dtype=complex)
    summer, pad_out = characterise.through_channel(f, 3 * pad, pad, pad / 50)
    series = channel.R_DC * channel.LENGTH
    line = (50 * (50 + series) / (100 + series)) * 50 / (50 + series)
    assert abs(pad_out[0]) == pytest.approx(2 * line, rel=0.02)
    assert summer[0] == pytest.approx(3 * pad_out[0])


def test_read_printed_finds_and_misses(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("leg_0 = 42.5\nnoise\nleg_1 = 41.0 ohm\n")
    assert characterise.read_printed(log, ["leg_0", "leg_1"]) == {"leg_0": 42.5, "leg_1": 41.0}
    with pytest.raises(ValueError):
        characterise.read_printed(log, ["leg_2"])


def test_read_ac_pairs_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 2.0 0.0\n2e9 0.4 -0.3 1.5 0.5\n")
    f, (first, second) = characterise.read_ac(path)
    assert f.tolist() == [1e9, 2e9]
    assert first[0] == 0.5 - 0.25j and second[1] == 1.5 + 0.5j


def test_garbled_ac_file_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(ValueError):
        characterise.read_ac(path)


def test_crossings_by_edge():
    t = np.linspace(0, 2e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rising = characterise.crossings(t, v, 0.0, rising=True)
    falling = characterise.crossings(t, v, 0.0, rising=False)
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert rising[0] == pytest.approx(first_rise, abs=1e-13)
    assert falling[0] == pytest.approx(first_rise - 0.5e-9, abs=1e-13)


def test_buffer_delay_skips_runt_edges():
    ui = characterise.UI
    t = np.arange(0, 4e-9, 0.1e-12)
    delay = 23e-12
    swing = np.where(t < 2e-9, 0.2, 1.0)
    clock = swing * np.sin(2 * np.pi * (t - delay) / (2 * ui))
    # runt cycles early on sit at another phase
    clock = np.where(t < 2e-9, 0.2 * np.sin(2 * np.pi * (t - 40e-12) / (2 * ui)), clock)
    assert characterise.buffer_delay(t, clock, 0.5e-9) == pytest.approx(delay, abs=0.2e-12)


def test_buffer_delay_without_a_running_clock_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError):
        characterise.buffer_delay(t, np.zeros(t.size) - 0.1, 0.5e-9)


def sensitivity_cycles(amplitudes):
    return [("sensitivity", sign * size, sign * size, None) for size in amplitudes for sign in (1, -1)]


def test_slicer_sensitivity_is_the_smallest_resolved_input():
    cycles = sensitivity_cycles([4e-3, 8e-3, 12e-3, 16e-3])
    held = np.array([-0.25, -0.25, -0.25, -0.25, 0.2, -0.25, 0.25, -0.25])
    assert characterise.slicer_sensitivity(cycles, held, 0.25) == 12e-3
    # a resolved small input below an unresolved larger one does not count
    held = np.array([0.25, -0.25, -0.25, -0.25, 0.2, -0.25, 0.25, -0.25])
    assert characterise.slicer_sensitivity(cycles, held, 0.25) == 12e-3


def test_slicer_that_never_resolves_fails():
    cycles = sensitivity_cycles([4e-3, 8e-3])
    with pytest.raises(ValueError):
        characterise.slicer_sensitivity(cycles, np.full(4, -0.25), 0.25)


def test_netlist_sources_mark_extracted_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench lane\n* summer, extracted by Magic\n.subckt summer a b\n.ends summer\n\n"
                    "* slicer\n.subckt slicer a b\n* loads\nR1 a b 1\n.ends slicer\n")
    assert characterise.netlist_sources(path) == {"summer": True, "slicer": False}


def test_netlist_sources_empty_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        characterise.netlist_sources(path)


def test_netlist_label_names_drawn_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* summer, extracted by Magic\n.subckt summer a b\n.ends summer\n"
                    "* slicer, extracted by Magic\n.subckt slicer a b\n.ends slicer\n* ctle\n.subckt ctle a b\n.ends ctle\n")
    assert characterise.netlist_label(path) == "extracted summer and slicer"
    path.write_text("* ctle\n.subckt ctle a b\n.ends ctle\n")
    assert characterise.netlist_label(path) == "schematic"


def test_tap_levels_of_known_codes():
    units = [f"tapunit{unit}" for unit in range(1, 16)]
    levels = characterise.tap_levels(38)
    assert [levels["tapbit0"], levels["tapbit1"]] == [0, 1]
    assert [levels[name] for name in units] == [1] * 9 + [0] * 6
    assert levels["tapbitc0"] == 1 and levels["tapbitc1"] == 0 and levels["tapunitc9"] == 0 and levels["tapunitc10"] == 1
    assert characterise.tap_levels(3)["tapunit1"] == 0 and characterise.tap_levels(4)["tapunit1"] == 1
    assert set(characterise.tap_levels(0)[name] for name in units) == {0}
    assert set(characterise.tap_levels(63)[name] for name in units) == {1}


def test_tap_levels_weigh_to_the_code():
    for code in range(64):
        levels = characterise.tap_levels(code)
        assert list(levels) == characterise.TAP_PORTS
        weight = levels["tapbit0"] + 2 * levels["tapbit1"] + 4 * sum(levels[f"tapunit{unit}"] for unit in range(1, 16))
        assert weight == code
        for enable, complement in zip(characterise.TAP_PORTS[:17], characterise.TAP_PORTS[17:]):
            assert levels[complement] == 1 - levels[enable]


@pytest.mark.parametrize("code", [64, -1, 2.5, "3", None])
def test_tap_levels_refuse_a_bad_code(code):
    with pytest.raises((ValueError, TypeError)):
        characterise.tap_levels(code)


def test_tap_nets_of_a_fixed_code():
    assert characterise.tap_nets(63, "hi", "vss") == ["hi"] * 17 + ["vss"] * 17
    assert characterise.tap_nets(1, "hi", "vss")[:3] == ["hi", "vss", "vss"]


def test_dc_path_moves_state_or_input_and_never_both():
    path, reads = characterise.dc_path()
    assert sorted({state for _, state, _ in path}) == list(range(len(characterise.DC_STATES)))
    for (first, state, start), (last, after, end) in zip(path, path[1:]):
        assert last > first
        assert state == after or start == end
    limit = characterise.SWEEP_LIMIT / 2
    for state in range(characterise.SWEPT_STATES):
        assert min(reads[state][1]) == pytest.approx(-limit) and max(reads[state][1]) == pytest.approx(limit)
    for state in range(characterise.SWEPT_STATES, len(characterise.DC_STATES)):
        assert reads[state][1].tolist() == [0.0]


def input_at(path, point):
    return float(np.interp(point, [p for p, _, _ in path], [x for _, _, x in path]))


def dc_waves(path, reads, gain=0.67, threshold=1.5e-3, offset_step=2e-3, ref_step=4e-3, tap_step=2.1e-3, tap_sign=1):
    """Ideal dc file along the path: the sweep's scale, the path, summer output, data and error slicer outputs."""
    rows = {point: [point, point, 2 * gain * input_at(path, point), 0.0, 0.0] for point in range(path[-1][0] + 1)}
    for state, (points, inputs) in reads.items():
        ode, ref, code, sense = characterise.DC_STATES[state]
        for point, x in zip(points, inputs):
            assert input_at(path, point) == pytest.approx(x)
            y = 2 * gain * x - tap_sign * sense * tap_step * code
            rows[point] = [point, point, y, 5 * (y - threshold - offset_step * ode), 5 * (y - threshold - ref_step * ref)]
    return np.array([rows[point] for point in sorted(rows)], dtype=float)


def test_dc_figures_of_an_ideal_summer_and_slicers():
    path, reads = characterise.dc_path()
    figures = characterise.dc_figures(dc_waves(path, reads), path, reads)
    assert figures["threshold_zero_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["error_threshold_zero_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["offset_mv_per_code"] == pytest.approx(2.0, abs=1e-4)
    assert figures["ref_mv_per_code"] == pytest.approx(4.0, abs=1e-4)
    assert figures["tap_mv_per_code"] == pytest.approx(2.1, abs=1e-4)
    assert figures["summer_gain_db"] == pytest.approx(20 * np.log10(0.67), abs=1e-3)


def test_dc_figures_keep_a_reversed_tap_sign():
    path, reads = characterise.dc_path()
    figures = characterise.dc_figures(dc_waves(path, reads, tap_sign=-1, offset_step=1e-3), path, reads)
    assert figures["tap_mv_per_code"] == pytest.approx(-2.1, abs=1e-4)
    assert figures["offset_mv_per_code"] == pytest.approx(1.0, abs=1e-4)


def test_garbled_dc_file_fails():
    path, reads = characterise.dc_path()
    waves = dc_waves(path, reads)
    with pytest.raises(ValueError):
        characterise.dc_figures(waves[:-1], path, reads)
    with pytest.raises(ValueError):
        characterise.dc_figures(waves[:, :4], path, reads)
    shifted = waves.copy()
    shifted[:, 0] += 1
    with pytest.raises(ValueError):
        characterise.dc_figures(shifted, path, reads)


def test_dc_threshold_out_of_the_sweep_fails():
    path, reads = characterise.dc_path()
    with pytest.raises(ValueError):
        characterise.dc_figures(dc_waves(path, reads, threshold=1.0), path, reads)


def test_lane_slicer_run_leaves_out_the_sensitivity_cycles():
    full, lane = characterise.slicer_pattern(), characterise.slicer_pattern(sensitivity=False)
    timing = [n for n, cycle in enumerate(full) if cycle[0] in ("swing", "timing")]
    aperture = [n for n, cycle in enumerate(full) if cycle[0] == "aperture"]
    assert not any(cycle[0] == "sensitivity" for cycle in lane)
    assert len(lane) == len(full) - 2 * len(characterise.SENSITIVITY_INPUTS) + 2
    assert lane[:len(timing)] == full[:len(timing)] and lane[-len(aperture):] == full[-len(aperture):]
    # the cycles around the measured ones carry the same inputs in both runs
    assert lane[len(timing)][2] == full[len(timing)][2]
    assert lane[-len(aperture) - 1][2] == full[-len(aperture) - 1][2]


def test_unknown_scope_fails_before_any_run(tmp_path):
    with pytest.raises(ValueError):
        characterise.characterise(tmp_path, "tests", scope="nokit")
    assert not any(tmp_path.iterdir())


def latch_waves(delay=20e-12, width=16e-12, tap_lag=6e-12, early_next=False, undecided=False):
    """A synthetic data slicer run over the lane's slicer pattern: the clock falls through zero at
    each closing edge, the output moves from its last held value to the next, crossing half the new
    value delay after the edge, and the tap follows the output tap_lag later at half its size."""
    ui = characterise.UI
    cycles = characterise.slicer_pattern(sensitivity=False)
    first = 3 * ui
    closings = first + 2 * ui * np.arange(len(cycles) + 1)
    t = np.arange(0.0, closings[-1] + 2 * ui, 0.1e-12)
    clock = np.where((t >= first) & (((t - first) % (2 * ui)) < ui), -0.25, 0.25)
    held = []
    for kind, value, level, offset in cycles:
        if kind == "aperture":
            held.append(0.25 if value < -20e-12 else -0.25)
        elif kind == "timing" and undecided:
            held.append(0.02 * np.sign(value))
        else:
            held.append(0.25 * np.sign(level))
    q = np.full(t.size, -0.25)
    previous = -0.25
    for n, (value, (kind, *_)) in enumerate(zip(held, cycles)):
        late = -40e-12 if early_next and n > 0 and cycles[n - 1][0] == "timing" and kind != "timing" else delay
        start, end = closings[n] + late - 0.75 * width, closings[n] + late + 0.25 * width
        ramp = np.clip((t - start) / (end - start), 0.0, 1.0)
        q = np.where(t >= start, previous + (value - previous) * ramp, q)
        previous = value
    tap = 0.5 * np.interp(t - tap_lag, t, q)
    return t, clock, q, tap, cycles


def test_slicer_figures_read_a_known_delay():
    t, clock, q, tap, cycles = latch_waves(delay=20e-12, width=16e-12, tap_lag=6e-12)
    figures = characterise.slicer_figures(t, clock, q, tap, cycles, characterise.UI, sensitivity=False)
    assert figures["clock_to_output_s"] == pytest.approx(20e-12, abs=0.2e-12)
    assert figures["tap_delay_s"] == pytest.approx(20e-12 - 4e-12 + 6e-12, abs=0.3e-12)
    assert figures["tap_rise_s"] == pytest.approx(0.8 * 16e-12, abs=0.3e-12)
    t, clock, q, tap, cycles = latch_waves(delay=31e-12)
    figures = characterise.slicer_figures(t, clock, q, tap, cycles, characterise.UI, sensitivity=False)
    assert figures["clock_to_output_s"] == pytest.approx(31e-12, abs=0.2e-12)


def test_slicer_figures_ignore_a_next_cycle_that_crosses_earlier():
    t, clock, q, tap, cycles = latch_waves(delay=20e-12, early_next=True)
    figures = characterise.slicer_figures(t, clock, q, tap, cycles, characterise.UI, sensitivity=False)
    assert figures["clock_to_output_s"] == pytest.approx(20e-12, abs=0.2e-12)


def test_slicer_figures_of_an_undecided_bit_fail():
    t, clock, q, tap, cycles = latch_waves(undecided=True)
    with pytest.raises(ValueError, match="undecided"):
        characterise.slicer_figures(t, clock, q, tap, cycles, characterise.UI, sensitivity=False)


def setup_cycles(rising_setup, falling_setup, swing=0.25):
    """Setup cycles and held outputs of a slicer that decides a step right when it comes at least
    the given time (90 percent point) before the closing edge."""
    cycles = [cycle for cycle in characterise.slicer_pattern(sensitivity=False) if cycle[0] == "setup"]
    held = []
    for _, offset, value, _ in cycles:
        needed = rising_setup if value > 0 else falling_setup
        early = -(offset + 0.4 * characterise.SLICER_EDGE) >= needed - 1e-15
        held.append(swing * np.sign(value) if early else -swing * np.sign(value))
    return cycles, np.array(held)


def test_slicer_setup_is_the_worse_sense_in_either_order():
    # the latest step at least 20 ps (90 percent point) before the edge is at -23.25 ps
    cycles, held = setup_cycles(20e-12, 14e-12)
    assert characterise.slicer_setup(cycles, held, 0.25) == pytest.approx(21.25e-12, abs=1e-15)
    cycles, held = setup_cycles(14e-12, 20e-12)
    assert characterise.slicer_setup(cycles, held, 0.25) == pytest.approx(21.25e-12, abs=1e-15)


def test_slicer_setup_counts_only_a_run_of_right_decisions():
    cycles, held = setup_cycles(10e-12, 10e-12)
    # an early step decided wrong ends the run there, whatever later steps do
    early = [n for n, cycle in enumerate(cycles) if cycle[1] == characterise.SETUP_OFFSETS[1] and cycle[2] > 0][0]
    held[early] = -0.25
    assert characterise.slicer_setup(cycles, held, 0.25) == pytest.approx(-(characterise.SETUP_OFFSETS[0] + 2e-12))


def test_slicer_setup_beyond_the_sweep_fails():
    cycles, held = setup_cycles(60e-12, 10e-12)
    with pytest.raises(ValueError, match="undecided"):
        characterise.slicer_setup(cycles, held, 0.25)


def test_slicer_figures_read_a_decision_made_while_transparent_as_negative():
    t, clock, q, tap, cycles = latch_waves(delay=-10e-12)
    figures = characterise.slicer_figures(t, clock, q, tap, cycles, characterise.UI, sensitivity=False)
    assert figures["clock_to_output_s"] == pytest.approx(-10e-12, abs=0.2e-12)
