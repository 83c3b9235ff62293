"""Checks the sequencer's SPICE against the routed Verilog that it was written from and the kit's .subckt lines."""

import argparse
import collections
import re
import sys

PORTS = ("STROBE RESET_N TEST CAL GAIN1 GAIN0 COMP_I COMP_Q CODE1 CODE0 "
         "TRIM_I6 TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0 "
         "TRIM_Q6 TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 VDD VSS").split()
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}
OPEN = "(open)"
IDENTIFIER = r"[A-Za-z_][\w$]*"


class CheckError(Exception):
    pass


def spice_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


# KIT

def kit_pins(text):
    """{cell: pins in the order of its .subckt line}"""
    pins = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 3:
                raise CheckError(f"bad .subckt line in the kit: {line!r}")
            pins[words[1]] = words[2:]
    if not pins:
        raise CheckError("no .subckt line in the kit's SPICE")
    return pins


def kit_outputs(text):
    """{cell: its output pins}, from the kit's Verilog blackboxes"""
    outputs, cell = {}, None
    for line in text.splitlines():
        module = re.match(r"^\s*module\s+(\w+)", line)
        output = re.match(r"^\s*output\s+(\w+)", line)
        if module:
            cell = module.group(1)
            outputs[cell] = set()
        elif output and cell:
            outputs[cell].add(output.group(1))
    if not outputs:
        raise CheckError("no module in the kit's Verilog")
    return outputs


# ROUTED VERILOG

def spice_name(name):
    """The node name that Yosys's write_spice gives a net."""
    return re.sub(r"[$\\\[\]()<>=]", "_", name)


def read_verilog(text):
    """Returns (module, [(cell, instance, {pin: node})]) with every net already named as in the SPICE."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    escaped = {}

    def stand_in(match):
        key = f"escaped{len(escaped)}_"
        escaped[key] = match.group(1)
        return key + " "

    text = re.sub(r"\\(\S+)\s", stand_in, text + "\n")
    statements = [s.strip() for s in text.split(";")]
    if statements[-1] != "endmodule":
        raise CheckError("the netlist does not end with endmodule")
    header = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statements[0], re.S)
    if not header:
        raise CheckError("no module header in the netlist")

    ports, vectors, instances = set(), set(), []
    for statement in statements[1:-1]:
        declaration = re.match(r"^(input|output|inout|wire)\s+(\[\s*\d+\s*:\s*\d+\s*\]\s*)?(.+)$", statement, re.S)
        if declaration:
            kind, width, names = declaration.groups()
            for name in (escaped.get(n.strip(), n.strip()) for n in names.split(",")):
                if kind != "wire":
                    ports.add(name)
                if width:
                    vectors.add(name)
            continue
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement, re.S)
        if not instance:
            raise CheckError(f"cannot read the statement {statement[:60]!r}")
        cell, name, connections = instance.groups()
        name = escaped.get(name, name)
        pins = {}
        for connection in connections.split(","):
            pin = re.match(r"^\s*\.(\w+)\s*\((.*)\)\s*$", connection, re.S)
            if not pin:
                raise CheckError(f"cannot read the connection {connection.strip()!r} of {name}")
            if pin.group(2).strip():
                pins[pin.group(1)] = node_of(pin.group(2).strip(), escaped, ports, vectors)
        instances.append((cell, name, pins))
    if not instances:
        raise CheckError("the netlist holds no cells")
    return header.group(1), instances


def node_of(expression, escaped, ports, vectors):
    if expression in CONSTANTS:
        return CONSTANTS[expression]
    match = re.fullmatch(rf"({IDENTIFIER})(?:\s*\[\s*(\d+)\s*\])?", expression)
    if not match:
        raise CheckError(f"cannot read the net {expression!r}")
    name, bit = escaped.get(match.group(1), match.group(1)), match.group(2)
    if bit is None:
        return spice_name(name)
    if name in ports:
        return f"{name}{bit}"
    if name in vectors:
        return f"{spice_name(name)}.{bit}"
    raise CheckError(f"{name} is indexed but not declared as a vector")


# CHECK

def check(verilog_text, kit_text, kit_verilog_text, spice_text, ports=PORTS):
    """Raises CheckError unless the SPICE holds the routed cells, each with its nets in the kit's pin order.
    Returns the number of instances."""
    pins_of = kit_pins(kit_text)
    outputs_of = kit_outputs(kit_verilog_text)
    module, instances = read_verilog(verilog_text)

    expected = collections.Counter()
    for cell, name, pins in instances:
        if cell not in pins_of:
            raise CheckError(f"{name} is a {cell}, which the kit's SPICE does not have")
        unknown = set(pins) - set(pins_of[cell])
        if unknown:
            raise CheckError(f"{name} connects {', '.join(sorted(unknown))}, which {cell} does not have")
        nodes = []
        for pin in pins_of[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            elif pin in outputs_of.get(cell, ()):
                nodes.append(OPEN)
            else:
                raise CheckError(f"input {pin} of {name} is not connected")
        expected[(cell, tuple(nodes))] += 1

    lines = spice_lines(spice_text)
    heads = [line for line in lines if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise CheckError(f"the SPICE holds {len(heads)} .subckt lines, not one")
    if heads[0].split()[1:] != [module, *ports]:
        raise CheckError(f"the .subckt line reads {heads[0]!r}, not .subckt {module} {' '.join(ports)}")
    start = lines.index(heads[0])
    if start != 0 or lines[-1].split()[0].lower() != ".ends":
        raise CheckError("the SPICE holds lines outside its .subckt")

    # write_spice gives each open pin a net of its own
    opens = collections.Counter(word for line in lines[1:-1] for word in line.split()[1:-1]
                                if word.startswith("unconnected_"))
    if any(count > 1 for count in opens.values()):
        raise CheckError("an unconnected net joins two pins")

    found = collections.Counter()
    for line in lines[1:-1]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise CheckError(f"{line!r} is not a cell instance")
        cell = words[-1]
        nodes = tuple(OPEN if word in opens else word for word in words[1:-1])
        if cell not in pins_of:
            raise CheckError(f"{words[0]} is a {cell}, which the kit's SPICE does not have")
        if len(nodes) != len(pins_of[cell]):
            raise CheckError(f"{words[0]} has {len(nodes)} nets, and {cell} has {len(pins_of[cell])} pins")
        found[(cell, nodes)] += 1

    if found != expected:
        missing = sorted(expected - found)
        extra = sorted(found - expected)
        detail = [f"expected {cell} {' '.join(nodes)}" for cell, nodes in missing[:5]]
        detail += [f"found {cell} {' '.join(nodes)}" for cell, nodes in extra[:5]]
        raise CheckError("the instances differ from the routed netlist: " + "; ".join(detail))
    return sum(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's routed netlist")
    parser.add_argument("kit", help="the kit's standard-cell SPICE")
    parser.add_argument("kit_verilog", help="the kit's Verilog blackboxes, for the cells' outputs")
    parser.add_argument("spice", help="the netlist written by write_spice")
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.verilog, args.kit, args.kit_verilog, args.spice):
            with open(path) as handle:
                texts.append(handle.read())
        count = check(*texts)
    except (OSError, CheckError) as error:
        print(f"spice_check: {error}", file=sys.stderr)
        return 1
    print(f"spice_check: {count} instances in {args.spice} match the routed netlist and the kit's pin order")
    return 0


if __name__ == "__main__":
    sys.exit(main())
