import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar import blocks  # noqa: E402
from alpsar.model import top_plate  # noqa: E402
from alpsar.spice import run_ngspice  # noqa: E402
from alpsar.array import (CODES, GROUP_UNITS, code_pattern, endpoint_errors, group_ratio_errors,  # noqa: E402
                          top_share, units_up, worst)

VREFT, VREFB, SOURCE = 0.95, 0.15, 200
TSTOP = 40e-9
LOG_ERROR = re.compile(r"(?im)^.*(error|failed|singular|too small).*$")


def copies():
    """(name, pattern) of every array copy: all groups down, each code, each group alone."""
    groups = len(GROUP_UNITS)
    yield "down", [False] * groups
    for code in CODES:
        yield f"code{code}", code_pattern(code)
    for g in range(groups):
        yield f"group{g}", [k == g for k in range(groups)]


def write_deck(folder, header, netlist):
    lines = ["alpsar cdac array alone, bottom plates at fixed settings",
             f'.include "{header}"', f'.include "{netlist}"',
             "* REFERENCES, each copy through its own source impedance",
             f"vreft_src reft 0 pwl(0 0 1n {VREFT})",
             f"vrefb_src refb 0 pwl(0 0 1n {VREFB})"]
    for name, pattern in copies():
        lines += [f"rreft_{name} reft rt_{name} {SOURCE}", f"rrefb_{name} refb rb_{name} {SOURCE}",
                  f"x{name} top_{name} " + " ".join(f"rt_{name}" if up else f"rb_{name}" for up in pattern) + " 0 cdac",
                  f".meas tran top_{name} find v(top_{name}) at={TSTOP * 0.95:g}"]
    # The top plates float, so every node starts at zero with the references and
    # rshunt gives the operating point its path.
    lines += [".options rshunt=1e12 reltol=1e-6 vntol=1e-9 numdgt=10",
              f".tran 0.1n {TSTOP:g}",
              ".control", "set num_threads=1", "run", ".endc", ".end"]
    deck = folder / "array.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_tops(text):
    names = [name for name, _ in copies()]
    found = dict(re.findall(r"(?m)^\s*(top_\w+)\s*=\s*([-+0-9.eE]+)", text))
    missing = [name for name in names if f"top_{name}" not in found]
    if missing:
        raise ValueError(f"no top-plate voltage for {', '.join(missing)}")
    return {name: float(found[f"top_{name}"]) for name in names}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    text, seconds = run_ngspice(deck, "array.log", LOG_ERROR)
    print(f"ngspice ran {seconds:.0f} s", file=sys.stderr)

    tops = read_tops(text)
    volts = [tops[f"code{code}"] for code in CODES]
    units = [units_up(code_pattern(code)) for code in CODES]
    errors = endpoint_errors(units, volts)
    for code, error in zip(CODES, errors):
        print(f"err_code{code}_lsb = {round(error, 4) + 0.0:.4f}")
    print(f"endpoint_err_lsb = {abs(worst(errors)[1]):.4f}")

    # MODEL'S VIEW
    # The model's array is each group's capacitance to the top plate from an AC run
    # on the same netlist, so its error must follow the bench's.
    array = blocks.array_capacitances(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    modelled = [top_plate(array["group_ff"], array["top_ff"], [VREFT if up else VREFB for up in code_pattern(code)])
                for code in CODES]
    model_errors = endpoint_errors(units, modelled)
    for code, error in zip(CODES, model_errors):
        print(f"model_err_code{code}_lsb = {round(error, 4) + 0.0:.4f}")
    print(f"model_diff_lsb = {abs(worst(model_errors - errors)[1]):.4f}")

    steps = [tops[f"group{g}"] - tops["down"] for g in range(len(GROUP_UNITS))]
    group, ratio = worst(group_ratio_errors(steps))
    print(f"top_share_pct = {100 * top_share(steps, VREFT - VREFB):.3f}")
    print(f"group_ratio_err_pct = {100 * abs(ratio):.3f}")
    print(f"group_ratio_err_lsb = {abs(ratio) * GROUP_UNITS[group]:.4f}")
    print(f"worst_group = {group}")


if __name__ == "__main__":
    main()
