from dataclasses import replace

import numpy as np
import pytest

from alpsar.array import GROUP_UNITS
from alpsar.model import (LSB, UNIT_SIGMA, Parameters, Settling, comparator_figures, convert_model, fit_front_end, from_blocks,
                          front_end_basis, ktc_noise_lsb, noiseless, residue, slow_mode, top_plate, with_unit_mismatch)
from alpsar.search import ideal_code

UNIT_FF = 2.2
GRID = np.arange(-2100, 2101) / 4 + 0.125  # quarter-LSB grid, off the transitions


def ideal(**changes):
    quiet = Parameters(group_ff=UNIT_FF * np.array(GROUP_UNITS, float), top_ff=0.0,
                       msb=Settling(0.0, 1e-3), lsb=Settling(0.0, 1e-3), preamp_tau_ns=1e-3,
                       comparator_noise_uv=0.0, temperature_c=-273.15)
    return replace(quiet, **changes)


def wrong_codes(p, x=GRID, **options):
    return int(np.sum(convert_model(p, x, **options) != ideal_code(x)))


def test_ideal_model_gives_every_code():
    assert wrong_codes(ideal()) == 0


@pytest.mark.parametrize("error", range(-32, 33))
def test_coarse_errors_up_to_32_are_corrected(error):
    assert wrong_codes(ideal(), error=lambda k, threshold: error if k <= 4 else 0) == 0


@pytest.mark.parametrize("error", [-33, 33])
def test_coarse_error_of_33_breaks_correction(error):
    assert wrong_codes(ideal(), error=lambda k, threshold: error if k <= 4 else 0) > 0


def test_top_plate_parasitic_leaves_codes():
    assert wrong_codes(ideal(top_ff=400.0)) == 0


def test_heavier_msb_moves_codes_by_its_error():
    groups = UNIT_FF * np.array(GROUP_UNITS, float)
    groups[:2] *= 1.01  # 2.56 LSB more at the MSB
    codes = convert_model(ideal(group_ff=groups, group_ff_n=groups), GRID)
    error = codes - ideal_code(GRID)
    assert 2 <= np.max(np.abs(error)) <= 4


def test_residue_without_preamp_is_the_exponential():
    settling = Settling(delay_ns=5.0, tau_ns=3.0)
    assert residue(2.0, settling, 1e-6) == pytest.approx(1.0)
    assert residue(11.0, settling, 1e-6) == pytest.approx(np.exp(-2), rel=1e-4)


def test_preamp_lag_adds_to_the_residue():
    settling = Settling(delay_ns=0.0, tau_ns=3.0)
    alone, lagged = residue(12.0, settling, 1e-6), residue(12.0, settling, 1.5)
    assert lagged == pytest.approx((3 * np.exp(-4) - 1.5 * np.exp(-8)) / 1.5, rel=1e-6)
    assert lagged > alone


def test_slow_msb_breaks_only_past_the_redundancy():
    # The carry after D8 moves capacitors 128 and 64 in the middle stage, whose
    # redundancy is 4 LSB: capacitor 128 leaves 0.3 LSB at an MSB tau of 4 ns (3.4 ns
    # for 128), and 5 LSB at twice that.
    assert wrong_codes(ideal(msb=Settling(5.0, 4.0), lsb=Settling(5.0, 1.0))) == 0
    assert wrong_codes(ideal(msb=Settling(5.0, 8.0), lsb=Settling(5.0, 1.0))) > 0


def test_slow_mode_has_time_to_settle():
    slow_array = ideal(msb=Settling(5.0, 14.4), lsb=Settling(5.0, 1.0))
    assert wrong_codes(slow_mode(slow_array, preamp_tau_ns=8.0, comparator_noise_uv=0.0)) == 0


def test_ktc_noise_of_two_arrays():
    p = ideal(temperature_c=26.85, group_ff=np.array(GROUP_UNITS, float) * 2250 / 1024)
    expected = np.sqrt(2 * 1.380649e-23 * 300 / 2.25e-12) / LSB
    assert ktc_noise_lsb(p) == pytest.approx(expected, rel=1e-3)


def test_comparator_noise_spreads_codes_at_a_transition():
    p = ideal(comparator_noise_uv=LSB * 1e6)  # 1 LSB rms
    codes = convert_model(p, np.full(4000, 0.0), seed=3)
    assert 0.5 < np.std(codes) < 1.5
    assert set(np.unique(codes)) >= {510, 511, 512}


def test_noise_draws_follow_the_seed():
    p = ideal(comparator_noise_uv=1000.0)
    first, again = convert_model(p, GRID, seed=5), convert_model(p, GRID, seed=5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, convert_model(p, GRID, seed=6))


# NOISE SOURCES OFF
# 135 uV at the comparator and the kT/C of two 2.25 pF arrays at 27 C, about 0.1 LSB in all
EDGES = np.array([-387.0, -92.0, 0.0, 100.0, 255.0, 484.0])


def noisy():
    return ideal(comparator_noise_uv=135.0, temperature_c=27.0)


def test_noiseless_model_gives_the_ideal_code_just_above_an_edge():
    x = np.repeat(EDGES + 0.1, 50)
    codes = convert_model(noiseless(noisy()), x, seed=2)
    assert np.array_equal(codes, ideal_code(x))
    assert np.array_equal(ideal_code(EDGES + 0.1), ideal_code(EDGES) + 1)


def test_noise_draws_move_a_code_just_above_an_edge():
    x = np.repeat(EDGES + 0.1, 50)
    low = convert_model(noisy(), x, seed=2) == ideal_code(x) - 1
    assert 0.05 < np.mean(low) < 0.5


def test_noiseless_model_draws_nothing():
    p = noiseless(ideal(comparator_noise_uv=1000.0, temperature_c=27.0))
    assert np.array_equal(convert_model(p, GRID, seed=5), convert_model(p, GRID, seed=6))
    assert noiseless(noisy()).comparator_noise_uv == 135.0


def test_front_end_fit_recovers_its_terms():
    phase = 2 * np.pi * np.arange(11) * 2 / 11 + 0.3
    x, slope = 512 * np.sin(phase), 512 * np.cos(phase)
    known = np.array([0.4, -1.2, 3.0, 0.2, 0.5, -0.7])
    assert fit_front_end(x, slope, x + known @ front_end_basis(x, slope)) == pytest.approx(known, abs=1e-9)


def test_front_end_fit_needs_enough_samples():
    with pytest.raises(ValueError):
        fit_front_end(np.arange(6.0), np.arange(6.0), np.arange(6.0))


def test_unit_mismatch_has_the_kit_sigma():
    p = ideal()
    ratios = np.array([with_unit_mismatch(p, seed).group_ff[0] / p.group_ff[0] for seed in range(200)])
    assert np.std(ratios) == pytest.approx(UNIT_SIGMA / np.sqrt(256), rel=0.15)
    assert np.array_equal(with_unit_mismatch(p, 4).group_ff, with_unit_mismatch(p, 4).group_ff)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        ideal(group_ff=np.ones(19))
    with pytest.raises(ValueError):
        ideal(msb=Settling(0.0, 0.0))


def block_figures():
    array = {"group_ff": list(UNIT_FF * np.array(GROUP_UNITS, float)), "top_ff": 60.0}
    settling = {"msb_delay_ns": -3.0, "msb_tau_ns": 2.4, "lsb_delay_ns": 2.3, "lsb_tau_ns": 2.1}
    preamp = {"fast_gain_v_per_v": 10.0, "fast_bandwidth_mhz": 150.0, "fast_noise_1k_10g_uv": 120.0,
              "slow_gain_v_per_v": 12.0, "slow_bandwidth_mhz": 18.0, "slow_noise_1k_10g_uv": 90.0}
    latch = {"fast_noise_estimate_integration_uv": 500.0, "slow_noise_estimate_integration_uv": 600.0}
    return array, settling, preamp, latch


def test_parameters_from_the_block_runs():
    array, settling, preamp, latch = block_figures()
    p = from_blocks(array, settling, 27.0, preamp, latch)
    assert p.preamp_tau_ns == pytest.approx(1e3 / (2 * np.pi * 150.0))
    assert p.comparator_noise_uv == pytest.approx(130.0)  # 120 and 500 / 10
    assert p.msb.delay_ns == -3.0 and p.lsb.tau_ns == 2.1
    assert p.top_ff_n == 60.0
    tau, noise = comparator_figures(preamp, latch, "slow")
    assert tau == pytest.approx(1e3 / (2 * np.pi * 18.0))
    assert noise == pytest.approx(np.hypot(90.0, 50.0))


def test_parameters_without_the_comparator_runs_are_quiet():
    array, settling, _, _ = block_figures()
    p = from_blocks(array, settling, 27.0)
    assert p.comparator_noise_uv == 0.0
    assert wrong_codes(replace(p, temperature_c=-273.15)) == 0


def test_missing_block_figure_fails():
    array, settling, preamp, latch = block_figures()
    del settling["lsb_tau_ns"]
    with pytest.raises(KeyError):
        from_blocks(array, settling, 27.0, preamp, latch)


def test_top_plate_shares_its_charge_with_ground():
    # 1 fF at 0.8 V and 3 fF at 0 V, with 1 fF from the top plate to ground
    assert top_plate([1.0, 3.0], 1.0, [0.8, 0.0]) == pytest.approx(0.16)
    assert top_plate([1.0, 3.0], 1.0, [0.0, 0.8]) == pytest.approx(0.48)


def test_top_plate_needs_a_level_for_every_group():
    with pytest.raises(ValueError):
        top_plate([1.0, 3.0], 1.0, [0.8])
