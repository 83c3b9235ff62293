"""The lo_loop bench rebuilds one chain's first stages, so its devices must stay those of lo_quadrature."""

import re
from pathlib import Path

import pytest

NETLIST = Path("build/sch/lo_quadrature.spice")
DECK = Path("benches/lo_loop.sp")
COPIES = {
    "XCC": "XCC_IP", "XRB": "XRB_IP", "XMHN": "XMHN_IP", "XMHP": "XMHP_IP",
    "XMN1": "XMN1_IP", "XMP1": "XMP1_IP", "XMN2": "XMN2_IP", "XMP2": "XMP2_IP",
    "XMN3": "XMN3_IP", "XMP3": "XMP3_IP",
}
SIZE = re.compile(r"\b(W|L|nf)=([\d.]+)", re.I)


def devices(text):
    """Model and size of every X line, joining continuation lines."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        found[words[0].upper()] = (model, {k.lower(): float(v) for k, v in SIZE.findall(line)})
    return found


def test_first_stage_copy_matches_the_schematic():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make first")
    cell = devices(NETLIST.read_text())
    copy = devices(DECK.read_text())
    for bench_name, cell_name in COPIES.items():
        assert bench_name in copy, f"{bench_name} is missing from the lo_loop bench"
        assert cell_name in cell, f"{cell_name} is missing from lo_quadrature"
        assert copy[bench_name] == cell[cell_name], f"{bench_name} differs from {cell_name}"
