"""Code density of a sine histogram: DNL, INL and missing codes."""

from math import ceil, pi

import numpy as np

from .endpoint import check_codes
from .search import FULL_SCALE

CODES = FULL_SCALE + 1


def histogram_samples(resolution_lsb, confidence_z=1.96, bits=10):
    """Samples of a sine histogram whose DNL is known within resolution_lsb at confidence_z."""
    return ceil(pi * 2 ** (bits - 1) * confidence_z ** 2 / resolution_lsb ** 2)


def transition_levels(codes):
    """Transition levels 1 to 1023 of a sine histogram, up to the sine's unknown gain and offset.

    Transition k lies where the cumulative share of samples below code k meets
    the arc-cosine distribution of the sine. The sine must pass both end codes.
    """
    codes = check_codes(codes).astype(int)
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes")
    below = np.cumsum(counts)[:-1] / codes.size
    return -np.cos(np.pi * below), counts


def code_density(codes):
    """DNL and INL in LSB of codes 1 to 1022 against the endpoint line, and the missing codes."""
    levels, counts = transition_levels(codes)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(len(levels))
    missing = np.nonzero(counts[1:-1] == 0)[0] + 1
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "worst_dnl_code": int(np.argmax(np.abs(dnl)) + 1),
        "missing_codes": int(missing.size),
        "missing": missing,
    }
