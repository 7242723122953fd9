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


# ck1g edges every half period (8 UI) from 6.5 ns; the lane of place 0 holds at each edge a bit
# that reached the pad PAD_TO_SAMPLE before it, and ck250 rises D250 after the ck1g edge that makes it
EDGES = 6.5e-9 + 0.5e-9 * np.arange(29)
SHIFT = 20
PAD_TO_SAMPLE = 0.88e-9
D250 = 0.61e-9
FIRST_PAD = EDGES[0] - PAD_TO_SAMPLE + SHIFT * lane.UI
SENT = lane.WARMUP_BITS + lane.COMPARED_BITS
RTL_UI = 3 * lane.latency.CLK250_PERIOD_NS * 1e-9 / lane.UI


def word_latency(anchors, delays=None, order=lane.LANE_ORDER):
    anchors = np.array(anchors)
    delays = np.full(anchors.size, D250) if delays is None else np.array(delays)
    return lane.word_latency(EDGES[anchors] + delays, anchors, SHIFT, FIRST_PAD, SENT, order=order)


def test_word_latency_is_the_earliest_bit_of_the_word():
    # b0 is sampled 14 ck1g edges (7 ns) before the edge that makes ck250, and its bit is the one
    # of place 0 (lane e3), 6 UI before lane e0's bit of the same edge
    expected = (PAD_TO_SAMPLE + 7e-9 + D250) / lane.UI
    assert word_latency([3, 11, 19]) == pytest.approx(expected, abs=0.01)
    assert word_latency([3, 11, 19]) + RTL_UI >= 304


def test_word_latency_in_either_lane_order():
    expected = word_latency([19])
    reversed_order = dict(reversed(list(lane.LANE_ORDER.items())))
    assert word_latency([19], order=reversed_order) == pytest.approx(expected)
    swapped = lane.LANE_ORDER | {"e0": lane.LANE_ORDER["e3"], "e3": lane.LANE_ORDER["e0"]}
    assert word_latency([19], order=swapped) == pytest.approx(expected)


def test_word_latency_takes_the_later_edge_in_either_order():
    expected = (PAD_TO_SAMPLE + 7e-9 + 0.65e-9) / lane.UI
    assert word_latency([19, 27], [0.61e-9, 0.65e-9]) == pytest.approx(expected, abs=0.01)
    assert word_latency([27, 19], [0.65e-9, 0.61e-9]) == pytest.approx(expected, abs=0.01)


def test_word_latency_without_a_whole_half_word_fails():
    with pytest.raises(ValueError):
        word_latency([3, 11])


def test_word_latency_with_garbled_input_fails():
    with pytest.raises(ValueError):
        lane.word_latency(EDGES[[19, 27]] + D250, [19], SHIFT, FIRST_PAD, SENT)
    with pytest.raises(ValueError):
        # a pad time that puts the bits after the edges that present them
        lane.word_latency(EDGES[[19]] + D250, [19], SHIFT, FIRST_PAD + 10e-9, SENT)
