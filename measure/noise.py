#!/usr/bin/env python3
# Folded output noise of a frozen-quad mixer

import argparse
import glob
import math
import os
import re

import waves

SCRIPT = "noise"

# Totals of one device: a MOS as onoise.m.PATH.msky130_..., a resistor in a
# subcircuit as onoise_r.PATH, and a resistor at the top as onoise_RNAME
MOS_TOTAL = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$")
RESISTOR_TOTAL = re.compile(r"^onoise_(?:r\.(.+)|(r[^.]+))$")
RESISTOR_PART = re.compile(r"_(thermal|1overf)$")


def read_raw(path):
    """Read one ASCII noise plot: (frequency, {device path: density in V/rtHz})."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {path}: {error}")

    # Find the variable list and the single point
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise waves.MeasureError(f"{path} is not an ASCII noise plot")
    if points != 1:
        raise waves.MeasureError(f"{path} holds {points} points, not one")
    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 2:
            raise waves.MeasureError(f"{path} has a garbled variable line: {line!r}")
        names.append(fields[1])
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != count + 1:
        raise waves.MeasureError(f"{path} has {len(numbers) - 1} values for {count} variables")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError:
        raise waves.MeasureError(f"{path} has a value that is not a number")
    if names[0] != "frequency":
        raise waves.MeasureError(f"{path} does not start with the frequency")

    # Keep one total a device
    densities = {}
    for name, value in zip(names[1:], values[1:]):
        mos = MOS_TOTAL.match(name)
        resistor = None if mos or RESISTOR_PART.search(name) else RESISTOR_TOTAL.match(name)
        match = mos or resistor
        if match:
            if not math.isfinite(value) or value < 0:
                raise waves.MeasureError(f"{path}: {name} is {value}")
            densities[next(group for group in match.groups() if group)] = value
    if not densities:
        raise waves.MeasureError(f"{path} lists no device contribution")
    return values[0], densities


def read_transfer(path):
    """Read one line 'frequency transfer' written by wrdata."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        frequency, transfer = float(fields[0]), float(fields[1])
    except (OSError, ValueError, IndexError):
        raise waves.MeasureError(f"{path} is not a transfer record")
    if not transfer > 0 or not math.isfinite(transfer):
        raise waves.MeasureError(f"{path} gives a transfer of {transfer}")
    return frequency, transfer


def read_subckt(path, name):
    """Ports and devices of one subcircuit: (ports, {device: (nodes, model)}), in lower case."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise waves.MeasureError(f"cannot read {path}: {error}")

    # Join continuation lines
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the definition
    ports, devices, inside = None, {}, False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            inside = True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword[0] in "xmrd":
            positional = [field.lower() for field in fields[1:] if "=" not in field]
            count = {"m": 4, "r": 2, "d": 2}.get(keyword[0], len(positional) - 1)
            if len(positional) < count or count < 1:
                raise waves.MeasureError(f"{path}: cannot read the device line {line!r}")
            model = positional[count] if len(positional) > count else keyword[0]
            devices[keyword] = (positional[:count], model)
    if ports is None:
        raise waves.MeasureError(f"{path} defines no subcircuit {name}")
    if not devices:
        raise waves.MeasureError(f"{path}: subcircuit {name} holds no device")
    return ports, devices


def ahead_of_quad(path, name, instance, after_nets, supplies=("vdd", "vss")):
    """Device paths of the core that lie ahead of the quad.

    The nets after the quad are the named outputs and every net joined to
    them through resistors (a load drawn as strips in series). A device that
    touches none of them is ahead of the quad.
    """
    ports, devices = read_subckt(path, name)
    after = {net.lower() for net in after_nets}
    missing = after - set(ports)
    if missing:
        raise waves.MeasureError(f"subcircuit {name} has no port {', '.join(sorted(missing))}")

    # Grow the output nets through resistors
    resistors = [set(nodes) - set(supplies) for nodes, model in devices.values() if model == "r" or "res_" in model]
    grown = True
    while grown:
        grown = False
        for nodes in resistors:
            if nodes & after and not nodes <= after:
                after |= nodes
                grown = True
    return sorted(f"{instance}.{device}" for device, (nodes, _) in devices.items() if not after & set(nodes))


def is_device(path, device):
    return path == device or path.startswith(device + ".")


def pick(table, frequency, kind):
    for known, value in table.items():
        if abs(known - frequency) <= 1e-6 * frequency:
            return value
    raise waves.MeasureError(f"no {kind} at {frequency:.6g} Hz")


def folded_noise(plots, transfers, lo, intermediate, harmonics, ahead, core_ahead=()):
    """Return (total, ahead part, after part) at the IF in V/rtHz.

    Sources after the quad are read at the IF. Sources ahead of it are read
    at n fLO +- fIF, weighted by (2/(n pi))^2, and carried to the IF through
    the ratio of the after-quad transfers at the IF and at n fLO +- fIF.
    """
    def is_ahead(device):
        return (any(device.startswith(prefix) for prefix in ahead)
                or any(is_device(device, name) for name in core_ahead))

    # Refuse a source name that matches nothing
    baseband = pick(plots, intermediate, "noise plot")
    unmatched = [prefix for prefix in ahead if not any(device.startswith(prefix) for device in baseband)]
    unmatched += [name for name in core_ahead if not any(is_device(device, name) for device in baseband)]
    if unmatched:
        raise waves.MeasureError(f"no noise source matches {', '.join(unmatched)}")

    after = sum(density ** 2 for device, density in baseband.items() if not is_ahead(device))
    transfer_if = pick(transfers, intermediate, "transfer")

    folded = 0.0
    for harmonic in harmonics:
        weight = (2.0 / (harmonic * math.pi)) ** 2
        for frequency in (harmonic * lo - intermediate, harmonic * lo + intermediate):
            plot = pick(plots, frequency, "noise plot")
            gain = (transfer_if / pick(transfers, frequency, "transfer")) ** 2
            folded += weight * gain * sum(density ** 2 for device, density in plot.items() if is_ahead(device))
    if not any(is_ahead(device) for device in baseband):
        raise waves.MeasureError("no device matches the sources ahead of the quad")
    return math.sqrt(after + folded), math.sqrt(folded), math.sqrt(after)


def main():
    parser = argparse.ArgumentParser(description="folded output noise from frozen-quad noise plots")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz")
    parser.add_argument("--if", dest="intermediate", type=float, required=True, help="output frequency in Hz")
    parser.add_argument("--harmonics", type=int, nargs="+", required=True)
    parser.add_argument("--ahead", nargs="+", required=True, help="device path prefixes ahead of the quad")
    parser.add_argument("--core", metavar="SUBCKT=INSTANCE",
                        help="also take the core's devices that touch no --after net as ahead of the quad")
    parser.add_argument("--after", nargs="+", default=["op", "on"], help="the core's nets after the quad")
    parser.add_argument("--netlist", default="cells.spice", help="netlist holding the core's subcircuit")
    parser.add_argument("--noise", default="noise_*", help="glob of the noise plots")
    parser.add_argument("--transfer", default="transfer_*", help="glob of the transfer records")
    arguments = parser.parse_args()

    def measure():
        plots = {}
        for path in sorted(glob.glob(waves.resolve(arguments.noise))):
            frequency, densities = read_raw(path)
            waves.progress(SCRIPT, f"{os.path.basename(path)}: {len(densities)} sources at {frequency:.6g} Hz")
            plots[frequency] = densities
        transfers = dict(read_transfer(path) for path in sorted(glob.glob(waves.resolve(arguments.transfer))))
        if not plots or not transfers:
            raise waves.MeasureError("no noise plot or no transfer record was found")
        core_ahead = []
        if arguments.core:
            name, _, instance = arguments.core.partition("=")
            if not name or not instance:
                raise waves.MeasureError(f"--core {arguments.core} is not SUBCKT=INSTANCE")
            core_ahead = ahead_of_quad(waves.resolve(arguments.netlist), name, instance, arguments.after)
            waves.progress(SCRIPT, f"ahead of the quad in {instance}: {' '.join(core_ahead)}")
        total, ahead, after = folded_noise(plots, transfers, arguments.lo, arguments.intermediate,
                                           arguments.harmonics, arguments.ahead, core_ahead)
        waves.progress(SCRIPT, f"estimate: {ahead * 1e9:.2f} nV/rtHz folded from ahead of the quad, "
                               f"{after * 1e9:.2f} nV/rtHz after it")
        return [("output_nv", total * 1e9), ("ahead_nv", ahead * 1e9), ("after_nv", after * 1e9)]

    waves.run(SCRIPT, measure)


if __name__ == "__main__":
    main()
