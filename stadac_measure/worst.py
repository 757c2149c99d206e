"""Worst figures over the seeds of a mismatch run of `signoff sim ... static --samples N` (or the model bench's).

Run as `python3 -m stadac_measure.worst FOLDER [SAMPLES] [BENCH]`, the folder being the run's --out.
"""

import re
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError

FIGURES = ("dnl_lsb", "inl_lsb", "full_scale_ma")

# Each bench's log, and for each figure whether its worst is the largest magnitude or the smallest value
BENCHES = {
    "static": ("post.log", {"dnl_lsb": "largest", "inl_lsb": "largest"}, FIGURES),
    "model": ("command.log", {"inl_diff_lsb": "largest", "sfdr_dbc": "smallest"}, ("inl_diff_lsb", "sfdr_dbc")),
}
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(log, names=FIGURES):
    """The `name = number` lines of one post-processing log, for the names asked."""
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return figures


def sample_number(run):
    match = re.search(r"sample_(\d+)$", run.name)
    if not match:
        raise MeasureError(f"{run}: not a sample's run folder")
    return int(match.group(1))


def worst_of(folder, expected=None, bench="static"):
    """Figures of every sample, and for each judged figure its worst value with its sample."""
    if bench not in BENCHES:
        raise MeasureError(f"no worst figures defined for bench {bench}")
    log, judged, names = BENCHES[bench]
    runs = sorted(Path(folder).glob(f"spec/{bench}/*sample_*"), key=sample_number)
    if not runs:
        raise MeasureError(f"{folder}: no {bench} sample runs")
    if expected is not None and len(runs) != expected:
        raise MeasureError(f"{folder}: {len(runs)} sample runs, {expected} expected")
    samples = {sample_number(run): read_figures(run / log, names) for run in runs}
    worst = {}
    for name, sense in judged.items():
        if sense == "largest":
            sample = max(samples, key=lambda number: abs(samples[number][name]))
            worst[name] = (abs(samples[sample][name]), sample)
        else:
            sample = min(samples, key=lambda number: samples[number][name])
            worst[name] = (samples[sample][name], sample)
    return samples, worst


def main(arguments):
    if len(arguments) not in (1, 2, 3):
        raise SystemExit("usage: python3 -m stadac_measure.worst FOLDER [SAMPLES] [BENCH]")
    bench = arguments[2] if len(arguments) == 3 else "static"
    try:
        samples, worst = worst_of(arguments[0], int(arguments[1]) if len(arguments) > 1 else None, bench)
    except MeasureError as error:
        print(f"Error: {error}")
        raise SystemExit(1) from None
    print(f"samples = {len(samples)}")
    for name, (value, sample) in worst.items():
        print(f"worst_{name} = {value:.4g} (sample {sample})")
    if bench == "static":
        scales = [figures["full_scale_ma"] for figures in samples.values()]
        print(f"full_scale_ma = {min(scales):.4g} to {max(scales):.4g}")
    else:
        spurs = [figures["sfdr_dbc"] for figures in samples.values()]
        print(f"median_sfdr_dbc = {np.median(spurs):.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
