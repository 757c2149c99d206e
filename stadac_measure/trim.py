import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .model import SPICEINIT, assemble, cpu_seconds, environment
from .post import LOAD_OHMS
from .waves import read_wrdata
from .worst import read_figures, sample_number

TARGET = 1e-3                     # full scale after the trim, A
TRIM_VDD = 1.8
TRIM_TEMP = 25
CODES = range(128)
FIRST_CODES = (0, 64, 127)
UNTRIMMED = 64
TEMPERATURES = (-40, -10, 25, 55, 85)
SWEEP = (-40, 85, 5)              # holds every one of TEMPERATURES
ROUNDS = 6                        # neighbour checks before the search gives up
SUPPLY_TOLERANCE = 1e-3           # V, between a source's value and its node
HOLD = "STADAC_TRIM_CODE"         # a code to hold in place of the search, for one-off runs
MARKER = "* POINTS"

PROBES = (["v(ioutp)", "v(avdd)", "v(dvdd)", "v(refsel)"] + [f"v(trim{bit})" for bit in range(7)]
          + ["v(xdut.bga)", "v(xdut.bgb)"])
POINT = re.compile(r"^trim_point (\d+) (\S+) (.*)$")
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")
# The transient fallback counts as a failure: it ends in whatever state its ramp left, which can be a false one
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|transient op started|no such vector",
                     re.IGNORECASE)


# CODE SEARCH

def rising(points):
    """The measured full scales in the order of their codes, failing unless each is above the last."""
    codes = sorted(points)
    scales = np.array([points[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(scales)) or np.any(np.diff(scales) <= 0):
        listed = ", ".join(f"{code}: {points[code] * 1e3:.5g} mA" for code in codes)
        raise MeasureError(f"the full scale does not rise with the trim code ({listed})")
    return codes, scales


def predicted_code(points, target=TARGET):
    """Code, not rounded, at which straight lines between the measured codes reach target."""
    if len(points) < 2:
        raise MeasureError("a prediction needs the full scale at two codes at least")
    codes, scales = rising(points)
    segment = int(np.clip(np.searchsorted(scales, target) - 1, 0, len(codes) - 2))
    low, high = codes[segment], codes[segment + 1]
    return low + (target - points[low]) * (high - low) / (points[high] - points[low])


def nearest_code(points, target=TARGET):
    return min(points, key=lambda code: (abs(points[code] - target), code))


def unchecked(points, target=TARGET):
    """Neighbours of the nearest code that have not been simulated yet."""
    best = nearest_code(points, target)
    return [code for code in (best - 1, best + 1) if code in CODES and code not in points]


def outside(prediction):
    return MeasureError(f"trim code {prediction:.1f} would be needed, outside 0 to 127")


def settled_code(points, target=TARGET):
    """The nearest code once both its neighbours are simulated, failing where the target lies beyond an end code."""
    best = nearest_code(points, target)
    if unchecked(points, target):
        raise MeasureError(f"code {best} has not been checked against its neighbours")
    if best in (CODES[0], CODES[-1]):
        inner = best + 1 if best == CODES[0] else best - 1
        beyond = (target - points[best]) * (best - inner) / (points[best] - points[inner])
        if (best == CODES[0] and beyond < -0.5) or (best == CODES[-1] and beyond > 0.5):
            raise outside(best + beyond)
    return best


def search(simulate, target=TARGET):
    """The trim code whose full scale is nearest target, and every code's full scale that was simulated.

    simulate takes a list of codes and returns their full scales by code.
    """
    points = dict(simulate(list(FIRST_CODES)))
    prediction = predicted_code(points, target)
    start = math.floor(prediction + 0.5)
    if start not in CODES:
        raise outside(prediction)
    wanted = [code for code in (start - 1, start, start + 1) if code in CODES and code not in points]
    for _ in range(ROUNDS):
        if not wanted:
            return settled_code(points, target), points
        points |= simulate(wanted)
        rising(points)
        wanted = unchecked(points, target)
    raise MeasureError(f"the nearest code is still moving after {ROUNDS} rounds of neighbours")


# FIGURES

def residual_pct(scale, target=TARGET):
    return (scale - target) / target * 100


def drift_pct(scales, trimmed, temperatures=TEMPERATURES):
    """Largest change of the full scale over temperatures against the trimmed full scale, in percent."""
    missing = [temp for temp in temperatures if temp not in scales]
    if missing:
        raise MeasureError(f"no full scale at {', '.join(f'{temp} C' for temp in missing)}")
    if not trimmed > 0 or not all(scales[temp] > 0 for temp in temperatures):
        raise MeasureError("a full scale is not a positive number")
    changes = [(scales[temp] - trimmed) / trimmed * 100 for temp in temperatures]
    return max(abs(change) for change in changes)


def temperature_name(temp):
    return f"fs_{'m' if temp < 0 else ''}{abs(temp)}c_ma"


# DECK

def decoded_code(levels, dvdd):
    """The trim code that the seven bit levels, least significant first, stand for."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - dvdd) < 0.1 * dvdd:
            code += 1 << bit
        elif abs(level) > 0.1 * dvdd:
            raise MeasureError(f"TRIM{bit} sits at {level:.3g} V, neither low nor high")
    return code


def condition_commands(vdd=TRIM_VDD, temp=TRIM_TEMP):
    """Supplies by a new reading of the circuit, then the temperature, which that reading sets back to the deck's."""
    return [f"alterparam vdd={vdd}", f"alterparam dvdd={vdd}", "reset", f"option temp={temp}"]


def trim_sources(code, level):
    return [f"alter vtrim{bit} dc={level if code >> bit & 1 else 0}" for bit in range(7)]


def point_commands(index, code, level=TRIM_VDD):
    values = " ".join(f"$&{probe}" for probe in PROBES)
    return trim_sources(code, level) + ["op", f'echo "trim_point {index} $curplot {values}"']


def sweep_commands(code, vdd):
    start, stop, step = SWEEP
    return trim_sources(code, vdd) + [f"dc temp {start} {stop} {step}", "wrdata hold.txt " + " ".join(PROBES)]


def deck(source, header, netlist, commands):
    text = assemble(source, header, netlist)
    if text.count(f"\n{MARKER}\n") != 1:
        raise MeasureError(f"{source}: the line '{MARKER}' must stand once in the control block")
    return text.replace(f"\n{MARKER}\n", "\n" + "\n".join(commands) + "\n")


def checked_levels(values, code, vdd, where):
    """Fail unless a point's supplies, reference select and trim bits are the ones asked for."""
    supplies = {"AVDD": values["v(avdd)"], "DVDD": values["v(dvdd)"]}
    for name, level in supplies.items():
        if abs(level - vdd) > SUPPLY_TOLERANCE:
            raise MeasureError(f"{where}: {name} at {level:.4g} V where {vdd} V was set")
    if values["v(refsel)"] < 0.9 * vdd:
        raise MeasureError(f"{where}: REFSEL is not high")
    found = decoded_code([values[f"v(trim{bit})"] for bit in range(7)], vdd)
    if found != code:
        raise MeasureError(f"{where}: TRIM[6:0] holds code {found} where {code} was set")


def read_points(text, settings, temp=TRIM_TEMP):
    """Full scale by code from the echoed operating points of one run, each checked against its setting.

    settings holds a code and a supply for each point in order. Every point must be echoed once, from a plot of
    its own, after an analysis at temp.
    """
    seen, plots, analysed = {}, set(), None
    for line in text.splitlines():
        match = ANALYSIS.match(line)
        if match:
            analysed = float(match.group(1))
            continue
        match = POINT.match(line.strip())
        if not match:
            continue
        index, plot = int(match.group(1)), match.group(2)
        words = match.group(3).split()
        if index >= len(settings) or index in seen:
            raise MeasureError(f"operating point {index} echoed twice or never asked for")
        if plot in plots:
            raise MeasureError(f"operating point {index} found no solution of its own ({plot} again)")
        if analysed is None or abs(analysed - temp) > 1e-6:
            raise MeasureError(f"operating point {index} ran at {analysed} C where {temp} C was set")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"operating point {index}: {line.strip()!r} is not a row of numbers") from None
        if len(numbers) != len(PROBES) or not np.all(np.isfinite(numbers)):
            raise MeasureError(f"operating point {index}: expected {len(PROBES)} finite values")
        values = dict(zip(PROBES, numbers))
        code, vdd = settings[index]
        checked_levels(values, code, vdd, f"operating point {index}")
        seen[index], analysed = values, None
        plots.add(plot)
    missing = [index for index in range(len(settings)) if index not in seen]
    if missing:
        raise MeasureError(f"no result for operating point {', '.join(map(str, missing))}")
    return {settings[index][0]: seen[index]["v(ioutp)"] / LOAD_OHMS for index in range(len(settings))}


def read_hold(path, code, vdd):
    """Full scale and the bandgap amplifier's input difference at each of TEMPERATURES, from the held sweep."""
    waves = read_wrdata(path, PROBES)
    temps = waves["v(ioutp)"][0]
    start, stop, step = SWEEP
    grid = np.arange(start, stop + step / 2, step)
    if len(temps) != len(grid) or np.max(np.abs(temps - grid)) > 1e-6:
        raise MeasureError(f"{path}: the sweep holds {len(temps)} temperatures, not {start} to {stop} C by {step}")
    scales, offsets = {}, {}
    for temp in TEMPERATURES:
        row = int(np.argmin(np.abs(temps - temp)))
        values = {probe: waves[probe][1][row] for probe in PROBES}
        checked_levels(values, code, vdd, f"{path} at {temp} C")
        scales[temp] = values["v(ioutp)"] / LOAD_OHMS
        offsets[temp] = (values["v(xdut.bgb)"] - values["v(xdut.bga)"]) * 1e3
    return scales, offsets


# RUNS

def ngspice(folder, name, text):
    """Run one deck in folder, failing on a non-zero exit or an error, abort or fallback line; its stdout."""
    Path(folder, f"{name}.sp").write_text(text)
    with open(Path(folder, f"{name}.log"), "w") as out, open(Path(folder, f"{name}.err"), "w") as err:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=err).returncode
    output = Path(folder, f"{name}.log").read_text(errors="replace")
    messages = Path(folder, f"{name}.err").read_text(errors="replace")
    bad = [line.strip() for line in (messages + output).splitlines() if FAILURE.search(line)]
    if status or bad:
        raise MeasureError(f"ngspice failed in {name}: " + (bad[0] if bad else f"exit {status}"))
    return output


class Bench:
    def __init__(self, root, folder, header, netlist):
        self.source = root / "benches" / "trim.sp"
        self.folder, self.header, self.netlist = folder, header, netlist
        self.runs = 0
        spiceinit = SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{root}' )"]
        Path(folder, ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    def trim_points(self, codes):
        """Full scale of each code at the trim condition, one operating point each."""
        settings = [(code, TRIM_VDD) for code in codes]
        commands = condition_commands()
        commands += [line for index, code in enumerate(codes) for line in point_commands(index, code)]
        self.runs += 1
        output = ngspice(self.folder, f"points_{self.runs}", deck(self.source, self.header, self.netlist, commands))
        return read_points(output, settings)

    def hold(self, code, vdd):
        """Full scale over temperature with code held, at the corner's supply as the header sets it."""
        Path(self.folder, "hold.txt").unlink(missing_ok=True)
        ngspice(self.folder, "hold", deck(self.source, self.header, self.netlist, sweep_commands(code, vdd)))
        return read_hold(Path(self.folder, "hold.txt"), code, vdd)


def corner_supply():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is missing or not a number: run under signoff sim") from None
    dvdd = os.environ.get("SIGNOFF_DVDD")
    if dvdd is not None and dvdd != "" and abs(float(dvdd) - vdd) > 1e-9:
        raise MeasureError(f"the drift is taken with DVDD equal to VDD, but DVDD is {dvdd} V and VDD {vdd} V")
    return vdd


def held_code():
    text = os.environ.get(HOLD, "")
    if not text:
        return None
    if not re.fullmatch(r"\d+", text.strip()) or int(text) not in CODES:
        raise MeasureError(f"{HOLD}={text!r} is not a trim code from 0 to 127")
    return int(text)


def bench(root, folder, header, netlist):
    vdd, held = corner_supply(), held_code()
    runner = Bench(root, folder, header, netlist)
    spent = cpu_seconds()
    if held is None:
        code, points = search(runner.trim_points)
    else:
        code, points = held, runner.trim_points(sorted({held, UNTRIMMED}))
    scales, offsets = runner.hold(code, vdd)
    trimmed = points[code]
    figures = {"code": code, "residual_pct": abs(residual_pct(trimmed)), "drift_pct": drift_pct(scales, trimmed),
               "fs_trimmed_ma": trimmed * 1e3, "fs_untrimmed_ma": points[UNTRIMMED] * 1e3}
    figures |= {temperature_name(temp): scales[temp] * 1e3 for temp in TEMPERATURES}
    figures |= {"bgamp_input_mv": max(abs(offset) for offset in offsets.values()), "trim_points": len(points),
                "cpu_ngspice_s": cpu_seconds() - spent}
    return held, figures


# SEEDS OF A RUN

def summary(folder, samples, corners):
    """Codes, worst residual and worst drift with their samples, a corner each, from the runs under folder.

    Returns the corners' rows and the runs that gave no figures or are missing.
    """
    found = {}
    for run in sorted(Path(folder).glob("spec/trim/*_sample_*")):
        corner = run.name.rpartition("_sample_")[0]
        found.setdefault(corner, []).append(run)
    rows, failed = {}, []
    for corner in corners:
        runs = sorted(found.get(corner, []), key=sample_number)
        if len(runs) != samples:
            failed.append(f"{corner}: {len(runs)} sample runs, {samples} expected")
        figures = {}
        for run in runs:
            try:
                figures[sample_number(run)] = read_figures(run / "command.log", ("code", "residual_pct", "drift_pct"))
            except MeasureError as error:
                failed.append(f"{corner} sample {sample_number(run)}: {error}")
        if not figures:
            continue
        worst = {name: max(figures, key=lambda sample: (abs(figures[sample][name]), -sample))
                 for name in ("residual_pct", "drift_pct")}
        codes = [int(one["code"]) for one in figures.values()]
        rows[corner] = {"samples": len(figures), "codes": (min(codes), max(codes))} | {
            name: (abs(figures[sample][name]), sample) for name, sample in worst.items()}
    return rows, failed


def print_summary(rows, failed):
    print(f"{'corner':<16}{'samples':>8}{'codes':>12}{'worst residual, %':>24}{'worst drift, %':>24}")
    for corner, row in rows.items():
        codes = f"{row['codes'][0]} to {row['codes'][1]}"
        cells = [f"{row[name][0]:.3f} (sample {row[name][1]})" for name in ("residual_pct", "drift_pct")]
        print(f"{corner:<16}{row['samples']:>8}{codes:>12}{cells[0]:>24}{cells[1]:>24}")
    for name in ("residual_pct", "drift_pct"):
        if rows:
            corner = max(rows, key=lambda one: rows[one][name][0])
            value, sample = rows[corner][name]
            print(f"worst_{name} = {value:.4g} ({corner} sample {sample})")
    for line in failed:
        print(f"Error: {line}")


def main(arguments):
    if arguments[:1] == ["summary"] and len(arguments) == 4:
        try:
            samples, corners = int(arguments[2]), arguments[3].split(",")
        except ValueError:
            raise SystemExit("summary: SAMPLES must be a whole number") from None
        rows, failed = summary(arguments[1], samples, corners)
        print_summary(rows, failed)
        if failed or not rows:
            raise SystemExit(1)
        return
    if arguments:
        raise SystemExit("usage: python3 -m stadac_measure.trim (under signoff sim)\n"
                         "       python3 -m stadac_measure.trim summary FOLDER SAMPLES CORNER,...")
    try:
        held, figures = bench(Path.cwd(), *environment())
    except MeasureError as error:
        print(f"Error: trim: {error}")
        raise SystemExit(1) from None
    if held is not None:
        print(f"note: code {held} held from {HOLD}, no search")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
