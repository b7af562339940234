import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout import rules  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
CORNER_LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FAST_CLOCK_NS = 25.0  # the plan's 40 MHz, timed at the slow corner alone
SYNTH_CELLS = re.compile(r"^\s*(\d+)\s+\S+\s+cells\s*$", re.M)
STRUCTURE = ["max_fanout", "clock_registers", "clock_max_fanout", "slot_clock_registers", "slot_clock_max_fanout"]
STA_FIGURES = ["setup_slack_ns", "hold_slack_ns"] + STRUCTURE
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?")


class FlowError(Exception):
    pass


# REPORT PARSERS

def metric(path, key):
    """One value of a stage's metrics file (logs/.../*.json)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: unreadable ({error})") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number ({value!r})")
    return value


def route_violations(logs):
    value = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise FlowError(f"{logs / '5_2_route.json'}: {value} is no count of violations")
    return int(value)


def design_size(logs):
    path = logs / "6_report.json"
    return {"cells": int(metric(path, "finish__design__instance__count__stdcell")),
            "area_um2": metric(path, "finish__design__instance__area__stdcell"),
            "core_area_um2": metric(path, "finish__design__core__area"),
            "die_area_um2": metric(path, "finish__design__die__area"),
            "flow_setup_slack_ns": metric(path, "finish__timing__setup__ws"),
            "flow_hold_slack_ns": metric(path, "finish__timing__hold__ws")}


def synth_cells(reports):
    path = reports / "synth_stat.txt"
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    counts = SYNTH_CELLS.findall(path.read_text(errors="replace"))
    if len(counts) != 1:
        raise FlowError(f"{path}: {len(counts)} cell totals, not one")
    return int(counts[0])


def sta_figures(text, corner):
    """The figures that flow/sta.tcl printed for one corner; every one must be there once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in STA_FIGURES:
            if name in found:
                raise FlowError(f"sta {corner}: {name} printed twice")
            if not NUMBER.fullmatch(value.strip()):
                raise FlowError(f"sta {corner}: {name} = {value.strip()} is not a number")
            found[name] = float(value)
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise FlowError(f"sta {corner}: no {', '.join(missing)}")
    if f"corner = {corner}" not in text:
        raise FlowError(f"sta {corner}: the run is not of that corner")
    return found


# RUNS

def run(command, log, env=None):
    """Runs a tool to its log and returns its wall and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))
    return time.monotonic() - start, cpu


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no flow")
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    if work.resolve().is_relative_to(Path(flow_home).resolve()):
        raise FlowError(f"{work}: the work folder lies inside FLOW_HOME")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    cores = os.environ.get("FLOW_CORES", "1")

    # A make of the project's own would otherwise hand its job server down.
    flow_env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    wall, cpu = run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                     f"FLOW_SOURCE={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "flow.log", flow_env)
    print(f"# stock flow: {wall:.0f} s wall, {cpu:.0f} s CPU on {cores} thread(s), in {work}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")

    # ROUTING, SIZE AND THE FLOW'S OWN SLACK
    # The flow times both corners in one session, so its slack is printed beside ours only.
    print(f"route_violations = {route_violations(logs)}")
    print(f"synth_cells = {synth_cells(reports)}")
    for name, value in design_size(logs).items():
        print(f"{name} = {value:g}")

    # TIMING, ONE CORNER A RUN
    corners = {}
    runs = [(corner, corner, lib, {}) for corner, lib in CORNER_LIBS.items()]
    runs.append(("slow_40mhz", "slow", CORNER_LIBS["slow"], {"CONTROL_PERIOD_NS": f"{FAST_CLOCK_NS:g}"}))
    for name, corner, lib, extra in runs:
        env = dict(os.environ, CONTROL_ODB=str(results / "6_final.odb"), CONTROL_SPEF=str(results / "6_final.spef"),
                   CONTROL_SDC=str(ROOT / "flow" / "sar_ctrl.sdc"), CONTROL_CORNER=name,
                   CONTROL_LIBS=str(Path(flow_home) / "platforms" / PLATFORM / "lib" / lib), **extra)
        for needed in ("CONTROL_ODB", "CONTROL_SPEF", "CONTROL_LIBS"):
            if not Path(env[needed]).is_file():
                raise FlowError(f"{env[needed]}: no such file")
        log = work / f"sta_{name}.log"
        wall, cpu = run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "sta.tcl")], log, env)
        corners[name] = sta_figures(log.read_text(errors="replace"), name)
        print(f"# sta {name}: {wall:.0f} s wall, {cpu:.0f} s CPU")
    margin = corners.pop("slow_40mhz")
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns']:g}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns']:g}")
    print(f"setup_slack_ns = {min(found['setup_slack_ns'] for found in corners.values()):g}")
    print(f"hold_slack_ns = {min(found['hold_slack_ns'] for found in corners.values()):g}")
    print(f"setup_slack_40mhz_slow_ns = {margin['setup_slack_ns']:g}")
    print(f"hold_slack_40mhz_slow_ns = {margin['hold_slack_ns']:g}")
    for name in STRUCTURE:
        values = {found[name] for found in corners.values()}
        if len(values) != 1:
            raise FlowError(f"sta: {name} differs between the corners ({sorted(values)})")
        print(f"{name} = {values.pop():g}")

    # KIT RULES ON THE ROUTED GDS
    start = time.process_time()
    try:
        results_of_rules = rules.measure(results / "6_final.gds", DESIGN)
    except ValueError as error:
        raise FlowError(f"rules: {error}") from error
    for result in results_of_rules:
        name = rules.key(result.rule)
        print(f"rules_{name}_shapes = {result.shapes}")
        if result.shapes == 0:
            print(f"# {result.rule}: {result.note}")
            continue
        print(f"rules_{name}_violations = {result.violations}")
        if result.margin is not None:
            print(f"rules_{name}_margin_um = {result.margin:.3f}")
    print(f"rules_violations = {sum(result.violations for result in results_of_rules)}")
    print(f"rules_unmeasured = {sum(result.shapes == 0 for result in results_of_rules)}")
    print(f"# rules: {time.process_time() - start:.0f} s CPU")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        raise SystemExit(f"flow: {error}")
