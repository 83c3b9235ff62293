import numpy as np
import pytest

from measure.rail_droop import collapse, output_sources, read_raw
from measure.waves import MeasureError

NETLIST = """* two outputs drawn, two more as plain inverters on the pins
.subckt lo_quadrature LO_P LO_N TEST LOI_P LOI_N LOQ_P LOQ_N VDD VSS
X0 LOI_P__t1 x3 VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 w=10 l=0.15
X1 VSS__b1 x3 LOI_P__t2 VSS__b1 sky130_fd_pr__nfet_01v8 w=6 l=0.15
X2 LOI_N x4 VDD__a2 VDD__a2 sky130_fd_pr__pfet_01v8 w=10 l=0.15
X3 LOI_N x4 VSS__b2 VSS__b2 sky130_fd_pr__nfet_01v8 w=6 l=0.15
X4 LOQ_P x5 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X5 LOQ_P x5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
X6 LOQ_N x6 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15
X7 LOQ_N x6 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15
X8 x3 LO_P VDD__a1 VDD__a1 sky130_fd_pr__pfet_01v8 w=2 l=0.15
R0 VDD__a1 VDD 1
.ends
"""


def write_raw(path, names, columns):
    npoints = len(columns[0])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {npoints}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    data = np.array(columns).T.astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())


def test_sources_of_each_output():
    sources = output_sources(NETLIST)
    assert sources["LOI_P"] == ({"VDD__a1"}, {"VSS__b1"})
    assert sources["LOI_N"] == ({"VDD__a2"}, {"VSS__b2"})
    assert sources["LOQ_P"] == ({"VDD"}, {"VSS"})


def test_an_output_without_an_nmos_fails():
    with pytest.raises(MeasureError, match="LOQ_N"):
        output_sources(NETLIST.replace("X7 LOQ_N x6 VSS VSS", "X7 other x6 VSS VSS"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        output_sources("* empty\n")


def test_known_droop_and_bounce_in_both_orders(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    vdd = np.full_like(t, 1.8)
    dip = np.where(t == t[3], 0.030, 0.0)  # 30 mV down at one instant
    rise = np.where(t == t[7], 0.012, 0.0)  # 12 mV up at another
    names = ["time", "vdd", "xdut.vdd__a1", "xdut.vss__b1", "xdut.vdd__a2", "xdut.vss__b2"]
    write_raw(tmp_path / "a.raw", names, [t, vdd, vdd - dip, rise, vdd - 2 * dip, 0 * t])
    waves = read_raw(tmp_path / "a.raw")
    figures = collapse(waves, output_sources(NETLIST))
    assert figures["LOI_P"] == pytest.approx(42.0, abs=1e-6)
    assert figures["LOI_N"] == pytest.approx(60.0, abs=1e-6)
    assert figures["LOQ_P"] == pytest.approx(0.0, abs=1e-9)
    # the same nodes with the larger droop on the other output
    write_raw(tmp_path / "b.raw", names, [t, vdd, vdd - 2 * dip, rise, vdd - dip, 0 * t])
    figures = collapse(read_raw(tmp_path / "b.raw"), output_sources(NETLIST))
    assert figures["LOI_P"] == pytest.approx(72.0, abs=1e-6)
    assert figures["LOI_N"] == pytest.approx(30.0, abs=1e-6)


def test_missing_node_and_garbled_raw_fail(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "a.raw", ["time", "vdd"], [t, 1.8 + 0 * t])
    with pytest.raises(MeasureError, match="was not saved"):
        collapse(read_raw(tmp_path / "a.raw"), output_sources(NETLIST))
    (tmp_path / "b.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError, match="values where"):
        read_raw(tmp_path / "b.raw")
    (tmp_path / "c.raw").write_text("Title: text only\n")
    with pytest.raises(MeasureError, match="not a binary raw"):
        read_raw(tmp_path / "c.raw")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
