import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = "ihp-sg13g2/sopab_tap/base"
DRC_REPORT = "drc/6_final_sopab_tap_full.lyrdb"

# flow counts summed into the violations, by the log that holds each
FLOW_COUNTS = {
    "3_5_place_dp.json": ["detailedplace__design__violations"],
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell.json": ["design__violations"],
    "6_report.json": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}
ELECTRICAL = ("max slew", "max capacitance", "max fanout")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack, kind max (setup) or min (hold)."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"unreadable worst slack {kind}: {found[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"worst slack {kind} is {found[0]}, so no path is constrained")
    return value


def clean(text, name):
    """Fails on a warning or error of OpenSTA, such as a constraint whose port is not found."""
    found = re.search(r"^(Warning|Error)\b.*$", text, re.M)
    if found:
        raise ReportError(f"{name}: {found[0]}")


def violation_count(text, name):
    found = re.findall(rf"^{name} violations (\S+)\s*$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise ReportError(f"expected one '{name} violations N' line, found {found}")
    return int(found[0])


def metric(metrics, key):
    """A count from the flow's metrics, which must be a whole number of at least zero."""
    if key not in metrics:
        raise ReportError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise ReportError(f"metric {key} is not a count: {value!r}")
    return int(value)


def metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None


def drc_items(text):
    """Number of markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the DRC report has no report-database with items")
    return len(items.findall("item"))


def die_size(text):
    """Die width and height in um from a DEF."""
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    area = re.search(r"^\s*DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not units or not area:
        raise ReportError("the DEF has no UNITS or no rectangular DIEAREA")
    left, bottom, right, top = (int(value) for value in area.groups())
    scale = int(units[1])
    return (right - left) / scale, (top - bottom) / scale


def figures(work):
    """(lines to print, setup slack, hold slack, violations) of a finished run in the folder work."""
    work = Path(work)
    logs = work / "logs" / RUN
    results = work / "results" / RUN
    lines = []
    setups, holds = [], []
    counts = {}

    for corner in CORNERS:
        text = read(work / f"timing_{corner}.log")
        clean(text, f"timing_{corner}.log")
        setups.append(worst_slack(text, "max"))
        holds.append(worst_slack(text, "min"))
        lines.append(f"{corner}: setup slack {setups[-1]:.4f} ns, hold slack {holds[-1]:.4f} ns")
        for name in ELECTRICAL:
            counts[f"{corner} {name}"] = violation_count(text, name)

    loaded = {log: metrics(logs / log) for log in FLOW_COUNTS}
    for log, keys in FLOW_COUNTS.items():
        for key in keys:
            counts[key] = metric(loaded[log], key)
    counts["kit DRC"] = drc_items(read(work / DRC_REPORT))

    final = loaded["6_report.json"]
    cells = metric(final, "finish__design__instance__count")
    flops = metric(final, "finish__design__instance__count__class:sequential_cell")
    width, height = die_size(read(results / "6_final.def"))
    lines.append(f"die {width:g} x {height:g} um, {cells} cells of which {flops} flops")
    lines.extend(f"{name}: {count}" for name, count in counts.items() if count)
    return lines, min(setups), min(holds), sum(counts.values())


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py FOLDER", file=sys.stderr)
        return 2
    try:
        lines, setup, hold, violations = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
