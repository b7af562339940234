import subprocess
import sys
from pathlib import Path


def born(path):
    """Creation time of a file, or None where the file system keeps none."""
    done = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True, check=True)
    return int(done.stdout) or None


def run_times(folders):
    """{(configuration, run): seconds} of every tool run in signoff's output folders, one a configuration.

    signoff writes LOG.cmd as it queues a run, creates LOG once the run has a core and writes it
    until the run ends. A run's time is taken from the creation of its log, or from its command
    line where the file system keeps no creation time, which then counts the wait for a core.
    """
    found = {}
    commands = [(Path(folder), command) for folder in folders for command in sorted(Path(folder).glob("**/*.log.cmd"))]
    for folder, command in commands:
        log = command.with_name(command.name.removesuffix(".cmd"))
        config, rest = folder.name, command.relative_to(folder).parts
        if not log.is_file():
            raise ValueError(f"{command} has no log beside it, so its run never started or was removed")
        start = born(log) or command.stat().st_mtime
        seconds = log.stat().st_mtime - start
        if seconds < 0:
            raise ValueError(f"{log} is older than its command line")
        nested = "bin/signoff " in command.read_text()
        found[(config, "/".join(rest).removesuffix(".log.cmd"))] = (seconds, nested)
    return found


def main():
    folders = sys.argv[1:]
    missing = [folder for folder in folders if not Path(folder).is_dir()]
    if not folders or missing:
        print(f"run times: no output folder {' '.join(missing)}", file=sys.stderr)
        return 1
    times = run_times(folders)
    if not times:
        print(f"run times: no run in {' '.join(folders)}", file=sys.stderr)
        return 1
    print("Run times (wall seconds from the start of each log to its last write; a signoff run that a")
    print("planted fault starts is listed with the runs inside it and is not added up twice):")
    for (config, run), (seconds, nested) in sorted(times.items(), key=lambda item: -item[1][0]):
        print(f"  {seconds:8.0f}  {config}  {run}" + "  (holds the runs below it)" * nested)
    counted = {key: seconds for key, (seconds, nested) in times.items() if not nested}
    for config in sorted({config for config, _ in times}):
        total = sum(seconds for (name, _), seconds in counted.items() if name == config)
        print(f"  {total / 60:8.1f} min  {config}, every run added up")
    print(f"  {sum(counted.values()) / 60:8.1f} min  all configurations, every run added up")
    return 0


if __name__ == "__main__":
    sys.exit(main())
