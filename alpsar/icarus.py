import os
import re
import shutil
import subprocess
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SUMMARY_LINE = re.compile(r"([a-z][a-z0-9_]*) = (-?[0-9]+)")


class BenchError(RuntimeError):
    pass


def kit_libraries():
    libraries = [STDCELL / "sg13g2_udp.v", STDCELL / "sg13g2_stdcell.v"]
    for library in libraries:
        if not library.is_file():
            raise BenchError(f"the kit cells' Verilog {library} is missing")
    return libraries


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


def compile_bench(image, top, sources):
    """Compile the sources with the kit cells as libraries into image.

    iverilog's notes on the kit's specify blocks are long, so they go to a log
    beside the image, and only a failure shows them.
    """
    require_tools()
    image = Path(image)
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(source) for source in sources]
    for library in kit_libraries():
        command += ["-l", str(library)]
    image.unlink(missing_ok=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = image.with_suffix(".iverilog.log")
    log.write_text(done.stderr)
    if done.returncode != 0 or not image.is_file():
        errors = [line for line in done.stderr.splitlines() if "sorry:" not in line]
        raise BenchError(f"iverilog failed with exit {done.returncode}: " + " | ".join(errors[-5:]))
    return image


def run_bench(image, plusargs=()):
    """Run a compiled bench and return its standard output and error.

    A non-zero exit, as from $fatal or a crash, ends the bench.
    """
    require_tools()
    done = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True)
    if done.returncode != 0:
        tail = " | ".join(done.stderr.splitlines()[-5:])
        raise BenchError(f"vvp {Path(image).name} failed with exit {done.returncode}: {tail}")
    return done.stdout, done.stderr


def read_summary(text, names):
    """{name: integer} from a bench's standard output, every line of which is 'name = integer'.

    Every one of names must be printed, and no name twice.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SUMMARY_LINE.fullmatch(line.strip())
        if match is None:
            raise BenchError(f"line {number} of the summary is not 'name = integer': {line!r}")
        if match[1] in figures:
            raise BenchError(f"{match[1]} is printed twice")
        figures[match[1]] = int(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("the summary lacks " + ", ".join(missing))
    return figures


def bench_folder(default):
    """The run's folder, $SIGNOFF_DIR under sign-off."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder
