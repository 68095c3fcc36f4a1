import pytest

from olive.cost import clock_cost, deck_mosfets, main, read_cpu_seconds, read_figures
from olive.waves import MeasurementError

CELLS = """* cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos
+ w=0.5u l=0.13u ng=1
.ends inv
.subckt buf a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
xc y vss cap_cmim w=7u l=7u
.ends buf
"""

# a later copy of inv with one more device, which ngspice ignores
AGAIN = """* the same cell again
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xextra y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inv
"""

DECK = """xtitle line that names no instance
.lib /nowhere/models.lib mos_tt
.include cells.sp
.include sub/again.sp
vdd vdd 0 1.2
xb in out vdd 0 buf
xload out load vdd 0 inv
.control
xnot_an_instance
.endc
.end
xafter the end 0 inv
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "again.sp").write_text(AGAIN)
    path = tmp_path / "circuit.sp"
    path.write_text(DECK)
    return path


def test_counts_the_top_level_through_includes(deck):
    # buf holds two inverters, and the load inverter adds one: six mosfets
    assert deck_mosfets(deck) == 6


def test_missing_include_fails(deck):
    (deck.parent / "cells.sp").unlink()
    with pytest.raises(MeasurementError, match="cells.sp"):
        deck_mosfets(deck)


def test_unknown_cell_fails(deck):
    deck.write_text(DECK.replace("xload out load vdd 0 inv", "xload out load vdd 0 nand9"))
    with pytest.raises(MeasurementError, match="nand9"):
        deck_mosfets(deck)


def test_deck_without_mosfets_fails(tmp_path):
    path = tmp_path / "circuit.sp"
    path.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="no MOSFET"):
        deck_mosfets(path)


def test_unclosed_control_fails(deck):
    deck.write_text(DECK.replace(".endc\n", ""))
    with pytest.raises(MeasurementError, match="endc"):
        deck_mosfets(deck)


def test_cost_of_a_clock():
    figures = {"simulated_us": 2 * 3.90625, "newton_iterations": 3000, "time_points": 800, "restarts": 1}
    cost = clock_cost(figures, mosfets=10, cpu_seconds=8.0)
    assert cost["clocks"] == pytest.approx(2)
    assert cost["newton_iterations_per_clock"] == pytest.approx(1500)
    assert cost["time_points_per_clock"] == pytest.approx(400)
    assert cost["device_evaluations_per_clock"] == pytest.approx(15000)
    assert cost["cpu_s_per_clock"] == pytest.approx(4)


def test_run_of_no_time_fails():
    figures = {"simulated_us": 0.0, "newton_iterations": 3000, "time_points": 800, "restarts": 0}
    with pytest.raises(MeasurementError, match="simulated"):
        clock_cost(figures, mosfets=10, cpu_seconds=8.0)


def test_log_without_counts_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("restarts = 0\nnewton_iterations = 10\nsimulated_us = 7.8\n")
    with pytest.raises(MeasurementError, match="time_points"):
        read_figures(log)
    log.write_text("restarts = 0\nnewton_iterations = ten\ntime_points = 5\nsimulated_us = 7.8\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_figures(log)


def test_garbled_time_file_fails(tmp_path):
    path = tmp_path / "time"
    path.write_text("Command exited with non-zero status 1\n")
    with pytest.raises(MeasurementError, match="user and system"):
        read_cpu_seconds(path)
    path.write_text("12.5 0.5\n")
    assert read_cpu_seconds(path) == pytest.approx(13.0)


def test_main_prints_device_evaluations(deck, tmp_path, capsys):
    (tmp_path / "command.log").write_text(
        "restarts = 0\nnewton_iterations = 4000\ntime_points = 1000\nsimulated_us = 7.8125\n")
    (tmp_path / "time").write_text("6.0 2.0\n")
    assert main([str(tmp_path), str(tmp_path / "time")]) == 0
    out = capsys.readouterr().out
    assert "mosfets simulated = 6\n" in out
    assert "device evaluations per clock = 12000\n" in out


def test_main_fails_on_a_missing_run(tmp_path, capsys):
    assert main([str(tmp_path / "absent"), str(tmp_path / "time")]) == 1
    assert "absent" in capsys.readouterr().err
