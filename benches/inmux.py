import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.record import read_wrdata  # noqa: E402
from alpsar.spice import run_ngspice  # noqa: E402

LEVELS = [0.15 + 0.1 * k for k in range(9)]
PERIOD = 200e-9  # one level
RISE = 50e-9  # en0 rises, as trk_in would, 50 ns into a level
HALF = 60e-9  # test current one way, then the other
AVERAGE = 10e-9  # read at the end of each half
EDGE = 0.2e-9
TEST_STEP = 0.05  # volts either side of the level, through TEST_OHM
TEST_OHM = 1e3
LOAD = "2.3p"  # stands for the array, 2.25 pF a side, and the input switches behind vin
OFF_LEVELS = {"ch1": 0.15, "ch2": 0.95, "ch3": 0.55}
COLUMNS = ["v(ch0)", "v(vin)", "v(test)", "v(xmux.vg0)", "i(vch1)", "i(vch2)", "i(vch3)"]
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"no such vector|unknown subckt|could not find", re.I | re.M)


# DECK

def staircase(levels, shift=0.0, second=None):
    """PWL of one level a period, moved by shift in the first half of the on time and by second after it."""
    points = []
    for k, level in enumerate(levels):
        start = k * PERIOD
        change = start + RISE + HALF
        after = shift if second is None else second
        points += [(start + 1e-9, level + shift), (change, level + shift),
                   (change + 1e-9, level + after), (start + PERIOD, level + after)]
    points[0] = (0.0, points[0][1])
    return "pwl(" + " ".join(f"{at:.6g} {value:.6f}" for at, value in points) + ")"


def write_deck(folder, header, netlist, levels=LEVELS):
    # The switch drops about 10 mV on a level of up to 0.95 V, so the tolerance is
    # ten times tighter than in the converter decks.
    stop = len(levels) * PERIOD
    lines = ["alpsar input multiplexer, selected switch resistance",
             f'.include "{header}"', f'.include "{netlist}"',
             "vsupply vdd 0 {vdd}",
             f"ven0 en0 0 pulse(0 {{vdd}} {RISE:g} {EDGE:g} {EDGE:g} {2 * HALF:g} {PERIOD:g})",
             "ven1 en1 0 0", "ven2 en2 0 0", "ven3 en3 0 0",
             f"vch0 ch0 0 {staircase(levels)}",
             *[f"v{name} {name} 0 {level}" for name, level in OFF_LEVELS.items()],
             f"vtest test 0 {staircase(levels, TEST_STEP, -TEST_STEP)}",
             f"rtest test vin {TEST_OHM:g}",
             f"cload vin 0 {LOAD}",
             "xmux vdd 0 en0 en1 en2 en3 ch0 ch1 ch2 ch3 vin inmux",
             ".options method=gear reltol=1e-5",
             f".tran 0.5n {stop:g}",
             ".save " + " ".join(COLUMNS),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
             "wrdata inmux.txt " + " ".join(COLUMNS), ".endc", ".end"]
    deck = folder / "inmux.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# MEASUREMENT

def window_mean(columns, name, end):
    time = columns["time"]
    inside = (time >= end - AVERAGE) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no sample of {name} before {end * 1e9:.1f} ns")
    return float(np.mean(columns[name][inside]))


def crossing(time, signal, threshold, start, rising):
    """First time from start on at which signal passes threshold in the given direction."""
    after = time >= start
    passed = (signal >= threshold) if rising else (signal <= threshold)
    found = np.nonzero(after & passed)[0]
    if found.size == 0:
        raise ValueError(f"the gate never passes {threshold:.3f} V after {start * 1e9:.1f} ns")
    return float(time[found[0]])


def measure(columns, levels=LEVELS):
    """Resistance and gate-source voltage of the selected switch at each level, and the off channels' current."""
    if columns["time"][-1] < len(levels) * PERIOD * 0.999:
        raise ValueError(f"the record stops at {columns['time'][-1] * 1e9:.1f} ns")
    resistance, gate, on, off = [], [], [], []
    for k, level in enumerate(levels):
        first = k * PERIOD + RISE + HALF
        second = first + HALF
        drop = [window_mean(columns, "v(vin)", end) - window_mean(columns, "v(ch0)", end) for end in (first, second)]
        current = [(window_mean(columns, "v(test)", end) - window_mean(columns, "v(vin)", end)) / TEST_OHM
                   for end in (first, second)]
        if current[0] <= 0 or current[1] >= 0:
            raise ValueError(f"the test current at {level:.2f} V does not flow both ways")
        resistance.append((drop[0] - drop[1]) / (current[0] - current[1]))
        gate.append(window_mean(columns, "v(xmux.vg0)", second) - window_mean(columns, "v(ch0)", second))
        drive = columns["v(xmux.vg0)"] - columns["v(ch0)"]
        rise, fall = k * PERIOD + RISE + EDGE / 2, second + EDGE * 1.5
        on.append(crossing(columns["time"], drive, 0.9 * gate[-1], rise, True) - rise)
        off.append(crossing(columns["time"], drive, 0.0, fall, False) - fall)
    resistance = np.array(resistance)
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise ValueError("a resistance is not positive")
    ends = [k * PERIOD + RISE + HALF * half for k in range(len(levels)) for half in (1, 2)]
    leak = max(abs(window_mean(columns, f"i(v{name})", end)) for name in OFF_LEVELS for end in ends)
    return {"levels": list(levels), "resistance": list(resistance), "gate": gate, "on": on, "off": off,
            "leak": leak}


def figures(result):
    resistance = np.array(result["resistance"])
    return {"inmux_ron_max_ohm": float(resistance.max()),
            "inmux_ron_min_ohm": float(resistance.min()),
            "inmux_ron_spread_pct": float(100 * (resistance.max() / resistance.min() - 1)),
            "inmux_vgs_min_v": float(min(result["gate"])),
            "inmux_on_ns": float(max(result["on"])) * 1e9,
            "inmux_off_ns": float(max(result["off"])) * 1e9,
            "inmux_off_current_pa": result["leak"] * 1e12}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    _, seconds = run_ngspice(deck, "inmux.log", LOG_ERROR)
    print(f"ngspice ran {seconds:.1f} s at {corner}", file=sys.stderr)

    result = measure(read_wrdata(folder / "inmux.txt", COLUMNS))
    for level, ohm, volts in zip(result["levels"], result["resistance"], result["gate"]):
        print(f"{level:.2f} V: {ohm:.1f} Ohm, gate {volts:.3f} V above the source ({corner})", file=sys.stderr)
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"inmux: {error}")
