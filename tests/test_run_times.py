import importlib.util
import os
import time
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / ".ci/run_times.py"
spec = importlib.util.spec_from_file_location("run_times", SCRIPT)
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)


def tool_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    log = folder / "run.log"
    log.write_text("done\n")
    start = run_times.born(log) or (folder / "run.log.cmd").stat().st_mtime
    os.utime(log, (start + seconds, start + seconds))


def test_each_run_gets_its_own_time(tmp_path):
    tool_run(tmp_path / "alpsar/spec/dc/tt", 600)
    tool_run(tmp_path / "alpsar/spec/comparator/tt_sample_1", 15)
    tool_run(tmp_path / "cdac/drc", 40)
    times = run_times.run_times([tmp_path / "alpsar", tmp_path / "cdac"])
    assert times[("alpsar", "spec/dc/tt/run")][0] == pytest.approx(600, abs=2)
    assert times[("alpsar", "spec/comparator/tt_sample_1/run")][0] == pytest.approx(15, abs=2)
    assert times[("cdac", "drc/run")][0] == pytest.approx(40, abs=2)
    assert not any(nested for _, nested in times.values())


def test_a_nested_signoff_run_is_marked(tmp_path):
    tool_run(tmp_path / "alpsar/faults/preamp_half_pair", 90)
    (tmp_path / "alpsar/faults/preamp_half_pair/run.log.cmd").write_text("cd copy && /opt/signoff/bin/signoff run x\n")
    times = run_times.run_times([tmp_path / "alpsar"])
    assert times[("alpsar", "faults/preamp_half_pair/run")][1]


def test_a_command_line_without_its_log_fails(tmp_path):
    folder = tmp_path / "alpsar/spec/dc/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("cd here && ngspice -b run.sp\n")
    with pytest.raises(ValueError):
        run_times.run_times([tmp_path / "alpsar"])


def test_a_log_older_than_its_start_fails(tmp_path):
    tool_run(tmp_path / "alpsar/spec/dc/tt", 0)
    log = tmp_path / "alpsar/spec/dc/tt/run.log"
    past = time.time() - 3600
    os.utime(log, (past, past))
    with pytest.raises(ValueError):
        run_times.run_times([tmp_path / "alpsar"])
