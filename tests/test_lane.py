import numpy as np
import pytest

from medrx import lane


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


def test_crossings_of_a_sine_by_edge():
    t = np.linspace(0, 2e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t + 0.3)
    rising = lane.crossings(t, v, 0.0, rising=True)
    falling = lane.crossings(t, v, 0.0, rising=False)
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi * 1e9)
    assert rising[0] == pytest.approx(first_rise, abs=1e-13)
    assert falling[0] == pytest.approx(first_rise - 0.5e-9, abs=1e-13)


def test_residual_counts_a_negative_first_postcursor():
    cursors = np.array([0.0, 1.0, 10.0, 2.0, 1.0, 0.0, 0.0, 0.0])
    assert lane.residual_isi(cursors) == pytest.approx(0.2)
    cursors[3] = -2.0
    assert lane.residual_isi(cursors) == pytest.approx(0.4)


def test_garbled_codes_file_fails(tmp_path):
    path = tmp_path / "codes.toml"
    path.write_text("[codes]\ntrim = 7\nboost = 40\n")
    with pytest.raises((ValueError, KeyError)):
        lane.read_codes(path)


def test_committed_codes_read():
    codes, levels = lane.read_codes()
    assert levels["boost0"] in (0, 1) and len([name for name in levels if name.startswith("tap")]) == 6


def test_read_ac_pairs_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 2.0 0.0\n2e9 0.4 -0.3 1.5 0.5\n")
    f, (first, second) = lane.read_ac(path)
    assert f.tolist() == [1e9, 2e9]
    assert first[0] == 0.5 - 0.25j and second[1] == 1.5 + 0.5j


def test_read_ac_garbled_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("1e9 0.5 -0.25 2.0\n2e9 0.4 -0.3 1.5\n")
    with pytest.raises(ValueError):
        lane.read_ac(path)


def test_settling_of_an_exponential():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.9 * (1 - np.exp(-t / 1e-9))
    # the 1 ns mean is within 1 percent once exp(-t / tau) sinh(0.5) / 0.5 falls below 0.01
    expected = 1e-9 * np.log(100 * np.sinh(0.5) / 0.5)
    assert lane.settling(t, v, 20e-9) == pytest.approx(expected, abs=0.02e-9)
    assert lane.settling(t, -v, 20e-9) == pytest.approx(expected, abs=0.02e-9)


def test_clock_delay_ignores_runt_edges():
    t = np.arange(0, 7e-9, 0.1e-12)
    delay, runt = 27e-12, 60e-12
    swing = np.where(t < 5e-9, 0.01, 0.2)
    shift = np.where(t < 5e-9, runt, delay)
    waves = {"time": t, "v(c8p)": swing * np.sin(2 * np.pi * 8e9 * (t - shift)), "v(c8n)": np.zeros_like(t)}
    assert lane.clock_delay(waves) == pytest.approx(delay, abs=0.2e-12)
    waves["v(c8p)"] = np.where(t < 6.8e-9, waves["v(c8p)"] * 0.01, waves["v(c8p)"])
    with pytest.raises(ValueError):
        lane.clock_delay(waves)


def test_clock_delay_of_a_delayed_clock():
    t = np.arange(0, lane.CLOCK_START + 2e-9, 0.1e-12)
    delay = 27e-12
    waves = {"time": t, "v(c8p)": 0.2 * np.sin(2 * np.pi * 8e9 * (t - delay)), "v(c8n)": np.zeros_like(t)}
    assert lane.clock_delay(waves) == pytest.approx(delay, abs=0.2e-12)
    waves["v(c8p)"] = -waves["v(c8p)"]
    assert lane.clock_delay(waves) == pytest.approx(delay + lane.UI, abs=0.2e-12)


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
