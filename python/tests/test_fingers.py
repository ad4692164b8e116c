import pytest

from quoin_pulse.fingers import devices, fingers, probes
from quoin_pulse.waves import MeasurementError

EXTRACTED = """* qp_da, extracted
.subckt qp_da VDD VSS INP INN OUTP OUTN
X0 yp gp s VSS sg13_lv_nmos w=28.75u l=0.15u
X1 s gp yp VSS sg13_lv_nmos w=28.75u l=0.15u
X2 yn gn s VSS sg13_lv_nmos w=28.75u l=0.15u
X3 VSS VSS VSS VSS sg13_lv_nmos w=28.75u l=0.15u
X4 s tg VSS VSS sg13_lv_nmos
+ w=450u l=0.5u
X5 a e VDD VDD sg13_lv_pmos w=12u l=0.3u
X6 a VSS VSS rppd w=1u l=30.5u
.ends
.subckt other A B
X0 yp gp s VSS sg13_lv_nmos w=1u l=1u
.ends
"""


def test_fingers_in_either_orientation(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    instances = devices(netlist, "qp_da")
    assert len(instances) == 6
    assert fingers(instances, "sg13_lv_nmos", "yp", "gp", "s") == ["x0", "x1"]
    assert fingers(instances, "sg13_lv_nmos", "s", "tg", "vss") == ["x4"]
    # a shorted dummy and a pMOS of the same nets are not the nMOS pair
    assert fingers(instances, "sg13_lv_pmos", "yp", "gp", "s") == []


def test_probe_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    saves, currents, margins = probes(netlist, "qp_da", "xdut", [["minp", "sg13_lv_nmos", "yp", "gp", "s"]])
    assert saves == ["save @n.xdut.x0.nsg13_lv_nmos[ids]", "save @n.xdut.x1.nsg13_lv_nmos[ids]"]
    assert currents == ["let id_minp = @n.xdut.x0.nsg13_lv_nmos[ids] + @n.xdut.x1.nsg13_lv_nmos[ids]"]
    assert margins[-1] == "let sat_minp_mv = 1e3*vecmin(sat_minp)"


def test_missing_device_or_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(MeasurementError, match="no sg13_lv_nmos with drain outp"):
        probes(netlist, "qp_da", "xdut", [["mcn", "sg13_lv_nmos", "outp", "cg", "yn"]])
    with pytest.raises(MeasurementError, match="no subcircuit qp_pg"):
        devices(netlist, "qp_pg")
    with pytest.raises(MeasurementError, match="no such netlist"):
        devices(tmp_path / "none.spice", "qp_da")
