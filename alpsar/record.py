"""Conversions read from an ngspice wrdata record of the converter's pins."""

import numpy as np

BITS = 10
CHANNELS = 4
SOURCES = [f"in{channel}{side}" for channel in range(CHANNELS) for side in "pn"]
NAMES = (["sample"] + SOURCES + ["slow", "valid"] + [f"dout{bit}" for bit in range(BITS)]
         + ["dout_chan0", "dout_chan1"])


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: truncated or garbled rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: garbled number") from error
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time does not run forward")
    return {name: data[:, header.index(name)] for name in ["time"] + list(names)}


def edges(time, signal, threshold, rising):
    """Times at which signal crosses threshold, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def logic_level(value, vdd):
    if value > 0.9 * vdd:
        return 1
    if value < 0.1 * vdd:
        return 0
    raise ValueError(f"a logic pin sits at {value:.3f} V, between the rails")


def conversions(columns, vdd, lsb):
    """One (input in LSB, code, slow, channel) a valid pulse, input taken when the top plates open.

    columns holds time, sample (the top-plate switch enable), in0p to in3n (the
    sources of the four channels), slow, valid, dout0 to dout9 and dout_chan0
    and dout_chan1. Each code's input is read from the channel that dout_chan
    names with it, so a code from the wrong channel is paired with the wrong input.
    """
    time = columns["time"]
    half = vdd / 2
    samples = edges(time, columns["sample"], half, rising=False)
    starts = edges(time, columns["valid"], half, rising=True)
    ends = edges(time, columns["valid"], half, rising=False)
    result = []
    for start in starts:
        after = ends[ends > start]
        before = samples[samples < start]
        if after.size == 0 or before.size == 0:
            continue
        middle = 0.5 * (start + after[0])
        at = before[-1]
        read = lambda name, when: np.interp(when, time, columns[name])  # noqa: E731
        code = sum(logic_level(read(f"dout{bit}", middle), vdd) << bit for bit in range(BITS))
        channel = sum(logic_level(read(f"dout_chan{bit}", middle), vdd) << bit for bit in range(2))
        difference = read(f"in{channel}p", at) - read(f"in{channel}n", at)
        slow = logic_level(read("slow", at), vdd)
        result.append((difference / lsb, code, slow, channel))
    if not result:
        raise ValueError("the record holds no whole conversion")
    return result
