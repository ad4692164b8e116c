import pytest

from quoin_pulse.merge import merge, value
from quoin_pulse.waves import MeasurementError

NETLIST = """* extracted
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=3p pd=12u as=1p ps=4u
+ w=2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0
X4 A VSS rppd l=10u w=0.5u
Cw0 Y VSS 1.5e-15
.ends
"""


def test_parallel_fingers_merge_with_their_areas():
    text, before, after = merge(NETLIST)
    assert (before, after) == (4, 3)
    merged = next(line for line in text.splitlines() if line.startswith("X0 "))
    # X1 runs from VSS to Y, so its source side belongs to X0's drain net Y; the areas are
    # the fingers' mean, since m repeats them
    assert "w=2u l=0.13u m=2 " in merged
    assert "ad=1e-12 " in merged and "as=2.5e-12 " in merged
    assert "pd=4e-06 " in merged and "ps=1e-05 " in merged
    # other lengths, other models and every other line stay
    assert "X2 Y A VSS VSS sg13_lv_nmos" in text and "l=0.5u" in text
    assert "X3 Y A VDD VDD sg13_lv_pmos" in text
    assert "X4 A VSS rppd" in text and "Cw0 Y VSS 1.5e-15" in text


def test_numbers_with_scale():
    assert value("0.45m") == pytest.approx(4.5e-4)
    assert value("85.49999p") == pytest.approx(85.49999e-12)
    assert value("2") == 2.0


def test_fingers_of_other_widths_stay_apart():
    text, before, after = merge(NETLIST.replace("w=2u l=0.13u pre_layout=0\nX2", "w=3u l=0.13u pre_layout=0\nX2"))
    assert (before, after) == (4, 4)


def test_garbled_netlists_fail():
    with pytest.raises(MeasurementError, match="not a single finger"):
        merge(NETLIST.replace("w=3u l=0.13u", "w=3u l=0.13u m=2"))
    with pytest.raises(MeasurementError, match="not a number"):
        merge(NETLIST.replace("w=3u", "w=3x"))
    with pytest.raises(MeasurementError, match="no .ends"):
        merge(NETLIST.replace(".ends\n", ""))
    with pytest.raises(MeasurementError, match="has no ad"):
        merge(NETLIST.replace("ad=1p pd=4u as=1p ps=4u w=3u", "pd=4u as=1p ps=4u w=3u"))
