import subprocess
import sys
from pathlib import Path


def born(path):
    """Creation time of a file, or None where the file system keeps none."""
    done = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True)
    return int(done.stdout) or None


def run_times(out):
    """{(configuration, run): seconds} of every tool run under signoff's output folders.

    signoff writes LOG.cmd as it queues a run, creates LOG once the run has a core and writes it
    until the run ends. A run's time is taken from the creation of its log, or from its command
    line where the file system keeps no creation time, which then counts the wait for a core.
    """
    found = {}
    for command in sorted(Path(out).glob("*/**/*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        config, *rest = command.relative_to(out).parts
        if not log.is_file():
            raise ValueError(f"{command} has no log beside it, so its run never started or was removed")
        start = born(log) or command.stat().st_mtime
        seconds = log.stat().st_mtime - start
        if seconds < 0:
            raise ValueError(f"{log} is older than its command line")
        found[(config, "/".join(rest).removesuffix(".log.cmd"))] = seconds
    return found


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    times = run_times(out)
    if not times:
        print(f"run times: no run under {out}", file=sys.stderr)
        return 1
    print("Run times (wall seconds from the start of each log to its last write):")
    for (config, run), seconds in sorted(times.items(), key=lambda item: -item[1]):
        print(f"  {seconds:8.0f}  {config}  {run}")
    for config in sorted({config for config, _ in times}):
        total = sum(seconds for (name, _), seconds in times.items() if name == config)
        print(f"  {total / 60:8.1f} min  {config}, every run added up")
    print(f"  {sum(times.values()) / 60:8.1f} min  all configurations, every run added up")
    return 0


if __name__ == "__main__":
    sys.exit(main())
