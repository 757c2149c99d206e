"""Run time of each bench, planted fault and cell check in the folders of a `signoff run`.

Run as `python3 -m stadac_measure.run_time build/signoff`. A run's time is from its first command file to the last
file that it wrote; every ngspice runs on one thread, so with no more runs than cores it is the run's CPU time.
"""

import sys
from pathlib import Path

from .errors import MeasureError


def item(folder, configuration):
    """What a run folder is part of: a bench, a planted fault or a cell's checks."""
    parts = folder.relative_to(configuration).parts
    if parts[:1] == ("spec",) and len(parts) > 1:
        return parts[1]
    if parts[:1] == ("faults",) and len(parts) > 1:
        return f"fault {parts[1]}"
    if parts[:1] == ("cells",) and len(parts) > 1:
        return f"cell {parts[1]}"
    return parts[0] if parts else configuration.name


def run_seconds(folder):
    """From the folder's first command file to the last file written in it, subfolders aside."""
    files = [path for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    commands = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    if not commands:
        raise MeasureError(f"{folder}: no command file")
    return max(path.stat().st_mtime for path in files) - min(commands)


def run_times(root):
    """Minutes and runs for each configuration and item under root."""
    configurations = sorted(path for path in Path(root).iterdir() if path.is_dir()) if Path(root).is_dir() else []
    if not configurations:
        raise MeasureError(f"{root}: no sign-off run")
    times = {}
    for configuration in configurations:
        folders = sorted({path.parent for path in configuration.rglob("*.cmd")})
        if not folders:
            raise MeasureError(f"{configuration}: no run folder")
        for folder in folders:
            key = (configuration.name, item(folder, configuration))
            minutes, runs = times.get(key, (0.0, 0))
            times[key] = (minutes + run_seconds(folder) / 60, runs + 1)
    return times


def table(times):
    lines = ["configuration  item                           runs  minutes"]
    for (configuration, name), (minutes, runs) in sorted(times.items(), key=lambda entry: -entry[1][0]):
        lines.append(f"{configuration:<14} {name:<30} {runs:>4} {minutes:>8.1f}")
    total = sum(minutes for minutes, _ in times.values())
    lines.append(f"{'all':<14} {'':<30} {sum(runs for _, runs in times.values()):>4} {total:>8.1f}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m stadac_measure.run_time SIGNOFF_FOLDER")
    try:
        print(table(run_times(arguments[0])))
    except (MeasureError, OSError) as error:
        print(f"Error: run_time: {error}")
        raise SystemExit(1) from None


if __name__ == "__main__":
    main(sys.argv[1:])
