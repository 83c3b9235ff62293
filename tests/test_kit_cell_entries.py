"""Every kit cell in the routed logic netlist is extracted from its layout in the channel configuration.

The sign-off swaps a netlist's kit cells for the kit's SPICE, which has no junction areas, unless the cell
has its own entry. A cell type that the flow starts to use after a change must therefore get one."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "seq" / "gain_sequencer.spice"


def kit_cells(text):
    return {words[-1] for words in (line.split() for line in text.splitlines())
            if words and words[0].upper().startswith("X") and words[-1].startswith("sky130_fd_sc_hd__")}


def extracted_cells(config):
    data = tomllib.loads(Path(config).read_text())
    return {cell["name"] for cell in data.get("cell", [])
            if cell.get("parasitics") == "c" and cell.get("schematic") == ""}


def test_known_netlist_cells():
    text = "X0 a b VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1\nX1 q sky130_fd_sc_hd__conb_1\n* X2 sky130_fd_sc_hd__buf_2\n"
    assert kit_cells(text) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1"}


def test_every_routed_cell_has_an_entry():
    assert NETLIST.is_file(), "build the routed netlist first (make sequencer)"
    used = kit_cells(NETLIST.read_text())
    assert used, "no kit cell in the routed netlist"
    missing = used - extracted_cells(ROOT / "signoff" / "downconverter.toml")
    assert not missing, f"no extracted entry for {sorted(missing)}"
