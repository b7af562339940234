import numpy as np
import pytest

from alpsar.codes import read_codes, write_codes
from alpsar.density import code_density, histogram_samples

COUNT = 1 << 18
CYCLES = 40_009  # coprime with COUNT


def quantize(x, widths):
    """Codes of a quantizer whose code c has width widths[c] (LSB), codes 1 to 1022 centred."""
    transitions = np.concatenate([[0.0], np.cumsum(widths[1:-1])]) - 511
    return np.searchsorted(transitions, x, side="right")


def sine(amplitude=520.0):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + 0.1) + 0.3


def widths_with(errors):
    widths = np.ones(1024)
    for code, error in errors.items():
        widths[code] += error
    return widths


def test_ideal_quantizer_has_no_dnl():
    figures = code_density(quantize(sine(), np.ones(1024)))
    assert figures["dnl_lsb"] < 0.05
    assert figures["inl_lsb"] < 0.05
    assert figures["missing_codes"] == 0


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_known_dnl_is_recovered_and_the_worst_picked(wide, narrow):
    figures = code_density(quantize(sine(), widths_with({wide: 0.4, narrow: -0.6})))
    assert figures["dnl"][wide - 1] == pytest.approx(0.4, abs=0.05)
    assert figures["dnl"][narrow - 1] == pytest.approx(-0.6, abs=0.05)
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.05)
    assert figures["worst_dnl_code"] == narrow


def test_inl_follows_the_transitions():
    # Code 500 half an LSB wider moves transition 501 and every one above it
    figures = code_density(quantize(sine(), widths_with({500: 0.5})))
    assert figures["inl"][500] == pytest.approx(0.5 * (1 - 500 / 1022), abs=0.05)
    assert figures["inl"][499] == pytest.approx(-0.5 * 499 / 1022, abs=0.05)


def test_missing_code_is_counted():
    figures = code_density(quantize(sine(), widths_with({400: -1.0})))
    assert figures["missing_codes"] == 1
    assert list(figures["missing"]) == [400]


def test_sine_that_misses_an_end_code_fails():
    with pytest.raises(ValueError):
        code_density(quantize(sine(amplitude=500.0), np.ones(1024)))


def test_histogram_length_for_a_tenth_of_an_lsb():
    assert histogram_samples(0.1) == pytest.approx(617_800, rel=0.01)
    assert histogram_samples(0.05) == pytest.approx(4 * histogram_samples(0.1), rel=0.01)


def test_code_file_round_trip(tmp_path):
    codes = np.array([0, 5, 1023, 512])
    write_codes(tmp_path / "codes.txt", codes)
    assert np.array_equal(read_codes(tmp_path / "codes.txt"), codes)


@pytest.mark.parametrize("text", ["codes 4\n0\n5\n1023\n", "codes 3\n0\n5x\n1023\n", "codes 3\n0\n1024\n7\n",
                                  "0\n5\n7\n", "codes 3\n0\n-5\n7\n", ""])
def test_truncated_or_garbled_code_file_fails(tmp_path, text):
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(ValueError):
        read_codes(tmp_path / "codes.txt")
