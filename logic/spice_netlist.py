"""Writes a mapped Yosys netlist of kit cells as a transistor-level SPICE subckt."""

import argparse
import os
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
DIFFUSION_UM = 0.29
WIRE_FF = 1.0
PIN_FF = 0.5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
IDENTIFIER = r"[A-Za-z_][\w$]*"
NET = re.compile(rf"^({IDENTIFIER})(?:\[(\d+)\])?$")


class NetlistError(Exception):
    pass


# VERILOG

def tokens_of(text):
    """Strips comments and swaps each escaped identifier for a plain stand-in; returns both."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    escaped = {}
    def stand_in(match):
        key = f"escaped_{len(escaped)}_"
        escaped[key] = match.group(1)
        return key + " "
    return re.sub(r"\\(\S+)\s", stand_in, text + "\n"), escaped


def parse_verilog(text):
    """Returns (module name, ports in header order, instances as (cell, name, {pin: net}))."""
    text, escaped = tokens_of(text)
    def name_of(token):
        return escaped.get(token, token)

    def net_of(expression):
        match = NET.match(expression.strip())
        if not match:
            raise NetlistError(f"cannot read the net {expression.strip()!r}")
        name = name_of(match.group(1))
        return name if match.group(2) is None else f"{name}[{match.group(2)}]"

    statements = [s.strip() for s in text.split(";")]
    if statements[-1] != "endmodule":
        raise NetlistError("the netlist does not end with endmodule")
    header = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statements[0], re.S)
    if not header:
        raise NetlistError("no module header")
    module = name_of(header.group(1))
    ports = [name_of(p.strip()) for p in header.group(2).split(",")]
    if not all(re.fullmatch(IDENTIFIER, p) for p in ports):
        raise NetlistError(f"cannot read the ports {header.group(2).strip()!r}")

    directions = {}
    instances = []
    for statement in statements[1:-1]:
        declaration = re.match(r"^(input|output|inout|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?(.+)$", statement, re.S)
        if declaration:
            kind, width, names = declaration.groups()
            if kind != "wire":
                for name in names.split(","):
                    if width:
                        raise NetlistError(f"bus port {name.strip()} is not supported")
                    directions[name_of(name.strip())] = kind
            continue
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.S)
        if not instance:
            raise NetlistError(f"cannot read the statement {statement[:60]!r}")
        cell, name, connections = instance.groups()
        pins = {}
        for connection in connections.split(","):
            pin = re.match(r"^\s*\.(\w+)\s*\((.*)\)\s*$", connection, re.S)
            if not pin:
                raise NetlistError(f"cannot read the connection {connection.strip()!r} of {name_of(name)}")
            if pin.group(2).strip():
                pins[pin.group(1)] = net_of(pin.group(2))
        instances.append((name_of(cell), name_of(name), pins))

    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    if not instances:
        raise NetlistError("the netlist holds no cells")
    return module, ports, instances


# CELL LIBRARY

def spice_number(text):
    match = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_library(text):
    """Returns {cell: (pins, body lines)} with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current or len(words) < 3:
                raise NetlistError(f"bad .subckt line {line!r}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    if current:
        raise NetlistError(f"cell {current[0]} has no .ends")
    return cells


def with_junctions(line):
    """Adds ad, as, pd and ps from W to a MOS line; other lines pass unchanged."""
    words = line.split()
    positional = [w for w in words if "=" not in w]
    if not words[0].upper().startswith("X") or not MOS_MODEL.match(positional[-1]):
        return line
    if len(positional) != 6:
        raise NetlistError(f"MOS line without four terminals: {line!r}")
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if "w" not in params:
        raise NetlistError(f"MOS line without w: {line!r}")
    if any(key in params for key in ("ad", "as", "pd", "ps")):
        raise NetlistError(f"MOS line already has junction parameters: {line!r}")
    # The kit's models set scale=1u, so the cells' w=420000u reads as 0.42 and means microns.
    width = spice_number(params["w"])
    if not 0.1 <= width <= 100:
        raise NetlistError(f"W of {width:g} um is out of range: {line!r}")
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


# SPICE

def spice_node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("]", ""))


def convert(verilog_text, library_text, source="netlist", target="make sequencer"):
    module, ports, instances = parse_verilog(verilog_text)
    library = parse_library(library_text)

    nodes = {}
    def node(name):
        spice = spice_node(name)
        if nodes.setdefault(spice, name) != name:
            raise NetlistError(f"nets {nodes[spice]} and {name} both map to {spice}")
        return spice

    for port in ports:
        node(port)
    if {"VDD", "VSS"} & set(ports):
        raise NetlistError("the module already has a VDD or VSS port")

    lines = []
    pin_count = {}
    used = []
    for cell, name, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {name} is not in the library")
        cell_pins = library[cell][0]
        extra = set(pins) - set(cell_pins)
        if extra:
            raise NetlistError(f"{name} connects {', '.join(sorted(extra))}, which {cell} does not have")
        terminals = []
        for pin in cell_pins:
            if pin in POWER:
                if pin in pins:
                    raise NetlistError(f"{name} connects its supply pin {pin} in the netlist")
                terminals.append(POWER[pin])
            elif pin in pins:
                terminals.append(node(pins[pin]))
                pin_count[pins[pin]] = pin_count.get(pins[pin], 0) + 1
            else:
                raise NetlistError(f"pin {pin} of {name} is not connected")
        lines.append(f"X{spice_node(name)} {' '.join(terminals)} {cell}")
        if cell not in used:
            used.append(cell)

    loads = []
    for net in sorted(pin_count, key=spice_node):
        load = WIRE_FF + PIN_FF * pin_count[net]
        loads.append(f"Cw{spice_node(net)} {spice_node(net)} VSS {load:g}f")

    out = [
        f"* Generated by {target} from {source} with logic/spice_netlist.py. Do not edit.",
        "* Cells are copied from the kit's sky130_fd_sc_hd SPICE. Each MOS line gets ad = as = W*0.29 and",
        "* pd = ps = 2*(W+0.29), in microns as W, for 0.29 um of diffusion on each side.",
        f"* Wire load estimate: {WIRE_FF:g} fF on every signal net of {module}, ports included,",
        f"* plus {PIN_FF:g} fF for each cell pin on the net.",
        "",
        f".subckt {module} {' '.join(node(p) for p in ports)} VDD VSS",
        *lines,
        *loads,
        ".ends",
    ]
    for cell in used:
        pins, body = library[cell]
        out += ["", f".subckt {cell} {' '.join(pins)}", *(with_junctions(l) for l in body), ".ends"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--target", default="make sequencer")
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        with open(args.library) as handle:
            library = handle.read()
        text = convert(verilog, library, source=args.verilog, target=args.target)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    temporary = args.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
