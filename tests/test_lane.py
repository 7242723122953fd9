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
