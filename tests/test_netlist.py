import pytest

from olive.netlist import count_devices, main, read_subcircuits
from olive.waves import MeasurementError

INVERTER = """
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos
+ w=0.5u l=0.13u ng=1
.ends inv
"""

TOP = """
.subckt top a y vdd vss
* two inverters and a capacitor
x1 a b vdd vss inv
x2 b y vdd vss inv $ second stage
xc y vss cap_cmim w=7u l=7u
.ends top
"""


def test_counts_through_the_hierarchy():
    counts = count_devices(read_subcircuits([INVERTER, TOP]), "top")
    assert counts["sg13_lv_pmos"] == 2
    assert counts["sg13_lv_nmos"] == 2
    assert counts["cap_cmim"] == 1


def test_continuation_lines_keep_the_model():
    counts = count_devices(read_subcircuits([INVERTER]), "inv")
    assert counts["sg13_lv_nmos"] == 1


def test_missing_definition_fails():
    with pytest.raises(MeasurementError, match="no definition"):
        count_devices(read_subcircuits([TOP]), "top")


def test_missing_top_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        count_devices(read_subcircuits([INVERTER]), "top")


def test_missing_file_fails(tmp_path, capsys):
    assert main(["top", str(tmp_path / "absent.sp")]) == 1
    assert "absent.sp" in capsys.readouterr().err
