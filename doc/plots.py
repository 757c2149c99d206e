"""Datasheet plots from the run folders of a `signoff run` or `signoff sim`.

Run as `python3 doc/plots.py SPEC_FOLDER`, where SPEC_FOLDER is build/signoff/stadac/spec or the spec folder under a
`signoff sim --out`. Writes doc/linearity.png (every static seed at ss_cold), doc/spectrum.png (the first sine run beside the
model's sine of the seed with the least SFDR at ss_cold),
doc/wakeup.png (the slowest wake-up) and doc/loop.png (the least phase margin), and names each run in its title.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from stadac_measure import inl_dnl, read_wrdata, stimulus  # noqa: E402
from stadac_measure.post import LOAD_OHMS, reference_loop_gain, sine_power, static_levels  # noqa: E402
from stadac_measure.spectrum import line_power  # noqa: E402
from stadac_measure.worst import read_figures  # noqa: E402

OUT = Path(__file__).resolve().parent
SIZE = (6.4, 3.6)


def linearity(runs, worst):
    figure, axes = plot.subplots(2, 1, figsize=SIZE, sharex=True)
    for run in runs:
        inl, dnl = inl_dnl(static_levels(run)[1])
        style = {"lw": 0.9, "color": "C3", "zorder": 3} if run == worst else {"lw": 0.4, "color": "0.6"}
        axes[0].plot(np.arange(256), inl, **style)
        axes[1].plot(np.arange(1, 256), dnl, **style)
    axes[0].set_ylabel("INL (LSB)")
    axes[1].set_ylabel("DNL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{len(runs)} seeds at ss_cold, schematic blocks and extracted array, "
                      f"red: largest INL ({worst.name.replace('_', ' ')})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "linearity.png", dpi=100)


def loop(run):
    frequency, gain = reference_loop_gain(run / "out.txt")
    figure, axes = plot.subplots(2, 1, figsize=SIZE, sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), lw=0.8)
    axes[0].axhline(0, color="0.6", lw=0.5)
    axes[0].set_ylabel("gain (dB)")
    axes[1].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), lw=0.8)
    axes[1].axhline(-180, color="0.6", lw=0.5)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title(f"Reference loop gain by double injection at FB, schematic and extracted array, "
                      f"{run.parent.name}/{run.name}", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "loop.png", dpi=100)


def model_power(run):
    record = np.loadtxt(run / "model_out.txt", ndmin=2)
    time, differential = record[:, 0] * 1e-9, record[:, 1] - record[:, 2]
    samples = stimulus.MODEL_SINE_SAMPLES
    return line_power(time, differential, stimulus.record_start(stimulus.model_sine_start()),
                      samples * stimulus.PERIOD, samples // 2)


def spectrum(run, model_run):
    figure, axes = plot.subplots(2, 1, figsize=(6.4, 5.4))
    records = [(sine_power(run), stimulus.SINE_SAMPLES, stimulus.SINE_CYCLES,
                f"transistors, 512 samples, schematic blocks and extracted array, {run.parent.name}/{run.name}"),
               (model_power(model_run), stimulus.MODEL_SINE_SAMPLES, stimulus.MODEL_SINE_CYCLES,
                f"model, 4096 samples, from {model_run.parent.name}/{model_run.name}")]
    for axis, (power, samples, cycles, title) in zip(axes, records):
        bins = np.arange(1, samples // 2 + 1)
        frequency = bins / (samples * stimulus.PERIOD) / 1e6
        axis.plot(frequency, 10 * np.log10(np.maximum(power[bins], 1e-30) / power[cycles]), lw=0.6)
        axis.set_ylabel("dBc")
        axis.set_ylim(-120, 5)
        axis.set_title(f"{cycles / (samples * stimulus.PERIOD) / 1e6:.3f} MHz sine, {title}", fontsize=8)
    axes[1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    figure.savefig(OUT / "spectrum.png", dpi=100)


def wakeup(run):
    waves = read_wrdata(run / "out.txt", ["p", "n", "pd"])
    time, positive = waves["p"]
    figure, axes = plot.subplots(figsize=SIZE)
    axes.plot(time * 1e6, positive / LOAD_OHMS * 1e3, lw=0.8, label="IOUTP")
    axes.plot(time * 1e6, waves["pd"][1] / waves["pd"][1].max(), lw=0.8, label="PD (scaled)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("mA")
    axes.legend(fontsize=8)
    axes.set_title(f"Wake-up with code 255, schematic blocks and extracted array, {run.parent.name}/{run.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "wakeup.png", dpi=100)


def runs_of(spec, bench, pattern="*"):
    runs = sorted(run for run in (spec / bench).glob(pattern) if (run / "out.txt").is_file())
    if not runs:
        raise SystemExit(f"no {bench} run with an out.txt under {spec}")
    return runs


def main(arguments):
    if len(arguments) != 1 or not Path(arguments[0]).is_dir():
        raise SystemExit("usage: python3 doc/plots.py SPEC_FOLDER")
    spec = Path(arguments[0])
    seeds = runs_of(spec, "static", "ss_cold_sample_*")
    worst = max(seeds, key=lambda run: read_figures(run / "post.log", ("inl_lsb",))["inl_lsb"])
    linearity(seeds, worst)
    print(f"static: plotted {len(seeds)} seeds at ss_cold")
    # The run nearest its limit: the slowest wake-up, the least phase margin
    models = sorted(run for run in (spec / "model").glob("ss_cold*sample_*") if (run / "model_out.txt").is_file())
    if not models:
        raise SystemExit(f"no model run at ss_cold with a model_out.txt under {spec}")
    model_run = min(models, key=lambda run: read_figures(run / "command.log", ("sfdr_dbc",))["sfdr_dbc"])
    sine = runs_of(spec, "sine")[0]
    spectrum(sine, model_run)
    print(f"sine: plotted {sine} and {model_run}")
    plots = {"wakeup": (wakeup, "t_wake_us", 1), "loop": (loop, "pm_deg", -1)}
    for bench, (draw, worst, sign) in plots.items():
        runs = runs_of(spec, bench)
        run = max(runs, key=lambda run: sign * read_figures(run / "post.log", (worst,))[worst]) if worst else runs[0]
        draw(run)
        print(f"{bench}: plotted {run}")


if __name__ == "__main__":
    main(sys.argv[1:])
