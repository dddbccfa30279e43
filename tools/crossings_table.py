#!/usr/bin/env python3
"""Crossings table

Prints one figure of a crossings run (make crossings) as a reStructuredText
list-table, a row for each process and passives setting and a column for
each temperature and supply, for the design notes.
"""

import argparse
import os
import re
import sys

NAME = re.compile(r"^(?P<corner>[a-z]+_[a-z]+)(?P<extra>.*?)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9]+(?:\.[0-9]+)?)"
                  r"(?P<after>.*)$")


class TableError(Exception):
    pass


def progress(message):
    print(f"crossings_table: {message}", file=sys.stderr, flush=True)


def read_figure(folder, figure):
    """The value that a run's post-processing or command printed as 'figure = value'."""
    # A deck without a post script prints its figures in its own log
    for log in ("post.log", "command.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                found = re.findall(rf"^{re.escape(figure)} = (\S+)$", handle.read(), re.M)
            if not found:
                raise TableError(f"{path} prints no {figure}")
            try:
                return float(found[-1])
            except ValueError:
                raise TableError(f"{path} prints {figure} as {found[-1]!r}")
    raise TableError(f"{folder} holds no post.log, command.log or run.log")


def collect(bench_folder, figure, extra):
    """Values by (corner, temp, vdd) of the runs whose other settings read extra."""
    values = {}
    for name in sorted(os.listdir(bench_folder)):
        match = NAME.match(name)
        if not match or match.group("extra") + match.group("after") != extra:
            continue
        key = (match.group("corner"), float(match.group("temp")), float(match.group("vdd")))
        values[key] = read_figure(os.path.join(bench_folder, name), figure)
    if not values:
        raise TableError(f"{bench_folder} holds no crossing run with settings {extra!r}")
    return values


def table(values, digits):
    corners = sorted({key[0] for key in values}, key=lambda c: (["tt", "ss", "ff"].index(c.split("_")[0]), c))
    columns = sorted({key[1:] for key in values})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Process, passives"]
    lines += [f"     - {temp:g} C, {vdd:g} V" for temp, vdd in columns]
    for corner in corners:
        process, passives = corner.split("_")
        lines.append(f"   * - {process}, {passives}")
        for column in columns:
            value = values.get((corner,) + column)
            if value is None:
                raise TableError(f"no run at {corner}, {column[0]:g} C, {column[1]:g} V")
            lines.append(f"     - {value:.{digits}f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench_folder", help="a crossings run's bench folder, such as build/crossings/spec/gain_op")
    parser.add_argument("figure", help="the printed figure, such as gain_db")
    parser.add_argument("--extra", default="", help="the run names' other settings, such as _gsel_1 or _gsel_1_vpeak_0.028")
    parser.add_argument("--digits", type=int, default=2)
    arguments = parser.parse_args()
    try:
        values = collect(arguments.bench_folder, arguments.figure, arguments.extra)
        progress(f"{len(values)} runs of {arguments.figure}, {min(values.values()):g} to {max(values.values()):g}")
        print(table(values, arguments.digits))
    except (TableError, OSError) as error:
        print(f"crossings_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
