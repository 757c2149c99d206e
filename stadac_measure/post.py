"""Figures of each bench from what its deck wrote, printed as `name = number`.

Run as `python3 -m stadac_measure.post BENCH [FOLDER]`; the folder defaults to $SIGNOFF_DIR.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import stimulus
from .errors import MeasureError
from .fit import settled_error
from .linearity import inl_dnl
from .powerdown import pulse_widths, release_errors
from .settling import settling_time
from .spectrum import dominant_spur, line_power
from .stability import double_injection, phase_margin
from .waves import read_wrdata

LOAD_OHMS = 500.0
SETTLE_BAND_LSB = 0.5
SETTLE_RECORD = 3.5e-6    # run length after power-down falls or the supplies settle, past the 3 us rows


def worst(values):
    """The entry of largest magnitude, as a positive number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("nothing to take the worst of, or a value is nan")
    return float(np.max(np.abs(values)))


def at(time, value, when):
    time = np.asarray(time)
    when = np.atleast_1d(when)
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError(f"a sample time lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(when, time, value)


def whole_codes(codes):
    """Index of the whole codes 0 to 255 in a sweep of the code."""
    whole = np.abs(codes - np.round(codes)) < 1e-3
    if whole.sum() != 256 or np.any(np.round(codes[whole]) != np.arange(256)):
        raise MeasureError("the sweep must hold codes 0 to 255, each once, in rising order")
    return whole


def static_levels(folder):
    """IOUTP and IOUTP - IOUTN at the whole codes 0 to 255 of a static sweep."""
    waves = read_wrdata(folder / "out.txt", ["p", "n"])
    codes, positive = waves["p"]
    whole = whole_codes(codes)
    return positive[whole], positive[whole] - waves["n"][1][whole]


def fb_offset(folder):
    """FB less VREF at the whole codes of a static sweep, in volts."""
    waves = read_wrdata(folder / "fb.txt", ["fb", "vref"])
    codes, feedback = waves["fb"]
    whole = whole_codes(codes)
    return feedback[whole] - waves["vref"][1][whole]


def static(folder):
    positive, differential = static_levels(folder)
    inl, dnl = inl_dnl(differential)
    return {"dnl_lsb": worst(dnl), "inl_lsb": worst(inl), "full_scale_ma": positive[-1] / LOAD_OHMS * 1e3,
            "fb_offset_mv": worst(fb_offset(folder)) * 1e3}


def sine_power(folder):
    """Power of the bins of the continuous differential output of a sine run, over the coherent record."""
    waves = read_wrdata(folder / "out.txt", ["p", "n"])
    time, positive = waves["p"]
    return line_power(time, positive - waves["n"][1], stimulus.record_start(stimulus.LEAD),
                      stimulus.SINE_SAMPLES * stimulus.PERIOD, stimulus.SINE_SAMPLES // 2)


def sine(folder):
    return {"sfdr_dbc": dominant_spur(sine_power(folder), stimulus.SINE_CYCLES)}


def crossing_points(time, first, second):
    """Times and voltages at which two waveforms cross."""
    difference = first - second
    index = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)
    share = difference[index] / (difference[index] - difference[index + 1])
    return time[index] + share * (time[index + 1] - time[index]), first[index] + share * (first[index + 1] - first[index])


def crossings(time, first, second):
    """Voltages at which two waveforms cross."""
    return crossing_points(time, first, second)[1]


def skew(edges, times, span):
    """Largest spread of the crossing times that follow one edge within span, over every edge."""
    edges = np.sort(np.asarray(edges, dtype=float))
    times = np.asarray(times, dtype=float)
    if edges.size == 0 or times.size == 0:
        raise MeasureError("no edges or no crossings to take the skew of")
    widest = 0.0
    for edge in edges:
        after = times[(times >= edge) & (times < edge + span)]
        if after.size > 1:
            widest = max(widest, float(after.max() - after.min()))
    return widest


def excursion(time, value, edges, before=1e-9, after=20e-9):
    """Largest move of a node beyond the span of its settled values either side of each edge."""
    largest = 0.0
    for edge in edges:
        window = (time >= edge - before) & (time <= edge + after)
        ends = at(time, value, [edge - before, edge + after])
        inside = value[window]
        largest = max(largest, inside.max() - ends.max(), ends.min() - inside.min())
    return largest


def least_sum(time, positive, negative, edges, before=1e-9, after=20e-9):
    """Least sum of a cell's two switch currents through each edge's window, over the sum settled before the edge."""
    time = np.asarray(time)
    total = np.abs(np.asarray(positive) + np.asarray(negative))
    if not len(edges):
        raise MeasureError("no transition to take the switch currents' sum over")
    least = np.inf
    for edge in edges:
        settled = at(time, total, edge - before)[0]
        if settled <= 0:
            raise MeasureError(f"the cell carries no current before its edge at {edge:g} s")
        window = (time >= edge - before) & (time <= edge + after)
        least = min(least, total[window].min() / settled)
    return float(least)


def toggles(codes, cell):
    """Indices of the codes at which a cell's thermometer input changes."""
    levels = [stimulus.thermometer(code)[cell] for code in codes]
    return [k for k in range(1, len(codes)) if levels[k] != levels[k - 1]]


def function(folder):
    names = [f"{kind}{cell}" for cell in range(20) for kind in ("gp", "gn", "c")]
    waves = read_wrdata(folder / "out.txt", ["p", "n", "avdd", "vdsat", "cascode"])
    cells = read_wrdata(folder / "cells.txt", names)
    switches = read_wrdata(folder / "switches.txt",
                           [f"{kind}{cell}" for cell in range(20) for kind in ("ip", "in", "vdsat")])
    time, positive = waves["p"]
    codes = stimulus.with_lead(stimulus.function_codes())
    played = range(stimulus.LEAD, len(codes))
    samples = at(time, positive - waves["n"][1], [stimulus.sample_time(k) for k in played])
    error, lsb = settled_error([codes[k] for k in played], samples)
    start = stimulus.record_start(stimulus.LEAD)
    edges = [stimulus.record_start(k) for k in played]
    cross, cross_times, moved, sums = [], [], [], []
    for cell in range(20):
        cell_time = cells[f"gp{cell}"][0]
        late = cell_time >= start
        when, level = crossing_points(cell_time[late], cells[f"gp{cell}"][1][late], cells[f"gn{cell}"][1][late])
        cross += list(level)
        cross_times += list(when)
        moved.append(excursion(cell_time, cells[f"c{cell}"][1], edges))
        toggled = [stimulus.record_start(k) for k in toggles(codes, cell) if k >= stimulus.LEAD]
        sums.append(least_sum(switches[f"ip{cell}"][0], switches[f"ip{cell}"][1], switches[f"in{cell}"][1], toggled))
    if not cross:
        raise MeasureError("no switch gate pair crossed during the record")

    # Margins at full scale, where every cell steers to IOUTP. The array's drawn units carry no probe, so the
    # Vdsat of the reference cell's first unit, of the same geometry and on the same lines, stands for theirs.
    full = [stimulus.sample_time(k) for k in played if codes[k] == 255]
    if not full:
        raise MeasureError("the record never plays code 255")
    output = at(time, positive, full)
    line = [at(cells[f"c{cell}"][0], cells[f"c{cell}"][1], full) for cell in range(20)]
    switch_vdsat = [np.abs(at(switches[f"vdsat{cell}"][0], switches[f"vdsat{cell}"][1], full)) for cell in range(20)]
    unit_vdsat = np.abs(at(time, waves["vdsat"][1], full)) + np.abs(at(time, waves["cascode"][1], full))
    switch_margin = min(np.min(line[cell] - output - switch_vdsat[cell]) for cell in range(20))
    array_margin = min(np.min(at(time, waves["avdd"][1], full) - line[cell] - unit_vdsat) for cell in range(20))
    return {"err_lsb": error, "lsb_mv": abs(lsb) * 1e3, "cross_v": max(cross), "cnode_excursion_v": max(moved),
            "switch_sum_min": min(sums), "switch_sum_cell": int(np.argmin(sums)),
            "switch_margin_v": float(switch_margin), "array_margin_v": float(array_margin),
            "skew_ps": skew(edges, cross_times, stimulus.PERIOD / 2) * 1e12}


def final_level(time, value):
    """Mean of the last 300 ns, taken as the settled level."""
    return value[time >= time[-1] - 300e-9].mean()


def settle_from(time, value, start):
    """Settling of the final level within half an LSB, the final level being code 255 on IOUTP."""
    if time[-1] - start < SETTLE_RECORD - 10e-9:
        raise MeasureError(f"the run ends {(time[-1] - start) * 1e6:.2f} us after the start, "
                           f"short of {SETTLE_RECORD * 1e6:.1f} us")
    final = final_level(time, value)
    return settling_time(time, value, start, final, SETTLE_BAND_LSB * final / 255)


def falling_edge(time, value):
    """Time of the first fall of a logic waveform through half its high level."""
    index = np.flatnonzero((value[:-1] > value.max() / 2) & (value[1:] <= value.max() / 2))
    if not len(index):
        raise MeasureError("power-down never falls")
    return time[index[0] + 1]


def fall_rate(time, value, start, first=0.1, last=0.7):
    """Mean rate in V/s at which a node falls from a share first to a share last of its way to its final level."""
    parked, final = at(time, value, start)[0], final_level(time, value)
    if parked - final <= 0:
        raise MeasureError("the node does not fall after power-down")
    late = time >= start
    times, values = time[late], value[late]
    crossed = [times[np.flatnonzero(values <= parked - share * (parked - final))[0]] for share in (first, last)]
    return (last - first) * (parked - final) / (crossed[1] - crossed[0])


def wakeup(folder):
    waves = read_wrdata(folder / "out.txt", ["p", "n", "pd"])
    time, positive = waves["p"]
    start = falling_edge(time, waves["pd"][1])
    final = final_level(time, positive)
    if final <= 0:
        raise MeasureError("IOUTP carries no current at the end of the run")
    bias = read_wrdata(folder / "vbp.txt", ["vbp"])["vbp"]
    return {"t_wake_us": settle_from(time, positive, start) * 1e6,
            "overshoot_pct": (positive[time >= start].max() / final - 1) * 100,
            "vbp_slew_v_us": fall_rate(*bias, start) / 1e6}


def supply_settled(time, supply):
    """Time at which a supply ramped from 0 V first reaches its final value."""
    reached = np.flatnonzero(supply >= supply[-1] * (1 - 1e-4))
    if not len(reached) or reached[0] == 0:
        raise MeasureError("the supply does not ramp to its final value")
    return time[reached[0]]


def startup(folder):
    waves = read_wrdata(folder / "out.txt", ["p", "n", "avdd"])
    time, positive = waves["p"]
    return {"t_start_us": settle_from(time, positive, supply_settled(time, waves["avdd"][1])) * 1e6}


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if stop > time[-1] or start < time[0] or window.sum() < 2:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[window], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def true_operating_point(folder):
    """Idle current needs flip-flops that started from a converged operating point. ngspice falls back silently on a
    transient one, which can leave a latch metastable."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing, so the operating point can't be checked")
    if re.search(r"(?i)transient op", log.read_text(errors="replace")):
        raise MeasureError("the operating point converged only by ngspice's transient fallback")


def standby(folder):
    true_operating_point(folder)
    waves = read_wrdata(folder / "out.txt", ["avdd", "dvdd"])
    time = waves["avdd"][0]
    start, stop = 1e-6, 1e-6 + 20 * stimulus.PERIOD
    analog = -average(time, waves["avdd"][1], start, stop) * 1e6
    digital = -average(time, waves["dvdd"][1], start, stop) * 1e6
    return {"i_ua": analog + digital, "i_avdd_ua": analog, "i_dvdd_ua": digital}


def power(folder):
    true_operating_point(folder)
    waves = read_wrdata(folder / "out.txt", ["avdd", "dvdd", "iavdd", "idvdd"])
    time = waves["avdd"][0]
    drawn = -(waves["avdd"][1] * waves["iavdd"][1] + waves["dvdd"][1] * waves["idvdd"][1])
    start = stimulus.record_start(stimulus.LEAD)
    return {"p_mw": average(time, drawn, start, start + stimulus.POWER_SAMPLES * stimulus.PERIOD) * 1e3}


def edge_times(time, value, threshold, rising):
    above = value > threshold
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (above[:-1] & ~above[1:]))
    return time[index + 1]


def pdphase(folder):
    """Power-down released and asserted at one clock phase: clock pulses, codes after release, settling."""
    waves = read_wrdata(folder / "out.txt", ["p", "n", "pd", "dvdd", "ckg"])
    cells = read_wrdata(folder / "cells.txt", [f"q{cell}" for cell in range(20)])
    time, positive = waves["p"]
    half = waves["dvdd"][1][-1] / 2
    falls, rises = edge_times(time, waves["pd"][1], half, False), edge_times(time, waves["pd"][1], half, True)
    if not len(falls) or not len(rises[rises > falls[0]]):
        raise MeasureError("power-down must fall once and then rise")
    fall, rise = falls[0], rises[rises > falls[0]][0]

    codes = stimulus.pdphase_codes()
    awake = [k for k in range(len(codes)) if fall < stimulus.sample_time(k) < rise]
    parked = [k for k in range(len(codes)) if rise + stimulus.PERIOD < stimulus.sample_time(k) < time[-1]]
    if len(awake) < 40 or not parked:
        raise MeasureError("the run holds too few samples between release and power-down")
    cell_time = cells["q0"][0]
    def patterns(indices):
        times = [stimulus.sample_time(k) for k in indices]
        return np.array([at(cell_time, cells[f"q{cell}"][1], times) > half for cell in range(20)]).T
    errors, first = release_errors(patterns(awake), [codes[k] for k in awake])
    if first is None:
        raise MeasureError("no code came out after release")
    errors += sum(1 for bits in patterns(parked) if bits.any())

    samples = at(time, positive - waves["n"][1], [stimulus.sample_time(k) for k in awake])
    late = [index for index, k in enumerate(awake) if stimulus.sample_time(k) > rise - 500e-9]
    gain, offset = np.polyfit([codes[awake[index]] for index in late], samples[late], 1)
    error = np.abs(samples - (gain * np.array([codes[k] for k in awake]) + offset)) / abs(gain)
    outside = np.flatnonzero(error > SETTLE_BAND_LSB)
    if len(outside) and outside[-1] >= late[0]:
        raise MeasureError("the output is still outside its band in the fitted window")
    settled = stimulus.sample_time(awake[outside[-1] + 1]) if len(outside) else stimulus.sample_time(awake[0])
    return {"ckg_min_pulse_ns": float(pulse_widths(time, waves["ckg"][1], half).min() * 1e9),
            "code_errors": errors, "release_periods": first, "t_settle_us": (settled - fall) * 1e6}


def margin_figures(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency in MHz, as the loop benches print them."""
    margin, unity = phase_margin(frequency, loop_gain)
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


def loop_margin(path):
    """Margin figures of a loop gain written as its real and imaginary parts."""
    waves = read_wrdata(path, ["real", "imag"])
    frequency, real = waves["real"]
    return margin_figures(frequency, real + 1j * waves["imag"][1])


def reference_loop_gain(path):
    """Frequency and loop gain of the reference loop from the voltage run's Tv and the current run's Ti."""
    waves = read_wrdata(path, ["tv_re", "tv_im", "ti_re", "ti_im"])
    frequency = waves["tv_re"][0]
    if any(not np.array_equal(frequency, waves[name][0]) for name in waves):
        raise MeasureError(f"{path}: the voltage and current runs are not on the same frequencies")
    return frequency, double_injection(waves["tv_re"][1] + 1j * waves["tv_im"][1],
                                       waves["ti_re"][1] + 1j * waves["ti_im"][1])


def loop(folder):
    return margin_figures(*reference_loop_gain(folder / "out.txt"))


REFERENCE_BAND = 1e-3     # VREF settled within 0.1 % of its final value
REFERENCE_RECORD = 2.4e-6 # run length after the supplies settle


def change_pct(values, reference):
    """Largest change of values against reference, in percent, as a positive number."""
    values = np.asarray(values, dtype=float)
    if reference == 0 or not np.isfinite(reference):
        raise MeasureError("the reference value is zero or nan")
    return worst(values / reference - 1) * 100


def bandgap(folder):
    """Output current's drift over temperature against 25 C, line regulation over the supply sweep, loop gain."""
    temperature = read_wrdata(folder / "temperature.txt", ["current", "vref"])
    temps, current = temperature["current"]
    if temps[0] > -40 or temps[-1] < 85:
        raise MeasureError("the temperature sweep must span -40 to 85 C")
    at_room = float(np.interp(25.0, temps, current))
    supply = read_wrdata(folder / "supply.txt", ["current"])["current"]
    if supply[0][0] > 1.62 + 1e-6 or supply[0][-1] < 1.98 - 1e-6:
        raise MeasureError("the supply sweep must span 1.62 to 1.98 V")
    line = (supply[1].max() - supply[1].min()) / np.mean(supply[1]) * 100
    return {"drift_pct": change_pct(current, at_room),
            "vref_drift_pct": change_pct(temperature["vref"][1], float(np.interp(25.0, temps, temperature["vref"][1]))),
            "line_pct": line, **loop_margin(folder / "loop.txt")}


def bandgap_start(folder):
    """Time from the supplies reaching their final value to VREF within 0.1 % of its own final value."""
    waves = read_wrdata(folder / "out.txt", ["vref", "avdd"])
    time, reference = waves["vref"]
    start = supply_settled(time, waves["avdd"][1])
    if time[-1] - start < REFERENCE_RECORD - 10e-9:
        raise MeasureError(f"the run ends {(time[-1] - start) * 1e6:.2f} us after the supplies settle, "
                           f"short of {REFERENCE_RECORD * 1e6:.1f} us")
    final = final_level(time, reference)
    if final <= 0.1:
        # No settling time exists, so only the level is printed and the start-up row fails for want of a figure
        print(f"bandgap_start: VREF ends at {final:.3f} V, the bandgap did not start", file=sys.stderr)
        return {"vref_v": final}
    return {"t_start_us": settling_time(time, reference, start, final, REFERENCE_BAND * final) * 1e6,
            "vref_v": final}


BENCHES = {bench.__name__: bench for bench in (static, sine, function, wakeup, startup, standby, power, pdphase, loop,
                                                   bandgap, bandgap_start)}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES or len(arguments) > 2:
        raise SystemExit(f"usage: python3 -m stadac_measure.post {{{','.join(BENCHES)}}} [FOLDER]")
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise SystemExit("no run folder: give one or set SIGNOFF_DIR")
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"Error: {arguments[0]}: {error}")
        raise SystemExit(1) from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
