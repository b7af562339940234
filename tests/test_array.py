import numpy as np
import pytest

from alpsar.array import (ARRAY_UNITS, CODES, GROUP_UNITS, code_pattern, endpoint_errors, group_ratio_errors,
                          top_share, units_up, worst)
from benches.array import VREFB, VREFT, copies, read_tops
from alpsar.model import top_plate
from layout import trim


def test_every_code_sets_its_units():
    assert all(units_up(code_pattern(code)) == code + 1 for code in range(1023))


def test_pattern_of_a_known_code():
    # 612 splits into 306 (256 + 32 + 16 + 2) on the even halves and 306 on the odd ones
    pattern = code_pattern(612)
    up = [g for g, on in enumerate(pattern) if on]
    assert up == [0, 1, 6, 7, 8, 9, 14, 15, 18]


@pytest.mark.parametrize("code", [-1, 1023, 12.5])
def test_code_outside_the_array_fails(code):
    with pytest.raises(ValueError):
        code_pattern(code)


def line(units, step=0.78e-3, offset=0.15):
    return offset + step * np.asarray(units, dtype=float)


def test_known_error_with_gain_and_offset():
    units = np.array([13, 125, 421, 1022])
    volts = line(units)
    volts[1] += 3 * 0.78e-3
    assert endpoint_errors(units, volts) == pytest.approx([0, 3, 0, 0], abs=1e-9)


def test_sign_of_error_is_kept():
    units = np.array([13, 125, 421, 1022])
    volts = line(units)
    volts[2] -= 0.5 * 0.78e-3
    assert endpoint_errors(units, volts)[2] == pytest.approx(-0.5)


def test_attenuation_is_fitted_out():
    units = np.array([13, 500, 1022])
    assert endpoint_errors(units, line(units, step=0.5e-3)) == pytest.approx([0, 0, 0], abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.5, -0.5), (-0.5, 1.5), (-1.5, 0.5), (0.5, -1.5)])
def test_worst_of_unequal_errors_in_both_orders(first, second):
    units = np.array([13, 125, 421, 1022])
    volts = line(units)
    volts[1] += first * 0.78e-3
    volts[2] += second * 0.78e-3
    index, value = worst(endpoint_errors(units, volts))
    assert abs(value) == pytest.approx(1.5)
    assert index == (1 if abs(first) > abs(second) else 2)


@pytest.mark.parametrize("units, volts", [([1, 2], [0.1, 0.2]), ([1, 2, 3], [0.1, float("nan"), 0.3]),
                                          ([5, 5, 5], [0.1, 0.2, 0.3]), ([1, 2, 3], [0.1, 0.2])])
def test_garbled_endpoint_input_fails(units, volts):
    with pytest.raises(ValueError):
        endpoint_errors(units, volts)


def test_matched_groups_have_no_ratio_error():
    steps = np.array(GROUP_UNITS) * 0.7e-3
    assert group_ratio_errors(steps) == pytest.approx(np.zeros(len(GROUP_UNITS)), abs=1e-12)


def test_heavy_group_against_the_array():
    steps = np.array(GROUP_UNITS, dtype=float)
    steps[2] *= 1.02
    expected = 1.02 / ((ARRAY_UNITS + 0.02 * 128) / ARRAY_UNITS) - 1
    assert group_ratio_errors(steps)[2] == pytest.approx(expected)


@pytest.mark.parametrize("light, heavy", [(3, 5), (5, 3)])
def test_worst_group_in_both_orders(light, heavy):
    steps = np.array(GROUP_UNITS, dtype=float)
    steps[light] *= 0.96
    steps[heavy] *= 1.02
    index, value = worst(group_ratio_errors(steps))
    assert index == light and value < -0.03


def test_top_share_of_a_known_parasitic():
    steps = np.array(GROUP_UNITS) * 0.8 / ARRAY_UNITS / 1.15
    assert top_share(steps, 0.8) == pytest.approx(0.15)


@pytest.mark.parametrize("steps", [[0.1] * 19, [float("nan")] * 20, [-0.01] * 20])
def test_garbled_group_steps_fail(steps):
    with pytest.raises(ValueError):
        group_ratio_errors(steps)


@pytest.mark.parametrize("steps", [[0.05] * 20, [float("nan")] * 20, [0.0] * 20])
def test_steps_beyond_the_span_fail(steps):
    with pytest.raises(ValueError):
        top_share(steps, 0.8)


def test_tops_are_read_from_the_log():
    names = [name for name, _ in copies()]
    text = "\n".join(f"top_{name} = {0.1 + k * 1e-3:.9e}" for k, name in enumerate(names))
    tops = read_tops("Circuit: array\n" + text + "\n")
    assert tops["down"] == pytest.approx(0.1)
    assert tops[names[-1]] == pytest.approx(0.1 + (len(names) - 1) * 1e-3)


def test_missing_top_fails():
    names = [name for name, _ in copies()][:-1]
    with pytest.raises(ValueError, match="group19"):
        read_tops("\n".join(f"top_{name} = 0.5" for name in names))


def model_errors(groups, top=100.0):
    units = [units_up(code_pattern(code)) for code in CODES]
    volts = [top_plate(groups, top, [VREFT if up else VREFB for up in code_pattern(code)]) for code in CODES]
    return endpoint_errors(units, volts)


def test_model_view_of_a_matched_array_is_on_the_line():
    assert model_errors(2.4 * np.array(GROUP_UNITS, float)) == pytest.approx(np.zeros(len(CODES)), abs=1e-9)


def test_model_view_of_a_heavy_msb_half():
    # b0 one unit heavy, against the line through codes 12 (13 units, b0 down)
    # and 1021 (1022 units and the extra one)
    groups = 2.4 * np.array(GROUP_UNITS, float)
    groups[0] += 2.4
    units = np.array([units_up(code_pattern(code)) for code in CODES], float)
    heavy = np.array([code_pattern(code)[0] for code in CODES], float)
    expected = (units + heavy - 13) * 1009 / 1010 - (units - 13)
    assert model_errors(groups) == pytest.approx(expected, abs=1e-9)
    assert model_errors(groups)[4] == pytest.approx(0.405, abs=1e-3)


def test_trim_sizes_follow_the_need():
    assert trim.sized(0.1) == pytest.approx((0.1 / trim.PER_WIDTH, 0.0))
    width, height = trim.sized(0.5)
    assert width == trim.FULL_WIDTH
    assert height == pytest.approx((0.5 - trim.PER_WIDTH * trim.FULL_WIDTH) / trim.PER_HEIGHT)
    assert trim.sized(10.0)[1] == trim.MAX_HEIGHT


def test_trim_reads_the_drawn_placement():
    grid = trim.placement(trim.SCRIPT.read_text())
    counts = np.bincount([g for row in grid for g in row], minlength=len(GROUP_UNITS))
    assert list(counts) == list(GROUP_UNITS)


def test_garbled_placement_fails():
    with pytest.raises(ValueError):
        trim.placement("set placement {\n" + "0x" * 16 + "\n}" * 1)
