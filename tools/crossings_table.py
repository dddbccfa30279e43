#!/usr/bin/env python3
"""Crossings table

Prints one row of a crossings run (make crossings) from the values that
signoff wrote, as a reStructuredText list-table with a line for each
process and passives setting and a column for each temperature and supply,
for the design notes.
"""

import argparse
import csv
import os
import sys

HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def progress(message):
    print(f"crossings_table: {message}", file=sys.stderr, flush=True)


def parse_where(where):
    """(corner, temp, vdd) of a crossing such as 'ss_low gsel=1 temp=85.0 vdd=1.62'."""
    corner, *settings = where.split()
    pairs = dict(setting.split("=", 1) for setting in settings if "=" in setting)
    if "temp" not in pairs or "vdd" not in pairs or len(corner.split("_")) != 2:
        raise TableError(f"'{where}' is not a crossing of a corner, a temperature and a supply")
    return corner, float(pairs["temp"]), float(pairs["vdd"])


def collect(run, row):
    """Values by (corner, temp, vdd) of one row in a run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not start with the header {','.join(HEADER)}")
    values = {}
    for line in lines[1:]:
        if len(line) != len(HEADER) or line[0] != row:
            continue
        key = parse_where(line[1])
        try:
            values[key] = float(line[2])
        except ValueError:
            raise TableError(f"{path}: {row} at {line[1]} reads '{line[2]}'")
    if not values:
        raise TableError(f"{path} holds no value of {row}")
    return values


def table(values, digits):
    order = ["tt", "ss", "ff"]
    corners = sorted({key[0] for key in values}, key=lambda c: (order.index(c.split("_")[0]), c))
    columns = sorted({key[1:] for key in values})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Process, passives"]
    lines += [f"     - {temp:g} C, {vdd:g} V" for temp, vdd in columns]
    for corner in corners:
        process, passives = corner.split("_")
        lines.append(f"   * - {process}, {passives}")
        for column in columns:
            value = values.get((corner,) + column)
            if value is None:
                raise TableError(f"no value at {corner}, {column[0]:g} C, {column[1]:g} V")
            lines.append(f"     - {value:.{digits}f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a crossings run's folder, such as build/crossings")
    parser.add_argument("row", help="the row, such as gain_crossings")
    parser.add_argument("--digits", type=int, default=2)
    arguments = parser.parse_args()
    try:
        values = collect(arguments.run, arguments.row)
        progress(f"{len(values)} values of {arguments.row}, {min(values.values()):g} to {max(values.values()):g}")
        print(table(values, arguments.digits))
    except (TableError, OSError) as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
