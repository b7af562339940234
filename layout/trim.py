"""Sizes the trim plates of layout/cdac.tcl from the extracted array, and writes their table."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.array import GROUP_UNITS  # noqa: E402

SCRIPT = ROOT / "layout" / "cdac.tcl"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"
KEYS = "0123456789abcdefghij"
SIZED = range(12)  # half groups of 8 units or more
FULL_WIDTH = 2.25
MAX_HEIGHT = 2.9
PER_WIDTH = 0.085  # fF per um of width at no height, first guess
PER_HEIGHT = 0.22  # fF per um of height at full width, first guess
TOLERANCE = 0.004  # fF, about 0.002 LSB
SMALLEST = 0.04  # fF; the narrowest plate with its lane adds about twice that
ROUNDS = 12


def placement(text):
    """Group of each core unit, indexed [row][column] with row 0 at the bottom."""
    found = re.search(r"set placement \{(.*?)\}", text, re.S)
    rows = found.group(1).split() if found else []
    if len(rows) != 32 or any(len(line) != 32 or set(line) - set(KEYS) for line in rows):
        raise ValueError("the placement table must be 32 rows of 32 group characters")
    return [[KEYS.index(rows[31 - row][column]) for column in range(32)] for row in range(32)]


def write_table(trims):
    text = SCRIPT.read_text()
    body = "".join(f"    {column} {{{group} {size:.3f} {height:.3f}}}\n"
                   for column, (group, size, height) in sorted(trims.items()))
    text, count = re.subn(r"(?ms)(^set trim \{\n).*?(^\}\n)", lambda m: m.group(1) + body + m.group(2), text)
    if count != 1:
        raise SystemExit("cdac.tcl: no trim table")
    SCRIPT.write_text(text)


def couplings():
    """Coupling of each half group to the top net in fF, from a fresh extraction."""
    subprocess.run(["make", "-B", "layout"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    run = subprocess.run(["signoff", "extract", "signoff/cdac.toml", "cdac"], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode or "FAIL" in run.stdout + run.stderr:
        raise SystemExit(f"extraction failed:\n{run.stdout}{run.stderr}")
    found = {}
    for line in EXTRACTED.read_text().splitlines():
        match = re.match(r"C\S+ (?:top b(\d+)|b(\d+) top) (\S+)$", line)
        if match:
            group = int(match.group(1) or match.group(2))
            found[group] = found.get(group, 0.0) + float(match.group(3)) * 1e15
    if sorted(found) != list(range(len(GROUP_UNITS))):
        raise SystemExit(f"{EXTRACTED}: coupling to top missing for some groups")
    return [found[group] for group in range(len(GROUP_UNITS))]


def columns_for(grid, group, taken):
    """Columns holding a group, its highest unit first, so that the lane runs on the least."""
    highest = {}
    for row in range(32):
        for column in range(32):
            if grid[row][column] == group:
                highest[column] = row
    return [column for column in sorted(highest, key=lambda c: (-highest[c], c)) if column not in taken]


def coupling_of(size, height):
    return PER_WIDTH * size + PER_HEIGHT * height


def sized(need):
    """(width, height) of one plate that adds need fF."""
    if need <= coupling_of(FULL_WIDTH, 0.0):
        return max(0.2, need / PER_WIDTH), 0.0
    return FULL_WIDTH, min(MAX_HEIGHT, (need - coupling_of(FULL_WIDTH, 0.0)) / PER_HEIGHT)


def main():
    grid = placement(SCRIPT.read_text())
    write_table({})
    start = couplings()
    per_unit = max(start[g] / GROUP_UNITS[g] for g in SIZED)

    # Columns and first sizes from the guesses
    trims, taken = {}, set()
    for group in SIZED:
        need = per_unit * GROUP_UNITS[group] - start[group]
        if need < SMALLEST:
            continue
        most = coupling_of(FULL_WIDTH, MAX_HEIGHT)
        count = math.ceil(need / (0.9 * most))
        for column in columns_for(grid, group, taken)[:count]:
            trims[column] = (group, *sized(need / count))
            taken.add(column)

    # Newton steps on each group's own plates
    for round_ in range(ROUNDS):
        write_table(trims)
        now = couplings()
        errors = {g: now[g] - per_unit * GROUP_UNITS[g] for g in SIZED}
        print(f"round {round_}: " + " ".join(f"{e:+.3f}" for e in errors.values()), file=sys.stderr)
        trimmed = {g for g, _, _ in trims.values()}
        if all(abs(errors[g]) < (TOLERANCE if g in trimmed else SMALLEST) for g in SIZED):
            break
        for group in trimmed:
            mine = [c for c, (g, _, _) in trims.items() if g == group]
            for column in mine:
                _, size, height = trims[column]
                total = coupling_of(size, height) - errors[group] / len(mine)
                trims[column] = (group, *sized(max(total, 0.0)))
    else:
        raise SystemExit("the trims did not converge")
    for group in range(len(GROUP_UNITS)):
        print(f"b{group} {now[group] / GROUP_UNITS[group]:.5f} fF a unit")


if __name__ == "__main__":
    main()
