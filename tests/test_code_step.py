import numpy as np
import pytest

from medrx import stimulus
from benches import code_step, lane

SEQUENCE = [(None, "tap", 31, False, None), (None, "boost", 20, False, None),
            (40, "tap", 32, True, 8), (56, "tap", 31, False, 8),
            (72, "tap", 3, False, None), (72, "boost", 15, False, 12),
            (96, "boost", 16, False, 8)]


def test_plan_tracks_each_code():
    events = code_step.plan(SEQUENCE)
    assert [(event["name"], event["start"], event["end"]) for event in events] == [
        ("tap", 31, 32), ("tap", 32, 31), ("tap", 31, 3), ("boost", 20, 15), ("boost", 15, 16)]
    assert code_step.initial_codes(SEQUENCE) == {"tap": 31, "boost": 20}


@pytest.mark.parametrize("sequence", [
    [(None, "tap", 64, False, None)],
    [(None, "gain", 3, False, None)],
    [(10, "tap", 3, False, 8)],
    [(None, "tap", 3, False, None), (20, "tap", 4, False, 8), (10, "tap", 3, False, 8)],
])
def test_plan_refuses_a_bad_sequence(sequence):
    with pytest.raises(ValueError):
        code_step.plan(sequence)


def test_windows_of_steps_and_a_reconfiguration():
    rows = code_step.windows(code_step.plan(SEQUENCE), 32, 120)
    assert rows == [("tap31", "static", 32, 36), ("tap31_32_skewed", "step", 36, 48),
                    ("tap32", "static", 48, 52), ("tap32_31", "step", 52, 64),
                    ("tap31", "static", 64, 68), ("settle", "settle", 68, 84),
                    ("boost15", "static", 84, 92), ("boost15_16", "step", 92, 104),
                    ("boost16", "static", 104, 120)]


def test_windows_that_overlap_fail():
    sequence = SEQUENCE[:2] + [(40, "tap", 32, False, 20), (56, "tap", 31, False, 8)]
    with pytest.raises(ValueError):
        code_step.windows(code_step.plan(sequence), 32, 120)
    with pytest.raises(ValueError):
        code_step.windows(code_step.plan(SEQUENCE), 32, 100)


def test_tap_skew_leads_with_the_lines_turning_on():
    up = code_step.line_edges("tap", 31, 32, 1e-9, skewed=True)
    assert [(port, level) for port, _, level in up] == [
        ("tapbit0", 0), ("tapbit1", 0), ("tapunit8", 1), ("tapbitc0", 1), ("tapbitc1", 1), ("tapunitc8", 0)]
    for _, when, level in up:
        assert when == pytest.approx(1e-9 if level else 1e-9 + code_step.SKEW)
    down = code_step.line_edges("tap", 32, 31, 1e-9, skewed=True)
    assert [(port, level) for port, _, level in down] == [
        ("tapbit0", 1), ("tapbit1", 1), ("tapunit8", 0), ("tapbitc0", 0), ("tapbitc1", 0), ("tapunitc8", 1)]
    for _, when, level in down:
        assert when == pytest.approx(1e-9 if level else 1e-9 + code_step.SKEW)


def test_tap_step_of_several_units():
    edges = code_step.line_edges("tap", 31, 3, 1e-9, skewed=False)
    assert sorted(port for port, _, level in edges if level == 0) == sorted(f"tapunit{unit}" for unit in range(1, 8))
    assert sorted(port for port, _, level in edges if level == 1) == sorted(f"tapunitc{unit}" for unit in range(1, 8))


def test_boost_skew_leads_with_the_switches_turning_off():
    up = code_step.line_edges("boost", 15, 16, 1e-9, skewed=True)
    assert up[4] == ("boost4", pytest.approx(1e-9 + code_step.SKEW), 1)
    assert [port for port, _, _ in up[:4]] == ["boost0", "boost1", "boost2", "boost3"]
    assert all(when == pytest.approx(1e-9) and level == 0 for _, when, level in up[:4])
    down = code_step.line_edges("boost", 16, 15, 1e-9, skewed=True)
    assert down[4] == ("boost4", pytest.approx(1e-9), 0)


def test_aligned_edges_share_one_instant():
    edges = code_step.line_edges("tap", 32, 31, 1e-9, skewed=False)
    assert len({when for _, when, _ in edges}) == 1


def test_code_sources_step_on_the_grid():
    events = code_step.plan([(None, "tap", 31, False, None), (40, "tap", 32, False, 8)])
    lines = code_step.code_sources({"tap": 31}, events, [3.0001e-9])
    rising = next(line for line in lines if line.startswith("Vtapunit8 "))
    assert rising == "Vtapunit8 tapunit8_src 0 PWL(0.00p 0 300.00p 0 3000.00p 0 3050.00p {vdd})"
    falling = next(line for line in lines if line.startswith("Vtapbit0 "))
    assert falling.endswith("300.00p {vdd} 3000.00p {vdd} 3050.00p 0)")
    assert next(line for line in lines if line.startswith("Vtapunitc9 ")).endswith("PWL(0.00p 0 300.00p {vdd})")
    assert "Rtapbit0 tapbit0_src tapbit0 100" in lines
    assert len([line for line in lines if line.startswith("V")]) == 34


def test_code_sources_refuse_overlapping_edges():
    events = code_step.plan([(None, "tap", 31, False, None), (40, "tap", 32, False, 1), (41, "tap", 31, False, 8)])
    with pytest.raises(ValueError):
        code_step.code_sources({"tap": 31}, events, [3e-9, 3.01e-9])


def lanes_of(stream, shift):
    """Converter outputs holding sent bit p - shift at stream position p."""
    edges = len(stream) // 8
    lanes = {}
    for name, order in lane.LANE_ORDER.items():
        lanes[name] = np.array([stream[8 * n + order] for n in range(edges)])
    return lanes


def test_bit_errors_find_a_planted_error_and_unreceived_bits():
    sent = stimulus.prbs7(60)
    shift = 3
    stream = np.concatenate([[0] * shift, sent, [0] * 5])[:64]
    stream[shift + 41] ^= 1
    errors = code_step.bit_errors(sent, lanes_of(stream, shift), shift)
    assert list(np.nonzero(errors == 1)[0]) == [41]
    assert np.all(errors[:41] == 0) and errors[59] == 0
    assert code_step.count_errors(errors, 40, 50) == (1, 10)
    clipped = code_step.bit_errors(sent, lanes_of(stream[:48], shift), shift)
    assert np.all(clipped[45:] == -1)
    with pytest.raises(ValueError):
        code_step.count_errors(clipped, 40, 50)


def linear_samples(sent, cursors, offset=0.002):
    symbols = 2 * np.asarray(sent) - 1
    samples = {}
    for k in range(8, len(sent)):
        samples[k] = offset + sum(h * symbols[k - j] for j, h in zip(code_step.FIT_CURSORS, cursors) if k - j < len(sent))
    return samples


def test_disturbance_reads_a_planted_glitch():
    sent = stimulus.prbs7(127)
    cursors = [0.01, 0.1, 0.03, -0.01, 0.005, 0.0, 0.0, 0.0]
    samples = linear_samples(sent, cursors)
    reference = list(range(8, 60)) + list(range(80, 120))
    window = range(60, 80)
    quiet, rms = code_step.disturbance(sent, samples, reference, window)
    assert quiet < 1e-6 and rms < 1e-6
    samples[66] -= 0.030
    samples[71] += 0.020
    assert code_step.disturbance(sent, samples, reference, window)[0] == pytest.approx(30.0, abs=1e-6)
    samples[66] += 0.030 - 0.020
    samples[71] += 0.030 - 0.020
    assert code_step.disturbance(sent, samples, reference, window)[0] == pytest.approx(30.0, abs=1e-6)


def test_disturbance_needs_enough_settled_bits():
    sent = stimulus.prbs7(127)
    samples = linear_samples(sent, [0.0, 0.1, 0.02, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        code_step.disturbance(sent, samples, range(8, 14), range(20, 30))


def summer_waves(sent, even, odd, t_first, t=None):
    if t is None:
        t = np.arange(0, t_first + (len(sent) + 2) * code_step.UI, 0.25e-12)
    index = np.clip(np.floor((t - t_first) / code_step.UI + 0.5).astype(int), 0, len(sent) - 1)
    level = np.where(np.asarray(sent)[index] == 1, 1.0, -1.0)
    amplitude = np.where(index % 2 == 0, even, odd)
    waves = {"time": t, "v(xdfe.sep)": amplitude * level / 2, "v(xdfe.sen)": -amplitude * level / 2,
             "v(xdfe.sop)": amplitude * level / 2, "v(xdfe.son)": -amplitude * level / 2}
    return waves


@pytest.mark.parametrize("even, odd", [(0.1, 0.06), (0.06, 0.1)])
def test_eye_takes_the_worse_summer(even, odd):
    sent = stimulus.prbs7(64)
    t_first = 1e-9
    waves = summer_waves(sent, even, odd, t_first)
    height, width = code_step.eye_of(waves, sent, t_first, range(10, 60))
    assert height == pytest.approx(120.0, abs=1.0)
    assert width > 0.9


def test_summer_samples_follow_the_path_of_each_bit():
    sent = stimulus.prbs7(64)
    waves = summer_waves(sent, 0.1, 0.06, 1e-9)
    values = code_step.summer_samples(waves, 1e-9, [20, 21])
    assert abs(values[0]) == pytest.approx(0.1) and abs(values[1]) == pytest.approx(0.06)


def test_committed_sequence_fits_and_starts_each_tap_step_on_a_run():
    events = code_step.plan(code_step.SEQUENCE)
    rows = code_step.windows(events, code_step.WARMUP_BITS, code_step.SENT_BITS)
    assert [row[1] for row in rows].count("step") == 4
    sent = stimulus.prbs7(code_step.SENT_BITS, code_step.SEED)
    for event in events:
        if event["name"] == "tap" and abs(event["end"] - event["start"]) == 1:
            bit = event["bit"]
            assert sent[bit - 1] == sent[bit] == sent[bit + 1]


def test_parts_split_at_settling():
    rows = code_step.windows(code_step.plan(SEQUENCE), 32, 120)
    groups = code_step.parts(rows)
    assert [len(group) for group in groups] == [5, 3]
    assert groups[1][0] == ("boost15", "static", 84, 92)


def slice_waves(sent, shift, flipped=()):
    """Converter outputs, ck1g and both summers of an ideal slice, with decisions flipped at the
    given bits."""
    t_first = 7e-9
    edges = 7e-9 + 0.5e-9 * np.arange((len(sent) + shift) // 8 + 2)
    t = np.arange(0, edges[-1] + 1e-9, 0.25e-12)
    waves = summer_waves(sent, 0.1, 0.1, t_first, t)
    phase = np.mod(t - edges[0], 1e-9)
    waves["v(ck1g)"] = np.where((t > edges[0] - 0.5e-9) & (phase < 0.5e-9), 1.2, 0.0)
    decided = np.array(sent)
    decided[list(flipped)] ^= 1
    index = np.clip(np.floor((t - edges[0]) / 0.5e-9 + 0.5).astype(int), 0, edges.size - 1)
    for name, order in lane.LANE_ORDER.items():
        position = 8 * index + order - shift
        inside = (position >= 0) & (position < len(sent))
        waves[f"v({name})"] = np.where(inside, 1.2 * decided[np.clip(position, 0, len(sent) - 1)], 0.0)
    return waves, t_first


ANALYSED = [(None, "tap", 31, False, None), (None, "boost", 20, False, None),
            (48, "tap", 32, True, 8), (72, "tap", 31, False, 8),
            (92, "tap", 3, False, None), (92, "boost", 15, False, 8),
            (112, "boost", 16, False, 8)]


def test_analyse_counts_errors_in_their_windows():
    sent = stimulus.prbs7(150)
    rows = code_step.windows(code_step.plan(ANALYSED), 32, 150)
    waves, t_first = slice_waves(sent, 5, flipped=[50, 130])
    figures = code_step.analyse(waves, sent, t_first, rows, 1.2)
    assert figures["errors"] == 2 and figures["bits"] == 150 - 32 - 12
    assert figures["errors_tap31_32_skewed"] == 1 and figures["errors_boost15_16"] == 0
    assert figures["errors_static_boost16"] == 1 and figures["errors_static_tap32"] == 0
    assert figures["alignment"] == 5
    assert figures["eye_mv_tap31"] == pytest.approx(200.0, abs=2.0)
    assert figures["disturbance_mv_tap32_31"] < 1.0


def test_analyse_fails_on_a_missing_converter_output():
    sent = stimulus.prbs7(150)
    rows = code_step.windows(code_step.plan(ANALYSED), 32, 150)
    waves, t_first = slice_waves(sent, 5)
    del waves["v(e2)"]
    with pytest.raises(KeyError):
        code_step.analyse(waves, sent, t_first, rows, 1.2)
