"""Four-parameter sine fit (IEEE 1057) and the dynamic figures of a coherent record."""

from dataclasses import dataclass
from fractions import Fraction
from math import gcd

import numpy as np

MIN_SAMPLES = 7
ITERATIONS = 20


@dataclass
class SineFit:
    amplitude: float
    phase: float      # radians, of a cosine at sample 0
    offset: float
    frequency: float  # cycles per sample
    residual: np.ndarray


def check_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < MIN_SAMPLES:
        raise ValueError(f"a record needs at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not a number")
    return record


def coherent_cycles(frequency, count):
    """Whole cycles of a record of count samples at frequency (input over sample rate), coprime with count.

    With a whole number of cycles every harmonic falls on one DFT bin, and with
    cycles coprime to count every sample lands on its own phase of the sine.
    """
    cycles = Fraction(frequency).limit_denominator(1 << 20) * count
    if cycles.denominator != 1 or abs(float(cycles) - frequency * count) > 1e-9 * count:
        raise ValueError(f"{frequency * count:.6g} cycles in {count} samples: the record is not coherent")
    cycles = int(cycles)
    if cycles <= 0 or 2 * cycles >= count or gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples repeat phases or pass Nyquist")
    return cycles


def fit_sine(record, frequency):
    """Four-parameter least-squares fit of A cos(2 pi f n + phi) + C, starting at frequency."""
    record = check_record(record)
    n = np.arange(record.size)
    omega = 2 * np.pi * frequency

    # Three-parameter fit at the starting frequency
    basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones_like(n, dtype=float)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, record, rcond=None)

    # Gauss-Newton steps on a, b, C and omega
    for _ in range(ITERATIONS):
        slope = n * (-a * np.sin(omega * n) + b * np.cos(omega * n))
        basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones_like(n, dtype=float), slope])
        (a, b, offset, step), *_ = np.linalg.lstsq(basis, record, rcond=None)
        omega += step
        if abs(step) < 1e-12:
            break
    else:
        raise ValueError("the sine fit does not converge")

    model = a * np.cos(omega * n) + b * np.sin(omega * n) + offset
    amplitude = float(np.hypot(a, b))
    if not np.isfinite(amplitude) or amplitude == 0:
        raise ValueError("the record holds no sine")
    return SineFit(amplitude, float(np.arctan2(-b, a)), float(offset), float(omega / (2 * np.pi)),
                   record - model)


def harmonic_bins(cycles, count, harmonics):
    """DFT bin of the fundamental and of each harmonic up to harmonics, folded into the first Nyquist zone."""
    bins = []
    for k in range(1, harmonics + 1):
        folded = (k * cycles) % count
        bins.append(min(folded, count - folded))
    if len(set(bins)) != len(bins) or 0 in bins:
        raise ValueError(f"{count} samples cannot separate {harmonics} harmonics of {cycles} cycles")
    return bins


def dynamic_figures(record, frequency, harmonics=5):
    """SNDR, THD and SFDR in dB and ENOB of a coherent record of one sine.

    SNDR comes from the four-parameter fit. THD sums harmonics 2 to harmonics,
    each read from its own DFT bin. SFDR is the fundamental over the largest
    other bin. DC is left out of all three.
    """
    record = check_record(record)
    count = record.size
    cycles = coherent_cycles(frequency, count)
    bins = harmonic_bins(cycles, count, harmonics)

    fit = fit_sine(record, frequency)
    signal = fit.amplitude ** 2 / 2
    error = np.mean(fit.residual ** 2)
    if error == 0:
        raise ValueError("the record is an exact sine, so it has no SNDR")
    sndr = 10 * np.log10(signal / error)

    # Power of each sine component: twice the one-sided bin magnitude squared
    spectrum = np.abs(np.fft.rfft(record - np.mean(record)) / count) ** 2 * 2
    if 2 * (count // 2) == count:
        spectrum[-1] /= 2  # the Nyquist bin has no mirror
    fundamental = spectrum[bins[0]]
    thd = 10 * np.log10(max(np.sum(spectrum[bins[1:]]), 1e-300) / fundamental)
    spurs = np.delete(spectrum, [0, bins[0]])
    sfdr = 10 * np.log10(fundamental / max(np.max(spurs), 1e-300))

    return {
        "sndr_db": float(sndr),
        "thd_db": float(thd),
        "sfdr_db": float(sfdr),
        "enob": float((sndr - 1.76) / 6.02),
        "amplitude": fit.amplitude,
        "offset": fit.offset,
        "frequency": fit.frequency,
    }
