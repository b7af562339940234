import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alpsar.icarus import BenchError, bench_folder, compile_bench, read_summary, run_bench  # noqa: E402

FIGURES = ("failures", "holes", "conversions", "checks", "decisions", "flips", "mode_changes", "resets",
           "channel_changes", "scan_changes")
SOURCES = (ROOT / "benches/logic_tb.sv", ROOT / "rtl/sar_ctrl.sv")


def judge(figures):
    """The figures to print; a run that checked nothing or counted below zero ends the bench."""
    for name in ("conversions", "checks", "decisions"):
        if figures[name] <= 0:
            raise BenchError(f"{name} = {figures[name]}, so the bench checked nothing")
    for name in FIGURES:
        if figures[name] < 0:
            raise BenchError(f"{name} = {figures[name]} is negative")
    return {name: figures[name] for name in FIGURES}


def main(plusargs):
    for plusarg in plusargs:
        if not plusarg.startswith("+"):
            raise BenchError(f"{plusarg} is not a plusarg")
    folder = bench_folder(ROOT / "build/logic")
    image = compile_bench(folder / "logic_tb.vvp", "logic_tb", SOURCES)
    log = folder / "logic_failures.log"
    output, errors = run_bench(image, [f"+log={log}"] + list(plusargs))
    sys.stderr.write(errors)
    for name, value in judge(read_summary(output, FIGURES)).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, BenchError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
