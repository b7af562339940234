import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar import blocks  # noqa: E402
from alpsar.array import ARRAY_UNITS, GROUP_UNITS, worst  # noqa: E402


def show(prefix, figures):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ARRAY
    array = blocks.array_capacitances(folder, header, netlist)
    groups = array["group_ff"]
    for plate, capacitance in zip(blocks.PLATES, groups):
        print(f"array_{plate}_ff = {capacitance:.6g}")
    unit = sum(groups) / ARRAY_UNITS
    ratio = [capacitance / units / unit - 1 for capacitance, units in zip(groups, GROUP_UNITS)]
    group, error = worst(ratio)
    print(f"array_top_ff = {array['top_ff']:.6g}")
    print(f"array_unit_ff = {unit:.6g}")
    print(f"array_top_share_pct = {100 * array['top_ff'] / sum(groups):.4f}")
    print(f"array_group_ratio_err_pct = {100 * error:.4f}")
    print(f"array_worst_group = {group}")
    print(f"array_cpu_s = {array['cpu_s']:.2f}")

    # SETTLING, PREAMP AND LATCH
    show("settling_", blocks.settling(folder, header, netlist, vdd))
    show("preamp_", blocks.preamp(folder, header, netlist, vdd))
    show("latch_", blocks.latch_noise(folder, header, netlist, vdd))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"blocks: {error}")
