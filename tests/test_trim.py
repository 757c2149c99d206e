import numpy as np
import pytest

from stadac_measure import MeasureError
from stadac_measure import trim

PROBE_COUNT = len(trim.PROBES)


def linear(untrimmed):
    """Full scale of an ideal trim, (184 + code) / 248 of the full scale at code 64."""
    return lambda code: untrimmed * (184 + code) / 248


class Simulator:
    """Stands in for the simulator, with a record of the codes asked for."""

    def __init__(self, scale):
        self.scale, self.asked = scale, []

    def __call__(self, codes):
        self.asked.append(list(codes))
        return {code: self.scale(code) for code in codes}


# CODE SEARCH

@pytest.mark.parametrize("untrimmed", [0.90e-3, 1.0e-3, 1.20e-3])
def test_search_finds_the_nearest_code(untrimmed):
    simulator = Simulator(linear(untrimmed))
    code, points = trim.search(simulator)
    exact = 248 * 1e-3 / untrimmed - 184
    assert code == round(exact)
    assert abs(points[code] - 1e-3) <= abs(points[code - 1] - 1e-3)
    assert abs(points[code] - 1e-3) <= abs(points[code + 1] - 1e-3)
    assert simulator.asked[0] == [0, 64, 127]
    assert sum(map(len, simulator.asked)) <= 6


def test_search_moves_off_a_wrong_prediction():
    # A trim that bows above its chord: the straight line from the measured codes lands two codes too high
    scale = lambda code: 0.9e-3 * (184 + code + 4 * np.sin(np.pi * code / 127)) / 248
    simulator = Simulator(scale)
    code, points = trim.search(simulator)
    best = min(range(128), key=lambda candidate: abs(scale(candidate) - 1e-3))
    assert code == best
    assert len(simulator.asked) > 2
    assert {code - 1, code + 1} <= set(points)


def test_prediction_uses_the_bracketing_segment():
    points = {0: 0.8e-3, 64: 0.9e-3, 127: 1.2e-3}
    assert trim.predicted_code(points) == pytest.approx(64 + 63 / 3)
    assert trim.predicted_code({0: 0.8e-3, 64: 1.1e-3, 127: 1.2e-3}) == pytest.approx(64 * 2 / 3)


@pytest.mark.parametrize("untrimmed, needed", [(0.78e-3, 133.9), (1.40e-3, -6.9)])
def test_search_fails_where_the_code_is_out_of_range(untrimmed, needed):
    with pytest.raises(MeasureError, match=rf"trim code {needed:.1f} would be needed"):
        trim.search(Simulator(linear(untrimmed)))


@pytest.mark.parametrize("end, step", [(127, 1.8e-6), (0, 1.8e-6)])
def test_an_end_code_beyond_half_a_step_fails(end, step):
    inner = end - 1 if end == 127 else end + 1
    target = 1e-3
    offset = -0.6 * step if end == 127 else 0.6 * step
    points = {end: target + offset, inner: target + offset - (end - inner) * step}
    with pytest.raises(MeasureError, match="outside 0 to 127"):
        trim.settled_code(points)
    points[end] = target + offset / 2
    points[inner] = points[end] - (end - inner) * step
    assert trim.settled_code(points) == end


def test_a_code_not_checked_against_its_neighbours_fails():
    with pytest.raises(MeasureError, match="neighbours"):
        trim.settled_code({0: 0.8e-3, 64: 1.0e-3, 127: 1.2e-3})


@pytest.mark.parametrize("points", [{0: 1.1e-3, 64: 1.0e-3, 127: 1.2e-3}, {0: 0.8e-3, 64: float("nan"), 127: 1.2e-3},
                                    {64: 1.0e-3}])
def test_prediction_refuses_a_trim_that_does_not_rise(points):
    with pytest.raises(MeasureError):
        trim.predicted_code(points)


# FIGURES

@pytest.mark.parametrize("scale, expected", [(1.004e-3, 0.4), (0.997e-3, -0.3)])
def test_residual(scale, expected):
    assert trim.residual_pct(scale) == pytest.approx(expected)


@pytest.mark.parametrize("cold, hot, expected", [(0.99e-3, 1.004e-3, 1.0), (1.004e-3, 0.99e-3, 1.0),
                                                 (1.012e-3, 0.995e-3, 1.2), (0.995e-3, 1.012e-3, 1.2)])
def test_drift_is_the_largest_change_either_way(cold, hot, expected):
    scales = {-40: cold, -10: 0.998e-3, 25: 1.0e-3, 55: 1.001e-3, 85: hot}
    assert trim.drift_pct(scales, 1.0e-3) == pytest.approx(expected)


def test_drift_is_against_the_trimmed_full_scale():
    scales = dict.fromkeys(trim.TEMPERATURES, 1.01e-3)
    assert trim.drift_pct(scales, 1.0e-3) == pytest.approx(1.0)
    assert trim.drift_pct(scales, 1.01e-3) == pytest.approx(0.0)


def test_drift_needs_every_temperature():
    scales = {-40: 1e-3, 25: 1e-3, 85: 1e-3}
    with pytest.raises(MeasureError, match="-10 C"):
        trim.drift_pct(scales, 1e-3)


# RESULTS FROM NGSPICE

def point_line(index, plot, code, vdd=1.8, output=0.5):
    bits = [vdd if code >> bit & 1 else 0 for bit in range(7)]
    values = [output, vdd, vdd, vdd] + bits + [0.7029, 0.7037]
    return f"trim_point {index} {plot} " + " ".join(f"{value:g}" for value in values)


def log(*lines):
    analysis = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
    return "\n".join(text for line in lines for text in (analysis, line)) + "\n"


def test_points_are_read_by_code():
    text = log(point_line(0, "op1", 0, output=0.37), point_line(1, "op2", 127, output=0.63))
    scales = trim.read_points(text, [(0, 1.8), (127, 1.8)])
    assert scales == pytest.approx({0: 0.37 / 500, 127: 0.63 / 500})


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "same plot", "wrong code", "wrong supply",
                                    "no analysis", "other temperature"])
def test_bad_points_fail(damage):
    lines = [point_line(0, "op1", 5), point_line(1, "op2", 6)]
    if damage == "missing":
        lines = lines[:1]
    elif damage == "garbled":
        lines[1] = lines[1].replace("0.5 ", "0.5x ")
    elif damage == "short":
        lines[1] = lines[1].rsplit(" ", 1)[0]
    elif damage == "same plot":
        lines[1] = lines[1].replace("op2", "op1")
    elif damage == "wrong code":
        lines[1] = point_line(1, "op2", 7)
    elif damage == "wrong supply":
        lines[1] = point_line(1, "op2", 6, vdd=1.62)
    text = log(*lines)
    if damage == "no analysis":
        text = text.replace("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" + lines[1], lines[1])
    elif damage == "other temperature":
        text = text.replace("TEMP = 25.000000 and TNOM = 27.000000\n" + lines[1],
                            "TEMP = -40.000000 and TNOM = 27.000000\n" + lines[1])
    with pytest.raises(MeasureError):
        trim.read_points(text, [(5, 1.8), (6, 1.8)])


def test_trim_levels_decode_and_refuse_a_middle_level():
    assert trim.decoded_code([1.8, 0, 0, 1.8, 0, 0, 1.8], 1.8) == 73
    with pytest.raises(MeasureError, match="TRIM2"):
        trim.decoded_code([1.8, 0, 0.9, 0, 0, 0, 0], 1.8)


def hold_file(path, temps, code=31, vdd=1.62, output=0.5):
    bits = [vdd if code >> bit & 1 else 0 for bit in range(7)]
    rows = []
    for temp in temps:
        values = [output + 1e-4 * temp, vdd, vdd, vdd] + bits + [0.70, 0.7006]
        rows.append(" ".join(f"{temp:.6e} {value:.10e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_hold_sweep_is_read_at_the_five_temperatures(tmp_path):
    hold_file(tmp_path / "hold.txt", range(-40, 86, 5))
    scales, offsets = trim.read_hold(tmp_path / "hold.txt", 31, 1.62)
    assert sorted(scales) == sorted(trim.TEMPERATURES)
    assert scales[-40] == pytest.approx((0.5 - 0.004) / 500)
    assert scales[85] == pytest.approx((0.5 + 0.0085) / 500)
    assert offsets[25] == pytest.approx(0.6)


@pytest.mark.parametrize("damage", ["short sweep", "other code", "missing file"])
def test_bad_hold_sweeps_fail(tmp_path, damage):
    path = tmp_path / "hold.txt"
    if damage == "short sweep":
        hold_file(path, range(-40, 60, 5))
    elif damage == "other code":
        hold_file(path, range(-40, 86, 5), code=30)
    with pytest.raises(MeasureError):
        trim.read_hold(path, 31, 1.62)


def test_commands_set_code_supply_and_temperature():
    condition = trim.condition_commands(1.8, 25)
    assert condition.index("reset") < condition.index("option temp=25")
    assert "alterparam dvdd=1.8" in condition
    commands = trim.point_commands(3, 90, 1.8)
    assert commands[:7] == ["alter vtrim0 dc=0", "alter vtrim1 dc=1.8", "alter vtrim2 dc=0", "alter vtrim3 dc=1.8",
                            "alter vtrim4 dc=1.8", "alter vtrim5 dc=0", "alter vtrim6 dc=1.8"]
    assert commands[7] == "op"
    assert commands[-1].startswith('echo "trim_point 3 $curplot ')
    assert commands[-1].count("$&") == PROBE_COUNT
    sweep = trim.sweep_commands(90, 1.62)
    assert "alter vtrim6 dc=1.62" in sweep and "dc temp -40 85 5" in sweep


def test_deck_needs_its_marker(tmp_path):
    source = tmp_path / "trim.sp"
    source.write_text("title\n.control\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="POINTS"):
        trim.deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", ["op"])


@pytest.mark.parametrize("environment, fails", [({"SIGNOFF_VDD": "1.62", "SIGNOFF_DVDD": "1.62"}, False),
                                                ({"SIGNOFF_VDD": "1.62", "SIGNOFF_DVDD": "1.8"}, True),
                                                ({"SIGNOFF_VDD": "high"}, True), ({}, True)])
def test_corner_supply(monkeypatch, environment, fails):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DVDD"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    if fails:
        with pytest.raises(MeasureError):
            trim.corner_supply()
    else:
        assert trim.corner_supply() == 1.62


@pytest.mark.parametrize("text, expected", [("", None), ("0", 0), ("127", 127), ("128", MeasureError),
                                            ("-1", MeasureError), ("6x", MeasureError)])
def test_held_code(monkeypatch, text, expected):
    monkeypatch.setenv(trim.HOLD, text)
    if expected is MeasureError:
        with pytest.raises(MeasureError):
            trim.held_code()
    else:
        assert trim.held_code() == expected


# SEEDS OF A RUN

def seed_runs(folder, corner, figures):
    for sample, (code, residual, drift) in enumerate(figures, 1):
        run = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"code = {code}\nresidual_pct = {residual}\ndrift_pct = {drift}\n")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_seed_either_way(tmp_path, order):
    figures = [(20, 0.1, 1.2), (25, 0.3, 0.9), (18, 0.2, 1.4)][::order]
    seed_runs(tmp_path, "ss_cold", figures)
    rows, failed = trim.summary(tmp_path, 3, ["ss_cold"])
    assert not failed
    row = rows["ss_cold"]
    assert row["codes"] == (18, 25)
    assert row["residual_pct"] == (0.3, 2)
    assert row["drift_pct"] == (1.4, 3 if order == 1 else 1)


@pytest.mark.parametrize("damage", ["missing seed", "garbled", "no drift"])
def test_summary_reports_bad_runs(tmp_path, damage):
    seed_runs(tmp_path, "tt", [(62, 0.07, 0.8), (60, 0.1, 0.9)])
    log = tmp_path / "spec" / "trim" / "tt_sample_2" / "command.log"
    if damage == "garbled":
        log.write_text(log.read_text().replace("0.9", "0.9.1"))
    elif damage == "no drift":
        log.write_text("code = 60\nresidual_pct = 0.1\nError: trim: ngspice failed in hold\n")
    rows, failed = trim.summary(tmp_path, 3 if damage == "missing seed" else 2, ["tt"])
    assert len(failed) == 1
