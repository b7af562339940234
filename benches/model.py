import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar import blocks  # noqa: E402
from alpsar.codes import read_codes, write_codes  # noqa: E402
from alpsar.model import (comparator_figures, convert_model, describe, fit_front_end, from_blocks,  # noqa: E402
                          slow_mode, with_unit_mismatch)
from alpsar.sinefit import dynamic_figures  # noqa: E402
from benches import sampling  # noqa: E402

# RECORD
# 1967 cycles in 4096 samples at 1.25 MS/s put the input at 600.3 kHz, coprime with
# the record, and the amplitude sits one LSB inside full scale.
COUNT = 4096
CYCLES = 1967
RATE_MHZ = 1.25
AMPLITUDE = 511.0
PHASE = 0.4
SEED = 1  # unit mismatch and noise draws


def record(p, rate_mhz, seed):
    n = np.arange(COUNT)
    angle = 2 * np.pi * CYCLES * n / COUNT + PHASE
    per_ns = 2 * np.pi * CYCLES / COUNT * rate_mhz * 1e-3
    return convert_model(p, AMPLITUDE * np.sin(angle), AMPLITUDE * per_ns * np.cos(angle), seed=seed)


def spectrum_figures(folder, name, codes):
    """Dynamic figures of a record written to and read back from its code file."""
    path = folder / f"{name}_codes.txt"
    write_codes(path, codes)
    return dynamic_figures(read_codes(path).astype(float), CYCLES / COUNT)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # BLOCK RUNS AT THIS CORNER
    front, x, slope, held = sampling.measure(folder, header, netlist, vdd)
    array = blocks.array_capacitances(folder, header, netlist)
    settling = blocks.settling(folder, header, netlist, vdd)
    preamp = blocks.preamp(folder, header, netlist, vdd)
    latch = blocks.latch_noise(folder, header, netlist, vdd)

    # MODEL
    front_end = {"coefficients": fit_front_end(x, slope * 1e3 / (2 * np.pi * sampling.FREQUENCY * 1e-6), held),
                 "mhz": sampling.FREQUENCY * 1e-6}
    nominal = from_blocks(array, settling, temperature, preamp, latch, front_end=front_end)
    fast = with_unit_mismatch(nominal, SEED)
    slow = slow_mode(fast, *comparator_figures(preamp, latch, "slow"))

    figures = spectrum_figures(folder, "fast", record(fast, RATE_MHZ, SEED))
    nominal_figures = spectrum_figures(folder, "nominal", record(nominal, RATE_MHZ, SEED))
    slow_figures = spectrum_figures(folder, "slow", record(slow, RATE_MHZ / 8, SEED))

    # REPORT
    for name in ("sndr_db", "enob", "sfdr_db", "thd_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"sndr_without_mismatch_db = {nominal_figures['sndr_db']:.3f}")
    print(f"slow_sndr_db = {slow_figures['sndr_db']:.3f}")
    print(f"slow_enob = {slow_figures['enob']:.3f}")
    print(f"input_khz = {CYCLES / COUNT * RATE_MHZ * 1e3:.2f}")
    for name, value in front.items():
        print(f"{name} = {value:.4f}")
    for name, value in describe(fast).items():
        print(f"{name} = {value:.4f}")
    for prefix, values in (("preamp", preamp), ("latch", latch), ("settling", settling)):
        for name, value in values.items():
            if name != "cpu_s":
                print(f"{prefix}_{name} = {value:.5g}")
    cpu = sum(values["cpu_s"] for values in (array, settling, preamp, latch)) + front["sampling_seconds"]
    print(f"block_runs_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"model: {error}")
