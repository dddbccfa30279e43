#!/usr/bin/env python3
# Datasheet electrical table

import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = "datasheet_table"
HEADER = ["row", "where", "value", "unit", "netlist"]
COMMAND_SOURCES = {"model": "model", "logic": "RTL", "flow": "routed logic"}
STATISTIC = re.compile(r"^(\S+) of (\d+) samples$")


class TableError(Exception):
    pass


def progress(message):
    print(f"{SCRIPT}: {message}", file=sys.stderr, flush=True)


def read_configuration(path, seen=None):
    """Rows and corners of a configuration and every file it includes."""
    seen = seen if seen is not None else set()
    full = path if os.path.isabs(path) else os.path.join(ROOT, path)
    if full in seen:
        return [], []
    seen.add(full)
    try:
        with open(full, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration {path}: {error}")
    rows, corners = [], []
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_configuration(include, seen)
        rows += more_rows
        corners += more_corners
    rows += settings.get("spec", [])
    corners += [corner["name"] for corner in settings.get("corner", [])]
    return rows, corners


def parse_where(where, corners):
    """Split 'slow_hot temp=-40', 'tt sample 3' or 'tt, sigma of 30 samples'.

    Return (corner, conditions, sample, statistic), where statistic is
    (name, sample count) for a row that signoff reduces to a statistic.
    """
    place, comma, tail = where.partition(", ")
    statistic = None
    if comma:
        match = STATISTIC.match(tail)
        if not match:
            raise TableError(f"'{where}' ends in neither a condition nor a statistic")
        statistic = (match.group(1), int(match.group(2)))
    words = place.split()
    if not words or words[0] not in corners:
        raise TableError(f"'{where}' names no corner of the configuration")
    sample = None
    if len(words) >= 3 and words[-2] == "sample":
        try:
            sample = int(words[-1])
        except ValueError:
            raise TableError(f"'{where}' has a sample that is not a number")
        words = words[:-2]
    conditions = words[1:]
    if any("=" not in word for word in conditions):
        raise TableError(f"'{where}' has a word that is neither a condition nor a sample")
    return words[0], " ".join(conditions), sample, statistic


def read_values(run, names, corners, values):
    """Add one run's values to each row's list of (where, corner, conditions, sample, value, netlist, run, statistic)."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    count = 0
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise TableError(f"{path} line {number} has {len(line)} cells, not {len(HEADER)}")
        row, where, text, unit, netlist = line
        if row not in names:
            raise TableError(f"{path} line {number}: the row {row} is in no configuration given")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number}: '{text}' is not a number")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: the value is not finite")
        if unit != names[row].get("unit", ""):
            raise TableError(f"{path} line {number}: unit '{unit}' where the row has '{names[row].get('unit', '')}'")
        corner, conditions, sample, statistic = parse_where(where, corners)
        if not statistic and any(entry[0] == where for entry in values.get(row, [])):
            raise TableError(f"{path} line {number}: {row} at {where} is given twice")
        values.setdefault(row, []).append((where, corner, conditions, sample, value, netlist, run, statistic))
        count += 1
    if not count:
        raise TableError(f"{path} holds no value")
    return count


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "printed"
    return text + " (stretch)" if row.get("stretch") and (low is not None or high is not None) else text


def source(row, entries):
    """Model, RTL, extracted core or schematic, from the figure's bench and the run's own netlists."""
    bench = row["figure"].split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if any(entry[5] == "layout" for entry in entries):
        return "extracted core"
    kinds = set()
    for run in sorted({entry[6] for entry in entries}):
        cells = glob.glob(os.path.join(run, "spec", bench, "*", "cells.spice"))
        if not cells:
            raise TableError(f"the run {run} holds no netlist of the bench {bench}, so the source of "
                             f"{row['name']} is unknown")
        for path in cells:
            with open(path) as handle:
                kinds.add("extracted core" if "extracted by" in handle.read() else "schematic")
    if len(kinds) != 1:
        raise TableError(f"the runs of {row['name']} mix the extracted core and the schematic")
    return kinds.pop()


def number(value):
    return f"{value:.4g}"


def summarise(row, entries):
    """(least with where, typical, greatest with where, sample count) of one row."""
    least = min(entries, key=lambda entry: entry[4])
    greatest = max(entries, key=lambda entry: entry[4])
    typical = [entry for entry in entries if entry[1] == "tt" and entry[3] is None and entry[7] is None]
    plain = [entry for entry in typical if not entry[2]]
    chosen = plain if plain else typical
    typical_text = number(chosen[0][4]) if len(chosen) == 1 else ""
    samples = sum(1 for entry in entries if entry[3] is not None)
    statistics = sorted({entry[7] for entry in entries if entry[7]})
    samples_text = ", ".join([str(samples)] * bool(samples) + [f"{count} ({name})" for name, count in statistics])
    return (f"{number(least[4])} ({least[0]})", typical_text, f"{number(greatest[4])} ({greatest[0]})",
            samples_text)


def table(rows, values, measured_only=False):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit", "     - Limit", "     - Minimum", "     - Typical (tt)",
             "     - Maximum", "     - Samples", "     - Source"]
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            if measured_only:
                continue
            cells = [row.get("about", row["name"]), row.get("unit", ""), limit_text(row), "", "not measured", "", "", ""]
        else:
            least, typical, greatest, samples = summarise(row, entries)
            cells = [row.get("about", row["name"]), row.get("unit", ""), limit_text(row), least, typical, greatest,
                     samples, source(row, entries)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="reStructuredText electrical table from a run's spec/values.csv")
    parser.add_argument("runs", nargs="+", metavar="RUN", help="run folder, holding spec/values.csv")
    parser.add_argument("--config", action="append", required=True,
                        help="configuration that names the rows (give it again for more)")
    parser.add_argument("--measured-only", action="store_true", help="leave out rows with no value")
    arguments = parser.parse_args()

    try:
        rows, corners = [], []
        for path in arguments.config:
            more_rows, more_corners = read_configuration(path)
            rows += [row for row in more_rows if row["name"] not in {known["name"] for known in rows}]
            corners += more_corners
        names = {row["name"]: row for row in rows}
        values = {}
        for run in arguments.runs:
            progress(f"reading {run} against {len(rows)} rows of {', '.join(arguments.config)}")
            count = read_values(run, names, set(corners), values)
            progress(f"{count} values")
        progress(f"{sum(len(entries) for entries in values.values())} values of {len(values)} rows in all")
        text = table(rows, values, arguments.measured_only)
    except TableError as error:
        progress(f"error: {error}")
        sys.exit(1)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
