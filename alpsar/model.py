"""Behavioural model of one conversion, with the block figures of one corner."""

from dataclasses import dataclass, field, replace

import numpy as np

from .array import GROUP_UNITS
from .search import WEIGHTS, convert

BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 1.6
LSB = FULL_SCALE_V / 1024
HALF_SPAN = 512  # LSB from mid-scale to either end
UNIT_AREA_UM2 = 1.15 * 1.15
UNIT_SIGMA = 0.01 / np.sqrt(UNIT_AREA_UM2)  # cap_cmim mismatch, each unit drawn on its own
HALF_WEIGHTS = np.array([w for w in WEIGHTS for _ in (0, 1)] + [1, 1], dtype=float)

# The array moves at the start of slot 3 + k and decision k fires in the last clock's
# low phase, so the array and the preamp have that slot less half a low phase.
FIRST_MOVE_SLOT = 4


@dataclass
class Settling:
    """Top-plate settling of one half group through its driver: dead time, then one time constant."""
    delay_ns: float
    tau_ns: float


@dataclass
class Parameters:
    group_ff: np.ndarray              # p side, 20 half groups, bp0 to bp19
    top_ff: float                     # p side, top plate to ground beside the groups
    msb: Settling                     # half group of weight 256
    lsb: Settling                     # half group of weight 1
    preamp_tau_ns: float              # output time constant, 1 / (2 pi bandwidth)
    comparator_noise_uv: float        # rms at the comparator's input, preamp and latch
    temperature_c: float
    group_ff_n: np.ndarray = None     # n side, the p side's when not given
    top_ff_n: float = None
    offset_mv: float = 0.0            # at the comparator's input
    front_end: np.ndarray = field(default_factory=lambda: np.zeros(6))  # LSB, see sampled()
    front_end_mhz: float = 1.0        # input frequency at which front_end was fitted
    clock_ns: float = 50.0
    duty: float = 0.5
    slot_clocks: int = 1              # 8 in slow mode
    noise: bool = True                # comparator and kT/C draws

    def __post_init__(self):
        self.group_ff = np.asarray(self.group_ff, dtype=float)
        self.group_ff_n = self.group_ff if self.group_ff_n is None else np.asarray(self.group_ff_n, dtype=float)
        self.top_ff_n = self.top_ff if self.top_ff_n is None else self.top_ff_n
        for groups in (self.group_ff, self.group_ff_n):
            if groups.shape != (len(GROUP_UNITS),) or not np.all(groups > 0):
                raise ValueError(f"an array needs {len(GROUP_UNITS)} positive half-group capacitances")
        if min(self.msb.tau_ns, self.lsb.tau_ns, self.preamp_tau_ns) <= 0 or self.comparator_noise_uv < 0:
            raise ValueError("time constants must be positive and noise not negative")


# ARRAY

def top_plate(groups, top, levels):
    """Top-plate voltage of an array whose top plate held no charge at zero, with its
    bottom plates at levels (volts, one row per group)."""
    groups = np.asarray(groups, dtype=float)
    return (groups @ np.asarray(levels, dtype=float)) / (groups.sum() + top)


# SAMPLING

def attenuation(groups, top):
    """Share of a top plate's charge that the array's bottom plates see."""
    return groups.sum() / (groups.sum() + top)


def ktc_noise_lsb(p):
    """Input-referred rms of the charge frozen on both top plates when their switches open.

    With bottom-plate sampling only the top-plate switch's kT/C is kept, on the
    array and its parasitic together, and the attenuation refers it to the input.
    """
    kelvin = p.temperature_c + 273.15
    variance = 0.0
    for groups, top in ((p.group_ff, p.top_ff), (p.group_ff_n, p.top_ff_n)):
        total = (groups.sum() + top) * 1e-15
        variance += BOLTZMANN * kelvin / total / attenuation(groups, top) ** 2
    return np.sqrt(variance) / LSB


def front_end_basis(x, slope):
    """Terms of the front end's sampled error: x and slope in LSB and LSB per radian of the input.

    The error of a sample taken from a sine of amplitude A at phase t is c0 +
    c1 u + c2 v + c3 u^2 + c4 u^3 + c5 u^2 v, with u = x / 512 and v = slope /
    512, so that v carries the lag of the tracking and u^2 v its change with level.
    """
    u, v = np.asarray(x) / HALF_SPAN, np.asarray(slope) / HALF_SPAN
    return np.stack([np.ones_like(u), u, v, u ** 2, u ** 3, u ** 2 * v])


def fit_front_end(x, slope, sampled):
    """Coefficients of front_end_basis that give sampled - x, least squares."""
    basis = front_end_basis(x, slope).T
    if basis.shape[0] < basis.shape[1] + 2:
        raise ValueError("the front-end fit needs at least eight samples")
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(sampled) - np.asarray(x), rcond=None)
    return coefficients


def sampled(p, x, slope_per_ns, rng):
    """Input held on the arrays, in LSB: the source plus the front end's error and kT/C noise."""
    radians_per_ns = 2 * np.pi * p.front_end_mhz * 1e-3
    error = p.front_end @ front_end_basis(x, np.asarray(slope_per_ns) / radians_per_ns)
    ktc = rng.normal(0.0, ktc_noise_lsb(p), np.shape(x)) if p.noise else 0.0
    return x + error + ktc


# SETTLING

def settling_of(p, weight):
    """Settling of a half group, interpolated in the logarithm of its weight between LSB and MSB."""
    share = np.log(weight) / np.log(WEIGHTS[0])
    return Settling(p.lsb.delay_ns + share * (p.msb.delay_ns - p.lsb.delay_ns),
                    np.exp(np.log(p.lsb.tau_ns) + share * (np.log(p.msb.tau_ns) - np.log(p.lsb.tau_ns))))


def residue(age_ns, settling, preamp_tau_ns):
    """Share of a half group's step not yet seen at the preamp's output, age_ns after the move.

    The top plate follows the step after the dead time with one time constant,
    and the preamp's output follows the top plate with its own.
    """
    t = np.maximum(np.asarray(age_ns, dtype=float) - settling.delay_ns, 0.0)
    a, b = settling.tau_ns, preamp_tau_ns
    if abs(a - b) < 1e-3 * a:
        b = a * (1 + 1e-3)
    return (a * np.exp(-t / a) - b * np.exp(-t / b)) / (a - b)


def strobe_ns(p, k):
    """Time from the array's move for decision k to the comparator's strobe."""
    return p.clock_ns * (p.slot_clocks - 1 + p.duty)


def move_ns(p, k):
    """Start of the slot in which decision k is made, from the first move."""
    return (k - 1) * p.slot_clocks * p.clock_ns


# CONVERSION

class Conversion:
    """The comparator's view of the arrays, decision by decision, for convert()'s seen hook."""

    def __init__(self, p, held, rng):
        self.p, self.rng = p, rng
        self.weights = [settling_of(p, w) for w in HALF_WEIGHTS]
        # Bottom-plate levels in units of half the reference span: each half starts at
        # the held input, p side at +x / 512, n side at -x / 512.
        self.history = []  # (decision at which the move happened, p levels, n levels)
        start = np.asarray(held) / HALF_SPAN
        self.level_p = np.tile(start, (len(HALF_WEIGHTS), 1))
        self.level_n = -self.level_p
        self.noise_lsb = p.comparator_noise_uv * 1e-6 / (LSB * self.mean_attenuation())
        self.offset_lsb = p.offset_mv * 1e-3 / (LSB * self.mean_attenuation())

    def mean_attenuation(self):
        p = self.p
        return 0.5 * (attenuation(p.group_ff, p.top_ff) + attenuation(p.group_ff_n, p.top_ff_n))

    def __call__(self, k, array):
        p = self.p
        target = np.array(array.halves(), dtype=float) * 2 - 1  # +1 at VREFT, -1 at VREFB
        step_p, step_n = target - self.level_p, -target - self.level_n
        if np.any(step_p) or np.any(step_n) or not self.history:
            self.history.append((k, step_p, step_n))
        self.level_p, self.level_n = target, -target

        # Levels seen at the strobe: each past move less its residue
        seen_p, seen_n = target.copy(), -target
        for moved, dp, dn in self.history:
            age = move_ns(p, k) - move_ns(p, moved) + strobe_ns(p, k)
            lag = np.array([residue(age, s, p.preamp_tau_ns) for s in self.weights])[:, None]
            if np.max(lag) < 1e-9:
                continue
            seen_p = seen_p - dp * lag
            seen_n = seen_n - dn * lag

        # Threshold from the top-plate difference, referred to the input
        top_p = top_plate(p.group_ff, p.top_ff, 0.4 * seen_p)
        top_n = top_plate(p.group_ff_n, p.top_ff_n, 0.4 * seen_n)
        threshold = (top_p - top_n) / (LSB * self.mean_attenuation())
        noise = self.rng.normal(0.0, self.noise_lsb, threshold.shape) if p.noise else 0.0
        return threshold + self.offset_lsb + noise


def convert_model(p, x, slope_per_ns=0.0, seed=1, error=None):
    """Codes of the model for inputs x in LSB from mid-scale, with their slopes in LSB/ns.

    error(k, threshold) adds a decision error as in the search reference.
    """
    rng = np.random.default_rng(seed)
    x = np.atleast_1d(np.asarray(x, dtype=float))
    held = sampled(p, x, np.broadcast_to(slope_per_ns, x.shape), rng)
    codes, _ = convert(held, error=error, seen=Conversion(p, held, rng))
    return codes


def with_unit_mismatch(p, seed):
    """A copy of p whose half groups each hold their units' own draw of the kit's mismatch."""
    rng = np.random.default_rng(seed)
    draws = []
    for groups in (p.group_ff, p.group_ff_n):
        factor = np.array([np.mean(1 + UNIT_SIGMA * rng.standard_normal(units)) for units in GROUP_UNITS])
        draws.append(groups * factor)
    return replace(p, group_ff=draws[0], group_ff_n=draws[1])


def noiseless(p):
    """The same converter with its comparator noise and kT/C left out, as a transient sees it."""
    return replace(p, noise=False)


def slow_mode(p, preamp_tau_ns, comparator_noise_uv):
    """The same converter in slow mode, with the slow preamp's figures."""
    return replace(p, slot_clocks=8, preamp_tau_ns=preamp_tau_ns, comparator_noise_uv=comparator_noise_uv)


# PARAMETERS FROM BLOCK SIMULATIONS

def comparator_figures(preamp, latch, mode):
    """(preamp time constant in ns, comparator noise in uV) of one mode from the preamp and latch runs.

    The latch's noise is divided by the preamp's gain and added to the preamp's
    own, both referred to the comparator's input.
    """
    gain = preamp[f"{mode}_gain_v_per_v"]
    tau = 1e3 / (2 * np.pi * preamp[f"{mode}_bandwidth_mhz"])
    noise = np.hypot(preamp[f"{mode}_noise_1k_10g_uv"], latch[f"{mode}_noise_estimate_integration_uv"] / gain)
    return tau, float(noise)


def from_blocks(array, settling, temperature_c, preamp=None, latch=None, array_n=None, front_end=None):
    """Fast-mode parameters from the block runs of one corner (alpsar.blocks).

    array (and array_n for the n side) hold group_ff and top_ff, settling the
    MSB and LSB half groups' delay and tau. Without the preamp and latch runs the
    comparator is noiseless and follows at once, and without front_end the input
    is held as applied.
    """
    other = array_n or array
    tau, noise = comparator_figures(preamp, latch, "fast") if preamp else (1e-3, 0.0)
    p = Parameters(group_ff=array["group_ff"], top_ff=array["top_ff"],
                   group_ff_n=other["group_ff"], top_ff_n=other["top_ff"],
                   msb=Settling(settling["msb_delay_ns"], settling["msb_tau_ns"]),
                   lsb=Settling(settling["lsb_delay_ns"], settling["lsb_tau_ns"]),
                   preamp_tau_ns=tau, comparator_noise_uv=noise, temperature_c=temperature_c)
    if front_end is not None:
        p = replace(p, front_end=np.asarray(front_end["coefficients"]), front_end_mhz=front_end["mhz"])
    return p


def describe(p):
    """Figures of the parameters, with their units, for the bench's report."""
    mean = 0.5 * (attenuation(p.group_ff, p.top_ff) + attenuation(p.group_ff_n, p.top_ff_n))
    return {
        "array_pf": p.group_ff.sum() * 1e-3,
        "top_share_pct": 100 * p.top_ff / p.group_ff.sum(),
        "attenuation": mean,
        "msb_delay_ns": p.msb.delay_ns, "msb_tau_ns": p.msb.tau_ns,
        "lsb_delay_ns": p.lsb.delay_ns, "lsb_tau_ns": p.lsb.tau_ns,
        "preamp_tau_ns": p.preamp_tau_ns,
        "comparator_noise_uv": p.comparator_noise_uv,
        "comparator_noise_lsb": p.comparator_noise_uv * 1e-6 / (LSB * mean),
        "ktc_noise_lsb": ktc_noise_lsb(p),
        "msb_residue_lsb": WEIGHTS[0] * residue(strobe_ns(p, 2), settling_of(p, WEIGHTS[0]), p.preamp_tau_ns),
    }
