"""Writes doc/datasheet.md from the figures of the last sign-off runs.

Run as `python3 doc/datasheet.py [RUN_FOLDER]`, RUN_FOLDER being the folder that holds the sign-off runs of both
configurations (build/signoff by default, as `make check` leaves it).
"""

import csv
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "datasheet.md"

# Where each bench's figures come from
SOURCES = {
    "static": "transistors: schematic blocks, extracted array",
    "sine": "transistors: schematic blocks, extracted array, decoder RTL",
    "function": "transistors: schematic blocks, extracted array, decoder RTL",
    "wakeup": "transistors: schematic blocks, extracted array, decoder RTL",
    "startup": "transistors: schematic blocks, extracted array, decoder RTL",
    "loop": "transistors: schematic blocks, extracted array",
    "standby": "transistors: schematic blocks, extracted array, routed decoder on the kit's cells",
    "power": "transistors: schematic blocks, extracted array, routed decoder on the kit's cells",
    "model": "model, from block results of the schematic blocks and extracted array",
    "logic": "decoder RTL and model in Icarus",
    "flow": "routed decoder, stock OpenROAD flow",
    "array": "extracted array",
    "bandgap": "transistors: schematic bandgap, trim and selector",
    "bandgap_start": "transistors: schematic blocks, extracted array",
    "trim": "transistors: schematic blocks, extracted array, a trim search at 25 C and 1.8 V",
}

PINS = [
    ("AVDD", "supply", "array, reference loop and cascode bias, 1.62 to 1.98 V"),
    ("DVDD", "supply", "flip-flops, drivers, clock gate and logic, same rail as AVDD"),
    ("VSS", "ground", "the only substrate tie"),
    ("CLK", "input", "sample clock, 20 MHz"),
    ("D[7:0]", "input", "code, registered on the rising CLK edge"),
    ("PD", "input", "power-down, asynchronous, active high"),
    ("VREF", "input", "0.5 V reference from a source of 1 kOhm or less, used while REFSEL is low"),
    ("REFSEL", "input", "high selects the on-chip bandgap, low the VREF pin; static, on DVDD"),
    ("TRIM[6:0]", "input", "full-scale trim of the on-chip reference, 0.4 % a step, static, on DVDD"),
    ("IOUTP, IOUTN", "output", "code x 3.92 uA and the rest, into 500 Ohm and 2 pF each"),
]

CONDITIONS = [
    ("AVDD, DVDD", "1.62", "1.8", "1.98", "V"),
    ("junction temperature", "-40", "25", "85", "C"),
    ("CLK frequency", "", "20", "20", "MHz"),
    ("VREF", "", "0.5", "", "V"),
    ("VREF source resistance", "", "", "1", "kOhm"),
    ("load on each output", "", "500 and 2", "", "Ohm and pF"),
]

PLOTS = [
    ("linearity.png", "INL and DNL of the 30 seeds at ss_cold"),
    ("spectrum.png", "Spectrum of the transistor sine at tt beside the model's 4096-sample record at ss_cold"),
    ("wakeup.png", "Wake-up from PD falling with code 255"),
    ("loop.png", "Gain and phase of the reference loop"),
    ("array_layout.png", "Unit array layout"),
]


class DatasheetError(ValueError):
    pass


def read_values(path):
    """Rows of a values.csv, grouped by row name as (where, value) pairs."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']}: {line['value']!r} is no number") from None
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def summarise(entries, spec):
    """Worst, typical and best figure of one row, with where the worst was found.

    The worst is the one nearest the limit. Typical is the figure at tt, or the median of the tt seeds or of tt's runs
    at the row's conditions, or where a row runs at other corners only, the median of all.
    """
    if not entries:
        raise DatasheetError(f"{spec['name']}: no figures")
    lower_is_better = "max" in spec
    ordered = sorted(entries, key=lambda entry: entry[1], reverse=lower_is_better)
    worst, best = ordered[0], ordered[-1]
    typical_set = [value for where, value in entries if where == "tt" or where.startswith("tt ")]
    typical = statistics.median(typical_set or [value for _, value in entries])
    return {"worst": worst[1], "where": worst[0], "typical": typical, "best": best[1], "count": len(entries)}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"{spec['min']:g} or more")
    if "max" in spec:
        parts.append(f"{spec['max']:g} or less")
    return " and ".join(parts)


def meets(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def number(value):
    return f"{value:.4g}"


def conditions(spec, corners):
    bench = spec["figure"].split(".")[0]
    if bench == "logic":
        return "none, an Icarus bench"
    if bench == "flow":
        return "the flow's ss_n40C_1v60 and ff_n40C_1v95"
    names = spec.get("corners", corners)
    text = ", ".join(names)
    if "samples" in spec:
        text += f", {spec['samples']} seeds each"
    for name, value in spec.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        text += f", {name} = {' and '.join(str(entry) for entry in values)}"
    return text


def run_name(runs):
    """The commit of the checkout that holds the run folder, which is the one that was run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=runs, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=runs,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("cannot read the commit of the run") from None
    return f"commit {commit}" + (" with changes not yet committed" if dirty else "")


def rows_of(config):
    """Specification rows of a configuration and of the limits file that it includes."""
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    corners = [corner["name"] for corner in data.get("corner", [])]
    if "include" in data:
        included = tomllib.loads((ROOT / data["include"]).read_text())
        specs = included.get("spec", []) + specs
        corners = [corner["name"] for corner in included.get("corner", [])] + corners
    return specs, corners


def characteristics(runs):
    lines = ["| row | limit | worst | typical | best | unit | where worst | corners | source | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name in ("stadac", "array"):
        specs, corners = rows_of(ROOT / "signoff" / f"{name}.toml")
        values = read_values(runs / name / "spec" / "values.csv")
        for spec in specs:
            bench = spec["figure"].split(".")[0]
            source = SOURCES.get(bench)
            if source is None:
                raise DatasheetError(f"{spec['name']}: no source named for bench {bench}")
            label = f"{spec['name']}{' (stretch)' if spec.get('stretch') else ''}: {spec['about']}"
            entries = values.get(spec["name"], [])
            if not entries:
                lines.append(f"| {label} | {limit_text(spec)} | not measured | | | {spec.get('unit', '')} | | "
                             f"{conditions(spec, corners)} | {source} | open |")
                continue
            row = summarise(entries, spec)
            status = "met" if meets(spec, row["worst"]) else "not met"
            lines.append(f"| {label} | {limit_text(spec)} | {number(row['worst'])} | {number(row['typical'])} | "
                         f"{number(row['best'])} | {spec.get('unit', '')} | {row['where']} | "
                         f"{conditions(spec, corners)} | {source} | {status} |")
    return lines


def write(runs):
    readme_intro = [
        "stadac is an 8-bit, 20 MS/s segmented current-steering DAC hard macro on SKY130 at 1.8 V, for a "
        "microcontroller's analog peripheral set. It steers 255 identical cascoded PMOS unit sources of 3.92 uA "
        "into two outputs, so the full-scale current is 1 mA. A reference loop forces the 0.5 V reference across an "
        "on-chip res_high_po resistor and sets the gate bias of the array. A power-down pin parks the bias nodes "
        "and the switches and gates the clock, and the macro wakes within 3 us.",
        "",
        "The code is registered on the rising CLK edge, decoded into 15 MSB cells of 16 units, 3 NSB cells of 4 "
        "units and binary cells of 2 and 1 units, and retimed in every cell on the falling edge, so the output lags "
        "the code by 1.5 clock periods. Offsets and errors are untrimmed. On the VREF pin the full scale follows the "
        "on-chip resistor and spans about 0.90 to 1.23 mA over the corners, which is reported and not bound.",
        "",
        "With REFSEL high an on-chip bandgap replaces the VREF pin. Its output current is mirrored into a resistor of "
        "the reference resistor's own geometry, so the full scale keeps no sheet resistance, and TRIM[6:0] sets it "
        "once at 25 C and 1.8 V. The rows with refsel = 1 below run in that mode, at the middle trim code 64, and "
        "the trim rows give the full scale after a trim.",
    ]
    lines = [f"<!-- Generated by doc/datasheet.py from the spec/values.csv of the sign-off runs of {run_name(runs)}; "
             "do not edit. -->", "", "# stadac datasheet", ""]
    lines += readme_intro + ["", "## Pins", "", "| pin | direction | function |", "|---|---|---|"]
    lines += [f"| {pin} | {direction} | {function} |" for pin, direction, function in PINS]
    lines += ["", "## Operating conditions", "", "| quantity | min | typical | max | unit |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(entry)} |" for entry in CONDITIONS]
    lines += ["", "## Characteristics", "",
              f"Every figure below comes from the sign-off runs of {run_name(runs)} (`signoff run` on "
              "signoff/stadac.toml and signoff/array.toml). The worst figure is the one nearest its limit, over every "
              "corner and seed that the row runs, and the typical one is that at tt (the median of its seeds or "
              "conditions where the row has several). Corners: tt is tt, 1.8 V, 25 C; ss_cold is ss, 1.62 V, -40 C "
              "with the resistors and capacitors low; ss_cold_rhigh is the same with them high; ff_hot is ff, 1.98 V, "
              "85 C with them low.", ""]
    lines += characteristics(runs)
    lines += ["", "Noise is not quoted: ngspice has no periodic noise analysis, and its devices are silent in "
              "transient.", "", "## Plots", ""]
    for name, caption in PLOTS:
        if not (ROOT / "doc" / name).is_file():
            raise DatasheetError(f"doc/{name}: missing; run doc/plots.py first")
        lines += [f"![{caption}]({name})", "", f"{caption}.", ""]
    OUT.write_text("\n".join(lines).rstrip() + "\n")


def main(arguments):
    if len(arguments) > 1:
        raise SystemExit("usage: python3 doc/datasheet.py [RUN_FOLDER]")
    runs = Path(arguments[0]).resolve() if arguments else ROOT / "build" / "signoff"
    try:
        write(runs)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main(sys.argv[1:])
