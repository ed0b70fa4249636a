#!/usr/bin/env python3
"""Least margin of every kit device's terminal voltages to its rating."""

import argparse
import os
import re
import sys

import numpy

KIT = "sky130_fd_pr__"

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

# kit device by element letter and model, with its terminals in netlist order.
# The 11 V p-well and n-well cards stand for the well and deep n-well junctions
# in the netlists, so they carry the well rating.
MOS_TERMINALS = ("d", "g", "s", "b")
DIODE_TERMINALS = ("a", "c")
KIT_DEVICES = {
    ("x", KIT + "nfet_g5v0d10v5"): ("nfet", MOS_TERMINALS),
    ("m", KIT + "nfet_g5v0d10v5__model"): ("nfet", MOS_TERMINALS),
    ("x", KIT + "pfet_g5v0d10v5"): ("pfet", MOS_TERMINALS),
    ("m", KIT + "pfet_g5v0d10v5__model"): ("pfet", MOS_TERMINALS),
    ("x", KIT + "cap_mim_m3_1"): ("mim", ("c0", "c1")),
    ("c", KIT + "cap_mim_m3_1"): ("mim", ("c0", "c1")),
    ("x", KIT + "diode_pd2nw_05v5"): ("diode", DIODE_TERMINALS),
    ("x", KIT + "diode_pw2nd_05v5"): ("diode", DIODE_TERMINALS),
    ("x", KIT + "diode_pd2nw_11v0"): ("well", DIODE_TERMINALS),
    ("x", KIT + "diode_pw2nd_11v0"): ("well", DIODE_TERMINALS),
    ("d", KIT + "diode_pd2nw_11v0__no_rs"): ("well", DIODE_TERMINALS),
    ("d", KIT + "diode_pw2nd_11v0__no_rs"): ("well", DIODE_TERMINALS),
    ("x", KIT + "model__parasitic__diode_pw2dn"): ("well", DIODE_TERMINALS),
    ("x", KIT + "model__parasitic__diode_ps2dn"): ("well", DIODE_TERMINALS),
    ("d", KIT + "model__parasitic__diode_ps2dn_diode"): ("well", DIODE_TERMINALS),
    ("x", KIT + "res_high_po"): ("resistor", ("r0", "r1", "b")),
    ("x", KIT + "res_high_po_0p35"): ("resistor", ("r0", "r1", "b")),
    ("x", KIT + "res_high_po_0p69"): ("resistor", ("r0", "r1", "b")),
    ("x", KIT + "res_high_po_1p41"): ("resistor", ("r0", "r1", "b")),
    ("x", KIT + "res_high_po_2p85"): ("resistor", ("r0", "r1", "b")),
    ("x", KIT + "res_high_po_5p73"): ("resistor", ("r0", "r1", "b")),
}


def mos_checks(sign):
    # sign turns the junction checks around for a pmos
    return (
        ("vds", lambda d, g, s, b: numpy.abs(d - s), MOS_VDS),
        ("vgd", lambda d, g, s, b: numpy.abs(g - d), MOS_VGD),
        ("vgs", lambda d, g, s, b: numpy.abs(g - s), MOS_VGS),
        ("body-source reverse", lambda d, g, s, b: sign * (s - b), MOS_BODY_SOURCE_REVERSE),
        ("body-drain reverse", lambda d, g, s, b: sign * (d - b), MOS_BODY_DRAIN_REVERSE),
        ("body-source forward", lambda d, g, s, b: sign * (b - s), JUNCTION_FORWARD),
        ("body-drain forward", lambda d, g, s, b: sign * (b - d), JUNCTION_FORWARD),
    )


def by_potential(sign, d, s):
    """Drain and source of a symmetric device as its voltages make them."""
    kept = sign * (d - s) >= 0
    return numpy.where(kept, d, s), numpy.where(kept, s, d)


def oriented(sign):
    # Magic names either diffusion of an extracted device its source, so the source is
    # taken as the lower one (nmos) or the higher one (pmos) at each point
    def reorder(check):
        def rated(d, g, s, b):
            drain, source = by_potential(sign, d, s)
            return check(drain, g, source, b)
        return rated
    return tuple((label, reorder(check), limit) for label, check, limit in mos_checks(sign))


# poly resistors carry no terminal rating in the table
CHECKS = {
    "nfet": mos_checks(1.0),
    "pfet": mos_checks(-1.0),
    "extracted nfet": oriented(1.0),
    "extracted pfet": oriented(-1.0),
    "mim": (("mim", lambda top, bottom: numpy.abs(top - bottom), MIM_V),),
    "diode": (
        ("diode reverse", lambda a, c: c - a, DIODE_REVERSE),
        ("diode forward", lambda a, c: a - c, JUNCTION_FORWARD),
    ),
    "well": (
        ("well reverse", lambda a, c: c - a, WELL_REVERSE),
        ("well forward", lambda a, c: a - c, JUNCTION_FORWARD),
    ),
    "resistor": (),
}

GROUNDS = {"0", "gnd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")

# relative, well under one print step of any deck
STOP_TOLERANCE = 1e-6


class StressError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def time_argument(text):
    value = spice_number(text)
    if value is None:
        raise argparse.ArgumentTypeError(f"not a time: {text}")
    return value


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


def positional(line):
    tokens = tokenize(re.sub(r"\s*=\s*", "=", line))
    return [token for token in tokens if "=" not in token and token != "params:"]


def is_kit_file(path):
    real = os.path.realpath(path)
    root = os.path.realpath(os.environ.get("PDK_ROOT", "/opt/pdk"))
    parts = real.split(os.sep)
    return real.startswith(root + os.sep) or "libs.tech" in parts or "libs.ref" in parts


def strip_comment(raw):
    line = raw.split(";")[0]
    match = re.search(r"\s\$(\s|$)", line)
    if match:
        line = line[: match.start()]
    return line.rstrip()


def read_lines(path, deck, seen):
    """Logical lines of a file, with every project include read in place."""
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StressError(f"cannot read netlist: {error}")
    folder = os.path.dirname(path)
    lines = []
    raw_lines = text.splitlines()

    # ngspice takes the first line of a deck as its title
    if deck:
        raw_lines = raw_lines[1:]

    for raw in raw_lines:
        line = strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    # an extracted netlist cut short ends inside its subcircuit, which would otherwise
    # swallow the next file's lines
    expanded = []
    unended = None
    for line in lines:
        words = line.split(None, 2)
        keyword = words[0].lower()
        if keyword == ".end" and deck:
            break
        if keyword == ".subckt":
            unended = words[1].lower() if len(words) > 1 else "with no name"
        elif keyword == ".ends":
            unended = None
        if keyword in (".include", ".inc", ".lib"):
            if len(words) < 2:
                raise StressError(f"{path}: {keyword} without a file")
            name = words[1].strip("'\"")
            target = name if os.path.isabs(name) else os.path.join(folder, name)
            if is_kit_file(target):
                continue
            if keyword == ".lib":
                raise StressError(f"{path}: library {name} is not the kit's and is not read")
            expanded.extend(read_lines(target, False, seen))
            continue
        expanded.append(line)
    if unended is not None:
        raise StressError(f"{path}: subcircuit {unended} has no .ends")
    return expanded


def parse_netlist(paths):
    """Return the top-level lines, subcircuits, global nodes and control lines."""
    seen = set()
    lines = []
    for index, path in enumerate(paths):
        lines.extend(read_lines(path, index == 0, seen))

    top, subcircuits, global_nodes, control, analyses = [], {}, set(), [], []
    current = None
    in_control = False
    for line in lines:
        lower = line.lower()
        keyword = lower.split()[0]
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".endc":
            in_control = False
            continue
        if in_control:
            control.append(line)
            continue
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {line[:60]}")
            tokens = tokenize(re.sub(r"\s*=\s*", "=", lower))
            if len(tokens) < 2:
                raise StressError(f"garbled .subckt line: {line[:60]}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            if tokens[1] in subcircuits:
                raise StressError(f"subcircuit {tokens[1]} is defined twice")
            current = {"name": tokens[1], "ports": ports, "body": []}
            continue
        if keyword == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            subcircuits[current["name"]] = current
            current = None
            continue
        if keyword == ".global":
            global_nodes.update(lower.split()[1:])
            continue
        if keyword == ".tran":
            analyses.append(lower)
            continue
        if keyword.startswith("."):
            continue
        (current["body"] if current is not None else top).append(lower)
    if current is not None:
        raise StressError(f"subcircuit {current['name']} has no .ends")
    analyses += [line.lower() for line in control if line.split()[0].lower() == "tran"]
    return {"top": top, "subcircuits": subcircuits, "globals": global_nodes,
            "control": control, "analyses": analyses}


def stop_time(netlist):
    stops = set()
    for line in netlist["analyses"]:
        tokens = positional(line)
        if len(tokens) < 3:
            raise StressError(f"garbled transient analysis: {line[:60]}")
        value = spice_number(tokens[2])
        if value is None or value <= 0:
            raise StressError(f"cannot read the stop time of: {line[:60]}")
        stops.add(value)
    if not stops:
        raise StressError("the deck holds no transient analysis")
    if len(stops) > 1:
        raise StressError("the deck holds transient analyses with different stop times")
    return stops.pop()


def raw_name(netlist):
    names = {line.split()[1] for line in netlist["control"]
             if line.split()[0].lower() == "write" and len(line.split()) > 1}
    if len(names) != 1:
        raise StressError("the deck does not write exactly one raw file; name it with --raw")
    return names.pop()


def resolve(node, prefix, mapping, global_nodes):
    if node in mapping:
        return mapping[node]
    if node in GROUNDS:
        return "0"
    if node in global_nodes:
        return node
    return prefix + node


def parasitic(fields):
    # a bare r or c with one value is a wire load or an extracted parasitic
    return len(fields) == 3 or (len(fields) == 4 and (
        spice_number(fields[3]) is not None or fields[3][0] in "{'\""))


def flatten(netlist, macros, extracted=()):
    """Every kit device as (path, model, kind, terminals, nodes).

    Transistors below an instance of an extracted subcircuit take their source and
    drain from their voltages, not from their order in the netlist.

    Below an instance of a macro subcircuit, everything is the IP: an element that
    is neither a kit device nor a bare wire r or c is an error there. At the bench
    level sources, XSPICE bridges, the d_cosim sequencer and other ideal parts are
    the bench's own and are not rated, though kit devices there still are.
    """
    subcircuits = netlist["subcircuits"]
    global_nodes = netlist["globals"]
    devices = []
    macro_instances = []

    def add(path, letter, model, full, drawn):
        key = (letter, model)
        if key not in KIT_DEVICES:
            raise StressError(f"{path}: no rating known for {model} as a {letter} element")
        kind, terminals = KIT_DEVICES[key]
        if len(full) != len(terminals):
            raise StressError(
                f"{path}: {len(full)} terminals for {model}, which has {len(terminals)}")
        if drawn and kind in ("nfet", "pfet"):
            kind = "extracted " + kind
        devices.append((path, model, kind, terminals, full))

    def walk(lines, prefix, mapping, inside, depth, drawn=False):
        if depth > 40:
            raise StressError("hierarchy deeper than 40 levels")
        for line in lines:
            letter = line[0]
            path = prefix + line.split()[0]
            if letter in "xmdcr":
                fields = positional(line)
            if letter == "x":
                if len(fields) < 2:
                    raise StressError(f"garbled instance: {line[:80]}")
                nodes, model = fields[1:-1], fields[-1]
                full = [resolve(node, prefix, mapping, global_nodes) for node in nodes]
                if model in subcircuits:
                    sub = subcircuits[model]
                    if len(sub["ports"]) != len(full):
                        raise StressError(
                            f"{path}: {len(full)} nodes for {model} with {len(sub['ports'])} ports")
                    grounded = GROUNDS.intersection(sub["ports"])
                    if grounded:
                        raise StressError(
                            f"{path}: port {grounded.pop()} of {model} is a ground name, "
                            "which ngspice ties to ground and not to the node it is given")
                    entering = inside or model in macros
                    if model in macros:
                        macro_instances.append(path)
                    walk(sub["body"], path + ".", dict(zip(sub["ports"], full)), entering, depth + 1,
                         drawn or model in extracted)
                elif model.startswith(KIT):
                    add(path, letter, model, full, drawn)
                else:
                    raise StressError(f"{path}: no subcircuit or kit device named {model}")
                continue
            if letter in "mdcr":
                found = None
                for index in range(1, len(fields)):
                    name = fields[index]
                    if letter == "m":
                        name = re.sub(r"\.\d+$", "", name)
                    if name.startswith(KIT):
                        found = index, name
                        break
                if found:
                    index, model = found
                    nodes = fields[1:index]
                    full = [resolve(node, prefix, mapping, global_nodes) for node in nodes]
                    add(path, letter, model, full, drawn)
                    continue
                if not inside or (letter in "rc" and parasitic(fields)):
                    continue
                raise StressError(f"{path}: primitive '{letter}' element with no kit model inside the IP")
            if inside:
                raise StressError(f"{path}: an element of kind '{letter}' cannot be rated and has no place inside the IP")

    walk(netlist["top"], "", {}, False, 0)
    if not macro_instances:
        raise StressError(f"no instance of {' or '.join(sorted(macros))} in the netlist")
    return devices


def saved_nodes(devices):
    """The nodes whose voltages the ratings read, for a deck's save command."""
    nodes = {node for _, _, kind, _, full in devices if CHECKS[kind] for node in full}
    nodes.discard("0")
    if not nodes:
        raise StressError("the netlist holds no rated kit device")
    return sorted(nodes)


def read_raw(path):
    """Return (names, table) of the first plot of an ngspice raw file."""
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise StressError(f"cannot read waveforms: {error}")
    with handle:
        header = {}
        variables = []
        while True:
            line = handle.readline()
            if not line or not line.endswith(b"\n"):
                raise StressError("waveform file ends inside its header")
            text = line.decode("latin-1").rstrip("\r\n")
            if text.startswith("Variables:"):
                count = header.get("no. variables")
                if count is None or not count.isdigit():
                    raise StressError("waveform header has no variable count")
                for _ in range(int(count)):
                    fields = handle.readline().decode("latin-1").split()
                    if len(fields) < 3:
                        raise StressError("garbled variable list in waveform header")
                    variables.append((fields[1].lower(), fields[2].lower()))
                continue
            if text.startswith("Binary:") or text.startswith("Values:"):
                binary = text.startswith("Binary:")
                offset = handle.tell()
                break
            if ":" in text:
                key, value = text.split(":", 1)
                header[key.strip().lower()] = value.strip()
        if not variables:
            raise StressError("waveform file lists no variables")
        if "transient" not in header.get("plotname", "").lower():
            raise StressError("the waveform file's first plot is not a transient")
        if "complex" in header.get("flags", "").lower():
            raise StressError("complex waveforms, not a transient")
        points = header.get("no. points", "")
        if not points.isdigit() or int(points) < 2:
            raise StressError("waveform file holds fewer than two points")
        points = int(points)
        count = len(variables)
        if binary:
            size = os.fstat(handle.fileno()).st_size
            if size - offset < 8 * count * points:
                raise StressError("waveform file is cut short")
            table = numpy.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
        else:
            words = handle.read().decode("latin-1").split()
            stride = count + 1
            if len(words) < points * stride:
                raise StressError("waveform file is cut short")
            words = words[: points * stride]
            try:
                values = numpy.array(words, dtype=float).reshape(points, stride)
            except ValueError:
                raise StressError("garbled value in waveform file")
            if not numpy.array_equal(values[:, 0], numpy.arange(points)):
                raise StressError("garbled point index in waveform file")
            table = values[:, 1:]
    return variables, table


def node_columns(variables):
    columns = {}
    for index, (name, kind) in enumerate(variables):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.*)\)", name)
        columns[match.group(1) if match else name] = index
    return columns


def time_axis(variables, table, stop):
    names = [name for name, _ in variables]
    if "time" not in names:
        raise StressError("waveforms have no time axis")
    times = numpy.asarray(table[:, names.index("time")], dtype=float)
    if not numpy.all(numpy.isfinite(times)) or numpy.any(numpy.diff(times) < 0):
        raise StressError("the time axis is garbled")
    if times[-1] < stop * (1.0 - STOP_TOLERANCE):
        raise StressError(
            f"the waveforms end at {times[-1] * 1e3:.6g} ms, short of the {stop * 1e3:.6g} ms stop time")
    return times


def margins(devices, variables, table, after=None, since=0):
    """Every (margin, device, label, row) in order of margin, least first, and the
    first (row, device path, label) at or after the row `after` at which a device
    exceeds a rating that it held from the row `since` until then (None if none
    does)."""
    columns = node_columns(variables)
    points, count = table.shape
    ground = count

    groups = {}
    for device in devices:
        path, model, kind, terminals, nodes = device
        if not CHECKS[kind]:
            continue
        indices = []
        for node in nodes:
            if node == "0":
                indices.append(ground)
            elif node in columns:
                indices.append(columns[node])
            else:
                raise StressError(f"{path}: node {node} is not in the waveforms")
        groups.setdefault(kind, ([], []))
        groups[kind][0].append(device)
        groups[kind][1].append(indices)
    if not groups:
        raise StressError("the netlist holds no rated kit device")

    worst, held_until = {}, {}
    for kind, (members, indices) in groups.items():
        indices = numpy.array(indices, dtype=int)
        groups[kind] = (members, indices)
        for label, _, _ in CHECKS[kind]:
            worst[kind, label] = (numpy.full(len(members), -numpy.inf),
                                  numpy.zeros(len(members), dtype=int))
            held_until[kind, label] = numpy.ones(len(members), dtype=bool)
    used = numpy.unique(numpy.concatenate([indices.ravel() for _, indices in groups.values()]))
    used = used[used != ground]

    # blocks of rows keep the gathered terminal voltages near 64 MB
    largest = max(indices.size for _, indices in groups.values())
    rows = max(64, (1 << 23) // max(largest, count))
    block = numpy.zeros((min(rows, points), count + 1))
    first = None
    for start in range(0, points, rows):
        stop = min(start + rows, points)
        span = stop - start
        block[:span, :count] = table[start:stop]
        view = block[:span]
        if not numpy.all(numpy.isfinite(view[:, used])):
            raise StressError(f"waveforms hold a value that is not a number near point {start}")
        for kind, (members, indices) in groups.items():
            terminals = [view[:, indices[:, k]] for k in range(indices.shape[1])]
            for label, function, limit in CHECKS[kind]:
                stress = function(*terminals)
                if after is not None:
                    low = min(max(since - start, 0), span)
                    split = min(max(after - start, 0), span)
                    held = held_until[kind, label]
                    held &= ~numpy.any(stress[low:split] > limit, axis=0)
                    exceeded = stress[split:, held] > limit
                    over = numpy.any(exceeded, axis=1)
                    if numpy.any(over):
                        offset = int(numpy.argmax(over))
                        row = start + split + offset
                        member = numpy.flatnonzero(held)[int(numpy.argmax(exceeded[offset]))]
                        if first is None or row < first[0]:
                            first = (row, members[member][0], label)
                rows_at = numpy.argmax(stress, axis=0)
                peak = stress[rows_at, numpy.arange(len(members))]
                best, where = worst[kind, label]
                better = peak > best
                best[better] = peak[better]
                where[better] = rows_at[better] + start

    results = []
    for kind, (members, indices) in groups.items():
        for label, _, limit in CHECKS[kind]:
            best, where = worst[kind, label]
            for position, device in enumerate(members):
                results.append((limit - float(best[position]), device, label,
                                int(where[position]), indices[position]))
    results.sort(key=lambda row: row[0])
    return results, first


def describe(row, table, times):
    margin, (path, model, kind, terminals, nodes), label, point, indices = row
    values = numpy.append(numpy.asarray(table[point], dtype=float), 0.0)
    if kind.startswith("extracted "):
        sign = 1.0 if kind.endswith("nfet") else -1.0
        if sign * (values[indices[0]] - values[indices[2]]) < 0:
            order = [2, 1, 0, 3]
            nodes = [nodes[index] for index in order]
            indices = [indices[index] for index in order]
    pins = " ".join(f"{terminal} {node} {values[index]:.3f} V"
                    for terminal, node, index in zip(terminals, nodes, indices))
    short = model.replace(KIT, "")
    return (f"stress: {margin:+.3f} V {label} at {times[point] * 1e3:.4f} ms "
            f"{path} ({short}): {pins}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    run_folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", nargs="+", default=[os.path.join(run_folder, "run.sp")],
                        help="the deck, then any further files it needs; includes are followed")
    parser.add_argument("--raw", help="waveforms; by default the file that the deck writes")
    parser.add_argument("--macro", nargs="+", default=["hvgm"],
                        help="subcircuits that hold the IP")
    parser.add_argument("--extracted", nargs="*", default=[],
                        help="subcircuits extracted from a layout, whose transistors have no fixed source")
    parser.add_argument("--worst", type=int, default=8, help="rows of the least margins to list")
    parser.add_argument("--after", type=time_argument,
                        help="also give the time from this instant (s) until a device exceeds a rating "
                             "that it held until then")
    parser.add_argument("--held-from", type=time_argument, default=0.0,
                        help="with --after, a rating counts as held if it was held from this instant (s), "
                             "so that a settling start is left out")
    parser.add_argument("--saves", action="store_true",
                        help="print only the voltage vectors that the ratings read, for the deck's save "
                             "command, and read no waveforms")
    arguments = parser.parse_args(argv)
    try:
        netlist = parse_netlist(arguments.netlist)
        stop = stop_time(netlist)
        devices = flatten(netlist, {name.lower() for name in arguments.macro},
                          {name.lower() for name in arguments.extracted})
        if arguments.saves:
            if arguments.raw or arguments.after is not None or arguments.held_from:
                raise StressError("--saves reads no waveforms and takes no --raw, --after or --held-from")
            print(" ".join(f"v({node})" for node in saved_nodes(devices)))
            return 0
        raw = arguments.raw
        if raw is None:
            raw = os.path.join(os.path.dirname(arguments.netlist[0]), raw_name(netlist))
        variables, table = read_raw(raw)
        times = time_axis(variables, table, stop)
        after, since = None, 0
        if arguments.after is not None:
            if not 0 <= arguments.after < times[-1]:
                raise StressError(f"--after {arguments.after} s lies outside the run")
            if not 0 <= arguments.held_from <= arguments.after:
                raise StressError(f"--held-from {arguments.held_from} s must lie between 0 and --after")
            after = int(numpy.searchsorted(times, arguments.after))
            since = int(numpy.searchsorted(times, arguments.held_from))
        elif arguments.held_from:
            raise StressError("--held-from needs --after")
        results, first = margins(devices, variables, table, after, since)
        listing = [describe(row, table, times) for row in results[: arguments.worst]]
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    for line in listing:
        print(line)
    for label in sorted({row[2] for row in results}):
        least = min(row[0] for row in results if row[2] == label)
        print(f"margin_{label.replace('-', '_').replace(' ', '_')}_v = {least:.4f}")
    print(f"rated_devices = {len({row[1][0] for row in results})}")
    if after is not None:
        if first is None:
            print(f"no_new_violation_for_ms = {(times[-1] - arguments.after) * 1e3:.4f}")
        else:
            row, path, label = first
            print(f"stress: first new violation at {times[row] * 1e3:.4f} ms, {label}, {path}")
            print(f"first_new_violation_after_ms = {(times[row] - arguments.after) * 1e3:.4f}")
    print(f"margin_v = {results[0][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
