"""Command bench of the real-number model: block results from ngspice, then the model in Icarus against the sweep.

Run as `python3 -m stadac_measure.model` from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set as `signoff sim` sets them.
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
from .post import LOAD_OHMS, SETTLE_BAND_LSB, whole_codes, worst
from .settling import settling_time
from .spectrum import dominant_spur, line_power
from .waves import read_wrdata

WEIGHTS = [16] * 15 + [4] * 3 + [2, 1]
WEIGHT_CLASSES = (16, 4, 2, 1)
STEP_NS = 3.125
RELEASE = 100e-9                  # power-down falls in the Icarus bench
SWITCH_WINDOW = 45e-9             # from a step's edge, before the next period
SETTLED_AHEAD = 1e-9              # a step's start level is read this long before its edge
WAKE_FALL = stimulus.WAKE_FALL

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


def switching(time, positive, negative, codes=stimulus.SWITCHING_CODES, quiet=None):
    """t_switch, tau_settle and the glitch charges of each weight, from the switching run's output currents.

    The largest cell's steps set tau_settle (from its 50 % and 10 % points) and t_switch (the model's step
    crosses 50 % where the cell's does). Each charge is the area beyond the model's delayed first-order step,
    less the area of the quiet period, which holds whatever moves with no cell switching.
    """
    time = np.asarray(time, dtype=float)
    outputs = {True: np.asarray(positive, dtype=float), False: np.asarray(negative, dtype=float)}
    quiet = len(codes) - 1 if quiet is None else quiet
    if codes[quiet] != codes[quiet - 1]:
        raise MeasureError("the quiet period must repeat the code before it")
    baseline = {side: excess_area(time, outputs[side], stimulus.record_start(quiet)) for side in outputs}

    steps = []
    for index in range(1, len(codes)):
        before, after = stimulus.thermometer(codes[index - 1]), stimulus.thermometer(codes[index])
        moved = [cell for cell in range(20) if before[cell] != after[cell]]
        if len(moved) > 1:
            raise MeasureError(f"codes {codes[index - 1]} to {codes[index]} switch more than one cell")
        if moved:
            steps.append((index, WEIGHTS[moved[0]], bool(after[moved[0]])))
    found = {(weight, turned) for _, weight, turned in steps}
    if found != {(weight, turned) for weight in WEIGHT_CLASSES for turned in (True, False)}:
        raise MeasureError("the codes must switch one cell of each weight both ways")

    largest = [step_shape(time, outputs[side], stimulus.record_start(index))
               for index, weight, _ in steps if weight == max(WEIGHT_CLASSES) for side in outputs]
    half = np.mean([shape[2] for shape in largest])
    tenth = np.mean([shape[3] for shape in largest])
    tau = (tenth - half) / math.log(5)
    if tau <= 0:
        raise MeasureError("the largest cell's step does not settle like a pole")
    delay = half - tau * math.log(2)

    charges = {("on", weight): [] for weight in WEIGHT_CLASSES} | {("off", weight): [] for weight in WEIGHT_CLASSES}
    for index, weight, to_positive in steps:
        edge = stimulus.record_start(index)
        for side in outputs:
            start, final = np.interp([edge - SETTLED_AHEAD, edge + SWITCH_WINDOW], time, outputs[side])
            area = excess_area(time, outputs[side], edge) - baseline[side]
            kind = "on" if side == to_positive else "off"
            charges[(kind, weight)].append(area - (start - final) * (delay + tau))
    return {"t_switch": delay, "tau_settle": tau} | {f"q_{kind}_{weight}": float(np.mean(values))
                                                      for (kind, weight), values in charges.items()}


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

def parameter_lines(blocks, current, conductance):
    keys = ["r_load", "t_switch", "tau_settle", "t_wake_delay", "tau_wake"]
    keys += [f"q_{kind}_{weight}" for kind in ("on", "off") for weight in WEIGHT_CLASSES]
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
    """The wake-up before start, and the switching codes from a period before it on the switching run's time."""
    waves = read_wrdata(path, ["p", "n", "pd"])
    time, positive, negative = waves["p"][0], waves["p"][1] / LOAD_OHMS, waves["n"][1] / LOAD_OHMS
    if time[-1] < start + stimulus.record_start(len(stimulus.SWITCHING_CODES)):
        raise MeasureError(f"{path}: the transient ends before the switching codes do")
    woken = time < start
    switched = time >= start - stimulus.PERIOD
    return ((time[woken], positive[woken] + negative[woken]),
            (time[switched] - start, positive[switched], negative[switched]))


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
    return {"inl_diff_lsb": inl_difference(model_p - model_n, transistor),
            "sfdr_dbc": model_sfdr(time, positive - negative),
            "transistor_inl_lsb": worst(transistor_inl), "transistor_dnl_lsb": worst(transistor_dnl),
            "full_scale_ma": v_positive[-1] / LOAD_OHMS * 1e3, "cell_error_lsb": cell_error(current),
            "t_switch_ns": blocks["t_switch"] * 1e9, "tau_settle_ns": blocks["tau_settle"] * 1e9,
            "t_wake_us": t_wake * 1e6} | times


def main(arguments):
    if arguments:
        raise SystemExit("usage: python3 -m stadac_measure.model (under signoff sim)")
    try:
        figures = bench(Path.cwd(), *environment())
    except MeasureError as error:
        print(f"Error: model: {error}")
        raise SystemExit(1) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
