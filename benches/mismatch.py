import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar import blocks  # noqa: E402
from alpsar.codes import read_codes, write_codes  # noqa: E402
from alpsar.density import code_density, histogram_samples  # noqa: E402
from alpsar.model import convert_model, describe, from_blocks  # noqa: E402

# SINE HISTOGRAM
# 655,360 samples resolve the DNL to 0.1 LSB at 95 % confidence, and 65,537 cycles
# (a prime) land every sample on its own phase. The sine passes both ends by 2 %.
RESOLUTION_LSB = 0.1
COUNT = 655_360
CYCLES = 65_537
AMPLITUDE = 522.0
SEED = 1  # kT/C draws


def main():
    if COUNT < histogram_samples(RESOLUTION_LSB):
        raise SystemExit("mismatch: the record is too short for its DNL resolution")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # BLOCK RUNS OF THIS SAMPLE
    # Both arrays come from one run, so that each holds its own draw of the kit's mismatch.
    arrays = blocks.array_capacitances(folder, header, netlist, copies=2)
    settling = blocks.settling(folder, header, netlist, vdd)
    parameters = from_blocks(arrays[0], settling, temperature, array_n=arrays[1])

    # CODE DENSITY
    angle = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT + 0.2
    path = folder / "histogram_codes.txt"
    write_codes(path, convert_model(parameters, AMPLITUDE * np.sin(angle), seed=SEED))
    figures = code_density(read_codes(path))

    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"worst_dnl_code = {figures['worst_dnl_code']}")
    for name, value in describe(parameters).items():
        print(f"{name} = {value:.4f}")
    msb = arrays[0]["group_ff"][0] / arrays[0]["group_ff"][16] / 256 - 1
    print(f"msb_to_lsb_ratio_err_pct = {100 * msb:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"mismatch: {error}")
