"""Supply droop at the output inverters of the extracted lo_quadrature.

The deck saves every node; the extracted netlist (cells.spice in the run folder) names, for each
output, the nodes at the sources of the inverter devices that drive it. For each output the figure is
the largest collapse of its local supply over the window: the most that a pMOS source falls below the
VDD pin plus the most that an nMOS source rises above ground, each at its own worst instant.
"""

import re
import sys

import numpy as np

from measure.waves import MeasureError, report, run_dir

OUTPUTS = ("LOI_P", "LOI_N", "LOQ_P", "LOQ_N")
SUBCKT = "lo_quadrature"


def read_raw(path):
    """Real vectors of an ngspice binary raw file, by lower-case name."""
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    counts = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            counts[key.strip()] = value.strip()
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data, not a transient")
    try:
        nvars = int(counts["No. Variables"])
        npoints = int(counts["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if len(names) != nvars:
        raise MeasureError(f"{path}: {len(names)} variables listed, {nvars} counted")
    data = np.frombuffer(blob[marker + len(b"Binary:\n") :], dtype="<f8")
    if data.size != nvars * npoints or npoints < 2:
        raise MeasureError(f"{path}: {data.size} values where {nvars} x {npoints} were counted")
    data = data.reshape(npoints, nvars)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, i] for i, name in enumerate(names)}


def output_sources(netlist_text):
    """For each output, the (pMOS source nodes, nMOS source nodes) of the devices that drive it."""
    body = re.search(rf"^\.subckt\s+{SUBCKT}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"no subcircuit {SUBCKT} in the netlist")
    sources = {name: (set(), set()) for name in OUTPUTS}
    for line in body.group(0).splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        drain, source, model = fields[1], fields[3], fields[5]
        kind = 0 if "pfet" in model else 1 if "nfet" in model else None
        if kind is None:
            continue
        for name in OUTPUTS:
            for here, there in ((drain, source), (source, drain)):
                if here == name or here.startswith(name + "__"):
                    sources[name][kind].add(there)
    for name, (p, n) in sources.items():
        if not p or not n:
            raise MeasureError(f"{name}: no inverter with both a pMOS and an nMOS drives it")
        if not all(node.upper().startswith("VDD") for node in p) or not all(
            node.upper().startswith("VSS") for node in n
        ):
            raise MeasureError(f"{name}: an output device's source is not on a supply net")
    return sources


def node_wave(waves, instance, node, vdd):
    """A node inside the instance; the pins themselves are the bench's vdd and ground."""
    if node.upper() == "VDD":
        return vdd
    if node.upper() == "VSS":
        return np.zeros_like(vdd)
    for name in (f"{instance}.{node}".lower(), f"v({instance}.{node})".lower()):
        if name in waves:
            return waves[name]
    raise MeasureError(f"node {instance}.{node} was not saved")


def collapse(waves, sources, instance="xdut"):
    """Millivolts of local-supply collapse at each output."""
    vdd = waves.get("vdd", waves.get("v(vdd)"))
    if vdd is None:
        raise MeasureError("the VDD pin was not saved")
    figures = {}
    for name, (pnodes, nnodes) in sources.items():
        droop = max(float(np.max(vdd - node_wave(waves, instance, node, vdd))) for node in pnodes)
        bounce = max(float(np.max(node_wave(waves, instance, node, vdd))) for node in nnodes)
        figures[name] = 1e3 * (droop + bounce)
    return figures


def main():
    folder = run_dir()
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    sources = output_sources(netlist.read_text())
    figures = collapse(read_raw(folder / "rail_droop.raw"), sources)
    for name, value in figures.items():
        report(f"collapse_{name.lower()}_mv", value, ".1f")
    report("collapse_worst_mv", max(figures.values()), ".1f")
    report("collapse_spread_mv", max(figures.values()) - min(figures.values()), ".1f")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"rail_droop: {error}")
