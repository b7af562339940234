import os
import subprocess
import sys
from pathlib import Path

import pytest

import benches.logic as logic
import benches.reset as reset
from alpsar.icarus import BenchError, compile_bench, read_summary, run_bench

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = ("failures = 0\nholes = 0\nconversions = 12\nchecks = 400\ndecisions = 144\nflips = 3\nmode_changes = 1\n"
           "resets = 1\nchannel_changes = 2\nscan_changes = 1\n")


def run_logic(folder, *plusargs):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), *plusargs],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    return done


def write_bench(folder, body):
    source = folder / "tiny_tb.sv"
    source.write_text(f"module logic_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return source


# SUMMARY
def test_summary_reads_every_figure():
    figures = read_summary(SUMMARY, logic.FIGURES)
    assert figures["conversions"] == 12
    assert figures["failures"] == 0
    assert read_summary("unknown_outputs = -3\n", ["unknown_outputs"]) == {"unknown_outputs": -3}


@pytest.mark.parametrize("text", [
    SUMMARY.replace("holes = 0\n", ""),
    SUMMARY + "failures = 1\n",
    SUMMARY.replace("checks = 400", "checks = 4e2"),
    SUMMARY.replace("flips = 3", "flips: 3"),
    SUMMARY + "VCD info: dumpfile opened\n",
    SUMMARY + "\n",
    SUMMARY.replace("resets = 1", "resets ="),
    "",
])
def test_summary_rejects_a_missing_or_garbled_line(text):
    with pytest.raises(BenchError):
        read_summary(text, logic.FIGURES)


def test_judge_rejects_a_run_that_checked_nothing():
    figures = read_summary(SUMMARY, logic.FIGURES)
    assert logic.judge(figures)["checks"] == 400
    for name in ("conversions", "checks", "decisions"):
        with pytest.raises(BenchError):
            logic.judge(dict(figures, **{name: 0}))
    with pytest.raises(BenchError):
        logic.judge(dict(figures, failures=-1))


# ICARUS RUNS
def test_compile_error_ends_the_bench(tmp_path):
    source = write_bench(tmp_path, "    $display(\"failures = 0\")  // no semicolon")
    with pytest.raises(BenchError):
        compile_bench(tmp_path / "tiny.vvp", "logic_tb", [source])
    with pytest.raises(BenchError):
        compile_bench(tmp_path / "tiny.vvp", "logic_tb", [tmp_path / "absent.sv"])


def test_fatal_in_the_bench_ends_it(tmp_path):
    source = write_bench(tmp_path, "    $display(\"failures = 0\");\n    $fatal(1, \"model out of step\");")
    image = compile_bench(tmp_path / "tiny.vvp", "logic_tb", [source])
    with pytest.raises(BenchError):
        run_bench(image)


@pytest.mark.parametrize("body", [
    "    $display(\"failures = 0\");\n    $finish(0);",
    "    $display(\"failures = 0\");\n    $display(\"conversions done\");\n    $finish(0);",
])
def test_runner_fails_on_an_incomplete_summary(tmp_path, monkeypatch, body):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", (write_bench(tmp_path, body),))
    with pytest.raises(BenchError):
        logic.main([])


def test_runner_takes_plusargs_only(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError):
        logic.main(["coarse=132"])


# LOGIC BENCH
def test_bench_passes_and_covers_every_bin(tmp_path):
    done = run_logic(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = read_summary(done.stdout, logic.FIGURES)
    assert figures["failures"] == 0 and figures["holes"] == 0
    assert figures["conversions"] > 2 * 1024
    assert figures["flips"] > 0 and figures["mode_changes"] >= 64 and figures["resets"] >= 64
    assert figures["channel_changes"] >= 128 and figures["scan_changes"] >= 64


def test_bench_catches_a_coarse_error_of_33_lsb(tmp_path):
    # The redundancy absorbs 32 LSB in D11 to D8, so one more must give wrong codes.
    done = run_logic(tmp_path, "+coarse=132")
    assert done.returncode == 0, done.stderr
    assert read_summary(done.stdout, logic.FIGURES)["failures"] > 0
    assert "expected" in (tmp_path / "logic_failures.log").read_text()


def test_bench_catches_a_fine_error_of_5_lsb(tmp_path):
    done = run_logic(tmp_path, "+fine=20")
    assert done.returncode == 0, done.stderr
    assert read_summary(done.stdout, logic.FIGURES)["failures"] > 0


# RESET TEST
def test_reset_needs_a_fresh_netlist(tmp_path):
    rtl = tmp_path / "sar_ctrl.sv"
    rtl.write_text("module sar_ctrl; endmodule\n")
    with pytest.raises(BenchError):
        reset.netlist(tmp_path / "absent.v", rtl)
    stale = tmp_path / "sar_ctrl.v"
    stale.write_text("module sar_ctrl; endmodule\n")
    os.utime(stale, (rtl.stat().st_mtime - 10, rtl.stat().st_mtime - 10))
    with pytest.raises(BenchError):
        reset.netlist(stale, rtl)


def test_reset_judge_needs_two_conversions_in_each_mode():
    figures = {"unknown_outputs": 0, "samples": 100, "fast_conversions": 2, "slow_conversions": 2}
    assert reset.judge(figures, "rtl_")["rtl_samples"] == 100
    for name, value in (("slow_conversions", 1), ("fast_conversions", 0), ("samples", 0), ("unknown_outputs", -1)):
        with pytest.raises(BenchError):
            reset.judge(dict(figures, **{name: value}))


def test_reset_of_rtl_and_netlist(tmp_path):
    netlist = ROOT / "build/synth/sar_ctrl.v"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make synth")
    for name, design in (("rtl", reset.RTL), ("netlist", netlist)):
        figures = reset.judge(reset.run(tmp_path, name, design))
        assert figures["unknown_outputs"] == 0
        assert figures["fast_conversions"] >= 4 and figures["slow_conversions"] >= 4


def test_reset_counts_a_register_left_without_reset(tmp_path):
    text = reset.RTL.read_text()
    assert text.count("      dout      <= '0;\n") == 1
    design = tmp_path / "sar_ctrl.sv"
    design.write_text(text.replace("      dout      <= '0;\n", ""))
    figures = reset.run(tmp_path, "no_dout_reset", design)
    assert figures["unknown_outputs"] >= 10
