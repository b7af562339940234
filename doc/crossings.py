import argparse
import json
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc/crossings.json"
DOC = ROOT / "doc/crossings.rst"
OUT = ROOT / "build/crossings"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^[ \t]*(\w+)[ \t]*=[ \t]*({NUMBER})[ \t]*$")
ROW = re.compile(r"(?m)^row (\S+), ([^:]+): (.*)$")
SUMMARY = re.compile(r"\w+=[^,]*(, \w+=[^,]*)*( and \d+ more)?")


@dataclass(frozen=True)
class Crossing:
    name: str
    words: str
    corner: str
    at: tuple = ()


# CROSSINGS OF THE RANGES
# Every crossing names both its supply and its temperature, because a row with an `at`
# of its own (switch_stress_ss_low_hot, preamp_gain_ff_low_hot) otherwise adds a second
# run at every corner that signoff sim is given.
CROSSINGS = [
    Crossing("ff_low_hot", "ff, 1.08 V, 85 C, bcs passives", "ff_hot", ("vdd=1.08", "temp=85")),
    Crossing("ss_low_hot", "ss, 1.08 V, 85 C, wcs passives", "ss_cold", ("vdd=1.08", "temp=85")),
    Crossing("ff_high_cold", "ff, 1.32 V, -40 C, bcs passives", "ff_hot", ("vdd=1.32", "temp=-40")),
    Crossing("ss_cold_bcs", "ss, 1.08 V, -40 C, bcs passives", "ss_cold_bcs", ("vdd=1.08", "temp=-40")),
    Crossing("ff_hot_wcs", "ff, 1.32 V, 85 C, wcs passives", "ff_hot_wcs", ("vdd=1.32", "temp=85")),
]

# Each block's shortest bench, by configuration; the model bench holds the front end's sampling run
BENCHES = ["alpsar:comparator_char", "alpsar:model", "alpsar:stress", "cdac:array", "alpsar:dc"]

# Figures shown beside those that the bench's rows read
SHOWN = {
    "comparator_char": ["tail_fast_ua", "tail_slow_ua"],
    "stress": ["oxide_margin_v", "stress_boot_v", "stress_switch_v", "stress_driver_v"],
    "dc": ["endpoint_err_lsb", "ideal_err_lsb"],
}

MISMATCH_CORNERS = ["ss_cold", "ff_hot"]
DUTY = 0.4


# CONFIGURATION
def config_entries(config, key):
    """The entries of an array of tables ([[spec]], [[cell]]) in a configuration and the files it includes."""
    path = ROOT / config
    if not path.is_file():
        return []
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    found = []
    for other in [included] if isinstance(included, str) else included:
        found += config_entries(other, key)
    return found + data.get(key, [])


def config_layouts(config):
    return [cell["name"] for cell in config_entries(config, "cell") if "layout" in cell]


def bench_figures(config, bench):
    names = list(SHOWN.get(bench, []))
    for row in config_entries(config, "spec"):
        source, _, figure = row.get("figure", "").partition(".")
        if source == bench and figure not in names:
            names.append(figure)
    return names


def crossing_config(name):
    return f"crossings/{name}.toml"


def crossing_of(row, corners):
    """The crossing that a row with an `at` of its own holds in CI, or None.

    corners: {corner name: {"vdd": volts, "temp": degrees}}, which the row's at overrides.
    """
    at = row.get("at")
    if not at:
        return None
    names = row.get("corners", [])
    if not isinstance(at, dict) or len(names) != 1 or names[0] not in corners:
        raise ValueError(f"row {row.get('name')}: a row at a crossing needs one known corner and an at table")
    point = {key: float(value) for key, value in {**corners[names[0]], **at}.items()}
    for crossing in CROSSINGS:
        settings = {key: float(value) for key, value in (setting.split("=") for setting in crossing.at)}
        if crossing.corner == names[0] and settings == point:
            return crossing
    return None


# READING A RUN
def read_figures(text):
    """Every 'name = number' line of a log, as {name: [values in order]}."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(float(value))
    return found


def failures(output, bench):
    """The summaries of signoff sim that are no list of figures, one for each group of runs of the bench."""
    found = []
    for line in output.splitlines():
        label, _, summary = line.partition(": ")
        if label.split(" ")[0] == bench and summary and not SUMMARY.fullmatch(summary):
            found.append(summary)
    return found


def read_rows(text):
    return [{"name": name, "status": status, "text": words} for name, status, words in ROW.findall(text)]


def run_logs(folder, bench):
    """The logs that carry a bench's figures, one list for each run point."""
    points = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    return {point.name: [log for log in (point / "run.log", point / "post.log", point / "command.log") if log.is_file()]
            for point in points}


def worst(values):
    """The value of largest magnitude, the first of equal ones."""
    if not values:
        raise ValueError("no values to pick a worst from")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def worst_sample(points, figure):
    """(worst value, point) of one figure over the runs of a mismatch sweep."""
    if not points:
        raise ValueError("no run was recorded")
    found = []
    for point, figures in points.items():
        if figure not in figures or not figures[figure]:
            raise ValueError(f"{point} printed no {figure}")
        found.append((worst(figures[figure]), point))
    value = worst([value for value, _ in found])
    return value, next(point for number, point in found if number == value)


def extracted_cells(folder, bench, layouts):
    """(drawn cells that a run simulated from their extraction, cells it simulated from a schematic)."""
    found, schematic = set(), set()
    for netlist in (folder / "spec" / bench).glob("*/cells.spice"):
        text = netlist.read_text(errors="replace").lower()
        cells = set(re.findall(r"(?m)^\.subckt\s+(\S+)", text))
        found |= {cell for cell in layouts if cell.lower() in cells}
        schematic |= cells - {cell.lower() for cell in layouts}
    return sorted(found), sorted(schematic)


# RUNNING
def simulate(key, config, bench, corner, at=(), samples=None, jobs=1):
    folder = OUT / key
    settings = [word for setting in at for word in ("--at", setting)]
    argv = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    argv += settings
    argv += ["--samples", str(samples)] * (samples is not None)
    start = time.monotonic()
    process = subprocess.Popen(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    folder.mkdir(parents=True, exist_ok=True)
    extracted, schematic = extracted_cells(folder, bench, config_layouts(config))
    (folder / "sim.log").write_text(output)

    points = {point: read_figures("\n".join(log.read_text(errors="replace") for log in logs))
              for point, logs in run_logs(folder, bench).items()}
    failed = failures(output, bench)
    if not points and not failed:
        failed = [output.strip().splitlines()[-1] if output.strip() else "signoff sim printed nothing"]
    return {
        "command": " ".join(argv[:2] + [config, bench, "--corner", corner] + settings
                            + ["--samples", str(samples)] * (samples is not None)),
        "config": config, "bench": bench, "corner": corner, "at": list(at), "samples": samples,
        "exit": process.returncode, "failed": failed, "rows": read_rows(output), "points": points,
        "extracted": extracted, "schematic": schematic,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(wall, 1),
    }


def run_all(tasks, jobs):
    """tasks: (key, keyword arguments). Runs them jobs at a time, in the order given, and returns {key: record}."""
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {key: pool.submit(simulate, key, **arguments) for key, arguments in tasks}
    return {key: future.result() for key, future in futures.items()}


def load_record():
    return json.loads(RECORD.read_text()) if RECORD.is_file() else {}


def save_record(record):
    record["generated_by"] = "doc/crossings.py (make crossings, make mismatch-corners, make duty-40)"
    RECORD.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


# WRITING THE DOCUMENT
def cell(value):
    return str(value).replace("\n", " ").replace("|", "/")


def figure_text(values):
    if not values:
        return "not printed"
    if len(set(values)) == 1:
        return f"{values[0]:.4g}"
    return " / ".join(f"{value:.4g}" for value in values)


def table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append(f"   * - {cell(line[0])}")
        out += [f"     - {cell(entry)}" for entry in line[1:]]
    return out + [""]


def source_words(run):
    if run["extracted"] and not run.get("schematic", True):
        return f"extracted {', '.join(run['extracted'])}"
    if run["extracted"]:
        return f"schematic, with the extracted {', '.join(run['extracted'])}"
    return "schematic"


def row_words(run):
    if run["failed"]:
        return "run failed: " + "; ".join(run["failed"])
    groups = {}
    for row in run["rows"]:
        status = row["status"].removesuffix(" on the schematic").removesuffix(" on the extracted netlists")
        groups.setdefault(status, []).append(row["name"])
    return "; ".join(f"{status}: {', '.join(names)}" for status, names in sorted(groups.items())) or "no row"


def misses(record):
    """(bench, crossing, row) of every row that a crossing run missed, or the run if it failed."""
    found = []
    for key, run in sorted(record.get("crossings", {}).items()):
        bench, crossing = key.split("@")
        if run["failed"]:
            found.append((bench, crossing, "the run"))
        found += [(bench, crossing, row["name"]) for row in run["rows"] if row["status"].startswith("missed")]
    return found


def crossing_section(record):
    lines = ["Crossings", "---------", "",
             "Each block's shortest bench, the model bench (whose block runs include the front end's sampling "
             "run) and dc ran once at each crossing that the ranges allow. The runs use the configuration "
             "crossings/alpsar.toml (crossings/cdac.toml for the array), which includes the project's "
             "configuration of the same name and adds the corners ss_cold_bcs and ff_hot_wcs. The other "
             "crossings are tt's extremes ss_cold and ff_hot at another supply or temperature. Every run sets "
             "the crossing's vdd and temp with --at, so it is one run at exactly that crossing. Because --at "
             "replaces a row's own at, the rows that CI holds at one crossing are judged here at all five. A "
             "bench that has no recorded run is shown as not run. Where a bench prints a figure in both modes, "
             "the fast-mode value comes first.", ""]
    corners = {corner["name"]: {"vdd": corner["vdd"], "temp": corner["temp"]}
               for corner in config_entries(crossing_config("alpsar"), "corner")}
    held = [(row["name"], crossing) for row in config_entries("signoff/alpsar.toml", "spec")
            if (crossing := crossing_of(row, corners))]
    if held:
        lines += ["CI holds these crossings with rows of the project's own:", ""]
        lines += [f"- {name} at {crossing.words}" for name, crossing in held] + [""]
    missed = misses(record)
    if missed:
        lines += ["Rows missed or runs failed at the crossings:", ""]
        words = {crossing.name: crossing.words for crossing in CROSSINGS}
        lines += [f"- {row} ({bench}) at {words.get(crossing, crossing)}" for bench, crossing, row in missed] + [""]
    runs = record.get("crossings", {})
    for spec in BENCHES:
        config_name, bench = spec.split(":")
        config = crossing_config(config_name)
        names = bench_figures(config, bench)
        lines += [f"{bench} ({config})", "~" * len(f"{bench} ({config})"), ""]
        body = []
        for crossing in CROSSINGS:
            run = runs.get(f"{bench}@{crossing.name}")
            where = f"{crossing.words} (corner {crossing.corner}" + "".join(f", {setting}" for setting in crossing.at) + ")"
            if run is None:
                body.append([where, "not run", *(["not run"] * len(names)), "not run", ""])
                continue
            figures = next(iter(run["points"].values()), {}) if run["points"] else {}
            values = [figure_text(figures.get(name, [])) if not run["failed"] else "failed" for name in names]
            body.append([where, source_words(run), *values, row_words(run), run["cpu_s"]])
        lines += table(["Crossing", "Source", *names, "Rows", "CPU s"], body, [20, 12, *([8] * len(names)), 30, 6])
    return lines


def mismatch_section(record):
    lines = ["Comparator mismatch over the range", "----------------------------------", "",
             "The comparator bench ran its 30 mismatch samples (the seeds of comparator_offset) at ss_cold and "
             "ff_hot in the configuration signoff/alpsar.toml, on the schematic. The worst offset is the largest "
             "magnitude over both modes and every sample.", ""]
    body = []
    for corner in MISMATCH_CORNERS:
        run = record.get("mismatch", {}).get(corner)
        if run is None:
            body.append([corner, "not run", "", "", "", "", ""])
            continue
        if run["failed"]:
            body.append([corner, "run failed: " + "; ".join(run["failed"]), "", "", "", row_words(run), run["cpu_s"]])
            continue
        value, point = worst_sample(run["points"], "offset_mv")
        ranges = []
        for mode in ("fast", "slow"):
            numbers = [number for figures in run["points"].values() for number in figures.get(f"offset_{mode}_mv", [])]
            ranges.append(f"{min(numbers):.3f} to {max(numbers):.3f} mV" if numbers else "not printed")
        body.append([corner, f"{value:.3f} mV ({point})", *ranges, len(run["points"]), row_words(run), run["cpu_s"]])
    return lines + table(["Corner", "Worst offset", "Fast mode", "Slow mode", "Samples", "Rows", "CPU s"], body,
                         [10, 20, 15, 15, 8, 20, 8])


def duty_section(record):
    lines = ["Clock duty", "----------", "",
             f"dc ran at ss_cold with the clock high for {DUTY * 100:.0f} % of its period, the low end of the "
             f"clock's 40 to 60 % range, which leaves the array and the preamp {DUTY * 50:.0f} ns to settle "
             f"before the comparator fires. The run used the configuration signoff/alpsar.toml with "
             f"--at duty={DUTY}. CI runs dc at 50 %.", ""]
    run = record.get("duty")
    if run is None:
        return lines + ["Not run.", ""]
    figures = next(iter(run["points"].values()), {}) if run["points"] else {}
    codes = [figure_text(figures.get(f"code_{k}", [])) for k in range(1, 9)]
    body = [["ss_cold, duty 0.4", source_words(run),
             "failed" if run["failed"] else figure_text(figures.get("endpoint_err_lsb", [])),
             " ".join(codes), row_words(run), run["cpu_s"]]]
    return lines + table(["Run", "Source", "endpoint_err_lsb", "Codes", "Rows", "CPU s"], body, [12, 12, 10, 30, 30, 6])


def write_doc(record):
    lines = ["Crossings, mismatch over the range and clock duty", "=================================================", "",
             "This file is generated by doc/crossings.py (make crossings, make mismatch-corners, make duty-40) "
             "from the runs that it records in doc/crossings.json. Every figure comes from signoff sim on the "
             "schematic, or on the extracted array where the Source column says so. Failures are shown as they "
             "came. CPU s is the CPU time of the whole signoff sim run.", ""]
    lines += crossing_section(record) + mismatch_section(record) + duty_section(record)
    wrapped = [textwrap.fill(line, 100) if len(line) > 100 and not line.startswith(" ") else line for line in lines]
    DOC.write_text("\n".join(wrapped).rstrip() + "\n")


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["crossings", "mismatch", "duty", "doc"])
    parser.add_argument("benches", nargs="*", help="CONFIG:BENCH, for crossings")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_intermixed_args(argv)
    if args.what == "crossings":
        unknown = [spec for spec in args.benches if spec not in BENCHES]
        if unknown or not args.benches:
            raise SystemExit(f"crossings takes some of {' '.join(BENCHES)}")
        # dc first, since it is the longest
        chosen = sorted(args.benches, key=lambda spec: spec != "alpsar:dc")
        tasks = [(f"{spec.split(':')[1]}@{crossing.name}",
                  {"config": crossing_config(spec.split(":")[0]), "bench": spec.split(":")[1],
                   "corner": crossing.corner, "at": crossing.at})
                 for spec in chosen for crossing in CROSSINGS]
        found = {"crossings": run_all(tasks, args.jobs)}
    elif args.what == "mismatch":
        found = {"mismatch": {corner: simulate(f"mismatch@{corner}", "signoff/alpsar.toml", "comparator", corner,
                                               samples=30, jobs=args.jobs)
                              for corner in MISMATCH_CORNERS}}
    elif args.what == "duty":
        found = {"duty": simulate("dc@duty", "signoff/alpsar.toml", "dc", "ss_cold", at=(f"duty={DUTY}",))}
    else:
        found = {}

    # Read again, since another of these runs may have ended meanwhile
    record = load_record()
    for section, runs in found.items():
        if section == "duty":
            record[section] = runs
        else:
            record.setdefault(section, {}).update(runs)
    shown = {spec.split(":")[1] for spec in BENCHES}
    record["crossings"] = {key: run for key, run in record.get("crossings", {}).items() if key.split("@")[0] in shown}
    if found:
        save_record(record)
    write_doc(record)


if __name__ == "__main__":
    sys.exit(main())
