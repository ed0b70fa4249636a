#!/usr/bin/env python3
"""Device terminal voltages against the kit ratings.

Reads the netlist that was simulated and the waveforms that the deck wrote,
walks every kit device in the hierarchy and prints the least margin to its
ratings as ``margin_v``. Any device whose terminals are missing from the
waveforms, an unreadable file or an empty run is an error, never a pass.
"""

import argparse
import os
import re
import sys

import numpy

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# pw2nd_11v0 stands for the p-well to deep n-well junction in the netlists
WELL_DIODES = (
    "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "sky130_fd_pr__model__parasitic__diode_ps2dn",
    "sky130_fd_pr__diode_pw2nd_11v0",
)
JUNCTION_DIODES = (
    "sky130_fd_pr__diode_pd2nw_05v5",
    "sky130_fd_pr__diode_pw2nd_05v5",
)
PASSIVE = ("sky130_fd_pr__res_high_po",)

# ratings of the SKY130 device details for the 10.5 V devices
MOS_VDS = 10.5
MOS_VGD = 10.5
MOS_VGS = 5.5
MOS_BODY_SOURCE_REVERSE = 5.5
MOS_BODY_DRAIN_REVERSE = 10.5
JUNCTION_FORWARD = 0.3
MIM_V = 5.0
DIODE_REVERSE = 5.0
WELL_REVERSE = 10.5

GROUNDS = {"0", "gnd", "gnd!"}


class StressError(Exception):
    pass


def tokenize(line):
    """Split a SPICE line on blanks, keeping quoted and braced values whole."""
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "({":
            depth += 1
            current += char
        elif char in ")}":
            depth -= 1
            current += char
        elif char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quote or depth:
        raise StressError(f"unbalanced quote or bracket in: {line.strip()[:80]}")
    if current:
        tokens.append(current)
    return tokens


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def parse_netlist(text):
    """Return (top-level instance lines, subcircuits by name)."""
    top, subcircuits = [], {}
    current = None
    in_control = False
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lower.startswith(".subckt"):
            if current is not None:
                raise StressError(f"nested .subckt {line[:60]}")
            tokens = tokenize(lower)
            if len(tokens) < 2:
                raise StressError(f"garbled .subckt line: {line[:60]}")
            ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            current = {"name": tokens[1], "ports": ports, "body": []}
            continue
        if lower.startswith(".ends"):
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current["name"]] = current
            current = None
            continue
        if lower.startswith("."):
            continue
        (current["body"] if current is not None else top).append(lower)
    if current is not None:
        raise StressError(f"subcircuit {current['name']} has no .ends")
    return top, subcircuits


def instance_parts(line):
    tokens = tokenize(line)
    positional = [t for t in tokens[1:] if "=" not in t]
    if len(positional) < 2:
        raise StressError(f"garbled instance: {line[:80]}")
    return tokens[0], positional[:-1], positional[-1]


def flatten(top, subcircuits):
    """Yield (path, model, nodes) for every kit device, nodes as full names."""
    devices = []

    def walk(lines, prefix, mapping, depth):
        if depth > 40:
            raise StressError("hierarchy deeper than 40 levels")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, model = instance_parts(line)
            full = [resolve(node, prefix, mapping) for node in nodes]
            path = prefix + name
            if model in subcircuits:
                sub = subcircuits[model]
                if len(sub["ports"]) != len(full):
                    raise StressError(
                        f"{path}: {len(full)} nodes for {model} with {len(sub['ports'])} ports")
                walk(sub["body"], path + ".", dict(zip(sub["ports"], full)), depth + 1)
            elif model.startswith("sky130_fd_pr__"):
                devices.append((path, model, full))
            else:
                raise StressError(f"{path}: no subcircuit or kit device named {model}")

    walk(top, "", {}, 0)
    return devices


def resolve(node, prefix, mapping):
    if node in GROUNDS:
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


def read_raw(path):
    """Read an ngspice raw file (binary or ascii) into {name: [values]}."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise StressError(f"cannot read waveforms: {error}")
    names, points, count, offset, ascii_values = [], 0, 0, 0, False
    position = 0
    header = {}
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError("waveform file ends inside its header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            if "No. Variables" not in header:
                raise StressError("waveform header has no variable count")
            count = int(header["No. Variables"])
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError("garbled variable list in waveform header")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:"):
            offset = position
            break
        if line.startswith("Values:"):
            offset = position
            ascii_values = True
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
    if header.get("Flags", "").lower().startswith("complex"):
        raise StressError("complex waveforms, not a transient")
    if not names:
        raise StressError("waveform file lists no variables")
    points = int(header.get("No. Points", "0"))
    if points < 2:
        raise StressError("waveform file holds fewer than two points")
    columns = {name: [] for name in names}
    if ascii_values:
        numbers = data[offset:].decode("latin-1").split()
        expected = points * (count + 1)
        if len(numbers) < expected:
            raise StressError("waveform file is cut short")
        try:
            for point in range(points):
                base = point * (count + 1)
                for index, name in enumerate(names):
                    columns[name].append(float(numbers[base + 1 + index]))
        except ValueError:
            raise StressError("garbled value in waveform file")
    else:
        size = 8 * count * points
        if len(data) - offset < size:
            raise StressError("waveform file is cut short")
        values = numpy.frombuffer(data, dtype="<f8", count=count * points, offset=offset)
        values = values.reshape(points, count)
        for index, name in enumerate(names):
            columns[name] = values[:, index].copy()
    return {name: numpy.asarray(column, dtype=float) for name, column in columns.items()}


def voltage(columns, node):
    if node == "0":
        return None
    key = f"v({node})"
    if key in columns:
        return columns[key]
    if node in columns:
        return columns[node]
    raise StressError(f"node {node} is not in the waveforms")


def checks_for(model, nodes):
    """Return a list of (label, function of terminal voltages, limit)."""
    if model in (NFET, PFET):
        if len(nodes) != 4:
            raise StressError(f"{model} with {len(nodes)} terminals")
        sign = 1.0 if model == NFET else -1.0
        return [
            ("vds", lambda d, g, s, b: numpy.abs(d - s), MOS_VDS),
            ("vgd", lambda d, g, s, b: numpy.abs(g - d), MOS_VGD),
            ("vgs", lambda d, g, s, b: numpy.abs(g - s), MOS_VGS),
            ("body-source reverse", lambda d, g, s, b: sign * (s - b), MOS_BODY_SOURCE_REVERSE),
            ("body-drain reverse", lambda d, g, s, b: sign * (d - b), MOS_BODY_DRAIN_REVERSE),
            ("body-source forward", lambda d, g, s, b: sign * (b - s), JUNCTION_FORWARD),
            ("body-drain forward", lambda d, g, s, b: sign * (b - d), JUNCTION_FORWARD),
        ]
    if model == MIM:
        if len(nodes) != 2:
            raise StressError(f"{model} with {len(nodes)} terminals")
        return [("mim", lambda a, c: numpy.abs(a - c), MIM_V)]
    if model in WELL_DIODES or model in JUNCTION_DIODES:
        if len(nodes) != 2:
            raise StressError(f"{model} with {len(nodes)} terminals")
        reverse = WELL_REVERSE if model in WELL_DIODES else DIODE_REVERSE
        return [
            ("reverse", lambda a, c: c - a, reverse),
            ("forward", lambda a, c: a - c, JUNCTION_FORWARD),
        ]
    if model in PASSIVE:
        return []
    raise StressError(f"no rating known for {model}")


def margins(devices, columns):
    """Return every (margin, device, check, time) and the least of them."""
    times = columns.get("time")
    if times is None:
        raise StressError("waveforms have no time axis")
    results = []
    rated = 0
    for path, model, nodes in devices:
        checks = checks_for(model, nodes)
        if not checks:
            continue
        rated += 1
        traces = []
        for node in nodes:
            trace = voltage(columns, node)
            traces.append(trace if trace is not None else numpy.zeros(len(times)))
        for label, function, limit in checks:
            stress = function(*traces)
            if not numpy.all(numpy.isfinite(stress)):
                raise StressError(f"{path}: waveform holds a value that is not a number")
            worst_index = int(numpy.argmax(stress))
            results.append((limit - float(stress[worst_index]), path, model, label,
                            float(times[worst_index])))
    if rated == 0:
        raise StressError("the netlist holds no rated kit device")
    results.sort(key=lambda row: row[0])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    run_folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", nargs="+",
                        default=[os.path.join(run_folder, "run.sp"), os.path.join(run_folder, "cells.spice")])
    parser.add_argument("--raw", default=os.path.join(run_folder, "stress.raw"))
    parser.add_argument("--worst", type=int, default=5, help="rows of the least margins to list")
    arguments = parser.parse_args(argv)
    try:
        text = ""
        for path in arguments.netlist:
            try:
                with open(path) as handle:
                    text += handle.read() + "\n"
            except OSError as error:
                raise StressError(f"cannot read netlist: {error}")
        top, subcircuits = parse_netlist(text)
        devices = flatten(top, subcircuits)
        columns = read_raw(arguments.raw)
        results = margins(devices, columns)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    for margin, path, model, label, time in results[: arguments.worst]:
        short = model.replace("sky130_fd_pr__", "")
        print(f"stress: {margin:+.3f} V {label} {path} ({short}) at {time * 1e3:.3f} ms")
    for label in sorted({row[3] for row in results}):
        least = min(row[0] for row in results if row[3] == label)
        print(f"margin_{label.replace('-', '_').replace(' ', '_')}_v = {least:.4f}")
    print(f"rated_devices = {len({row[1] for row in results})}")
    print(f"margin_v = {results[0][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
