import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stadac_measure import MeasureError, inl_dnl, phase_margin, read_wrdata, settled_error, settling_time, sfdr
from stadac_measure.post import worst
from stadac_measure.spectrum import dominant_spur, line_power
from stadac_measure.stability import double_injection
from stadac_measure.worst import worst_of

CASES = Path(__file__).resolve().parent / "cases"


# LINEARITY

def test_inl_dnl_of_a_bump():
    levels = 2.0 * np.arange(256) + 5.0
    levels[100] += 2.0 * 0.3
    inl, dnl = inl_dnl(levels)
    assert inl[100] == pytest.approx(0.3)
    assert dnl[99] == pytest.approx(0.3)
    assert dnl[100] == pytest.approx(-0.3)
    assert np.abs(np.delete(inl, 100)).max() == pytest.approx(0.0, abs=1e-12)
    assert len(dnl) == 255


def test_inl_of_a_bow_with_falling_output():
    codes = np.arange(256)
    bow = 0.8 * codes * (255 - codes) / (127.5 * 127.5)
    inl, _ = inl_dnl(-(codes + bow) * 1e-3)
    assert inl.max() == pytest.approx(0.8, abs=1e-3)
    assert inl[0] == inl[-1] == 0


@pytest.mark.parametrize("levels", [[], [1.0, 2.0], [1.0, 1.0, 1.0], [0.0, float("nan"), 2.0], [[0.0, 1.0, 2.0]]])
def test_inl_refuses_bad_levels(levels):
    with pytest.raises(MeasureError):
        inl_dnl(levels)


@pytest.mark.parametrize("values, expected", [([0.2, -0.5], 0.5), ([-0.5, 0.2], 0.5), ([0.6, -0.5], 0.6), ([-0.5, 0.6], 0.6)])
def test_worst_is_the_largest_magnitude_in_either_order(values, expected):
    assert worst(values) == expected


def test_worst_refuses_nothing():
    with pytest.raises(MeasureError):
        worst([])


# SPECTRUM

def tone(bins_and_amplitudes, count=4096):
    n = np.arange(count)
    return sum(amplitude * np.sin(2 * np.pi * k * n / count + 0.3 * k) for k, amplitude in bins_and_amplitudes)


def test_sfdr_of_a_third_harmonic():
    assert sfdr(tone([(59, 1.0), (177, 1e-3)]), 59) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("spurs", [[(100, 10 ** (-70 / 20)), (200, 10 ** (-65 / 20))], [(100, 10 ** (-65 / 20)), (200, 10 ** (-70 / 20))]])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs):
    assert sfdr(tone([(59, 1.0), *spurs]), 59) == pytest.approx(65.0, abs=0.01)


def test_sfdr_ignores_spurs_above_the_last_bin():
    record = tone([(59, 1.0), (177, 1e-3), (300, 1e-1)])
    assert sfdr(record, 59, 256) == pytest.approx(60.0, abs=0.01)
    assert sfdr(record, 59) == pytest.approx(20.0, abs=0.01)


def test_sfdr_ignores_dc():
    assert sfdr(tone([(59, 1.0), (177, 1e-3)]) + 5.0, 59) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("record, signal_bin", [(np.full(64, np.nan), 5), (np.ones(4), 1), (tone([(59, 1.0)]), 0), (tone([(59, 1.0)]), 3000)])
def test_sfdr_refuses_bad_records(record, signal_bin):
    with pytest.raises(MeasureError):
        sfdr(record, signal_bin)


def line(bins_and_amplitudes, points=16384):
    """A waveform of whole-record tones drawn as straight segments, as the simulator writes it."""
    time = np.linspace(0, 1e-6, points + 1)
    phase = 2 * np.pi * time / 1e-6
    return time, sum(amplitude * np.sin(k * phase + 0.3 * k) for k, amplitude in bins_and_amplitudes)


def test_line_power_of_a_third_harmonic():
    time, value = line([(59, 1.0), (177, 1e-3)])
    assert dominant_spur(line_power(time, value, 0, 1e-6, 256), 59) == pytest.approx(60.0, abs=0.01)


def test_line_power_of_a_triangle_is_exact():
    # A 2 ns triangle of 1 V peak: its Fourier coefficient is the area over the record times sinc squared
    time = np.array([0, 500e-9, 501e-9, 502e-9, 1e-6])
    value = np.array([0, 0, 1.0, 0, 0])
    power = line_power(time, value, 0, 1e-6, 200)
    for k in (1, 50, 200):
        x = np.pi * k * 1e-9 / 1e-6
        assert np.sqrt(power[k]) == pytest.approx(1e-9 / 1e-6 * (np.sin(x) / x) ** 2, rel=1e-6)
    assert np.sqrt(power[0]) == pytest.approx(1e-3, rel=1e-9)


def test_line_power_counts_a_glitch_that_point_samples_miss():
    # A 100 ps pulse each 50 ns lies between 8 samples a period but carries spectral power
    time = np.sort(np.concatenate([np.arange(20) * 50e-9 + offset for offset in (0, 10e-9, 10.05e-9, 10.1e-9)] + [[1e-6]]))
    value = np.where(np.isclose((time % 50e-9), 10.05e-9, atol=1e-13), 1.0, 0.0)
    assert line_power(time, value, 0, 1e-6, 20)[20] > 0
    grid = np.arange(160) * 1e-6 / 160
    assert np.all(np.interp(grid, time, value) == 0)


def test_line_power_does_not_move_with_the_record_start():
    time, value = line([(3, 1.0), (7, 0.2)])
    time = np.concatenate([time, time[1:] + 1e-6])
    value = np.concatenate([value, value[1:]])
    first = line_power(time, value, 0, 1e-6, 10)
    later = line_power(time, value, 0.37e-6, 1e-6, 10)
    assert later == pytest.approx(first, rel=1e-4, abs=1e-12)


@pytest.mark.parametrize("time, value, start", [([0, 1e-6], [0, 1], 0.5e-6), ([1e-6, 0, 2e-6], [0, 1, 0], 0),
                                                ([0, 1e-6, 2e-6], [0, np.nan, 0], 0), ([0], [0], 0)])
def test_line_power_refuses_bad_waveforms(time, value, start):
    with pytest.raises(MeasureError):
        line_power(time, value, start, 1e-6, 4)


# SETTLING

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_an_exponential_from_either_side(sign):
    time = np.linspace(0, 20e-6, 200001)
    value = np.where(time < 1e-6, 0, 1 - sign * np.exp(-(time - 1e-6) / 1e-6))
    assert settling_time(time, value, 1e-6, 1.0, 1e-3) == pytest.approx(1e-6 * math.log(1000), rel=1e-3)


def test_settling_already_inside():
    assert settling_time([0, 1, 2], [1.0, 1.0, 1.0], 0.5, 1.0, 0.1) == 0.0


@pytest.mark.parametrize("time, value, start", [([0, 1, 2], [0, 0, 0], 0), ([0, 1], [1, 1], 5), ([0, 1, 2], [1, 1], 0)])
def test_settling_refuses(time, value, start):
    with pytest.raises(MeasureError):
        settling_time(time, value, start, 1.0, 0.1)


# SETTLED SAMPLES

def test_settled_error_of_one_bad_sample():
    codes = np.arange(256)
    samples = 0.002 * codes + 0.1
    samples[40] += 0.002 * 0.5
    error, lsb = settled_error(codes, samples)
    assert lsb == pytest.approx(0.002, rel=1e-3)
    assert error == pytest.approx(0.5, abs=0.01)


def test_settled_error_removes_gain_and_offset():
    codes = np.array([0, 255, 16, 15, 128])
    error, lsb = settled_error(codes, -3e-3 * codes + 0.7)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert lsb == pytest.approx(-3e-3)


@pytest.mark.parametrize("codes, samples", [([1, 1, 1], [0.1, 0.2, 0.3]), ([0, 1], [0.0]), ([0, 1, 2], [0.0, np.nan, 1.0]), ([0, 1, 2], [1.0, 1.0, 1.0])])
def test_settled_error_refuses(codes, samples):
    with pytest.raises(MeasureError):
        settled_error(codes, samples)


# STABILITY

def two_pole(frequency, gain=1e4, first=100.0, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 2000)
    margin, unity = phase_margin(frequency, two_pole(frequency))
    # Unity gain and its phase solved directly by bisection.
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    assert unity == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(two_pole(low))), abs=0.2)
    assert 45 < margin < 60


def test_phase_margin_refuses_a_positive_loop():
    frequency = np.logspace(0, 9, 200)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency))


@pytest.mark.parametrize("frequency, gain", [([10.0, 1.0], [10, 0.1]), ([1.0, 10.0], [10, 5]), ([1.0, 10.0], [0.5, 0.1]), ([1.0], [10])])
def test_phase_margin_refuses(frequency, gain):
    with pytest.raises(MeasureError):
        phase_margin(frequency, np.asarray(gain, dtype=complex))


def test_double_injection_keeps_the_load_at_the_break():
    # A forward gain A behind an output resistance Zo, into a load Zi: the loop gain is -A Zi / (Zi + Zo), while the
    # voltage run alone gives Tv = Zo / Zi - A and the current run alone Ti = (1 - A) Zi / Zo.
    s = 2j * np.pi * np.logspace(2, 9, 300)
    forward = -100 / (1 + s * 1e-6)
    output, load = 20e3, 50e3 / (1 + s * 50e3 * 2e-12)
    ratio = output / load
    gain = double_injection(ratio - forward, (1 - forward) / ratio)
    assert np.allclose(gain, -forward * load / (load + output), rtol=1e-9)


def test_double_injection_refuses_unequal_runs():
    with pytest.raises(MeasureError):
        double_injection(np.ones(3), np.ones(4))


def test_double_injection_in_ngspice_gives_the_return_ratio(tmp_path):
    # The loop bench's break on a loop whose transconductor's return ratio the same deck gives: the sign of the
    # source's current and the combination are checked in the simulator that the benches use.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "double_injection.sp", tmp_path)
    subprocess.run([ngspice, "-b", "double_injection.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    figures = post.loop(tmp_path)
    expected = post.loop_margin(tmp_path / "return_ratio.txt")
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=1e-4)
    # The voltage run alone, as a break that drops the load would read it, is far off
    waves = read_wrdata(tmp_path / "out.txt", ["tv_re", "tv_im", "ti_re", "ti_im"])
    voltage_only, _ = phase_margin(waves["tv_re"][0], waves["tv_re"][1] + 1j * waves["tv_im"][1])
    assert abs(voltage_only - figures["pm_deg"]) > 5


# READING

def test_read_wrdata(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    waves = read_wrdata(path, ["a", "b"])
    assert list(waves["b"][1]) == [2.0, 2.5]
    assert list(waves["a"][0]) == [0.0, 1e-9]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 0 x\n", "0 nan 0 1\n"])
def test_read_wrdata_refuses(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


# BENCH FIGURES

from stadac_measure import post  # noqa: E402


def test_crossings_of_two_ramps():
    time = np.linspace(0, 1, 11)
    rising, falling = 1.8 * time, 1.8 * (1 - time) - 0.4
    assert post.crossings(time, rising, falling) == pytest.approx([0.7])
    assert post.crossings(time, falling, rising) == pytest.approx([0.7])


def test_crossing_points_give_the_time_too():
    time = np.linspace(0, 1e-9, 11)
    rising, falling = 1.8e9 * time, 1.8 * (1 - 1e9 * time) - 0.4
    when, level = post.crossing_points(time, rising, falling)
    assert when == pytest.approx([1.4 / 3.6 * 1e-9])
    assert level == pytest.approx([0.7])


@pytest.mark.parametrize("times", [[10.02e-9, 10.09e-9, 60.05e-9], [60.05e-9, 10.09e-9, 10.02e-9]])
def test_skew_is_the_widest_spread_after_one_edge(times):
    # 70 ps after the first edge; the lone crossing after the second edge spreads nothing
    assert post.skew([10e-9, 60e-9], times, 25e-9) == pytest.approx(70e-12)


def test_skew_keeps_edges_apart():
    # Crossings 50 ns apart belong to two edges, not to one spread of 50 ns
    assert post.skew([60e-9, 10e-9], [10.01e-9, 60.03e-9, 60.01e-9], 25e-9) == pytest.approx(20e-12)


@pytest.mark.parametrize("edges, times", [([], [1e-9]), ([1e-9], [])])
def test_skew_refuses_nothing(edges, times):
    with pytest.raises(MeasureError):
        post.skew(edges, times, 25e-9)


def test_excursion_beyond_the_settled_span():
    time = np.linspace(0, 40e-9, 4001)
    # Steps from 0.8 V to 0.7 V at 10 ns with a dip to 0.5 V
    value = np.where(time < 10e-9, 0.8, 0.7) - 0.2 * np.exp(-((time - 12e-9) / 1e-9) ** 2)
    assert post.excursion(time, value, [10e-9]) == pytest.approx(0.2, abs=1e-3)
    assert post.excursion(time, 1.5 - value, [10e-9]) == pytest.approx(0.2, abs=1e-3)


def switch_currents(dips):
    """A cell's current moving from one switch to the other at 10 ns and 60 ns, the sum dipping at each edge."""
    time = np.linspace(0, 100e-9, 10001)
    share = np.clip((time - 10e-9) / 1e-9, 0, 1) - np.clip((time - 60e-9) / 1e-9, 0, 1)
    dip = sum(depth * np.exp(-((time - edge - 0.5e-9) / 0.3e-9) ** 2) for edge, depth in zip((10e-9, 60e-9), dips))
    total = 60e-6 * (1 - dip)
    return time, -total * (1 - share), -total * share


@pytest.mark.parametrize("dips, expected", [((0.7, 0.2), 0.3), ((0.2, 0.7), 0.3), ((0.05, 0.1), 0.9)])
def test_least_sum_is_the_deepest_dip_of_either_edge(dips, expected):
    time, positive, negative = switch_currents(dips)
    assert post.least_sum(time, positive, negative, [10e-9, 60e-9]) == pytest.approx(expected, abs=2e-3)
    assert post.least_sum(time, negative, positive, [60e-9, 10e-9]) == pytest.approx(expected, abs=2e-3)


def test_least_sum_is_a_share_of_the_settled_current():
    time, positive, negative = switch_currents((0.5, 0.5))
    assert post.least_sum(time, 3 * positive, 3 * negative, [10e-9]) == pytest.approx(0.5, abs=2e-3)


def test_least_sum_refuses_no_edges_and_a_dead_cell():
    time, positive, negative = switch_currents((0.5, 0.5))
    with pytest.raises(MeasureError):
        post.least_sum(time, positive, negative, [])
    with pytest.raises(MeasureError):
        post.least_sum(time, 0 * positive, 0 * negative, [10e-9])


def test_toggles_of_an_msb_and_the_lsb():
    codes = [0, 16, 16, 15, 255]
    assert post.toggles(codes, 0) == [1, 3, 4]
    assert post.toggles(codes, 19) == [3]
    assert post.toggles(codes, 18) == [3]


def test_average_of_a_square_wave_over_whole_periods():
    time = np.linspace(0, 1e-6, 100001)
    value = np.where((time % 50e-9) < 25e-9, 3e-3, 1e-3)
    assert post.average(time, value, 0.1e-6, 0.6e-6) == pytest.approx(2e-3, rel=1e-3)


RUN_LOG = "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"


def test_standby_adds_both_supplies_drawn(tmp_path):
    time = np.linspace(0, 2.2e-6, 2201)
    # A supply source that feeds the macro carries a negative current in ngspice
    analog, digital = -0.13e-6 * np.ones_like(time), -0.22e-6 - 0.1e-6 * np.sign(np.sin(2e7 * np.pi * time))
    rows = [f"{t} {a} {t} {d}" for t, a, d in zip(time, analog, digital)]
    (tmp_path / "out.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "run.log").write_text(RUN_LOG)
    figures = post.standby(tmp_path)
    assert figures["i_avdd_ua"] == pytest.approx(0.13, abs=1e-3)
    assert figures["i_dvdd_ua"] == pytest.approx(0.22, abs=2e-3)
    assert figures["i_ua"] == pytest.approx(0.35, abs=2e-3)


def test_standby_refuses_a_short_run(tmp_path):
    time = np.linspace(0, 1.5e-6, 151)
    (tmp_path / "out.txt").write_text("\n".join(f"{t} -1e-7 {t} -1e-7" for t in time) + "\n")
    (tmp_path / "run.log").write_text(RUN_LOG)
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


@pytest.mark.parametrize("log", [None, RUN_LOG.replace("Initial Transient Solution", "Transient op finished successfully")])
def test_idle_current_refuses_an_unchecked_or_transient_operating_point(tmp_path, log):
    time = np.linspace(0, 2.2e-6, 2201)
    (tmp_path / "out.txt").write_text("\n".join(f"{t} -1e-7 {t} -1e-7" for t in time) + "\n")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasureError, match="operating point"):
        post.standby(tmp_path)


def test_standby_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        post.standby(tmp_path)


def write_static(folder, levels_p, levels_n, feedback=None):
    rows = [f"{code} {p} {code} {n}" for code, (p, n) in enumerate(zip(levels_p, levels_n))]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    feedback = np.full(len(levels_p), 0.5) if feedback is None else feedback
    rows = [f"{code} {fb} {code} 0.5" for code, fb in enumerate(feedback)]
    (folder / "fb.txt").write_text("\n".join(rows) + "\n")


def test_static_figures(tmp_path):
    lsb = 1e-3 / 255 * 500
    positive = lsb * np.arange(256)
    positive[128] += 0.4 * lsb          # 0.2 LSB of the differential step
    write_static(tmp_path, positive, lsb * (255 - np.arange(256)))
    figures = post.static(tmp_path)
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second, expected", [(0.497, 0.5042, 4.2), (0.5042, 0.497, 4.2), (0.4958, 0.503, 4.2)])
def test_static_fb_offset_is_the_worst_code_in_either_order(tmp_path, first, second, expected):
    feedback = np.full(256, 0.5001)
    feedback[10], feedback[200] = first, second
    levels = np.arange(256.0)
    write_static(tmp_path, levels, 255 - levels, feedback)
    assert post.static(tmp_path)["fb_offset_mv"] == pytest.approx(expected, abs=1e-9)


def test_static_refuses_a_missing_fb_record(tmp_path):
    levels = np.arange(256.0)
    write_static(tmp_path, levels, 255 - levels)
    (tmp_path / "fb.txt").unlink()
    with pytest.raises(MeasureError):
        post.static(tmp_path)


def test_static_refuses_a_short_sweep(tmp_path):
    write_static(tmp_path, np.arange(200.0), np.arange(200.0))
    with pytest.raises(MeasureError):
        post.static(tmp_path)


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    (tmp_path / "out.txt").write_text("0 1 0 ?\n")
    with pytest.raises(SystemExit) as stop:
        post.main(["static", str(tmp_path)])
    assert stop.value.code == 1
    assert "Error" in capsys.readouterr().out



# WORST OF A MISMATCH RUN

def write_samples(folder, figures):
    for number, (dnl, inl) in figures.items():
        run = folder / "spec" / "static" / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"Done\ndnl_lsb = {dnl}\ninl_lsb = {inl}\nfull_scale_ma = 1.2\n")


@pytest.mark.parametrize("figures, dnl, inl", [
    ({1: (0.1, 0.4), 2: (0.3, 0.2)}, (0.3, 2), (0.4, 1)),
    ({1: (0.3, 0.2), 2: (0.1, 0.4)}, (0.3, 1), (0.4, 2)),
    ({1: (-0.1, 0.2), 10: (0.05, -0.6), 2: (0.08, 0.1)}, (0.1, 1), (0.6, 10)),
])
def test_worst_of_samples_in_either_order(tmp_path, figures, dnl, inl):
    write_samples(tmp_path, figures)
    samples, worst = worst_of(tmp_path, len(figures))
    assert sorted(samples) == sorted(figures)
    assert worst["dnl_lsb"][0] == pytest.approx(dnl[0]) and worst["dnl_lsb"][1] == dnl[1]
    assert worst["inl_lsb"][0] == pytest.approx(inl[0]) and worst["inl_lsb"][1] == inl[1]


def test_worst_of_refuses_a_missing_sample(tmp_path):
    write_samples(tmp_path, {1: (0.1, 0.2), 2: (0.1, 0.2)})
    with pytest.raises(MeasureError, match="3 expected"):
        worst_of(tmp_path, 3)


def test_worst_of_refuses_an_empty_run(tmp_path):
    with pytest.raises(MeasureError, match="no static sample runs"):
        worst_of(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("dnl_lsb = 0.1\nfull_scale_ma = 1\n", "no inl_lsb"),
    ("dnl_lsb = 0.1\ninl_lsb = nothing\nfull_scale_ma = 1\n", "not a number"),
    ("Error: static: the sweep must hold codes 0 to 255\n", "no dnl_lsb"),
])
def test_worst_of_refuses_a_garbled_log(tmp_path, text, message):
    write_samples(tmp_path, {1: (0.1, 0.2)})
    (tmp_path / "spec" / "static" / "ss_cold_sample_1" / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        worst_of(tmp_path)


def test_worst_of_refuses_a_missing_log(tmp_path):
    write_samples(tmp_path, {1: (0.1, 0.2)})
    (tmp_path / "spec" / "static" / "ss_cold_sample_1" / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing"):
        worst_of(tmp_path)


def test_static_takes_whole_codes_of_a_fine_sweep(tmp_path):
    lsb = 1e-3 / 255 * 500
    codes = np.round(np.arange(0, 255.0001, 0.2), 6)
    positive = lsb * codes
    positive[np.isclose(codes, 128)] += 0.4 * lsb
    positive[np.isclose(codes, 100.4)] += 50 * lsb      # between codes, so never read
    rows = [f"{c} {p} {c} {lsb * (255 - c)}" for c, p in zip(codes, positive)]
    (tmp_path / "out.txt").write_text("\n".join(rows) + "\n")
    feedback = np.where(np.isclose(codes, 100.4), 0.6, 0.5 + 0.002 * np.isclose(codes, 7))
    (tmp_path / "fb.txt").write_text("".join(f"{c} {fb} {c} 0.5\n" for c, fb in zip(codes, feedback)))
    figures = post.static(tmp_path)
    assert figures["fb_offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(1.0)


# WAKE-UP

def write_wakeup(folder, peak_share=0.05, slew=3e6, final=0.6):
    """PD falls at 1 us; IOUTP rises to final with one overshoot of peak_share; VBP falls from 1.8 V at slew."""
    time = np.linspace(0, 5e-6, 50001)
    after = np.clip(time - 1e-6, 0, None)
    pd = np.where(time < 1e-6, 1.8, 0.0)
    shape = 1 - np.exp(-after / 0.1e-6) + peak_share * np.e * (after / 0.2e-6) * np.exp(-after / 0.2e-6)
    positive = final * np.where(time < 1.3e-6, 0.0, shape)
    rows = [f"{t} {p} {t} {final - p} {t} {v}" for t, p, v in zip(time, positive, pd)]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")
    bias = np.clip(1.8 - slew * after, 0.4, None)
    (folder / "vbp.txt").write_text("".join(f"{t} {v}\n" for t, v in zip(time, bias)))


@pytest.mark.parametrize("peak_share", [0.0, 0.05, 0.2])
def test_wakeup_overshoot(tmp_path, peak_share):
    write_wakeup(tmp_path, peak_share)
    figures = post.wakeup(tmp_path)
    shape_peak = max(1 - math.exp(-x / 0.1) + peak_share * math.e * (x / 0.2) * math.exp(-x / 0.2)
                     for x in np.linspace(0, 4, 40001))
    assert figures["overshoot_pct"] == pytest.approx((shape_peak - 1) * 100, abs=0.01)


@pytest.mark.parametrize("slew", [1.5e6, 3e6])
def test_wakeup_vbp_slew(tmp_path, slew):
    write_wakeup(tmp_path, slew=slew)
    assert post.wakeup(tmp_path)["vbp_slew_v_us"] == pytest.approx(slew / 1e6, rel=2e-3)


def test_wakeup_refuses_a_missing_vbp_record(tmp_path):
    write_wakeup(tmp_path)
    (tmp_path / "vbp.txt").unlink()
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)


def test_wakeup_refuses_a_dead_output(tmp_path):
    write_wakeup(tmp_path, final=0.0)
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)


def test_wakeup_refuses_a_run_that_ends_early(tmp_path):
    write_wakeup(tmp_path)
    for name in ("out.txt", "vbp.txt"):
        rows = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(row for row in rows if float(row.split()[0]) <= 4.2e-6) + "\n")
    with pytest.raises(MeasureError, match="short of 3.5 us"):
        post.wakeup(tmp_path)


# START-UP

def write_startup(folder, stop=4.6e-6):
    """Supplies ramp from 0.1 us to 1.1 us; IOUTP follows from 1.2 us with a 0.1 us time constant."""
    time = np.linspace(0, stop, int(round(stop / 1e-10)) + 1)
    supply = 1.8 * np.clip((time - 0.1e-6) / 1e-6, 0, 1)
    positive = 0.5 * np.where(time < 1.2e-6, 0.0, 1 - np.exp(-(time - 1.2e-6) / 0.1e-6))
    rows = [f"{t} {p} {t} {0.5 - p} {t} {v}" for t, p, v in zip(time, positive, supply)]
    (folder / "out.txt").write_text("\n".join(rows) + "\n")


def test_startup_settles_from_the_supplies_reaching_their_level(tmp_path):
    write_startup(tmp_path)
    expected = 0.1e-6 + 0.1e-6 * math.log(255 / 0.5)
    assert post.startup(tmp_path)["t_start_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_startup_refuses_a_run_that_ends_early(tmp_path):
    write_startup(tmp_path, stop=4.0e-6)
    with pytest.raises(MeasureError, match="short of 3.5 us"):
        post.startup(tmp_path)


# BANDGAP

def write_columns(path, columns):
    """Write wrdata's layout: each vector as a pair of columns, the sweep first."""
    sweep = columns[0]
    rows = [" ".join(f"{sweep[k]:.9e} {column[k]:.9e}" for column in columns[1:]) for k in range(len(sweep))]
    path.write_text("\n".join(rows) + "\n")


def write_bandgap(folder, current, vref, supply_current, gain_at_dc=1000.0, pole_hz=2e3, second_hz=20e6):
    temps = np.arange(-40.0, 86.0, 5.0)
    write_columns(folder / "temperature.txt", [temps, current(temps), vref(temps)])
    supplies = np.arange(1.62, 1.9801, 0.02)
    write_columns(folder / "supply.txt", [supplies, supply_current(supplies)])
    frequency = np.logspace(1, 9, 161)
    gain = gain_at_dc / ((1 + 1j * frequency / pole_hz) * (1 + 1j * frequency / second_hz))
    write_columns(folder / "loop.txt", [frequency, gain.real, gain.imag])


def test_bandgap_drift_line_and_margin(tmp_path):
    write_bandgap(tmp_path, lambda t: 16e-6 * (1 - 1e-6 * (t - 25) ** 2), lambda t: 0.5 * (1 + 5e-4 * (t - 25)),
                  lambda v: 16e-6 * (1 + 0.01 * (v - 1.62)))
    figures = post.bandgap(tmp_path)
    assert figures["drift_pct"] == pytest.approx(1e-4 * 65 ** 2, rel=1e-6)
    assert figures["vref_drift_pct"] == pytest.approx(0.05 * 65, rel=1e-6)
    assert figures["line_pct"] == pytest.approx(100 * 0.0036 / 1.0018, rel=1e-3)
    # Two poles, 2 kHz and 20 MHz, with 60 dB of gain: crossover near 2 MHz, phase margin near 84 deg
    assert figures["ugf_mhz"] == pytest.approx(1.99, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(1.99 / 20)), abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_bandgap_drift_takes_the_larger_end_in_either_order(tmp_path, sign):
    write_bandgap(tmp_path, lambda t: 16e-6 * (1 + sign * 2e-4 * (t - 25) * (t > 25) - sign * 1e-4 * (t - 25) * (t < 25)),
                  lambda t: 0.5 + 0 * t, lambda v: 16e-6 + 0 * v)
    assert post.bandgap(tmp_path)["drift_pct"] == pytest.approx(100 * 2e-4 * 60, rel=1e-6)


def test_bandgap_refuses_a_short_temperature_sweep(tmp_path):
    write_bandgap(tmp_path, lambda t: 16e-6 + 0 * t, lambda t: 0.5 + 0 * t, lambda v: 16e-6 + 0 * v)
    rows = (tmp_path / "temperature.txt").read_text().splitlines()
    (tmp_path / "temperature.txt").write_text("\n".join(rows[:10]) + "\n")
    with pytest.raises(MeasureError):
        post.bandgap(tmp_path)


def write_reference_start(folder, tau=100e-9, final=0.5, stop=3.6e-6, reaches=1.1e-6):
    time = np.linspace(0, stop, 3601)
    supply = np.clip((time - 0.1e-6) / (reaches - 0.1e-6), 0, 1) * 1.62
    reference = np.where(time > reaches, final * (1 - np.exp(-(time - reaches) / tau)), 0.0)
    write_columns(folder / "out.txt", [time, reference, supply])


def test_bandgap_start_settles_to_a_tenth_of_a_percent(tmp_path):
    write_reference_start(tmp_path)
    figures = post.bandgap_start(tmp_path)
    assert figures["t_start_us"] == pytest.approx(0.1 * math.log(1000), abs=2e-3)
    assert figures["vref_v"] == pytest.approx(0.5, rel=1e-6)


def test_bandgap_start_gives_no_time_for_a_reference_that_never_starts(tmp_path):
    write_reference_start(tmp_path, final=0.0)
    assert post.bandgap_start(tmp_path) == {"vref_v": 0.0}


def test_bandgap_start_refuses_a_run_that_ends_early(tmp_path):
    write_reference_start(tmp_path, stop=2.0e-6)
    with pytest.raises(MeasureError):
        post.bandgap_start(tmp_path)
