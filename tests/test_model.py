import math
import re
from pathlib import Path

import numpy as np
import pytest

from stadac_measure import MeasureError, stimulus
from stadac_measure import model
from stadac_measure.worst import worst_of

ROOT = Path(__file__).resolve().parent.parent


# CELL CURRENTS

def sweep(current, conductance):
    """Cell currents, steering and output voltages of an ideal sweep of cells with the given i and g."""
    bits = np.array([stimulus.thermometer(code) for code in range(256)]).T.astype(bool)
    weights = np.array(model.WEIGHTS)[:, None]
    on = (bits * weights).sum(axis=0)
    v_positive = 500 * on * 4.7e-6
    v_negative = 500 * (255 - on) * 4.7e-6
    voltage = np.where(bits, v_positive, v_negative)
    return np.asarray(current)[:, None] - np.asarray(conductance)[:, None] * voltage, bits, v_positive, v_negative


def test_cell_fit_recovers_current_and_conductance():
    current = np.array(model.WEIGHTS) * 4.7e-6 * np.linspace(0.98, 1.02, 20)
    conductance = np.array(model.WEIGHTS) * 1e-8
    currents, bits, v_positive, v_negative = sweep(current, conductance)
    fitted, slope = model.cell_fit(currents, bits, v_positive, v_negative)
    assert fitted == pytest.approx(current, rel=1e-9)
    assert slope == pytest.approx(conductance, rel=1e-6)


def test_cell_fit_takes_the_voltage_of_the_side_it_steers_to():
    current, conductance = np.full(20, 50e-6), np.full(20, 1e-7)
    currents, bits, v_positive, v_negative = sweep(current, conductance)
    _, slope = model.cell_fit(currents, ~bits, v_positive, v_negative)
    assert not np.allclose(slope, conductance, rtol=0.1)


@pytest.mark.parametrize("damage", ["zero", "nan", "shape"])
def test_cell_fit_refuses_bad_currents(damage):
    currents, bits, v_positive, v_negative = sweep(np.full(20, 50e-6), np.zeros(20))
    if damage == "zero":
        currents[3] = 0
    elif damage == "nan":
        currents[3, 10] = np.nan
    else:
        currents = currents[:, :200]
    with pytest.raises(MeasureError):
        model.cell_fit(currents, bits, v_positive, v_negative)


@pytest.mark.parametrize("late, expected", [(0.1, 0.1), (-0.3, 0.3)])
def test_cell_error_in_either_direction(late, expected):
    unit = 4.0e-6
    current = np.array(model.WEIGHTS, dtype=float) * unit
    current[0] += 0.2 * unit
    current[19] += late * unit
    mean = current.sum() / 255
    error = model.cell_error(current)
    assert error == pytest.approx(max(abs(16 * unit + 0.2 * unit - 16 * mean), abs(unit + late * unit - mean)) / mean)
    assert error == pytest.approx(max(0.2, expected), abs=0.02)


def test_cell_currents_add_both_switches(tmp_path):
    rows = []
    for code in range(256):
        bits = stimulus.thermometer(code)
        row = []
        for cell in range(20):
            row += [code, 1e-6 * (cell + 1) if bits[cell] else 1e-15, code, 1e-15 if bits[cell] else 1e-6 * (cell + 1)]
        rows.append(" ".join(f"{value:.6e}" for value in row))
    (tmp_path / "cells.txt").write_text("\n".join(rows) + "\n")
    currents, to_positive = model.cell_currents(tmp_path / "cells.txt")
    assert currents[4] == pytest.approx(np.full(256, 5e-6 + 1e-15))
    assert to_positive[0, 16] and not to_positive[0, 15]


# SWITCHING

KNOTS = [model.level(code) for code in sorted(stimulus.SWITCHING_LEVELS)]


def line_departures(time, edges, blocks, name):
    """A bias line's departure under the model's own kicks, on the time points."""
    departure = np.zeros_like(time)
    for edge, before, after in edges:
        units = sum(w for w, a, b in zip(model.WEIGHTS, stimulus.thermometer(before), stimulus.thermometer(after))
                    if a != b) / 255
        start, end = model.level(before), model.level(after)
        kick = (blocks[f"kick_{name}_level"] * (end ** 2 - start ** 2) + blocks[f"kick_{name}_direction"] * (end - start)
                + blocks[f"kick_{name}_units"] * units)
        late = time >= edge
        departure[late] += kick * np.exp(-(time[late] - edge) / blocks[f"tau_{name}"])
    return departure


def modelled_switching(blocks, feedthrough=0.0, lines=False):
    """Output currents of the model's own equations for the switching codes, with a clock feedthrough bump, and
    VBP and VCASC with a spike at each edge when lines is set."""
    codes = stimulus.SWITCHING_CODES
    time = np.arange(0, (len(codes) + 1.5) * stimulus.PERIOD, 20e-12)
    unit = 4.7e-6
    delays = [blocks[f"t_switch_{knot}"] for knot in range(3)]
    outputs = {True: np.zeros_like(time), False: np.zeros_like(time)}
    previous = stimulus.thermometer(codes[0])
    for side in outputs:
        outputs[side] += sum(w * unit for w, bit in zip(model.WEIGHTS, previous) if bit == side)
    edges = []
    for index in range(1, len(codes)):
        bits = stimulus.thermometer(codes[index])
        edge = stimulus.record_start(index)
        bump = (time >= edge) & (time < edge + 1e-9)
        for side in outputs:
            outputs[side][bump] += feedthrough
        if bits == previous:
            continue
        midway = (model.level(codes[index - 1]) + model.level(codes[index])) / 2
        switched = edge + np.interp(midway, KNOTS, delays)
        edges.append((switched, codes[index - 1], codes[index]))
        after = time >= switched
        shape = np.exp(-(time[after] - switched) / blocks["tau_settle"])
        for cell in range(20):
            if bits[cell] == previous[cell]:
                continue
            weight = model.WEIGHTS[cell]
            for side in outputs:
                sign = 1 if bits[cell] == side else -1
                kind = "on" if bits[cell] == side else "off"
                table = [blocks[f"q_{kind}_{weight}_{knot}"] for knot in range(3)]
                charge = np.interp(midway if side else -midway, KNOTS, table)
                outputs[side][after] += sign * weight * unit * (1 - shape) + charge / blocks["tau_settle"] * shape
        previous = bits
    if not lines:
        return time, outputs[True], outputs[False]
    departures = [line_departures(time, edges, blocks, name) for name in model.LINES]
    scale = 1 + sum(blocks[f"gain_{name}"] * departure for name, departure in zip(model.LINES, departures))
    spikes = sum(np.where((time >= edge) & (time < edge + 2e-9), 3e-3, 0.0) for edge, _, _ in edges)
    return (time, outputs[True] * scale, outputs[False] * scale,
            (1.2 + departures[0] + spikes, 0.9 + departures[1] + spikes))


# The largest cell carries no glitch here, because its glitch would move the 50 % point that sets t_switch
CHARGES = {"on_4": (1e-15, 0.6e-15, 0.2e-15), "on_2": (-0.5e-15, -0.3e-15, -0.5e-15), "on_1": (0.3e-15, 0.2e-15, 0),
           "off_4": (-0.8e-15, -0.5e-15, -0.4e-15), "off_2": (0.6e-15, 0.4e-15, 0.6e-15),
           "off_1": (-0.2e-15, 0, 0.1e-15), "on_16": (0, 0, 0), "off_16": (0, 0, 0)}
BLOCKS = {"tau_settle": 1.25e-9, "t_switch_0": 1.6e-9, "t_switch_1": 1.7e-9, "t_switch_2": 1.9e-9}
BLOCKS |= {f"q_{key}_{knot}": values[knot] for key, values in CHARGES.items() for knot in range(3)}
LINE_BLOCKS = {"tau_vbp": 12e-9, "tau_vcasc": 23e-9, "gain_vbp": -8.0, "gain_vcasc": -0.4,
               "kick_vbp_level": -0.2e-3, "kick_vbp_direction": 0.05e-3, "kick_vbp_units": -0.1e-3,
               "kick_vcasc_level": -3e-3, "kick_vcasc_direction": 0.5e-3, "kick_vcasc_units": -1e-3}


def assert_blocks(found, expected, charge=0.1e-15):
    assert found["tau_settle"] == pytest.approx(expected["tau_settle"], rel=0.02)
    for knot in range(3):
        assert found[f"t_switch_{knot}"] == pytest.approx(expected[f"t_switch_{knot}"], abs=20e-12)
        assert found[f"level_{knot}"] == pytest.approx(KNOTS[knot])
    for key in expected:
        if key.startswith("q_"):
            assert found[key] == pytest.approx(expected[key], abs=charge), key


@pytest.mark.parametrize("feedthrough", [0.0, 2e-6])
def test_switching_recovers_the_models_own_blocks(feedthrough):
    time, positive, negative = modelled_switching(BLOCKS, feedthrough)
    found = model.switching(time, positive, negative)
    assert_blocks(found, BLOCKS)
    assert found["gain_vbp"] == 0 and found["kick_vcasc_units"] == 0


def test_switching_recovers_the_bias_lines():
    blocks = BLOCKS | LINE_BLOCKS
    time, positive, negative, lines = modelled_switching(blocks, lines=True)
    found = model.switching(time, positive, negative, lines)
    for name in model.LINES:
        assert found[f"tau_{name}"] == pytest.approx(blocks[f"tau_{name}"], rel=0.02)
        assert found[f"gain_{name}"] == pytest.approx(blocks[f"gain_{name}"], rel=0.05)
        for term in model.KICK_TERMS:
            key = f"kick_{name}_{term}"
            assert found[key] == pytest.approx(blocks[key], rel=0.02, abs=1e-6), key
    assert_blocks(found, blocks, charge=0.15e-15)


def test_code_steps_put_each_single_cell_step_at_its_level():
    knots, steps = model.code_steps()
    assert knots == pytest.approx(KNOTS)
    jumps = [step for step in steps if step["weight"] is None]
    assert len(jumps) == 2 and all(step["knot"] is None for step in jumps)
    assert {step["knot"] for step in steps if step["weight"]} == {0, 1, 2}


def test_switching_refuses_codes_that_miss_a_weight():
    time, positive, negative = modelled_switching(BLOCKS)
    codes = list(stimulus.SWITCHING_CODES)
    codes[7] = codes[6]
    with pytest.raises(MeasureError, match="each weight"):
        model.switching(time, positive, negative, codes=codes)


def test_switching_refuses_a_flat_output():
    time = np.linspace(0, 1.6e-6, 16001)
    with pytest.raises(MeasureError):
        model.switching(time, np.full_like(time, 1e-4), np.full_like(time, 1e-4))


# WAKE-UP

@pytest.mark.parametrize("delay, tau", [(0.5e-6, 0.1e-6), (0.2e-6, 0.3e-6)])
def test_wakeup_of_a_delayed_pole(delay, tau):
    time = np.arange(0, 6e-6, 1e-9)
    rise = np.clip(time - model.WAKE_FALL - delay, 0, None)
    found = model.wakeup(time, 1.2e-3 * (1 - np.exp(-rise / tau)))
    assert found["tau_wake"] == pytest.approx(tau, rel=0.02)
    assert found["t_wake_delay"] == pytest.approx(delay, abs=0.01e-6)
    assert found["t_wake"] == pytest.approx(delay + tau * math.log(510), rel=0.01)


def test_wakeup_refuses_a_current_still_rising():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(MeasureError, match="not settled"):
        model.wakeup(time, 1e-3 * (1 - np.exp(-time / 1e-6)))


def test_wake_residual_of_a_short_lead():
    assert model.wake_residual({"t_wake_delay": 0.5e-6, "tau_wake": 0.3e-6}) < 1e-6
    assert model.wake_residual({"t_wake_delay": 0.5e-6, "tau_wake": 3e-6}) > 1e-6
    assert model.wake_residual({"t_wake_delay": 9e-6, "tau_wake": 0.1e-6}) == 1.0


# MODEL AGAINST THE TRANSISTORS

@pytest.mark.parametrize("bump", [0.05, -0.08])
def test_inl_difference_of_one_code_in_either_order(bump):
    transistor = np.arange(256) * 4e-3 + 1e-3
    modelled = transistor.copy()
    modelled[77] += bump * 4e-3
    assert model.inl_difference(modelled, transistor) == pytest.approx(abs(bump))
    assert model.inl_difference(transistor, modelled) == pytest.approx(abs(bump))


def test_inl_difference_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        model.inl_difference(np.arange(256.0), np.arange(255.0))


def test_model_sfdr_of_a_third_harmonic():
    first = 10
    start = stimulus.record_start(first)
    time = np.arange(0, start + (stimulus.MODEL_SINE_SAMPLES + 2) * stimulus.PERIOD, 3.125e-9)
    phase = 2 * np.pi * stimulus.MODEL_SINE_CYCLES * (time - start) / (stimulus.MODEL_SINE_SAMPLES * stimulus.PERIOD)
    wave = np.sin(phase) + 10 ** (-60 / 20) * np.sin(3 * phase)
    assert model.model_sfdr(time, wave, first) == pytest.approx(60.0, abs=0.05)


def test_model_sfdr_refuses_a_short_record():
    time = np.arange(0, 1e-6, 3.125e-9)
    with pytest.raises(MeasureError):
        model.model_sfdr(time, np.sin(time * 1e7), 10)


def test_model_levels_at_the_settled_samples():
    time = np.arange(0, 40 * stimulus.PERIOD, 1e-9)
    index = np.floor(time / stimulus.PERIOD - stimulus.LATENCY - 0.5)
    positive, negative = model.model_levels(time, index, -index, 5, 20)
    assert positive == pytest.approx(np.arange(5, 25))
    with pytest.raises(MeasureError):
        model.model_levels(time, index, -index, 5, 40)


# PARAMETER FILE AND DECKS

def test_parameter_lines_hold_the_models_keys_once():
    source = (ROOT / "model/stadac_model.sv").read_text()
    scalars = re.findall(r'"(\w+)"', re.search(r"string scalars \[SCALARS\] = '\{(.*?)\};", source, re.S).group(1))
    keys = set(scalars) | {f"{kind}_cell_{cell}" for kind in "ig" for cell in range(20)}
    keys |= {f"{name}_{knot}" for name in ("level", "t_switch") for knot in range(3)}
    keys |= {f"q_{kind}_{weight}_{knot}" for kind in ("on", "off") for weight in (16, 4, 2, 1) for knot in range(3)}
    assert len(keys) == 84
    blocks = model.switching(*modelled_switching(BLOCKS)) | {"t_wake_delay": 1e-7, "tau_wake": 1e-7}
    lines = model.parameter_lines(blocks, np.full(20, 1e-5), np.full(20, 1e-8)).splitlines()
    written = [line.split()[0] for line in lines]
    assert sorted(written) == sorted(keys) and len(written) == len(set(written))
    assert "r_load 500" in lines and "i_cell_7 1e-05" in lines


def test_parameter_lines_refuse_a_missing_block():
    with pytest.raises(KeyError):
        model.parameter_lines({"t_switch_0": 1e-9}, np.zeros(20), np.zeros(20))


def test_assemble_puts_the_header_after_the_title(tmp_path):
    deck = tmp_path / "benches" / "a.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include fixture.sp\nr1 a 0 1\n.end\n")
    lines = model.assemble(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {(tmp_path / 'benches' / 'fixture.sp').resolve()}"


@pytest.mark.parametrize("text", ["", ".include fixture.sp\n.end\n"])
def test_assemble_refuses_a_deck_without_title(tmp_path, text):
    (tmp_path / "a.sp").write_text(text)
    with pytest.raises(MeasureError):
        model.assemble(tmp_path / "a.sp", "h", "n")


def circuit(path):
    """The element, model and option lines of a deck, without title, comments and control block."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines()[1:]:
        if line.startswith(".control"):
            inside = True
        if not inside and line.strip() and not line.startswith("*"):
            lines.append(line)
        if line.startswith(".endc"):
            inside = False
    return lines


def test_model_sweep_is_the_static_benchs_circuit():
    """The same devices in the same order, so the same mismatch draw, and the same sources in the sweep.

    The model bench adds power-down's transient and the switching sources in series with the driver inputs, which
    are zero in the sweep.
    """
    lines = [line.replace("_step ", "_source ") for line in circuit(ROOT / "benches/model_static.sp")
             if not line.startswith(("vpd ", ".include ../tests/cases/codes_switching.sp"))]
    static = [line for line in circuit(ROOT / "benches/static.sp") if not line.startswith("vpd ")]
    assert lines == static


def test_switching_sources_are_zero_in_the_sweep():
    text = (ROOT / "tests/cases/codes_switching.sp").read_text()
    sources = re.findall(r"^vdq(b?)(\d+) (\S+) (\S+) dc 0 pwl\(0 \{-?0\*dvdd\} ", text, re.MULTILINE)
    assert len(sources) == 40
    assert all(step == f"q{side}{cell}_step" and source == f"q{side}{cell}_source"
               for side, cell, step, source in sources)


def test_transient_parts_split_at_the_switching_start(tmp_path):
    time = np.arange(0, stimulus.SWITCHING_START + 1.6e-6, 1e-9)
    path = tmp_path / "steps.txt"
    np.savetxt(path, np.column_stack([time, 0.3 + 0 * time, time, 0.2 + 0 * time, time, 0 * time,
                                      time, 1.2 + 0 * time, time, 0.9 + 0 * time]))
    (woken_time, total), (switch_time, positive, negative, (vbp, vcasc)) = model.transient_parts(path)
    assert woken_time[-1] < stimulus.SWITCHING_START
    assert total == pytest.approx((0.5 / model.LOAD_OHMS) * np.ones_like(total))
    assert switch_time[0] == pytest.approx(-stimulus.PERIOD)
    assert positive[0] == pytest.approx(0.3 / model.LOAD_OHMS)
    assert vbp[0] == pytest.approx(1.2) and vcasc[-1] == pytest.approx(0.9)


def test_transient_parts_refuse_a_short_run(tmp_path):
    time = np.arange(0, stimulus.SWITCHING_START + 0.2e-6, 1e-9)
    path = tmp_path / "steps.txt"
    np.savetxt(path, np.column_stack([time, 0 * time, time, 0 * time, time, 0 * time, time, 0 * time, time, 0 * time]))
    with pytest.raises(MeasureError, match="ends before"):
        model.transient_parts(path)


def test_run_fails_on_an_error_line_or_a_missing_output(tmp_path):
    model.run(["sh", "-c", "echo fine; touch out.txt"], tmp_path, "a.log", ["out.txt"])
    with pytest.raises(MeasureError, match="Error: no such vector"):
        model.run(["sh", "-c", "echo 'Error: no such vector'; touch out.txt"], tmp_path, "a.log", ["out.txt"])
    with pytest.raises(MeasureError, match="exit 3"):
        model.run(["sh", "-c", "exit 3"], tmp_path, "a.log", [])
    with pytest.raises(MeasureError, match="wrote no out.txt"):
        model.run(["sh", "-c", "true"], tmp_path, "a.log", ["out.txt"])


def test_environment_refuses_a_hand_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        model.environment()


def test_thermometer_of_a_carry():
    assert stimulus.thermometer(15) == [0] * 15 + [1, 1, 1, 1, 1]
    assert stimulus.thermometer(16) == [1] + [0] * 14 + [0, 0, 0, 0, 0]
    assert sum(w * b for w, b in zip(model.WEIGHTS, stimulus.thermometer(200))) == 200


# WORST OF A MODEL RUN

def write_model_samples(folder, figures):
    for number, (difference, spur) in figures.items():
        run = folder / "spec" / "model" / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"inl_diff_lsb = {difference}\nsfdr_dbc = {spur}\ncpu_static_s = 30\n")


@pytest.mark.parametrize("figures, difference, spur", [
    ({1: (0.01, 66.0), 2: (0.03, 67.0)}, (0.03, 2), (66.0, 1)),
    ({1: (0.03, 67.0), 2: (0.01, 66.0)}, (0.03, 1), (66.0, 2)),
])
def test_worst_of_model_samples_in_either_order(tmp_path, figures, difference, spur):
    write_model_samples(tmp_path, figures)
    _, worst = worst_of(tmp_path, len(figures), "model")
    assert worst["inl_diff_lsb"] == (pytest.approx(difference[0]), difference[1])
    assert worst["sfdr_dbc"] == (pytest.approx(spur[0]), spur[1])


def test_worst_of_model_refuses_a_failed_sample(tmp_path):
    write_model_samples(tmp_path, {1: (0.01, 66.0)})
    (tmp_path / "spec" / "model" / "ss_cold_sample_1" / "command.log").write_text("Error: model: no cells.txt\n")
    with pytest.raises(MeasureError, match="no inl_diff_lsb"):
        worst_of(tmp_path, 1, "model")


def test_worst_of_refuses_an_unknown_bench(tmp_path):
    with pytest.raises(MeasureError, match="bench sine"):
        worst_of(tmp_path, 1, "sine")
