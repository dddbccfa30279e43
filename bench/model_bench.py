#!/usr/bin/env python3
# Picquad model bench

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "measure"))

import waves  # noqa: E402
from model import picquad  # noqa: E402

SCRIPT = "model"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
NGSPICE_ERROR = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*doAnalyses:)", re.IGNORECASE)

# Sweeps of the core, in volts
# The RF span passes the -4 dBm peak at the gates; the LO span passes the
# LO's peak at the quad gates, which the bench checks.
RF_SPAN = 0.45
RF_STEP = 0.01
# The second range's quad current, half the first's, cuts a quad side off
# at about 45 mV, so its pair sweep steps four times finer.
RF_STEP_HIGH = 0.0025
RF_PROBE = 2e-3
LO_SPAN = 0.7
LO_STEP = 0.02
CONDUCTANCE_STEP = 0.02
HEADROOM_LOW = 0.1
HEADROOM_STEP = 0.01
GATE_STEP = 2e-3
LO_HARMONICS = 31
NODE_LOW = 0.05
NODE_MID = 0.8
NODE_STEP = 5e-3
NODE_COARSE = 0.05

# Transient of the core with the modelled LO, RF in volts at the pair's gates
# It runs 19 LO periods; the three phases are averaged over whole periods.
DYNAMIC_RF = 0.01
DYNAMIC_STEP = 5e-12

# Second RF level of both transients, for the outputs' compression with the
# LO running; it swings the outputs about as far as two -20 dBm tones.
DYNAMIC_RF_LARGE = 0.08

# Sweeps of the buffer, in volts
BUFFER_SPAN = 1.2
# The second range's doubled loads swing the buffer gates 1.3 V apart at the
# slow corner as the model compresses.
BUFFER_SPAN_HIGH = 1.6
BUFFER_STEP = 0.02

# LO drive, peak-to-peak differential, unless a row sets lo_vpp
LO_VPP = 0.8

# Transistor gain run
GAIN_PERIODS = 4
SETTLE_PCT = 0.1
SETTLE_DB = 0.02
# The first range's load current settles to 0.1% by some 90 ns at slow.
GAIN_WINDOW = 100e-9
# The second range's quad current settles with about 30 ns at tt, so its
# window starts 40 ns later.
GAIN_WINDOW_HIGH = 120e-9

# Two-tone transistor run: one window a level, whole periods of 10 MHz
TWO_TONE_WINDOWS = (60e-9, 170e-9)
TWO_TONE_LENGTH = 100e-9


class BenchError(Exception):
    pass


def progress(message):
    waves.progress(SCRIPT, message)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# Deck preparation

def inline(path, depth=0):
    """Lines of a deck file with its project includes written out in place."""
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deeply")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        name = match.group(1).strip("\"'")
        for candidate in (os.path.join(ROOT, name), os.path.join(os.path.dirname(path), name)):
            if os.path.isfile(candidate):
                out.extend(inline(candidate, depth + 1))
                break
        else:
            raise BenchError(f"{path}: cannot find the include {name}")
    return out


DEFAULT = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)


def without_defaults(lines, parameters):
    """Deck lines without the deck's own defaults of the parameters the bench sets.

    A deck's .param after the bench's would win, so the default goes; a
    default that shares its line with another name cannot be taken out.
    """
    given = {key.lower() for key in parameters}
    out = []
    for line in lines:
        match = DEFAULT.match(line)
        names = [name.lower() for name, _ in PAIR.findall(match.group(1))] if match else []
        if not given.intersection(names):
            out.append(line)
            continue
        if len(names) != 1:
            raise BenchError(f"the line {line.strip()!r} sets {', '.join(names)} together; give each its own .param")
    return out


def prepare(deck, folder, name, parameters):
    """Write a runnable copy of a bench deck with the corner's header and cells."""
    lines = inline(os.path.join(ROOT, deck))
    title, body = lines[0], without_defaults(lines[1:], parameters)
    text = [title,
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}"]
    text += [f".param {key}={value:.9g}" for key, value in parameters.items()]
    text += body
    # Reach the project through a link in the run folder, because ngspice
    # lowercases a .model line and with it a path such as d_cosim's image
    link = os.path.join(folder, "project")
    if not os.path.islink(link):
        os.symlink(ROOT, link)
    text = [line.replace("$ROOT", "./project") for line in text]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return path


def gain_range():
    """GSEL of the row in hand: 0 for the first range unless a row sets gsel."""
    text = os.environ.get("SIGNOFF_GSEL", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_GSEL reads {text!r}, not 0 or 1")
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_GSEL reads {text!r}, not 0 or 1")
    return int(value)


def ngspice(deck, folder, name, parameters=None, outputs=()):
    """Run one deck in the run folder, in the row's gain range, and return its CPU seconds."""
    path = prepare(deck, folder, name, dict(parameters or {}, gsel=gain_range()))
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    log = os.path.join(folder, name + ".log")
    begin = os.times()
    # Keep ngspice's notes apart, so that they cannot split an echoed line
    notes = os.path.join(folder, name + ".notes")
    with open(log, "w") as handle, open(notes, "w") as note_handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=note_handle)
    end = os.times()
    cpu = (end.children_user + end.children_system) - (begin.children_user + begin.children_system)
    with open(log) as handle:
        text = handle.read()
    with open(notes) as handle:
        note_text = handle.read()
    errors = [line for line in (text + "\n" + note_text).splitlines() if NGSPICE_ERROR.match(line.strip())]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + log}")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise BenchError(f"{name} wrote no {', '.join(missing)}; see {log}")
    progress(f"{name}: {cpu:.1f} CPU s")
    return cpu, text


# Result files

def read_values(path):
    """Read 'name = number' lines written by ngspice's print."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition("=")
                if equals:
                    values[name.strip()] = float(value.split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not values:
        raise BenchError(f"{path} holds no value")
    return values


def read_table(path, columns):
    """Read a wrdata table with a header line; the first column is the scale."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} holds no data")
    header = rows[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array(rows[1:], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path} holds a cell that is not a number ({error})")
    if data.ndim != 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise BenchError(f"{path} is garbled")
    table = {"scale": data[:, 0]}
    for column in columns:
        table[column] = data[:, header.index(column)]
    return table


def read_echo(text, tag):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"cannot read the line {line!r}")
    if not rows:
        raise BenchError(f"the deck echoed no {tag}")
    if len(set(map(len, rows))) != 1:
        raise BenchError(f"the deck's {tag} rows differ in length")
    return np.array(rows)


def complex_table(table, real, imaginary):
    return table[real] + 1j * table[imaginary]


def complex_value(values, real, imaginary):
    try:
        return values[real] + 1j * values[imaginary]
    except KeyError as error:
        raise BenchError(f"no value {error}")


# Kit mismatch

PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def kit_folder():
    """Folder of the kit's continuous models, as the corner's header names it."""
    with open(environment("SIGNOFF_HEADER")) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match and match.group(1).endswith("models_global.spice"):
                return os.path.dirname(match.group(1))
    raise BenchError("the header includes no models_global.spice")


def evaluate(expression, names, depth=0):
    """Value of a SPICE expression with the mismatch draw set to one sigma."""
    if depth > 20:
        raise BenchError(f"the kit's expression {expression} nests too deeply")
    text = expression.strip("{}'").replace("^", "**")
    text = re.sub(r"AGAUSS\([^)]*\)", "gauss", text, flags=re.IGNORECASE)
    scope = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}
    for name in set(re.findall(r"[A-Za-z_]\w*", text)) - set(scope):
        key = name.lower()
        if key in names:
            value = names[key]
            scope[name] = evaluate(value, names, depth + 1) if isinstance(value, str) else value
        else:
            scope[name] = 1.0
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except Exception as error:
        raise BenchError(f"cannot evaluate the kit's expression {expression}: {error}")


def kit_names(folder):
    """Numeric parameters of the kit's global file and of the corner's parameter files."""
    names = {}
    paths = [os.path.join(folder, "models_global.spice")]
    with open(environment("SIGNOFF_HEADER")) as handle:
        paths += [match.group(1) for match in map(INCLUDE.match, handle) if match and "parameters_" in match.group(1)]
    for path in paths:
        with open(path) as handle:
            for name, value in PAIR.findall(handle.read()):
                try:
                    names[name.lower()] = float(value)
                except ValueError:
                    names[name.lower()] = value
    return names


def kit_block(folder, source, device):
    with open(os.path.join(folder, source)) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+sky130_fd_pr__" + device + r"\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"the kit has no subcircuit {device}")
    return [line for line in match.group(0).splitlines() if not line.lstrip().startswith("*")]


def kit_mismatch(folder, device, width, length):
    """One-sigma threshold shift of one MOS from the kit's mismatch terms."""
    names = kit_names(folder)
    for line in kit_block(folder, "models_fet.spice", device):
        for name, value in PAIR.findall(line):
            names.setdefault(name.lower(), value)
    if "delvto" not in names:
        raise BenchError(f"the kit's {device} sets no delvto")
    names.update({"w": width, "l": length, "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0})
    return abs(evaluate(names["delvto"], dict(names, gauss=1.0)) - evaluate(names["delvto"], dict(names, gauss=0.0)))


def kit_resistor_mismatch(folder, device, width, length):
    """Relative one-sigma change of a poly resistor: its body and head in series."""
    names = kit_names(folder)
    lines = kit_block(folder, "models_resistors.spice", device)
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    models = {}
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".model":
            models[fields[1].lower()] = dict((key.lower(), value) for key, value in PAIR.findall(line))
        elif fields and fields[0].lower() in (".param", ".subckt"):
            for name, value in PAIR.findall(line):
                names.setdefault(name.lower(), value)
    names.update({"w": width, "l": length, "mult": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0})
    total, variance = 0.0, 0.0
    for line in joined:
        fields = line.split()
        if not fields or fields[0][0].lower() != "r" or len(fields) < 4:
            continue
        element = dict((key.lower(), value) for key, value in PAIR.findall(line))
        model = models.get(fields[3].lower())
        if model is None or "rsh" not in model:
            raise BenchError(f"the kit's {device} has no sheet resistance for {fields[0]}")
        w, l = evaluate(element["w"], names), evaluate(element["l"], names)
        local = dict(names, w=w, l=l)
        nominal = evaluate(model["rsh"], dict(local, gauss=0.0))
        drawn = evaluate(model["rsh"], dict(local, gauss=1.0))
        resistance = nominal * l / w
        total += resistance
        variance += ((drawn - nominal) * l / w) ** 2
    if not total > 0:
        raise BenchError(f"the kit's {device} has no resistor element")
    return math.sqrt(variance) / total


# Devices by connectivity

def subckt_devices(path, name):
    """(model, nodes, parameters) of each device line of one subcircuit."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = True
        elif inside and fields[0].lower() == ".ends":
            return devices
        elif inside and fields[0][0].lower() == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = dict((key.lower(), float(value)) for key, value in PAIR.findall(line)
                              if re.fullmatch(r"[-+0-9.eE]+", value))
            devices.append((positional[-1].lower().replace("sky130_fd_pr__", ""),
                            [node.lower() for node in positional[:-1]], parameters))
    raise BenchError(f"{path} defines no subcircuit {name}")


def range_levels(gsel):
    """Logic levels of the range's control nets: the pin, its buffered copy and its inverse."""
    return {"gsel": gsel, "gsel_buf": gsel, "gselb": 1 - gsel}


def switch_nets(devices, levels):
    """Map of each net to one name for the nets that MOS switches on a control net join.

    A PMOS is on with its gate low and an NMOS with its gate high; each
    closed switch's drain and source become one net.
    """
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for model, nodes, _ in devices:
        if len(nodes) != 4 or nodes[1] not in levels:
            continue
        if model.startswith("pfet"):
            closed = levels[nodes[1]] == 0
        elif model.startswith("nfet"):
            closed = levels[nodes[1]] == 1
        else:
            continue
        if closed:
            # Keep a supply's name for the joined net
            first, second = sorted((find(nodes[0]), find(nodes[2])), key=lambda net: net not in ("vdd", "vss"))
            if first != second:
                parent[second] = first
    return find


def switched(devices, levels):
    """Whether any MOS of a subcircuit has its gate on a control net."""
    return any(len(nodes) == 4 and nodes[1] in levels and model[:4] in ("pfet", "nfet")
               for model, nodes, _ in devices)


def group_sigma(folder, model, instances):
    """Sigma of a group of parallel fingers, each weighted by its width."""
    total = sum(parameters["w"] for parameters in instances)
    if not instances or not total > 0:
        raise BenchError(f"no {model} device was found")
    variance = sum((parameters["w"] / total * kit_mismatch(folder, model, parameters["w"], parameters["l"])) ** 2
                   for parameters in instances)
    return math.sqrt(variance)


def matched_sigma(folder, devices, model, gate_nets, side_nets, net=lambda name: name):
    """Threshold sigma of one device of a matched group, from the fingers of each.

    net names each gate net as a switch joins it, so sections switched in
    parallel count as one group.
    """
    groups = {}
    gates = {net(name) for name in gate_nets}
    for name, nodes, parameters in devices:
        if name != model or net(nodes[1]) not in gates:
            continue
        side = [node for node in (nodes[0], nodes[2]) if node in side_nets]
        if not side:
            continue
        groups.setdefault((net(nodes[1]), side[0]), []).append(parameters)
    if len(groups) < 2:
        raise BenchError(f"found {len(groups)} groups of {model} on {', '.join(gate_nets)}, not a matched set")
    return max(group_sigma(folder, model, group) for group in groups.values()), len(groups)


def load_sigma(folder, devices, output, supply="vdd", net=lambda name: name):
    """Relative sigma of the series strips from the supply to one output.

    net names each node as the range's closed switches join it, so a strip
    that a shunt shorts is left out.
    """
    resistors = [(name, [net(node) for node in nodes[:2]], parameters)
                 for name, nodes, parameters in devices if name.startswith("res_high_po")]
    resistors = [item for item in resistors if item[1][0] != item[1][1]]
    chain, node, seen = [], net(output), set()
    while node != net(supply):
        step = [index for index, item in enumerate(resistors) if node in item[1] and index not in seen]
        if len(step) != 1:
            raise BenchError(f"cannot follow the load from {output} at {node}")
        seen.add(step[0])
        name, nodes, parameters = resistors[step[0]]
        width = parameters.get("w") or float(name.split("_")[-1].replace("p", "."))
        chain.append((width, parameters["l"]))
        node = nodes[1] if nodes[0] == node else nodes[0]
    total = sum(length / width for width, length in chain)
    variance = sum((length / width / total * kit_resistor_mismatch(folder, "res_high_po", width, length)) ** 2
                   for width, length in chain)
    return math.sqrt(variance)


# Model parameters from the blocks

def divider_function(table, column):
    """Complex transfer against frequency from an AC table, refused outside its range."""
    frequency = table["scale"]
    value = complex_table(table, column + "_re", column + "_im") / complex_table(table, "ref_re", "ref_im")

    def transfer(at):
        if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
            raise picquad.ModelError(f"no input divider at {at:.6g} Hz")
        return complex(np.interp(at, frequency, value.real) + 1j * np.interp(at, frequency, value.imag))
    return transfer


def operating_point(folder):
    cpu, _ = ngspice("bench/model_op.spice", folder, "model_op", {},
                     outputs=["model_op.txt", "model_rf.dat", "model_lo.dat"])
    values = read_values(os.path.join(folder, "model_op.txt"))
    rf = read_table(os.path.join(folder, "model_rf.dat"),
                    ["gates_re", "gates_im", "pins_re", "pins_im", "source_re", "source_im"])
    lo = read_table(os.path.join(folder, "model_lo.dat"), ["gates_re", "gates_im", "source_re", "source_im"])

    # Name the LO path's transfer at each odd harmonic
    transfer = {}
    for frequency, gates, source in zip(lo["scale"], complex_table(lo, "gates_re", "gates_im"),
                                        complex_table(lo, "source_re", "source_im")):
        harmonic = int(round(frequency / picquad.LO_FREQUENCY))
        if abs(harmonic * picquad.LO_FREQUENCY - frequency) > 1e-6 * frequency or harmonic % 2 == 0:
            raise BenchError(f"the LO table holds {frequency:.6g} Hz, not an odd harmonic")
        transfer[harmonic] = gates / source
    if sorted(transfer) != list(range(1, LO_HARMONICS + 1, 2)):
        raise BenchError("the LO table misses odd harmonics")

    # Divide the RF from the pins and from the source
    pins = dict(rf, ref_re=rf["pins_re"], ref_im=rf["pins_im"])
    source = dict(rf, ref_re=rf["source_re"], ref_im=rf["source_im"])
    return cpu, values, transfer, divider_function(pins, "gates"), divider_function(source, "gates")


def lo_coefficients(lo_transfer, amplitude):
    """Cosine and sine amplitudes of the LO at the quad gates, by harmonic."""
    coefficients = {}
    for harmonic, value in picquad.driver_harmonics(LO_HARMONICS, amplitude).items():
        coefficients[f"lo_a{harmonic}"] = value * lo_transfer[harmonic].real
        coefficients[f"lo_b{harmonic}"] = -value * lo_transfer[harmonic].imag
    return coefficients


def dynamic_conversion(rows, amplitude=DYNAMIC_RF):
    """Complex conversion K of the transient, Re(A K)/2 at DC for an RF A cos(wt + phase).

    The in-phase and anti-phase windows give the signal and the offset, so
    the offset is taken out of the quadrature window.
    """
    if len(rows) != 1 or len(rows[0]) != 3:
        raise BenchError("the transient echoed no single row of three windows")
    in_phase, anti_phase, quadrature = rows[0]
    signal = (in_phase - anti_phase) / 2.0
    if not abs(signal) > 0:
        raise BenchError("the transient's output did not follow the RF")
    quadrature -= (in_phase + anti_phase) / 2.0
    return 2.0 * (signal - 1j * quadrature) / amplitude


def output_resistance(free, held):
    """Output resistance with the LO running: free output voltage over held output current.

    Both are the in-phase signal, the offset taken out with the RF turned over.
    """
    return output_signal(free, held)[0]


def output_signal(free, held):
    """Resistance and free output voltage of one RF level's pair of transients."""
    if len(free) != 1 or len(free[0]) != 2 or len(held) != 1 or len(held[0]) not in (2, 3):
        raise BenchError("the free and held transients echoed no single row each")
    voltage = (free[0][0] - free[0][1]) / 2.0
    current = (held[0][0] - held[0][1]) / 2.0
    if not abs(current) > 0:
        raise BenchError("the held transient's output did not follow the RF")
    # Current drawn from op more than from on pulls op below on
    resistance = -voltage / current
    if not resistance > 0:
        raise BenchError(f"the output resistance with the LO running reads {resistance:.4g} ohm")
    return resistance, voltage


def output_compression(small, large):
    """k in V = R i (1 + k V^2), from the resistance with the LO running at two RF levels.

    Each level is its (free, held) rows. The RF at the LO frequency gives a
    DC output, which the outputs carry as they would a slow IF.
    """
    resistance_small, voltage_small = output_signal(*small)
    resistance_large, voltage_large = output_signal(*large)
    if not abs(voltage_large) > 2 * abs(voltage_small):
        raise BenchError(f"the larger RF swung the outputs {voltage_large:.3g} V, not well beyond "
                         f"the smaller's {voltage_small:.3g} V")
    # R(V) = R (1 + k V^2) at each level, solved for k
    return ((resistance_large - resistance_small)
            / (resistance_small * voltage_large ** 2 - resistance_large * voltage_small ** 2))


def core_sweeps(folder, values, amplitude, lo_transfer):
    rf_step = RF_STEP_HIGH if gain_range() else RF_STEP
    parameters = {"alo": amplitude, "rfspan": RF_SPAN, "rfstep": rf_step, "rfprobe": RF_PROBE,
                  "lospan": LO_SPAN, "lostep": LO_STEP, "gstep": CONDUCTANCE_STEP, "vlow": HEADROOM_LOW,
                  "vop": values["op_v"], "vtop": values["op_v"] + 2 * HEADROOM_STEP, "vstep": HEADROOM_STEP,
                  "bleedstep": GATE_STEP, "rfac": DYNAMIC_RF, "rfac2": DYNAMIC_RF_LARGE, "tstep": DYNAMIC_STEP}
    parameters.update(lo_coefficients(lo_transfer, lo_vpp() / 2))
    columns = {"model_pair_pos.dat": ["iop", "ion", "vsp", "vsn"], "model_pair_neg.dat": ["iop", "ion", "vsp", "vsn"],
               "model_commutation_pos.dat": ["iop", "ion"], "model_commutation_neg.dat": ["iop", "ion"],
               "model_headroom.dat": ["iop", "istrip"],
               "model_bleed.dat": ["iop", "ion"]}
    cpu, log = ngspice("bench/model_core.spice", folder, "model_core", parameters, outputs=list(columns))
    tables = {name: read_table(os.path.join(folder, name), names) for name, names in columns.items()}
    conductance = read_echo(log, "conductance")
    dynamic = dynamic_conversion(read_echo(log, "dynamic"))
    resistance = output_resistance(read_echo(log, "freerun"), read_echo(log, "dynamic"))
    compression = output_compression((read_echo(log, "freerun"), read_echo(log, "dynamic")),
                                     (read_echo(log, "freerun2"), read_echo(log, "dynamic2")))

    # Force the quad source node in a deck of its own
    # The coarse sweep steps evenly to one step past the supply, since the
    # side that the pair sweep cuts off lifts its node to within tens of
    # millivolts of it, and the sweep's last point can fall short by a
    # rounding.
    top = values["vdd_v"] + NODE_COARSE
    count = math.ceil((top - NODE_MID) / NODE_COARSE)
    coarse = (top - NODE_MID) / count
    node = {"alo": amplitude, "vop": values["op_v"], "nodelow": NODE_LOW, "nodemid": NODE_MID, "nodestep": NODE_STEP,
            "nodeabove": NODE_MID + coarse, "nodehigh": top, "nodecoarse": coarse}
    outputs = ["model_node.dat", "model_node_high.dat"]
    spent, _ = ngspice("bench/model_node.spice", folder, "model_node", node, outputs=outputs)
    cpu += spent
    tables.update({name: read_table(os.path.join(folder, name), ["iop", "ion", "inode"]) for name in outputs})
    return cpu, tables, conductance, dynamic, resistance, compression


def output_sweeps(folder, values, amplitude):
    span = BUFFER_SPAN_HIGH if gain_range() else BUFFER_SPAN
    parameters = {"alo": amplitude, "vop": values["op_v"], "vbp": values["bp_v"], "bufspan": span,
                  "bufstep": BUFFER_STEP, "sinkstep": GATE_STEP}
    outputs = ["model_lowpass_op.txt", "model_lowpass_bp.txt", "model_buffer_out.txt",
               "model_source_rf.dat", "model_buffer.dat", "model_sink.dat"]
    cpu, _ = ngspice("bench/model_out.spice", folder, "model_out", parameters, outputs=outputs)
    read = {name: read_values(os.path.join(folder, name)) for name in outputs if name.endswith(".txt")}
    read["model_source_rf.dat"] = read_table(os.path.join(folder, "model_source_rf.dat"),
                                             ["zsource_re", "zsource_im", "iout_re", "iout_im"])
    read["model_buffer.dat"] = read_table(os.path.join(folder, "model_buffer.dat"), ["vout", "vcm"])
    read["model_sink.dat"] = read_table(os.path.join(folder, "model_sink.dat"), ["voutp", "voutn"])
    return cpu, read


def differential(table):
    """Differential current drawn by the core from its held outputs, I(op) - I(on)."""
    return table["ion"] - table["iop"]


def build_mixer(values, lo_transfer, divider, divider_source, tables, conductance, out, dynamic=None,
                resistance=None, compression=0.0):
    """The model at this corner, from the blocks' sweeps and operating point."""
    pair = picquad.PairTransfer(tables["model_pair_pos.dat"]["scale"], differential(tables["model_pair_pos.dat"]),
                                differential(tables["model_pair_neg.dat"]))
    commutation = picquad.Commutation(tables["model_commutation_pos.dat"]["scale"],
                                      differential(tables["model_commutation_pos.dat"]),
                                      differential(tables["model_commutation_neg.dat"]), RF_PROBE, pair.slope)
    conductance = picquad.OutputConductance(conductance[:, 0], conductance[:, 1])

    # Quad source: its capacitance at 3.1 GHz, its DC load with the node forced, and where the pair sweep left it
    rf = out["model_source_rf.dat"]
    index = int(np.argmin(abs(rf["scale"] - picquad.RF_FREQUENCY)))
    if abs(rf["scale"][index] - picquad.RF_FREQUENCY) > 1e6:
        raise BenchError("the quad source was not read at 3.1 GHz")
    admittance_rf = 1.0 / (rf["zsource_re"][index] + 1j * rf["zsource_im"][index])
    source_capacitance = admittance_rf.imag / (2 * math.pi * picquad.RF_FREQUENCY)
    node = source_node(tables, pair.knee, source_capacitance)

    # Loads from strips of their own size
    load_conductance = values["strip_i"] / (values["vdd_v"] - values["op_v"])

    # Lowpass elements: drive the core outputs, then the buffer gates, with the other held
    omega = 2 * math.pi * picquad.IF_FREQUENCY
    driven = out["model_lowpass_op.txt"]
    series_resistance = 0.5 / driven["ibp_re"]
    output_admittance = -2.0 * complex_value(driven, "iop_re", "iop_im") - 1.0 / series_resistance
    gates = out["model_lowpass_bp.txt"]
    gate_admittance = -2.0 * complex_value(gates, "ibp_re", "ibp_im") - 1.0 / series_resistance
    lowpass = (output_admittance.imag / omega, series_resistance, gate_admittance.imag / omega)

    # Buffer: DC sweep and its output pole
    sweep = out["model_buffer.dat"]
    buffer_admittance = 1.0 / complex_value(out["model_buffer_out.txt"], "zbuf_re", "zbuf_im")
    pole = buffer_admittance.real / (2 * math.pi * buffer_admittance.imag / omega)
    buffer = picquad.Buffer(sweep["scale"], sweep["vout"], pole)

    # Headroom of one output at the plateau, loads' current taken out
    headroom_table = tables["model_headroom.dat"]
    headroom = picquad.Headroom(headroom_table["scale"], headroom_table["istrip"] - headroom_table["iop"],
                                values["op_v"])

    mixer = picquad.Mixer(divider, divider_source, pair, commutation, conductance, lo_transfer,
                          node, load_conductance, lowpass, buffer, headroom,
                          lo_amplitude=lo_vpp() / 2, dynamic=dynamic,
                          output_resistance=resistance, compression=compression)
    details = {"source_capacitance": source_capacitance, "node_conductance": node.conductance, "lowpass": lowpass,
               "pole": pole, "output_conductance_plateau": output_admittance.real}
    return mixer, details


def source_node(tables, knee, capacitance):
    """The quad source node from its forced sweep and the pair sweeps at both LO plateaus.

    The forced node is sp. Its source's current is what the node sends out,
    so the devices take its negative; the held outputs give what the quad
    passes, I(on) - I(op) at the plateau where sp's conducting device feeds
    on. The node voltage at each gate voltage averages sp, and sn with the
    gates turned over, at both plateaus.
    """
    forced = {name: np.concatenate((tables["model_node.dat"][name], tables["model_node_high.dat"][name]))
              for name in ("scale", "iop", "ion", "inode")}
    positive, negative = tables["model_pair_pos.dat"], tables["model_pair_neg.dat"]
    if not np.allclose(positive["scale"], negative["scale"]):
        raise BenchError("the pair sweeps at the two plateaus differ in their gate voltages")
    gate_node = (positive["vsp"] + negative["vsp"] + positive["vsn"][::-1] + negative["vsn"][::-1]) / 4.0
    return picquad.SourceNode(forced["scale"], -forced["inode"], forced["ion"] - forced["iop"],
                              positive["scale"], gate_node, capacitance, knee)


def offset(folder, mixer, values, tables, out):
    """Output offset sigma from the kit's mismatch terms and the devices' areas."""
    kit = kit_folder()
    netlist = environment("SIGNOFF_NETLIST")
    core = subckt_devices(netlist, "gilbert_core")
    bias = subckt_devices(netlist, "bias")
    buffer = subckt_devices(netlist, "buffer")

    # Follow the range's switches: the load shunts in the core, the bleed gates in the bias
    levels = range_levels(gain_range())
    if not switched(core, levels) or not switched(bias, levels):
        raise BenchError("the core or the bias has no device switched by the gain range")
    load_net, gate_net = switch_nets(core, levels), switch_nets(bias, levels)
    quad, _ = matched_sigma(kit, core, "nfet_01v8", {"lp", "ln"}, {"op", "on"})
    pair, _ = matched_sigma(kit, core, "nfet_01v8", {"gp", "gn"}, {"sp", "sn"})
    bleed, _ = matched_sigma(kit, core, "pfet_01v8", {"vbp"}, set(
        node for _, nodes, _ in core for node in nodes if node.startswith("bc")), net=gate_net)
    follower, _ = matched_sigma(kit, buffer, "nfet_03v3_nvt", {"bp", "bn"}, {"outp", "outn"})
    sink, _ = matched_sigma(kit, buffer, "nfet_01v8", {"vbn"}, {"outp", "outn"})
    loads = [load_sigma(kit, core, output, net=load_net) for output in ("op", "on")]

    # Bleed and sink gains from their gate steps
    bleed_table = tables["model_bleed.dat"]
    bleed_gm = abs(np.polyfit(bleed_table["scale"], bleed_table["iop"] + bleed_table["ion"], 1)[0]) / 2.0
    sink_table = out["model_sink.dat"]
    sink_gain = abs(np.polyfit(sink_table["scale"], sink_table["voutp"], 1)[0])

    imbalance = math.hypot(abs(mixer.pair.slope) * pair, bleed_gm * bleed)
    sigma, parts = picquad.offset_sigma(
        load_drop=values["vdd_v"] - values["op_v"], load_sigma=max(loads),
        load_share=mixer.load_conductance / mixer.output_conductance, standing_current=values["strip_i"],
        duty_slope=mixer.duty_slope, quad_sigma=quad, imbalance_sigma=imbalance,
        output_resistance=1.0 / mixer.output_conductance, buffer_gain=abs(mixer.buffer.gain),
        follower_sigma=follower, sink_sigma=sink, sink_gain=sink_gain)
    progress("offset sigma parts: " + ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in parts.items()))
    progress(f"threshold sigma: quad {quad * 1e3:.2f} mV, pair {pair * 1e3:.2f} mV, bleed {bleed * 1e3:.2f} mV, "
             f"follower {follower * 1e3:.2f} mV, sink {sink * 1e3:.2f} mV; load {max(loads) * 100:.3f} %")
    return sigma


def noise(folder):
    """The noise bench's folded estimate, run again at this corner."""
    import tomllib
    with open(os.path.join(ROOT, "signoff", "picquad.toml"), "rb") as handle:
        configuration = tomllib.load(handle)
    bench = next((item for item in configuration.get("bench", []) if item.get("name") == "noise"), None)
    if bench is None or "deck" not in bench or "post" not in bench:
        raise BenchError("signoff/picquad.toml has no noise bench with a deck and a post script")
    cpu, _ = ngspice(bench["deck"], folder, "model_noise", {})
    result = subprocess.run(bench["post"], shell=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder),
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    if result.returncode != 0 or "output_nv" not in figures:
        raise BenchError("the noise script failed")
    return cpu, float(figures["output_nv"])


def lo_vpp():
    return float(os.environ.get("SIGNOFF_LO_VPP", LO_VPP))


def transistor_gain(folder):
    """Short transistor gain run with its own settling check."""
    window = GAIN_WINDOW_HIGH if gain_range() else GAIN_WINDOW
    cpu, log = ngspice("bench/model_gain.spice", folder, "model_gain", {"lo_vpp": lo_vpp(), "gwin": window},
                       outputs=["model_gain.dat"])
    settle = read_echo(log, "settle_pct")[-1][0]
    if not settle <= SETTLE_PCT:
        raise BenchError(f"the transistor run moved {settle:.3g} % before its window, more than {SETTLE_PCT} %")
    import gain as gain_measure
    record = os.path.join(folder, "model_gain.dat")
    try:
        value, vin, vout = gain_measure.conversion_gain(record, picquad.RF_FREQUENCY, picquad.IF_FREQUENCY,
                                                        GAIN_PERIODS)
        halves = [gain_measure.conversion_gain(record, picquad.RF_FREQUENCY, picquad.IF_FREQUENCY,
                                               GAIN_PERIODS // 2, start)[0]
                  for start in (window, window + GAIN_PERIODS / 2 / picquad.IF_FREQUENCY)]
    except waves.MeasureError as error:
        raise BenchError(f"transistor run: {error}")

    # Check that the gain itself has settled across the window
    if not abs(halves[1] - halves[0]) <= SETTLE_DB:
        raise BenchError(f"the transistor gain moved {halves[1] - halves[0]:+.3f} dB across its window")
    progress(f"transistor run: vin {vin * 1e3:.3f} mV, vout {vout * 1e3:.3f} mV, bias and output settled within "
             f"{settle:.3f} %, gain within {abs(halves[1] - halves[0]):.3f} dB across the window")
    return cpu, value, settle


def transistor_two_tone(folder):
    """Two-tone transistor run, two levels in one record, with its own settling check."""
    cpu, _ = ngspice("bench/model_two_tone.spice", folder, "model_two_tone", {"lo_vpp": lo_vpp()},
                     outputs=["model_two_tone.dat"])
    import two_tone as two_tone_measure
    try:
        figures = two_tone_measure.measure(os.path.join(folder, "model_two_tone.dat"),
                                           (picquad.RF_FREQUENCY, picquad.SECOND_TONE), picquad.LO_FREQUENCY,
                                           TWO_TONE_WINDOWS, TWO_TONE_LENGTH)
    except waves.MeasureError as error:
        raise BenchError(f"two-tone transistor run: {error}")
    return cpu, figures


def write_two_tone(path, mixer, start=-50.0, step=1.0):
    """Write the two-tone sweep up to the pair's input range, for the datasheet's plot."""
    levels = np.arange(start, mixer.input_range_dbm(2), step)
    fundamental, lower, upper = mixer.two_tone(levels)
    with open(path, "w") as handle:
        handle.write("level_dbm,fundamental_dbm,lower_dbm,upper_dbm\n")
        for row in zip(levels, fundamental, lower, upper):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    progress(f"wrote {len(levels)} two-tone levels to {path}")


def build(folder):
    """Run the blocks' simulations at this corner and build the model from them."""
    cpu = 0.0

    # Operating point and the LO at the quad gates
    spent, values, lo_transfer, divider, divider_source = operating_point(folder)
    cpu += spent
    _, lo = picquad.lo_at_gates(lo_transfer, 1.0 / picquad.LO_FREQUENCY, lo_vpp() / 2)
    amplitude = picquad.plateau(lo)
    if np.abs(lo).max() > LO_SPAN:
        raise BenchError(f"the LO at the gates reaches {np.abs(lo).max():.3g} V, beyond the {LO_SPAN} V sweep")
    progress(f"LO plateau at the quad gates {amplitude * 1e3:.1f} mV differential, peak {np.abs(lo).max() * 1e3:.1f} mV")

    # Sweeps of the core, lowpass and buffer
    spent, tables, conductance, dynamic, resistance, compression = core_sweeps(folder, values, amplitude,
                                                                               lo_transfer)
    cpu += spent
    spent, out = output_sweeps(folder, values, amplitude)
    cpu += spent
    mixer, details = build_mixer(values, lo_transfer, divider, divider_source, tables, conductance, out, dynamic,
                                 resistance, compression)
    dc_only, _ = build_mixer(values, lo_transfer, divider, divider_source, tables, conductance, out)
    correction = mixer.correction
    progress(f"quad RF path at the LO frequency against the frozen pole: {picquad.db(abs(correction)):+.3f} dB, "
             f"{math.degrees(np.angle(correction)):+.2f} degrees")
    progress(f"pair gm {mixer.pair.slope * 1e3:.3f} mS, source node {details['node_conductance'] * 1e3:.2f} mS against "
             f"{details['source_capacitance'] * 1e15:.1f} fF, loads {1 / mixer.load_conductance:.0f} ohm, "
             f"average output conductance {mixer.average_conductance * 1e3:.3f} mS, "
             f"{mixer.output_conductance * 1e3:.3f} mS with the LO running, compression "
             f"{mixer.compression:+.4f} /V^2")
    c1, r2, c2 = details["lowpass"]
    progress(f"lowpass C1 {c1 * 1e15:.1f} fF, R2 {r2:.0f} ohm, C2 {c2 * 1e15:.1f} fF; buffer gain "
             f"{mixer.buffer.gain:.4f}, pole {details['pole'] / 1e9:.3f} GHz; headroom {mixer.headroom.swing * 1e3:.0f} mV")
    return cpu, mixer, dc_only, values, tables, out


def compare_two_tone(folder):
    """The model's intercept beside a two-tone transistor run at this corner."""
    progress(f"two-tone check at corner {os.environ.get('SIGNOFF_CORNER', '?')}, {environment('SIGNOFF_VDD')} V, "
             f"{environment('SIGNOFF_TEMP')} C")
    cpu, mixer, _, _, _, _ = build(folder)
    iip3 = mixer.iip3_dbm()
    progress(f"model IIP3 {iip3:.2f} dBm")
    spent, figures = transistor_two_tone(folder)
    cpu += spent
    error = abs(iip3 - figures["iip3_dbm"])
    progress(f"model {iip3:.2f} dBm, transistors {figures['iip3_dbm']:.2f} dBm, products' slopes "
             f"{figures['slope_lower']:.2f} and {figures['slope_upper']:.2f}; {cpu:.1f} CPU s in ngspice")
    figures.update({"model_iip3_dbm": iip3, "model_error_db": error, "cpu_s": cpu})
    return figures


def main():
    folder = environment("SIGNOFF_DIR")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {environment('SIGNOFF_VDD')} V, "
             f"{environment('SIGNOFF_TEMP')} C")
    cpu, mixer, dc_only, values, tables, out = build(folder)

    # Gain chain
    terms = mixer.chain()
    for name, value in terms.items():
        progress(f"{name} {value:+.3f}")
    gain = sum(terms.values())

    # Compression and intercept
    p1db = mixer.p1db_dbm()
    iip3 = mixer.iip3_dbm()
    progress(f"model P1dB {p1db:.2f} dBm, IIP3 {iip3:.2f} dBm")
    write_two_tone(os.path.join(folder, "model_two_tone.csv"), mixer)
    small = mixer.single_tone([-40.0])[0] + 40.0
    progress(f"time-domain gain at -40 dBm {small:.3f} dB against the chain's {gain:.3f} dB")
    if abs(small - gain) > 0.1:
        raise BenchError("the time-domain path and the gain chain disagree")

    # Offset, skew and noise
    sigma = offset(folder, mixer, values, tables, out)
    skew = mixer.skew_deg()
    spent, noise_nv = noise(folder)
    cpu += spent
    progress(f"noise {noise_nv:.2f} nV/rtHz at 1 MHz, an estimate from .noise with the quad frozen, folded")

    # Transistor gain run
    spent, transistor, settle = transistor_gain(folder)
    cpu += spent
    gain_dc = dc_only.gain_db()
    progress(f"model {gain:.3f} dB, transistors {transistor:.3f} dB; from the DC-derived terms alone "
             f"{gain_dc:.3f} dB; {cpu:.1f} CPU s in ngspice")

    figures = dict(terms)
    figures.update({
        "gain_db": gain,
        "transistor_gain_db": transistor,
        "gain_error_db": abs(gain - transistor),
        "gain_dc_db": gain_dc,
        "gain_dc_error_db": abs(gain_dc - transistor),
        "p1db_dbm": p1db,
        "iip3_dbm": iip3,
        "skew_deg": skew,
        "offset_sigma_mv": sigma * 1e3,
        "noise_nv": noise_nv,
        "pair_gm_ms": abs(mixer.pair.slope) * 1e3,
        "lo_plateau_mv": mixer.plateau * 1e3,
        "headroom_mv": mixer.headroom.swing * 1e3,
        "settle_pct": settle,
        "cpu_s": cpu,
    })
    return figures


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["--two-tone"]):
            raise BenchError(f"unknown arguments {' '.join(sys.argv[1:])}; give none, or --two-tone")
        results = compare_two_tone(environment("SIGNOFF_DIR")) if sys.argv[1:] else main()
    except (BenchError, picquad.ModelError, waves.MeasureError, OSError) as error:
        progress(f"error: {error}")
        sys.exit(1)
    for key, number in results.items():
        if not math.isfinite(number):
            progress(f"error: {key} is not a number")
            sys.exit(1)
    for key, number in results.items():
        print(f"{key} = {number:.6g}")
