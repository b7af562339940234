"""Figures of a converter record: endpoint error (transfer), mode difference (modes) or codes alone (demo)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alpsar.endpoint import endpoint_error  # noqa: E402
from alpsar.record import NAMES, conversions, read_wrdata  # noqa: E402
from alpsar.search import ideal_code  # noqa: E402

LSB = 1.6 / 1024
CHANNEL = 0  # modes, transfer and demo convert channel 0 with scan low


def check_channel(result):
    for k, (*_, channel) in enumerate(result, 1):
        if channel != CHANNEL:
            raise ValueError(f"code {k} comes from channel {channel}, not {CHANNEL}")


def mode_difference(result):
    """Largest |slow - fast| code difference over inputs converted in both modes."""
    fast, slow = {}, {}
    for x, code, mode, _ in result:
        (slow if mode else fast)[round(x, 2)] = code
    common = sorted(set(fast) & set(slow))
    if not common:
        raise ValueError("no input was converted in both modes")
    for x in common:
        print(f"fast_{common.index(x) + 1} = {fast[x]}")
        print(f"slow_{common.index(x) + 1} = {slow[x]}")
    return max(abs(fast[x] - slow[x]) for x in common), len(common)


def main():
    bench, expected = sys.argv[1], int(sys.argv[2])
    record = Path(os.environ["SIGNOFF_DIR"]) / "record.txt"
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = conversions(read_wrdata(record, NAMES), vdd, LSB)
    if len(result) != expected:
        raise SystemExit(f"{bench}: {len(result)} conversions in the record, {expected} expected")
    try:
        check_channel(result)
    except ValueError as error:
        raise SystemExit(f"{bench}: {error}") from None

    if bench == "modes":
        difference, count = mode_difference(result)
        print(f"inputs_both_modes = {count}")
        print(f"mode_diff_lsb = {difference}")
        return

    inputs = [x for x, *_ in result]
    codes = [code for _, code, *_ in result]
    for k, (x, code) in enumerate(zip(inputs, codes), 1):
        print(f"code_{k} = {code}")
    print(f"conversions = {len(codes)}")
    print(f"ideal_err_lsb = {max(abs(code - int(ideal_code(x))) for x, code in zip(inputs, codes))}")
    if bench == "demo":
        return
    figure = {"transfer": "transfer_err_lsb", "dc": "endpoint_err_lsb"}[bench]
    print(f"{figure} = {endpoint_error(inputs, codes):.3f}")


if __name__ == "__main__":
    main()
