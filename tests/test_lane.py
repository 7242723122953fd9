import numpy as np
import pytest

from benches import lane


def test_code_bits_least_significant_first():
    assert lane.code_bits(5, 4) == [1, 0, 1, 0]
    assert lane.code_bits(8, 4) == [0, 0, 0, 1]


def test_signed_code_bits_twos_complement():
    assert lane.signed_code_bits(-1, 6) == [1] * 6
    assert lane.signed_code_bits(-32, 6) == [0, 0, 0, 0, 0, 1]
    assert lane.signed_code_bits(31, 6) == [1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("value", [-1, 16])
def test_code_out_of_range_fails(value):
    with pytest.raises(ValueError):
        lane.code_bits(value, 4)


def test_signed_code_out_of_range_fails():
    with pytest.raises(ValueError):
        lane.signed_code_bits(32, 6)


def test_garbled_codes_file_fails(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[codes]\ntrim = 7\nboost = 40\n")
    with pytest.raises((ValueError, KeyError)):
        lane.read_codes(path)


def test_committed_codes_read():
    codes, levels = lane.read_codes()
    assert levels["boost0"] in (0, 1) and len([name for name in levels if name.startswith("tap")]) == 34


def test_settling_of_an_exponential():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.9 * (1 - np.exp(-t / 1e-9))
    # the 1 ns mean is within 1 percent once exp(-t / tau) sinh(0.5) / 0.5 falls below 0.01
    expected = 1e-9 * np.log(100 * np.sinh(0.5) / 0.5)
    assert lane.settling(t, v, 20e-9) == pytest.approx(expected, abs=0.02e-9)
    assert lane.settling(t, -v, 20e-9) == pytest.approx(expected, abs=0.02e-9)


def test_clock_phase_puts_the_falling_edge_on_the_cursor():
    t_sample, delay = 1504e-12, 25e-12
    phase = lane.clock_phase_for(t_sample, delay)
    falling = phase + delay + lane.UI
    assert np.mod(falling - (lane.DATA_START + t_sample) + lane.UI, 2 * lane.UI) == pytest.approx(lane.UI, abs=0.13e-12)


def test_alignment_of_converter_outputs_that_start_late():
    sent = np.array(lane.stimulus.prbs7(lane.WARMUP_BITS + lane.COMPARED_BITS))
    edges = np.arange(25) * 0.5e-9
    stream = [sent[p + 4] if p + 4 < sent.size else 0 for p in range(8 * edges.size)]
    lanes = {name: np.array(stream[order::8]) for name, order in lane.LANE_ORDER.items()}
    assert lane.alignment(sent, lanes, edges) == (-4, 0, 127)
    lanes["o2"], lanes["e2"] = lanes["e2"], lanes["o2"]
    assert lane.alignment(sent, lanes, edges)[1] > 5


def test_word_anchor_is_the_last_rising_edge():
    t = np.arange(0, 20e-9, 1e-12)
    ck1g = np.where(np.mod(t - 0.25e-9, 1e-9) < 0.5e-9, 1.2, 0.0)
    edges = lane.crossings(t, ck1g, 0.6)
    words = np.array([4.25e-9 + 0.61e-9, 8.25e-9 + 0.43e-9])
    index = lane.word_anchors(t, ck1g, 0.6, edges, words)
    assert edges[index] == pytest.approx([4.25e-9, 8.25e-9], abs=2e-12)
    assert list(index) == [8, 16]


def test_error_thresholds_follow_the_corner_dacs():
    class Figures:
        error_threshold_zero_mv = 0.5
        ref_mv_per_code = 4.0
        offset_mv_per_code = 1.0
    codes = {"ref": 27, "oee": -3, "oeo": 2}
    assert lane.error_thresholds(Figures, codes) == {"even": pytest.approx(105.5), "odd": pytest.approx(110.5)}


def test_levels_of_trained_codes():
    codes = {"trim": 7, "boost": 20, "tap": 3, "ref": 27, "ode": -1, "oee": 0, "odo": 0, "oeo": 31}
    levels = lane.levels_of(codes)
    assert [levels[f"boost{index}"] for index in range(5)] == [0, 0, 1, 0, 1]
    assert [levels[f"ode{index}"] for index in range(6)] == [1] * 6
    assert [levels[f"oeo{index}"] for index in range(6)] == [1, 1, 1, 1, 1, 0]
    assert levels["mute"] == 0
