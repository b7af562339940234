import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.icarus import BenchError, bench_folder, compile_bench, read_summary, run_bench  # noqa: E402

FIGURES = ("unknown_outputs", "samples", "fast_conversions", "slow_conversions")
RTL = ROOT / "rtl/sar_ctrl.sv"
NETLIST = ROOT / "build/synth/sar_ctrl.v"
TESTBENCH = ROOT / "benches/reset_tb.sv"
WHOLE_CONVERSIONS = 2    # in each mode, at the least


def netlist(path=NETLIST, rtl=RTL):
    """The synthesized netlist, which must be newer than the RTL it comes from."""
    if not path.is_file():
        raise BenchError(f"{path} is missing; make synth builds it")
    if path.stat().st_mtime < rtl.stat().st_mtime:
        raise BenchError(f"{path} is older than {rtl}; make synth rebuilds it")
    return path


def judge(figures, prefix=""):
    """The figures of one run, named with prefix; a run too short to judge ends the bench."""
    if figures["samples"] <= 0:
        raise BenchError(f"{prefix}samples = {figures['samples']}, so nothing was sampled")
    for name in ("fast_conversions", "slow_conversions"):
        if figures[name] < WHOLE_CONVERSIONS:
            raise BenchError(f"{prefix}{name} = {figures[name]}, fewer than {WHOLE_CONVERSIONS} whole conversions")
    if figures["unknown_outputs"] < 0:
        raise BenchError(f"{prefix}unknown_outputs = {figures['unknown_outputs']} is negative")
    return {prefix + name: figures[name] for name in FIGURES}


def run(folder, name, design):
    image = compile_bench(folder / f"reset_{name}.vvp", "reset_tb", [TESTBENCH, design])
    output, errors = run_bench(image)
    sys.stderr.write(errors)
    return read_summary(output, FIGURES)


def main():
    folder = bench_folder(ROOT / "build/reset")
    figures = judge(run(folder, "netlist", netlist()))
    figures.update(judge(run(folder, "rtl", RTL), "rtl_"))
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, BenchError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
