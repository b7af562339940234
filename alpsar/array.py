"""Static figures of one capacitor array from its top-plate voltages."""

import numpy as np

GROUP_UNITS = (256, 256, 128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1, 1)
ARRAY_UNITS = sum(GROUP_UNITS)
WEIGHTS = (256, 128, 64, 32, 16, 8, 4, 2, 1)
CODES = (12, 124, 292, 420, 612, 836, 996, 1021)


def code_pattern(code):
    """Groups at VREFT (True) for a code: the even halves take code // 2, the odd
    halves the rest, and the dummy-weight pair rests at mid (b18 up, b19 down)."""
    if not 0 <= code <= 1022 or code != int(code):
        raise ValueError(f"code {code} is outside 0 to 1022")
    even, odd = code // 2, code - code // 2
    pattern = []
    for weight in WEIGHTS:
        pattern += [bool(even & weight), bool(odd & weight)]
    return pattern + [True, False]


def units_up(pattern):
    if len(pattern) != len(GROUP_UNITS):
        raise ValueError(f"a pattern has {len(GROUP_UNITS)} groups, not {len(pattern)}")
    return sum(units for units, up in zip(GROUP_UNITS, pattern) if up)


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a list of finite numbers")
    return values


def endpoint_errors(units, volts):
    """Error of each top-plate voltage in LSB against the line through the two end
    points, where one LSB is the fitted step of one unit."""
    units, volts = _finite(units, "units"), _finite(volts, "volts")
    if units.shape != volts.shape or units.size < 3:
        raise ValueError("an endpoint fit needs at least three pairs of units and volts")
    low, high = np.argmin(units), np.argmax(units)
    if units[high] == units[low] or volts[high] == volts[low]:
        raise ValueError("the end points do not span the transfer")
    step = (volts[high] - volts[low]) / (units[high] - units[low])
    return (volts - volts[low]) / step - (units - units[low])


def group_ratio_errors(steps):
    """Each group's top-plate step per unit against the whole array's, minus one."""
    steps = _finite(steps, "steps")
    if steps.size != len(GROUP_UNITS):
        raise ValueError(f"{len(GROUP_UNITS)} group steps expected, not {steps.size}")
    total = steps.sum()
    if total <= 0:
        raise ValueError("the group steps do not add up to a positive swing")
    return (steps / np.array(GROUP_UNITS)) / (total / ARRAY_UNITS) - 1


def top_share(steps, span):
    """Top-plate capacitance to ground over the array's, from the group steps and
    the reference span that moved every group."""
    total = _finite(steps, "steps").sum()
    if span <= 0 or not 0 < total <= span:
        raise ValueError("the group steps must add up to a swing within the reference span")
    return span / total - 1


def worst(values):
    """(index, value) of the entry of largest magnitude; the first wins a tie."""
    values = _finite(values, "values")
    if values.size == 0:
        raise ValueError("no values to pick a worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
