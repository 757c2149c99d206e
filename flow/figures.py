import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "stadac_decoder"
CORNERS = ("slow", "fast")
DRV_NAMES = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
UNTIMED_NS = 1e6          # OpenSTA gives 1e30 where no path is timed


class FlowError(Exception):
    pass


def printed(text, name, what):
    """The one number that a log prints as `name = number`."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise FlowError(f"{what} prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what} prints {name} as '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} gives {name} = {found[0]}, so nothing was timed or counted")
    return value


def count(text, name, what):
    value = printed(text, name, what)
    if value < 0 or value != int(value):
        raise FlowError(f"{what} gives {name} = {value:g}, not a count")
    return int(value)


def route_errors(text, what):
    """Detailed routing's DRC count from the metrics of the routing step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} is not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{what} has no count of detailed routing DRC errors")
    return value


def drc_markers(text, what):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{what} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{what} has no list of items")
    return len(items.findall("item"))


def figures(timing, antenna_log, route_metrics, drc_report):
    """Violations of every kind, and the worst setup and hold slack over the corners."""
    violations = route_errors(route_metrics, "the routing metrics")
    violations += drc_markers(drc_report, "the DRC report")
    violations += count(antenna_log, "antenna_violations", "the antenna check")
    if not timing:
        raise FlowError("no corner was timed")
    setup, hold = [], []
    for corner, text in timing.items():
        what = f"the timing at the {corner} corner"
        # check_setup and read_spef only warn of a missing constraint or an unannotated net
        if warnings := re.findall(r"(?m)^(?:Warning:|\[WARNING).*$", text):
            raise FlowError(f"{what} warns: {warnings[0]}")
        violations += sum(count(text, name, what) for name in DRV_NAMES)
        for name, worst in (("setup_slack_ns", setup), ("hold_slack_ns", hold)):
            worst.append(printed(text, name, what))
            if abs(worst[-1]) >= UNTIMED_NS:
                raise FlowError(f"{what} gives {name} = {worst[-1]:g}, so no path was timed")
    return {"violations": violations, "setup_slack_ns": min(setup), "hold_slack_ns": min(hold)}


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def folder_figures(folder):
    step = Path("sky130hd", DESIGN, "base")
    return figures({corner: read(folder / f"timing_{corner}.log") for corner in CORNERS},
                   read(folder / "final.log"),
                   read(folder / "logs" / step / "5_2_route.json"),
                   read(folder / "reports" / step / "6_drc.lyrdb"))


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m flow.figures FOLDER")
    try:
        values = folder_figures(Path(arguments[0]))
    except FlowError as error:
        print(f"Error: flow: {error}")
        raise SystemExit(1) from None
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
