import pytest

from olive.fingers import merge
from olive.waves import MeasurementError

NETLIST = """* cell, extracted
.subckt cell a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=0.3p pd=2u as=0.1p ps=1u w=1u l=0.5u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.4p ps=3u w=1u l=0.5u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X3 a b c vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=1u pre_layout=0
X4 a c cap_cmim w=7u l=7u
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X") and "sg13_lv" in line]


def test_fingers_join_whichever_way_round():
    text, fingers, joined, dropped = merge(NETLIST)
    assert (fingers, joined, dropped) == (3, 2, 1)
    first = dict(word.split("=") for word in devices(text)[0][6:])
    assert devices(text)[0][1:5] == ["a", "b", "c", "vss"]
    assert float(first["w"]) == pytest.approx(2e-6)
    assert first["ng"] == "2"
    assert float(first["ad"]) == pytest.approx(0.3e-12 + 0.4e-12)
    assert float(first["as"]) == pytest.approx(0.1e-12 + 0.2e-12)
    assert float(first["pd"]) == pytest.approx(2e-6 + 3e-6)
    assert float(first["ps"]) == pytest.approx(1e-6 + 1.5e-6)


def test_other_lengths_and_elements_stay():
    text, _, _, _ = merge(NETLIST)
    second = dict(word.split("=") for word in devices(text)[1][6:])
    assert second["l"] == "1u" and second["ng"] == "1"
    assert "X4 a c cap_cmim w=7u l=7u" in text
    assert "C0 a vss 1.5f" in text


def test_garbled_parameter_fails():
    with pytest.raises(MeasurementError):
        merge(NETLIST.replace("w=2u", "w2u"))


def test_netlist_without_mosfets_fails():
    with pytest.raises(MeasurementError):
        merge(".subckt cell a b\nC0 a b 1f\n.ends cell\n")
