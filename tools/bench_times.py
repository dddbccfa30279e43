#!/usr/bin/env python3
# CPU time of a sign-off

import argparse
import os
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")
COMMAND_CPU = re.compile(r"^cpu_s = (\S+)\s*$", re.M)


class TimeError(Exception):
    pass


def number(text, what):
    """A finite, non-negative number, or a TimeError that names what it was."""
    if not re.fullmatch(NUMBER, text):
        raise TimeError(f"{what} reads {text!r}, which is not a number")
    value = float(text)
    if value < 0:
        raise TimeError(f"{what} reads {value}, which is negative")
    return value


def read_text(path):
    if not os.path.isfile(path):
        raise TimeError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def wall_estimate(log):
    """Seconds from the run's command file to its log's last write."""
    start = log + ".cmd"
    if not os.path.isfile(start):
        raise TimeError(f"{log} gives no CPU time and {start} is missing, so its wall time is unknown")
    seconds = os.path.getmtime(log) - os.path.getmtime(start)
    if seconds < 0:
        raise TimeError(f"{log} is older than its command file")
    return seconds


def deck_time(log):
    """(seconds, estimated) of one deck run from ngspice's analysis time.

    The analysis time is elapsed time, so a loaded machine reads it high. A
    deck that quit before its rusage line is counted from its log's wall
    time, as an estimate.
    """
    text = read_text(log)
    found = ANALYSIS.findall(text)
    if found:
        # Take the largest, since rusage prints the time since the run began
        return max(number(value, f"the analysis time in {log}") for value in found), False
    if "Total analysis time" in text:
        raise TimeError(f"{log} has an analysis time line that does not parse")
    return wall_estimate(log), True


def command_time(log):
    """(seconds, estimated) of one command run from its printed cpu_s.

    The model bench prints its ngspice runs' CPU, and the logic and flow
    benches their whole process CPU.
    """
    text = read_text(log)
    found = COMMAND_CPU.findall(text)
    if len(found) > 1:
        raise TimeError(f"{log} prints cpu_s {len(found)} times")
    if found:
        return number(found[0], f"cpu_s in {log}"), False
    if re.search(r"^cpu_s\b", text, re.M):
        raise TimeError(f"{log} has a cpu_s line that does not parse")
    return wall_estimate(log), True


def runs(folder):
    """Yield (group, bench, kind, log) for every run under a signoff folder.

    group is "" for the clean runs and the fault's folder name for a rerun.
    """
    for here, folders, files in os.walk(folder):
        folders.sort()
        parts = os.path.relpath(here, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        group = parts[1] if parts[0] == "faults" and len(parts) > 5 else ""
        if "run.log.cmd" in files or "run.sp" in files:
            yield group, parts[-2], "deck", os.path.join(here, "run.log")
        elif "command.log.cmd" in files:
            yield group, parts[-2], "command", os.path.join(here, "command.log")


def bench_totals(folder):
    """{(group, bench): [runs, seconds, estimated runs]} and the list of errors."""
    totals, errors = {}, []
    for group, bench, kind, log in runs(folder):
        try:
            seconds, estimated = (deck_time if kind == "deck" else command_time)(log)
        except TimeError as error:
            errors.append(str(error))
            continue
        entry = totals.setdefault((group, bench), [0, 0.0, 0])
        entry[0] += 1
        entry[1] += seconds
        entry[2] += int(estimated)
    return totals, errors


def process_time(path):
    """User plus system seconds of a whole signoff run, from /usr/bin/time -f "%U %S" -o FILE.

    GNU time writes "Command exited with non-zero status N" above the times
    when the command failed, so the last line is read.
    """
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if not lines:
        raise TimeError(f"{path} is empty")
    cells = lines[-1].split()
    if len(cells) != 2:
        raise TimeError(f"{path} ends with {lines[-1]!r}, not user and system seconds")
    return sum(number(cell, f"the process time in {path}") for cell in cells)


def report(folders, process_dir=None, wall=None, out=sys.stdout):
    """Print the table and the totals; return the number of errors."""
    errors, rows, lines, grand, grand_process = [], [], [], 0.0, 0.0
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        if not os.path.isdir(folder):
            errors.append(f"{folder} is missing")
            continue
        totals, found = bench_totals(folder)
        errors += found
        if not totals and not found:
            errors.append(f"{folder} holds no run")

        # List each bench, fault reruns apart
        total = 0.0
        for (group, bench), (count, seconds, estimated) in sorted(totals.items()):
            label = f"{bench}, rerun in faults/{group}" if group else bench
            source = f"estimate: wall time of {estimated} of {count} runs" if estimated else "measured"
            rows.append(f"| {name} | {label} | {count} | {seconds:.0f} | {seconds / count:.1f} | {source} |")
            total += seconds
        grand += total

        # Add the whole signoff run's process CPU
        line = f"bench_times: {name}: {total:.0f} CPU s in its runs"
        if process_dir is not None:
            try:
                spent = process_time(os.path.join(process_dir, f"{name}.txt"))
                grand_process += spent
                line += f", {spent:.0f} CPU s for the whole signoff run"
            except TimeError as error:
                errors.append(str(error))
        lines.append(line)

    # Print the table, then the totals beside the wall time
    print("| Configuration | Bench | Runs | CPU s in all | CPU s a run | Source |", file=out)
    print("|---|---|---|---|---|---|", file=out)
    for row in rows:
        print(row, file=out)
    for line in lines:
        print(line, file=out)
    summary = f"bench_times: {grand:.0f} CPU s in the runs of every configuration"
    if process_dir is not None:
        summary += f", {grand_process:.0f} CPU s for the whole signoff runs"
    if wall is not None:
        summary += f", {wall:.0f} s of wall time"
    print(summary, file=out)
    for error in errors:
        print(f"bench_times: error: {error}", file=out)
    if errors:
        print(f"bench_times: the sum is incomplete, {len(errors)} runs or files gave no time", file=out)
    return len(errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the runs of signoff run folders")
    parser.add_argument("folders", nargs="+", help="signoff run folders, such as build/signoff/picquad")
    parser.add_argument("--process-dir", help="folder of /usr/bin/time files, one NAME.txt a configuration")
    parser.add_argument("--wall", type=float, help="wall time of the whole sign-off in s")
    arguments = parser.parse_args(argv)
    return 1 if report(arguments.folders, arguments.process_dir, arguments.wall) else 0


if __name__ == "__main__":
    sys.exit(main())
