"""Command bench of the real-number model: block results from ngspice, then the model in Icarus against the sweep.

Run as `python3 -m stadac_measure.model` from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set as `signoff sim` sets them. `python3 -m stadac_measure.model compare FOLDER...` sets the model's
copy of the sine bench's record against the sine bench's run, from the --out folders of one corner's runs.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .errors import MeasureError
from .linearity import inl_dnl
from .post import LOAD_OHMS, SETTLE_BAND_LSB, sine_power, whole_codes, worst
from .settling import settling_time
from .spectrum import dominant_spur, line_power
from .waves import read_wrdata
from .worst import read_figures

WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]
WEIGHT_CLASSES = (16, 4, 2, 1)
STEP_NS = 3.125
RELEASE = 100e-9                  # power-down falls in the Icarus bench
SWITCH_WINDOW = 45e-9             # from a step's edge, before the next period
SETTLED_AHEAD = 1e-9              # a step's start level is read this long before its edge
WAKE_FALL = stimulus.WAKE_FALL
LINE_SKIP = 5e-9                  # after a switching, while a bias line follows the common nodes' dip
GAIN_SKIP = 10e-9                 # after a switching, while the outputs settle
LINES = ("vbp", "vcasc")
KICK_TERMS = ("level", "direction", "units")

# The sign-off tool's own .spiceinit for sky130; without hsa the same seed gives other numbers
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


# CELL CURRENTS FROM THE STATIC SWEEP

def cell_currents(path):
    """Each cell's current (the sum of its switch pair's drain currents) and the side it steers to, by code."""
    names = [f"{side}{cell}" for cell in range(20) for side in ("p", "n")]
    waves = read_wrdata(path, names)
    whole = whole_codes(waves["p0"][0])
    positive = np.array([waves[f"p{cell}"][1][whole] for cell in range(20)])
    negative = np.array([waves[f"n{cell}"][1][whole] for cell in range(20)])
    return positive + negative, positive > negative


def cell_fit(currents, to_positive, v_positive, v_negative):
    """i_cell and g_cell of every cell: a straight line of its current against the output it steers to.

    currents and to_positive hold a row a cell and a column a code, the voltages a value a code.
    """
    currents = np.asarray(currents, dtype=float)
    to_positive = np.asarray(to_positive, dtype=bool)
    if currents.shape != to_positive.shape or currents.shape[1] != len(v_positive):
        raise MeasureError("cell currents, steering and output voltages disagree in size")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("a cell carries no current, or a current is nan")
    voltage = np.where(to_positive, v_positive, v_negative)
    current, conductance = [], []
    for cell in range(len(currents)):
        if np.ptp(voltage[cell]) < 0.05:
            raise MeasureError(f"cell {cell} sees less than 50 mV of output swing, so it has no conductance fit")
        slope, intercept = np.polyfit(voltage[cell], currents[cell], 1)
        current.append(intercept)
        conductance.append(-slope)
    return np.array(current), np.array(conductance)


def cell_error(current, weights=WEIGHTS):
    """Largest error of a cell's current against its weight times the mean unit current, in LSB."""
    current, weights = np.asarray(current, dtype=float), np.asarray(weights, dtype=float)
    if current.shape != weights.shape:
        raise MeasureError("a current is needed for every cell")
    unit = current.sum() / weights.sum()
    return worst((current - weights * unit) / unit)


# SWITCHING

def crossing(time, ratio, level):
    """Last time at which ratio falls through level, by linear interpolation."""
    above = np.flatnonzero(ratio >= level)
    if not len(above) or above[-1] == len(ratio) - 1:
        raise MeasureError("the output never settles through its step")
    k = above[-1]
    return time[k] + (ratio[k] - level) / (ratio[k] - ratio[k + 1]) * (time[k + 1] - time[k])


def step_shape(time, value, edge, span=SWITCH_WINDOW):
    """Start level, final level, and the 50 % and 10 % times after edge of one output's step."""
    start, final = np.interp([edge - SETTLED_AHEAD, edge + span], time, value)
    if start == final:
        raise MeasureError("the output does not step")
    window = (time >= edge) & (time <= edge + span)
    ratio = np.abs((value[window] - final) / (start - final))
    return start, final, crossing(time[window], ratio, 0.5) - edge, crossing(time[window], ratio, 0.1) - edge


def excess_area(time, value, edge, span=SWITCH_WINDOW):
    """Integral of value less its level at edge + span, from edge for span, over the simulator's points."""
    grid = np.concatenate(([edge], time[(time > edge) & (time < edge + span)], [edge + span]))
    levels = np.interp(grid, time, value)
    return float(np.trapezoid(levels - levels[-1], grid))


def level(code):
    """Differential output level of a code, from -1 to 1, as the model reckons it."""
    return (2 * code - 255) / 255


def code_steps(codes=stimulus.SWITCHING_CODES, levels=stimulus.SWITCHING_LEVELS):
    """Each change of code: its index, the weight of a lone moving cell, the way it goes, the levels, the units
    switched and the knot it belongs to.

    A step of one cell belongs to the level knot nearest its midway level, and a jump between knots to none.
    The knots are the levels of the codes about which single cells switch.
    """
    knots = sorted(level(code) for code in levels)
    if len(knots) != 3 or abs(knots[0] + knots[2]) > 0.02 or abs(knots[1]) > 0.02:
        raise MeasureError("the switching levels must be three, about the middle and mirrored about it")
    steps = []
    for index in range(1, len(codes)):
        before, after = stimulus.thermometer(codes[index - 1]), stimulus.thermometer(codes[index])
        moved = [cell for cell in range(20) if before[cell] != after[cell]]
        if not moved:
            continue
        midway = (level(codes[index - 1]) + level(codes[index])) / 2
        nearest = int(np.argmin([abs(midway - knot) for knot in knots]))
        steps.append({"index": index, "weight": WEIGHTS[moved[0]] if len(moved) == 1 else None,
                      "to_positive": bool(after[moved[0]]), "from": level(codes[index - 1]),
                      "to": level(codes[index]), "units": sum(WEIGHTS[cell] for cell in moved) / 255,
                      "knot": nearest if len(moved) == 1 else None})
    found = {(step["weight"], step["to_positive"], step["knot"]) for step in steps if step["weight"]}
    if found != {(weight, turned, knot) for weight in WEIGHT_CLASSES for turned in (True, False) for knot in range(3)}:
        raise MeasureError("the codes must switch one cell of each weight both ways at each level")
    return knots, steps


def across(levels, knots):
    """Weights of the three knot values in the model's straight lines between knots, a row a level."""
    rows = np.zeros((len(levels), 3))
    for row, at in zip(rows, np.clip(levels, knots[0], knots[2])):
        right = 1 if at <= knots[1] else 2
        share = (at - knots[right - 1]) / (knots[right] - knots[right - 1])
        row[right - 1], row[right] = 1 - share, share
    return rows


def knot_values(levels, values, knots):
    """The three knot values whose straight lines best give values at levels."""
    solution, *_ = np.linalg.lstsq(across(levels, knots), np.asarray(values, dtype=float), rcond=None)
    return [float(value) for value in solution]


def midway(step):
    return (step["from"] + step["to"]) / 2


def delays(time, outputs, steps, knots):
    """tau_settle from the largest cell's 50 % and 10 % points, and t_switch at each knot.

    The model's step crosses 50 % where the cell's does, at the step's midway level.
    """
    largest = [step for step in steps if step["weight"] == max(WEIGHT_CLASSES)]
    shapes = [[step_shape(time, outputs[side], stimulus.record_start(step["index"])) for side in outputs]
              for step in largest]
    half = [np.mean([shape[2] for shape in pair]) for pair in shapes]
    tau = (np.mean([shape[3] for pair in shapes for shape in pair]) - np.mean(half)) / math.log(5)
    if tau <= 0:
        raise MeasureError("the largest cell's step does not settle like a pole")
    return tau, knot_values([midway(step) for step in largest], np.array(half) - tau * math.log(2), knots)


# BIAS LINES

def decays(time, events, tau):
    """Each event's unit jump at its time, decaying with tau, on the time points: a row an event."""
    age = time[None, :] - np.array([event for event, _ in events])[:, None]
    return np.where(age >= 0, np.exp(-np.clip(age, 0, None) / tau), 0.0)


def kick_terms(step):
    return [step["to"] ** 2 - step["from"] ** 2, step["to"] - step["from"], step["units"]]


def line_fit(time, line, events, edges, skip=LINE_SKIP):
    """tau, the three kick terms and the settled level of a bias line, from its departures after each switching.

    events holds each switching's time and kick terms, edges the driver edges before them. The fit leaves out
    each edge up to skip after its switching, where the line follows the common nodes' dip, which the model does
    not hold.
    """
    time, line = np.asarray(time, dtype=float), np.asarray(line, dtype=float)
    starts, stops = np.array(edges), np.array([event for event, _ in events]) + skip
    used = (time >= starts[0]) & np.all((time[None, :] < starts[:, None]) | (time[None, :] >= stops[:, None]),
                                        axis=0)
    grid, values = time[used], line[used]
    terms = np.array([terms for _, terms in events])

    def solve(tau):
        columns = np.column_stack([decays(grid, events, tau).T @ terms, np.ones_like(grid)])
        coefficients, *_ = np.linalg.lstsq(columns, values, rcond=None)
        return float(np.sum((columns @ coefficients - values) ** 2)), coefficients

    taus = np.geomspace(1e-9, 300e-9, 121)
    best = int(np.argmin([solve(tau)[0] for tau in taus]))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    for _ in range(40):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    return tau, solve(tau)[1]


def departure(time, events, tau, kicks):
    terms = np.array([terms for _, terms in events])
    return decays(np.asarray(time, dtype=float), events, tau).T @ (terms @ np.asarray(kicks, dtype=float))


def gain_fit(time, total, departures, windows):
    """Relative change of the array's current with each line, from the total output current in each window.

    Each window gets its own settled current, so only the decay after a switching is fitted.
    """
    time, total = np.asarray(time, dtype=float), np.asarray(total, dtype=float)
    rows = [np.flatnonzero((time >= start) & (time < stop)) for start, stop in windows]
    indicator = np.zeros((sum(map(len, rows)), len(rows)))
    indicator[np.arange(len(indicator)), np.repeat(np.arange(len(rows)), list(map(len, rows)))] = 1
    rows = np.concatenate(rows)
    columns = np.column_stack([np.asarray(line, dtype=float)[rows] for line in departures] + [indicator])
    coefficients, *_ = np.linalg.lstsq(columns, total[rows], rcond=None)
    return coefficients[:len(departures)] / np.mean(total[rows])


def switching(time, positive, negative, lines=None, codes=stimulus.SWITCHING_CODES, quiet=None):
    """The switching delays, tau_settle, the bias lines and the glitch charges, from the switching run.

    lines holds VBP and VCASC on the same time points; without them the lines stay still. The lines' scaling of
    the current is taken out of the outputs before the delays and charges are read again. Each charge is the area
    beyond the model's delayed first-order step, less the area of the quiet period, which holds whatever else moves
    with no cell switching.
    """
    time = np.asarray(time, dtype=float)
    outputs = {True: np.asarray(positive, dtype=float), False: np.asarray(negative, dtype=float)}
    quiet = len(codes) - 1 if quiet is None else quiet
    if codes[quiet] != codes[quiet - 1]:
        raise MeasureError("the quiet period must repeat the code before it")
    knots, steps = code_steps(codes)
    tau, t_switch = delays(time, outputs, steps, knots)
    blocks = {f"level_{knot}": knots[knot] for knot in range(3)}

    edges = [stimulus.record_start(step["index"]) for step in steps]
    events = [(edge + float(across([midway(step)], knots)[0] @ t_switch), kick_terms(step))
              for edge, step in zip(edges, steps)]
    if lines is None:
        blocks |= {"tau_vbp": 1e-8, "tau_vcasc": 1e-8, "gain_vbp": 0.0, "gain_vcasc": 0.0}
        blocks |= {f"kick_{name}_{term}": 0.0 for name in LINES for term in KICK_TERMS}
    else:
        departures = []
        for name, line in zip(LINES, lines):
            line_tau, coefficients = line_fit(time, line, events, edges)
            blocks |= {f"tau_{name}": line_tau}
            blocks |= {f"kick_{name}_{term}": float(value) for term, value in zip(KICK_TERMS, coefficients[:3])}
            departures.append(np.asarray(line, dtype=float) - coefficients[3])
        windows = [(event + GAIN_SKIP, edge) for (event, _), edge in
                   zip(events, edges[1:] + [stimulus.record_start(len(codes))])]
        gains = gain_fit(time, outputs[True] + outputs[False], departures, windows)
        blocks |= {f"gain_{name}": float(gain) for name, gain in zip(LINES, gains)}
        shift = sum(blocks[f"gain_{name}"] * departure(time, events, blocks[f"tau_{name}"],
                                                        [blocks[f"kick_{name}_{term}"] for term in KICK_TERMS])
                    for name in LINES)
        outputs = {side: value / (1 + shift) for side, value in outputs.items()}
        tau, t_switch = delays(time, outputs, steps, knots)
    blocks |= {"tau_settle": tau} | {f"t_switch_{knot}": t_switch[knot] for knot in range(3)}

    baseline = {side: excess_area(time, outputs[side], stimulus.record_start(quiet)) for side in outputs}
    charges = {(kind, weight): ([], []) for kind in ("on", "off") for weight in WEIGHT_CLASSES}
    for step in steps:
        if not step["weight"]:
            continue
        edge = stimulus.record_start(step["index"])
        delay = float(across([midway(step)], knots)[0] @ t_switch)
        for side in outputs:
            start, final = np.interp([edge - SETTLED_AHEAD, edge + SWITCH_WINDOW], time, outputs[side])
            levels, values = charges[("on" if side == step["to_positive"] else "off", step["weight"])]
            levels.append(midway(step) if side else -midway(step))
            values.append(excess_area(time, outputs[side], edge) - baseline[side] - (start - final) * (delay + tau))
    for (kind, weight), (levels, values) in charges.items():
        blocks |= {f"q_{kind}_{weight}_{knot}": value for knot, value in enumerate(knot_values(levels, values, knots))}
    return blocks


# WAKE-UP

def wakeup(time, total, fall=WAKE_FALL):
    """t_wake_delay and tau_wake of the array's current after power-down falls.

    The model's rise crosses 50 % and settles within half an LSB of code 255 where the transistors' does.
    """
    time, total = np.asarray(time, dtype=float), np.asarray(total, dtype=float)
    late = time >= time[-1] - 300e-9
    final = total[late].mean()
    if final <= 0 or np.ptp(total[late]) > SETTLE_BAND_LSB * final / 255:
        raise MeasureError("the array's current has not settled by the end of the wake-up run")
    after = time >= fall
    half = crossing(time[after], 1 - total[after] / final, 0.5)
    settled = fall + settling_time(time, total, fall, final, SETTLE_BAND_LSB * final / 255)
    tau = (settled - half) / math.log(255 / SETTLE_BAND_LSB / 2)
    if tau <= 0:
        raise MeasureError("the wake-up settles before it reaches half its current")
    return {"t_wake_delay": max(half - fall - tau * math.log(2), 0.0), "tau_wake": tau,
            "t_wake": settled - fall}


# PARAMETER FILE

def parameter_keys():
    keys = ["r_load", "tau_settle", "t_wake_delay", "tau_wake"]
    keys += [f"tau_{name}" for name in LINES] + [f"gain_{name}" for name in LINES]
    keys += [f"kick_{name}_{term}" for name in LINES for term in KICK_TERMS]
    keys += [f"level_{knot}" for knot in range(3)] + [f"t_switch_{knot}" for knot in range(3)]
    return keys + [f"q_{kind}_{weight}_{knot}" for kind in ("on", "off") for weight in WEIGHT_CLASSES
                   for knot in range(3)]


def parameter_lines(blocks, current, conductance):
    keys = parameter_keys()
    values = {"r_load": LOAD_OHMS} | blocks
    lines = [f"{key} {values[key]:.10g}" for key in keys]
    for cell in range(20):
        lines += [f"i_cell_{cell} {current[cell]:.10g}", f"g_cell_{cell} {conductance[cell]:.10g}"]
    return "\n".join(lines) + "\n"


# MODEL RECORD

def model_levels(time, positive, negative, first, count):
    """Settled output currents of count codes from index first of the Icarus bench's codes."""
    samples = [stimulus.sample_time(first + k) for k in range(count)]
    if samples[-1] > time[-1]:
        raise MeasureError("the model's record ends before the last code settles")
    return np.interp(samples, time, positive), np.interp(samples, time, negative)


def inl_difference(model_differential, transistor_differential):
    """Largest code-by-code difference of two endpoint INLs, in LSB."""
    model_inl, _ = inl_dnl(model_differential)
    transistor_inl, _ = inl_dnl(transistor_differential)
    if len(model_inl) != len(transistor_inl):
        raise MeasureError("the model and the transistors hold different numbers of codes")
    return worst(model_inl - transistor_inl)


def model_sfdr(time, differential, first=None):
    first = stimulus.model_sine_start() if first is None else first
    power = line_power(time, differential, stimulus.record_start(first),
                       stimulus.MODEL_SINE_SAMPLES * stimulus.PERIOD, stimulus.MODEL_SINE_SAMPLES // 2)
    return dominant_spur(power, stimulus.MODEL_SINE_CYCLES)


def third_harmonic(power, cycles=stimulus.SINE_CYCLES):
    """Third harmonic over the signal, in dBc, of a record too long for it to alias."""
    if 3 * cycles >= len(power):
        raise MeasureError("the third harmonic lies beyond the record's last bin")
    return 10 * math.log10(power[3 * cycles] / power[cycles])


def short_sine(time, differential, first=None):
    """SFDR and third harmonic of the model's copy of the sine bench's record, taken as post.py takes the bench's."""
    first = stimulus.model_short_sine_start() if first is None else first
    power = line_power(time, differential, stimulus.record_start(first), stimulus.SINE_SAMPLES * stimulus.PERIOD,
                       stimulus.SINE_SAMPLES // 2)
    return dominant_spur(power, stimulus.SINE_CYCLES), third_harmonic(power)


def wake_residual(blocks, ramp_start=None):
    """Share of the bias still missing at the first sample of the ramp in the Icarus bench."""
    ramp_start = stimulus.model_ramp_start() if ramp_start is None else ramp_start
    rise = stimulus.sample_time(ramp_start) - RELEASE - blocks["t_wake_delay"]
    return 1.0 if rise <= 0 else math.exp(-rise / blocks["tau_wake"])


# RUNS

def assemble(source, header, netlist):
    """A deck of benches/ with the sign-off tool's header and netlist, its includes made absolute."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "+")):
        raise MeasureError(f"{source}: a deck starts with its title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        body.append(f".include {(Path(source).parent / match.group(1)).resolve()}" if match else line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log, outputs):
    """Run one tool in folder, failing on a non-zero exit, an error line or a missing output."""
    for name in outputs:
        Path(folder, name).unlink(missing_ok=True)
    with open(Path(folder, log), "w") as stream:
        status = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = Path(folder, log).read_text(errors="replace")
    bad = [line for line in text.splitlines() if ERROR.match(line)]
    if status or bad:
        raise MeasureError(f"{command[0]} failed in {log}: " + (bad[0].strip() if bad else f"exit {status}"))
    missing = [name for name in outputs if not Path(folder, name).is_file()]
    if missing:
        raise MeasureError(f"{command[0]} wrote no {', '.join(missing)}")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run under signoff sim")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    if not folder.is_dir() or not header.is_file() or not netlist.is_file():
        raise MeasureError("the run folder, the header or the netlist is missing")
    return folder, header, netlist


def transistor_runs(root, folder, header, netlist):
    """The one ngspice run of a sample, the sweep and then the transient, with its CPU time."""
    spiceinit = SPICEINIT + [f"setcs sourcepath = ( $sourcepath '{root}' )"]
    Path(folder, ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    Path(folder, "model_static.sp").write_text(assemble(root / "benches" / "model_static.sp", header, netlist))
    spent = cpu_seconds()
    run(["ngspice", "-b", "model_static.sp"], folder, "model_static.log", ["out.txt", "cells.txt", "steps.txt"])
    return {"cpu_ngspice_s": cpu_seconds() - spent}


def transient_parts(path, start=stimulus.SWITCHING_START):
    """The wake-up before start, and the switching codes from a period before it on the switching run's time, with
    VBP and VCASC."""
    waves = read_wrdata(path, ["p", "n", "pd", "vbp", "vcasc"])
    time, positive, negative = waves["p"][0], waves["p"][1] / LOAD_OHMS, waves["n"][1] / LOAD_OHMS
    if time[-1] < start + stimulus.record_start(len(stimulus.SWITCHING_CODES)):
        raise MeasureError(f"{path}: the transient ends before the switching codes do")
    woken = time < start
    switched = time >= start - stimulus.PERIOD
    lines = (waves["vbp"][1][switched], waves["vcasc"][1][switched])
    return ((time[woken], positive[woken] + negative[woken]),
            (time[switched] - start, positive[switched], negative[switched], lines))


def block_results(folder):
    """The model's parameters from the transistor runs, with the sweep's differential output and the wake time."""
    waves = read_wrdata(folder / "out.txt", ["p", "n"])
    whole = whole_codes(waves["p"][0])
    v_positive, v_negative = waves["p"][1][whole], waves["n"][1][whole]
    currents, to_positive = cell_currents(folder / "cells.txt")
    current, conductance = cell_fit(currents, to_positive, v_positive, v_negative)
    woken, switched = transient_parts(folder / "steps.txt")
    blocks = switching(*switched)
    wake = wakeup(*woken)
    t_wake = wake.pop("t_wake")
    blocks |= wake
    if wake_residual(blocks) > 1e-6:
        raise MeasureError("the model's bias has not settled by the ramp: the bench's lead is too short")
    Path(folder, "model.par").write_text(parameter_lines(blocks, current, conductance))
    return blocks, current, (v_positive, v_negative), t_wake


def play(root, folder, step_ns=STEP_NS):
    """Compile and run the Icarus bench in folder on its model.par, and read the model's output currents."""
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "stadac_model_bench", "-o", "model.vvp",
         f"-Pstadac_model_bench.CODES=\"{root / 'tests/cases/codes_model.txt'}\"",
         f"-Pstadac_model_bench.STEP_NS={step_ns}", f"-Pstadac_model_bench.RELEASE_NS={RELEASE * 1e9:g}",
         str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v"), str(root / "rtl/stadac_decoder.sv"),
         str(root / "model/stadac_model.sv"), str(root / "benches/stadac_model_bench.sv")],
        folder, "iverilog.log", ["model.vvp"])
    run(["vvp", "-n", "model.vvp"], folder, "vvp.log", ["model_out.txt"])
    record = np.loadtxt(folder / "model_out.txt", ndmin=2)
    if record.ndim != 2 or record.shape[1] != 3 or not np.all(np.isfinite(record)):
        raise MeasureError("model_out.txt: expected three finite columns")
    return record[:, 0] * 1e-9, record[:, 1], record[:, 2]


def bench(root, folder, header, netlist):
    times = transistor_runs(root, folder, header, netlist)
    blocks, current, (v_positive, v_negative), t_wake = block_results(folder)
    transistor = v_positive - v_negative
    spent = cpu_seconds()
    time, positive, negative = play(root, folder)
    times["cpu_icarus_s"] = cpu_seconds() - spent

    model_p, model_n = model_levels(time, positive, negative, stimulus.model_ramp_start(), 256)
    transistor_inl, transistor_dnl = inl_dnl(transistor)
    sine_sfdr, sine_h3 = short_sine(time, positive - negative)
    return {"inl_diff_lsb": inl_difference(model_p - model_n, transistor),
            "sfdr_dbc": model_sfdr(time, positive - negative),
            "sine_sfdr_dbc": sine_sfdr, "sine_h3_dbc": sine_h3,
            "transistor_inl_lsb": worst(transistor_inl), "transistor_dnl_lsb": worst(transistor_dnl),
            "full_scale_ma": v_positive[-1] / LOAD_OHMS * 1e3, "cell_error_lsb": cell_error(current),
            "tau_settle_ns": blocks["tau_settle"] * 1e9, "tau_vbp_ns": blocks["tau_vbp"] * 1e9,
            "tau_vcasc_ns": blocks["tau_vcasc"] * 1e9,
            "t_wake_us": t_wake * 1e6} | times


# MODEL AGAINST THE SINE BENCH

def one_run(folders, bench):
    runs = [run for folder in folders for run in sorted(Path(folder).glob(f"spec/{bench}/*")) if run.is_dir()]
    if len(runs) != 1:
        raise MeasureError(f"{len(runs)} runs of the {bench} bench under {', '.join(map(str, folders))}, one expected")
    return runs[0]


def compare(folders):
    """The sine bench's and the model's SFDR and third harmonic of the same record, from one corner's runs."""
    sine_run, model_run = one_run(folders, "sine"), one_run(folders, "model")
    if sine_run.name != model_run.name:
        raise MeasureError(f"the sine ran at {sine_run.name} and the model at {model_run.name}")
    printed = read_figures(sine_run / "post.log", ("sfdr_dbc",))
    transistors = {"sfdr_dbc": printed["sfdr_dbc"], "h3_dbc": third_harmonic(sine_power(sine_run))}
    figures = read_figures(model_run / "command.log", ("sine_sfdr_dbc", "sine_h3_dbc"))
    modelled = {"sfdr_dbc": figures["sine_sfdr_dbc"], "h3_dbc": figures["sine_h3_dbc"]}
    return sine_run, model_run, transistors, modelled


def main(arguments):
    if arguments[:1] == ["compare"] and len(arguments) > 1:
        try:
            sine_run, model_run, transistors, modelled = compare(arguments[1:])
        except MeasureError as error:
            print(f"Error: model: {error}")
            raise SystemExit(1) from None
        print(f"transistors: {sine_run}\nmodel:       {model_run}")
        print(f"{'figure':<22}{'transistors':>12}{'model':>10}{'difference':>12}{'target':>8}")
        for name, label, target in (("sfdr_dbc", "SFDR, dBc", 1.0), ("h3_dbc", "third harmonic, dBc", 1.5)):
            difference = modelled[name] - transistors[name]
            print(f"{label:<22}{transistors[name]:>12.2f}{modelled[name]:>10.2f}{difference:>+12.2f}"
                  f"{'met' if abs(difference) <= target else 'missed':>8}")
        return
    if arguments:
        raise SystemExit("usage: python3 -m stadac_measure.model (under signoff sim)\n"
                         "       python3 -m stadac_measure.model compare FOLDER...")
    try:
        figures = bench(Path.cwd(), *environment())
    except MeasureError as error:
        print(f"Error: model: {error}")
        raise SystemExit(1) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
