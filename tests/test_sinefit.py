import numpy as np
import pytest

from alpsar.sinefit import coherent_cycles, dynamic_figures, fit_sine

COUNT = 4096
CYCLES = 127
FREQUENCY = CYCLES / COUNT
IDEAL_SNDR = 6.02 * 10 + 1.76


def sine(amplitude=1.0, phase=0.3, offset=0.0, count=COUNT, cycles=CYCLES, harmonics=()):
    n = np.arange(count)
    x = amplitude * np.cos(2 * np.pi * cycles * n / count + phase) + offset
    for order, level_db in harmonics:
        x += amplitude * 10 ** (level_db / 20) * np.cos(2 * np.pi * order * cycles * n / count + 0.7 * order)
    return x


def quantized(bits=10):
    codes = np.round(511.5 + 511.49 * np.sin(2 * np.pi * FREQUENCY * np.arange(COUNT) + 0.1))
    assert codes.min() == 0 and codes.max() == 2 ** bits - 1
    return codes.astype(int)


def swap_bits(codes, first, second):
    a = (codes >> first) & 1
    b = (codes >> second) & 1
    return codes & ~((1 << first) | (1 << second)) | (a << second) | (b << first)


# FIT

def test_fit_recovers_amplitude_phase_offset_and_frequency():
    x = sine(amplitude=2.5, phase=-1.1, offset=0.4, cycles=CYCLES)
    fit = fit_sine(x, FREQUENCY * 1.0004)
    assert fit.amplitude == pytest.approx(2.5, rel=1e-9)
    assert fit.phase == pytest.approx(-1.1, abs=1e-9)
    assert fit.offset == pytest.approx(0.4, abs=1e-9)
    assert fit.frequency == pytest.approx(FREQUENCY, rel=1e-9)
    assert np.max(np.abs(fit.residual)) < 1e-9


def test_fit_sign_of_phase():
    late = fit_sine(sine(phase=0.5), FREQUENCY)
    early = fit_sine(sine(phase=-0.5), FREQUENCY)
    assert late.phase == pytest.approx(0.5)
    assert early.phase == pytest.approx(-0.5)


# IDEAL QUANTIZATION

def test_ideal_ten_bit_sine():
    figures = dynamic_figures(quantized(), FREQUENCY)
    assert figures["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert figures["enob"] == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("first, second", [(0, 1), (3, 4), (8, 9)])
def test_swapped_bits_fail(first, second):
    figures = dynamic_figures(swap_bits(quantized(), first, second), FREQUENCY)
    assert abs(figures["sndr_db"] - IDEAL_SNDR) > 0.5


def test_one_bit_less_is_six_db_down():
    codes = np.round(255.5 + 255.49 * np.sin(2 * np.pi * FREQUENCY * np.arange(COUNT) + 0.1))
    assert dynamic_figures(codes, FREQUENCY)["sndr_db"] == pytest.approx(IDEAL_SNDR - 6.02, abs=0.5)


# HARMONICS

def test_third_harmonic():
    figures = dynamic_figures(sine(harmonics=[(3, -60)]), FREQUENCY)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(60, abs=0.05)


def test_harmonic_at_twice_the_level():
    figures = dynamic_figures(sine(harmonics=[(3, -60 + 6.02)]), FREQUENCY)
    assert figures["thd_db"] == pytest.approx(-53.98, abs=0.05)


@pytest.mark.parametrize("second, third", [(-60, -70), (-70, -60)])
def test_worst_spur_in_both_orders(second, third):
    figures = dynamic_figures(sine(harmonics=[(2, second), (3, third)]), FREQUENCY)
    assert figures["sfdr_db"] == pytest.approx(60, abs=0.05)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(1e-6 + 1e-7), abs=0.05)


def test_fifth_harmonic_aliased_in_a_short_record():
    # 3 cycles in 19 samples: the fifth harmonic folds to bin 4, apart from every other
    x = sine(count=19, cycles=3, harmonics=[(5, -40)])
    figures = dynamic_figures(x, 3 / 19)
    assert figures["thd_db"] == pytest.approx(-40, abs=0.01)


def test_sixth_harmonic_is_not_counted():
    figures = dynamic_figures(sine(harmonics=[(6, -50), (3, -70)]), FREQUENCY)
    assert figures["thd_db"] == pytest.approx(-70, abs=0.05)
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.05)


def test_offset_is_not_distortion():
    figures = dynamic_figures(sine(offset=0.3, harmonics=[(3, -60)]), FREQUENCY)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.05)
    assert figures["offset"] == pytest.approx(0.3)


# RECORD CHECKS

def test_truncated_record_fails():
    with pytest.raises(ValueError, match="coherent"):
        dynamic_figures(quantized()[:-100], FREQUENCY)


@pytest.mark.parametrize("count, cycles", [(4096, 128), (19, 0), (19, 10), (12, 3)])
def test_record_that_repeats_phases_fails(count, cycles):
    with pytest.raises(ValueError):
        coherent_cycles(cycles / count, count)


def test_too_short_to_separate_harmonics():
    with pytest.raises(ValueError, match="harmonics"):
        dynamic_figures(sine(count=7, cycles=2), 2 / 7)


@pytest.mark.parametrize("change", ["nan", "inf", "text", "matrix", "short", "flat"])
def test_garbled_record_fails(change):
    x = list(sine())
    if change == "nan":
        x[10] = float("nan")
    elif change == "inf":
        x[10] = float("inf")
    elif change == "text":
        x[10] = "0.1x"
    elif change == "matrix":
        x = np.reshape(x, (64, 64))
    elif change == "short":
        x = x[:3]
    elif change == "flat":
        x = np.zeros(COUNT)
    with pytest.raises(ValueError):
        dynamic_figures(x, FREQUENCY)
