"""Reference of the redundant search, its carry and all-ones rules, and the overlap addition."""

import numpy as np

WEIGHTS = (256, 128, 64, 32, 16, 8, 4, 2, 1)  # the dummy of weight 1 rests at mid
COARSE = (256, 128, 64, 32)
MIDDLE = (32, 16, 8, 4)
FULL_SCALE = 1023


class Array:
    """Capacitor states of the p-side array (+1, 0 or -1 for each weight), one column an input."""

    def __init__(self, size):
        self.state = {weight: np.zeros(size, dtype=int) for weight in WEIGHTS}

    def threshold(self):
        return sum(weight * level for weight, level in self.state.items())

    def set(self, weight, decision):
        self.state[weight] = np.where(decision, 1, -1)

    def shifted_move(self, decision, shift, stage):
        """Move after D8 or D4, where the shift capacitor already sits at +1.

        A decision of 1 sets the lowest capacitor of the stage at -1 to 0 and
        every capacitor below it to 0 (the carry). With no capacitor at -1
        the decision is taken as 0. A decision of 0 takes the shift back.
        """
        lowest = np.full(decision.shape, 0)
        for weight in stage:
            lowest = np.where(self.state[weight] == -1, weight, lowest)
        carry = decision.astype(bool) & (lowest > 0)
        for weight in stage:
            cleared = carry & (weight <= lowest)
            self.state[weight] = np.where(cleared, 0, self.state[weight])
        self.state[shift] = np.where(carry, self.state[shift], 0)
        return carry.astype(int)

    def halves(self):
        """Bottom-plate levels, two a capacitor, 1 for VREFT; the dummy's last."""
        levels = []
        for weight in WEIGHTS:
            level = self.state[weight]
            levels += [(level >= 0).astype(int), (level > 0).astype(int)]
        one = np.ones_like(levels[0])
        return levels + [one, 0 * one]


def nibble(bits):
    return 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3]


def overlap_sum(decisions):
    """Code from the twelve decisions, D11 first, clamped to full scale."""
    d = [np.asarray(bit) for bit in decisions]
    code = 64 * nibble(d[0:4]) + 8 * nibble(d[4:8]) + nibble(d[8:12])
    return np.minimum(code, FULL_SCALE)


def convert(x, error=None, trace=None, seen=None):
    """Convert x (LSB from mid-scale, a number or an array) and return (codes, decisions).

    error(k, threshold), if given, is the decision error of decision k (1 to 12)
    in LSB, added to the threshold that the comparator sees. seen(k, array), if
    given, returns that threshold from the array's states in place of the ideal
    one (the behavioural model). trace, a list, receives the threshold of each
    decision.
    """
    x = np.atleast_1d(np.asarray(x, dtype=float))
    array = Array(x.shape)
    array.state[32][:] = 1
    decisions = []

    def decide(k):
        threshold = array.threshold()
        if trace is not None:
            trace.append(threshold.copy())
        compared = seen(k, array) if seen else threshold.astype(float)
        if error:
            compared = compared + error(k, threshold)
        return (x > compared).astype(int)

    # COARSE STAGE
    for k, weight in zip((1, 2, 3), (256, 128, 64)):
        decision = decide(k)
        array.set(weight, decision)
        decisions.append(decision)
    decisions.append(array.shifted_move(decide(4), 32, COARSE))
    array.state[4][:] = 1

    # MIDDLE STAGE
    for k, weight in zip((5, 6, 7), (32, 16, 8)):
        decision = decide(k)
        array.set(weight, decision)
        decisions.append(decision)
    decisions.append(array.shifted_move(decide(8), 4, MIDDLE))

    # FINE STAGE
    for k, weight in zip((9, 10, 11), (4, 2, 1)):
        decision = decide(k)
        array.set(weight, decision)
        decisions.append(decision)
    decisions.append(decide(12))

    return overlap_sum(decisions), np.array(decisions)


def ideal_code(x):
    """Code of an ideal quantizer whose bin c spans (c - 512, c - 511] LSB, as "x > T" decides."""
    return np.clip(np.ceil(np.asarray(x, dtype=float) + 512) - 1, 0, FULL_SCALE).astype(int)


def special_paths(x):
    """Which special paths of the search the input x takes, without decision errors."""
    trace = []
    codes, decisions = convert(x, trace=trace)
    d8, d4 = decisions[3], decisions[7]
    coarse_ones = decisions[0] & decisions[1] & decisions[2] & (trace[3] < x)
    middle_ones = decisions[4] & decisions[5] & decisions[6] & (trace[7] < x)
    return {
        "carry_d8": bool(d8[0]),
        "carry_d4": bool(d4[0]),
        "all_ones_d8": bool(coarse_ones[0]),
        "all_ones_d4": bool(middle_ones[0]),
        "no_carry": not (d8[0] or d4[0] or coarse_ones[0] or middle_ones[0]),
        "clamped": bool(codes[0] == FULL_SCALE and x < 512),
    }
