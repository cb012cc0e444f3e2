#!/usr/bin/env python3
"""Writes the results table of README.md from the last signoff run of each configuration."""

import csv
import datetime
import functools
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- results: written by doc/results.py from the signoff reports; edit that script, not this table -->"
END = "<!-- end of results -->"
FIGURES_BEGIN = ".. figures: written by doc/results.py from the signoff reports; edit that script, not this table"
FIGURES_END = ".. end of figures"
DISTURBANCE_BEGIN = ".. disturbance: written by doc/results.py from the psrr runs; edit that script, not this table"
DISTURBANCE_END = ".. end of disturbance"
# what a command bench simulates, since it leaves no netlist of its own to read
COMMAND_SOURCES = {"model": "model against extracted core", "startup": "extracted core",
                   "channels": "extracted core", "modeldc": "model against extracted core", "logic": "RTL and model",
                   "reset": "RTL", "flow": "routed register"}
# rejection bands of the datasheet, by the psrr bench's printed names
BANDS = (("100 kHz", "f100k_db"), ("1 MHz", "f1m_db"), ("10 MHz", "f10m_db"), ("100 MHz", "f100m_db"),
         ("anywhere from DC to 100 MHz", "worst_db"))
# the pad may move 1 mV from its final value
PAD_BAND_MV = 1.0
# vdda from 3.0 to 3.6 V, so no tone on it is larger than the supply range
SUPPLY_RANGE_MVPP = 600.0
# conditions of the project's benches that a row's text in a locked limits file leaves out; the project copies that
# file unchanged, so the datasheet adds them to the row's figure text
CONDITIONS = {"one_channel_at_most": "observed nodes supplied from vdda"}


class ResultError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of a configuration by name, those of the files it includes first."""
    path = ROOT / config
    if not path.exists():
        raise ResultError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    include = data.get("include", [])
    rows = {}
    for name in [include] if isinstance(include, str) else include:
        rows.update(rows_of(name))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def values_of(folder):
    """(row, corner) -> list of values from signoff's values.csv."""
    values = {}
    for row, found in entries_of(folder).items():
        for where, value in found:
            values.setdefault((row, re.split(r"[ ,]", where)[0]), []).append(value)
    return values


def entries_of(folder):
    """row -> list of (where, value) from signoff's values.csv."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise ResultError(f"{path} is missing: run signoff first")
    entries = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ResultError(f"{path} has no row, where and value columns")
        for entry in reader:
            try:
                entries.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
            except ValueError as error:
                raise ResultError(f"{path}: {entry}") from error
    return entries


def printed(folder, bench, corner):
    """Every 'name = number' line that a bench's run printed at a corner."""
    path = folder / "spec" / bench / corner / "run.log"
    if not path.exists():
        raise ResultError(f"{path} is missing: run signoff first")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found[1]] = float(found[2])
            except ValueError:
                continue
    return figures


def states_of(folder):
    path = folder / "report.json"
    if not path.exists():
        raise ResultError(f"{path} is missing: run signoff first")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError as error:
        raise ResultError(f"{path} has no spec check") from error
    states = {}
    for item in items:
        if item.get("pending"):
            states[item["name"]] = "pending"
        elif item["status"] == "pass":
            states[item["name"]] = "met"
        else:
            states[item["name"]] = "missed"
    # a stretch row gates nothing, and signoff gives its verdict among the notes
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"stretch row (\w+), (met|missed)", note)
        if found:
            states[found[1]] = f"{found[2]} (stretch)"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return states, stamp.date().isoformat()


def margin(row, value):
    """How far a value lies inside its bounds; the least is the worst."""
    room = []
    if "min" in row:
        room.append(value - row["min"])
    if "max" in row:
        room.append(row["max"] - value)
    return min(room)


def worst(row, numbers):
    """The value nearest its bound, for a row with a min, a max or both."""
    return min(numbers, key=lambda value: margin(row, value))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == -row["max"]:
            return f"within {row['max']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def number(value):
    if value.is_integer() and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3g}"


@functools.cache
def bench_source(folder, bench):
    """extracted core where the bench's netlist holds the extracted core, else schematic."""
    netlists = list((folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        return "not run"
    return "extracted core" if any("extracted by Magic" in path.read_text() for path in netlists) else "schematic"


def table(configs):
    lines = ["| configuration: row | figure | limit | tt | ss_cold | ff_hot | netlist | state |",
             "|---|---|---|---|---|---|---|---|"]
    dates = set()
    for config in configs:
        name = Path(config).stem
        folder = ROOT / "build" / "signoff" / name
        rows = rows_of(config)
        values = values_of(folder)
        states, date = states_of(folder)
        dates.add(date)
        benches = benches_of(config)
        for row_name, row in rows.items():
            cells = []
            for corner in CORNERS:
                numbers = values.get((row_name, corner))
                if not numbers:
                    cells.append("")
                elif row.get("statistic") == "3sigma":
                    cells.append(" / ".join(number(value) for value in numbers))
                elif "min" in row and "max" in row and len(numbers) > 1:
                    cells.append(f"{number(min(numbers))} to {number(max(numbers))}")
                else:
                    cells.append(number(worst(row, numbers)))
            state = states.get(row_name, "not run")
            netlist = source_of(folder, benches, row["figure"]) if any(cells) else ""
            lines.append(f"| {name}: {row_name} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells)
                         + f" | {netlist} | {state} |")
    return lines, sorted(dates)


def benches_of(config):
    """Every [[bench]] entry of a configuration by name."""
    return {entry["name"]: entry for entry in tomllib.loads((ROOT / config).read_text()).get("bench", [])}


def source_of(folder, benches, figure):
    bench = figure.split(".")[0]
    if "command" in benches.get(bench, {}):
        if bench not in COMMAND_SOURCES:
            raise ResultError(f"command bench {bench} has no entry in COMMAND_SOURCES")
        return COMMAND_SOURCES[bench]
    return bench_source(folder, bench)


def figures_table(configs):
    """The datasheet's list-table: each row's worst figure, where it was met and what was simulated."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 40 14 12 18", "",
             "   * - Row", "     - Figure", "     - Limit", "     - Worst", "     - Where, from"]
    named = set()
    for config in configs:
        folder = ROOT / "build" / "signoff" / Path(config).stem
        entries = entries_of(folder)
        states, _ = states_of(folder)
        benches = benches_of(config)
        for row_name, row in rows_of(config).items():
            named.add(row_name)
            found = entries.get(row_name)
            if found:
                where, value = min(found, key=lambda entry: margin(row, entry[1]))
                if "no_corners" in benches.get(row["figure"].split(".")[0], {}):
                    where = "no corner"
                unit = f" {row['unit']}" if row.get("unit") else ""
                worst_text = f"{number(value)}{unit}"
                origin = f"{where}, {source_of(folder, benches, row['figure'])}"
            else:
                worst_text, origin = "not measured", "not run"
            state = states.get(row_name, "not run")
            if state.endswith("(stretch)"):
                worst_text += " (stretch row" + (", missed)" if state.startswith("missed") else ")")
            elif state != "met":
                worst_text += f" ({state})"
            about = " ".join(row.get("about", row["figure"]).split())
            if row_name in CONDITIONS:
                about += f", {CONDITIONS[row_name]}"
            lines += [f"   * - {row_name}", f"     - {about}", f"     - {limit_text(row)}", f"     - {worst_text}",
                      f"     - {origin}"]
    stale = sorted(set(CONDITIONS) - named)
    if stale:
        raise ResultError(f"CONDITIONS names rows that no configuration holds: {', '.join(stale)}")
    return lines


def disturbance_table(folder):
    """Lowest rejection of the three corners in each band, and the tone on vdda that moves the pad by 1 mV, at most
    the supply range."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 33 33", "", "   * - Band",
             "     - Lowest rejection", "     - Largest tone on vdda"]
    figures = {corner: printed(folder, "psrr", corner) for corner in CORNERS}
    for band, name in BANDS:
        readings = []
        for corner in CORNERS:
            if name not in figures[corner]:
                raise ResultError(f"the psrr run at {corner} printed no {name}")
            readings.append((figures[corner][name], corner))
        lowest, corner = min(readings)
        tone_mvpp = 2 * PAD_BAND_MV * 10 ** (lowest / 20)
        if tone_mvpp > SUPPLY_RANGE_MVPP:
            tone = f"the supply range, {SUPPLY_RANGE_MVPP:.0f} mVpp"
        else:
            tone = f"{tone_mvpp:.3g} mVpp"
        lines += [f"   * - {band}", f"     - {lowest:.1f} dB ({corner})", f"     - {tone}"]
    return lines


def replace_block(path, begin, end, block):
    text = path.read_text()
    if begin not in text or end not in text:
        raise ResultError(f"{path.name} has no {begin} ... {end} block")
    head, rest = text.split(begin, 1)
    path.write_text(head + "\n".join([begin, ""] + block + ["", end]) + rest.split(end, 1)[1])


def main(arguments):
    configs = arguments or ["signoff/sopab.toml", "signoff/sopab_core.toml"]
    try:
        lines, dates = table(configs)
    except (ResultError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    runs = ", ".join(f"`signoff run {config}`" for config in configs)
    stamp = f"From {runs}, run on {' and '.join(dates)}."
    try:
        figures = figures_table(configs)
        disturbance = disturbance_table(ROOT / "build" / "signoff" / Path(configs[0]).stem)
        replace_block(ROOT / "README.md", BEGIN, END, [stamp, ""] + lines)
        datasheet = ROOT / "doc" / "datasheet.rst"
        replace_block(datasheet, FIGURES_BEGIN, FIGURES_END, [stamp, ""] + figures)
        replace_block(datasheet, DISTURBANCE_BEGIN, DISTURBANCE_END, disturbance)
    except (ResultError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
