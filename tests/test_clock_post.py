import numpy as np
import pytest

from olive import clock_post
from olive.clock_post import SIGNALS, MeasurementError, count_mosfets, measure
from olive.netlist import read_subcircuits

PERIOD = 3.90625e-6
SUPPLY = 1.2
EDGE = 1e-9
NS = 1e-9
CLOCKS = 14
# comparator decisions, one a p1 from the first whole p1, with both values and repeats
DECISIONS = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]


def ramp_points(edges, start_level, length=EDGE):
    """Breakpoints of a wave that starts at start_level and ramps at each edge time."""
    level = start_level
    points = [(0.0, level)]
    for when in sorted(edges):
        points.append((when, level))
        level = SUPPLY - level
        points.append((when + length, level))
    points.append((CLOCKS * PERIOD, level))
    return points


def level_steps(steps, start_level):
    """Breakpoints of a logic wave that moves to each (time, bit) with a 1 ns ramp, where the bit changes."""
    points = [(0.0, start_level)]
    level = start_level
    for when, bit in steps:
        target = SUPPLY * bit
        if target != level:
            points += [(when, level), (when + EDGE, target)]
            level = target
    points.append((CLOCKS * PERIOD, level))
    return points


def build(gap12=5 * NS, gap21=4 * NS, delay1=3 * NS, delay2=2.5 * NS, reset_edges=4, skip_p2d_fall=None,
          bitstream="right"):
    clock = []
    for k in range(CLOCKS - 1):
        clock += [(k + 0.5) * PERIOD, (k + 1) * PERIOD]
    p1, p2, p1d, p2d = [], [], [], []
    selp, seln = [], []
    decisions, latched = [], []
    for k in range(3, CLOCKS - 1):
        p1_fall = (k + 1) * PERIOD + NS
        p2_rise = p1_fall + gap12
        p2_fall = (k + 1.5) * PERIOD + NS
        p1_rise = p2_fall + gap21
        p1 += [p1_fall, p1_rise]
        p2 += [p2_rise, p2_fall]
        p1d += [p1_fall + delay1, p1_rise + 0.5 * NS]
        if k != skip_p2d_fall:
            p2d += [p2_rise + 0.5 * NS, p2_fall + delay2]
        else:
            p2d += [p2_rise + 0.5 * NS]
        select = selp if k % 2 else seln
        select += [p2_rise + 0.7 * NS, p2_fall + delay2 + 0.2 * NS]
        # the comparator decides 1 ns into p1, and the bs latch opens at the next clk fall
        bit = DECISIONS[(k - 3) % len(DECISIONS)]
        decisions.append((p1_rise + NS, bit))
        latched.append((p1_rise + 0.5 * PERIOD + 0.5 * NS, bit))
    if bitstream == "inverted":
        latched = [(when, 1 - bit) for when, bit in latched]
    elif bitstream == "slipped":
        latched = [(when, previous) for (when, _), (_, previous) in zip(latched[1:], latched)]
    waves = {
        "v(clk)": ramp_points(clock, 0.0, 2 * NS),
        "v(en)": ramp_points([3.3 * PERIOD], 0.0, 2 * NS),
        "v(ens)": ramp_points([3.5 * PERIOD + NS], 0.0),
        "v(rst)": ramp_points([(3.5 + reset_edges - 1) * PERIOD + NS], SUPPLY),
        "v(p1)": ramp_points(p1, SUPPLY),
        "v(p2)": ramp_points(p2, 0.0),
        "v(p1d)": ramp_points(p1d, SUPPLY),
        "v(p2d)": ramp_points(p2d, 0.0),
        "v(p1db)": ramp_points(p1d, 0.0),
        "v(p2db)": ramp_points(p2d, SUPPLY),
        "v(selp)": ramp_points(selp, 0.0),
        "v(seln)": ramp_points(seln, 0.0),
        "v(v)": level_steps(decisions, 0.0),
        "v(bs)": level_steps(latched, 0.0),
    }
    time = np.unique(np.concatenate([[point[0] for point in wave] for wave in waves.values()]))
    columns = {"time": time, "v(vddd)": np.full_like(time, SUPPLY)}
    for name, points in waves.items():
        when, level = zip(*points)
        columns[name] = np.interp(time, when, level)
    return columns


def write(path, columns):
    names = ["time"] + SIGNALS
    lines = [" ".join(names)]
    for row in np.column_stack([columns[name] for name in names]):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_known_gaps_and_delays():
    figures = measure(build())
    # 10 percent crossings sit 0.9 ns into a falling ramp and 0.1 ns into a rising one
    assert figures["p1_to_p2"] == pytest.approx(4.2 * NS, abs=1e-12)
    assert figures["p2_to_p1"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert figures["nonoverlap"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert figures["p1d_delay"] == pytest.approx(3.0 * NS, abs=1e-12)
    assert figures["p2d_delay"] == pytest.approx(2.5 * NS, abs=1e-12)
    assert figures["rst_clocks"] == 4
    assert figures["ens_clocks"] == 1
    assert figures["supply"] == pytest.approx(SUPPLY)


def test_gaps_in_the_other_order():
    figures = measure(build(gap12=4 * NS, gap21=6 * NS, delay1=2.2 * NS, delay2=3.5 * NS))
    assert figures["p1_to_p2"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert figures["p2_to_p1"] == pytest.approx(5.2 * NS, abs=1e-12)
    assert figures["nonoverlap"] == pytest.approx(3.2 * NS, abs=1e-12)
    assert figures["p1d_delay"] == pytest.approx(2.2 * NS, abs=1e-12)
    assert figures["p2d_delay"] == pytest.approx(3.5 * NS, abs=1e-12)


def test_overlap_is_negative():
    figures = measure(build(gap12=0.5 * NS))
    assert figures["nonoverlap"] == pytest.approx(-0.3 * NS, abs=1e-12)


def test_reset_count_follows_rst():
    assert measure(build(reset_edges=3))["rst_clocks"] == 3
    assert measure(build(reset_edges=5))["rst_clocks"] == 5


def test_slew_of_the_ramps():
    slew = measure(build())["slew"]
    assert slew["v(p1)"] == pytest.approx(0.8 * NS, abs=1e-12)
    assert set(slew) == set(clock_post.SLEW_SIGNALS)


def test_missing_delayed_edge_fails():
    with pytest.raises(MeasurementError, match="p2d after p2"):
        measure(build(skip_p2d_fall=6))


def test_rst_that_never_falls_fails():
    columns = build()
    columns["v(rst)"] = np.full_like(columns["time"], SUPPLY)
    with pytest.raises(MeasurementError, match="rst"):
        measure(columns)


def test_dead_supply_fails():
    columns = build()
    columns["v(vddd)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="supply"):
        measure(columns)


NETLIST = """
.subckt leaf y a vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends
.subckt top a y vdd vss
* a comment xq a b c sg13_lv_nmos
x1 m a vdd vss leaf
x2 y m vdd vss leaf
x3 y m vdd vss leaf
xc y vss cap_cmim w=10u l=10u
xn0 y a vss vss sg13_lv_nmos w=1u l=0.13u $ own device
.ends
"""


def test_mosfet_count():
    counts = count_mosfets(read_subcircuits([NETLIST]), "top")
    assert counts == {"leaf": 6, "top": 1}


def test_mosfet_count_unknown_cell_fails():
    with pytest.raises(MeasurementError, match="unknown subcircuit"):
        count_mosfets(read_subcircuits([NETLIST.replace("x3 y m vdd vss leaf", "x3 y m vdd vss other")]), "top")
    with pytest.raises(MeasurementError, match="no subcircuit"):
        count_mosfets(read_subcircuits([NETLIST]), "clkgen")


def run_main(directory, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(directory))
    return clock_post.main()


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clock_timing.txt", build())
    (tmp_path / "cells.spice").write_text(NETLIST.replace("top", "clkgen"))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert run_main(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "nonoverlap_ns = 3.200" in out
    assert "p1d_delay_ns = 3.000" in out
    assert "p2d_delay_ns = 2.500" in out
    assert "rst_clocks = 4" in out
    assert "clkgen_mosfets = 7" in out


def test_main_fails_on_transient_operating_point(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clock_timing.txt", build())
    (tmp_path / "cells.spice").write_text(NETLIST.replace("top", "clkgen"))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert run_main(tmp_path, monkeypatch) == 1
    captured = capsys.readouterr()
    assert "nonoverlap_ns" not in captured.out
    assert "transient" in captured.err


def test_main_fails_on_garbled_data(tmp_path, monkeypatch, capsys):
    write(tmp_path / "clock_timing.txt", build())
    path = tmp_path / "clock_timing.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "cells.spice").write_text(NETLIST.replace("top", "clkgen"))
    (tmp_path / "run.log").write_text("")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "not a number" in capsys.readouterr().err


def test_main_fails_on_missing_column(tmp_path, monkeypatch, capsys):
    columns = build()
    names = ["time"] + [name for name in SIGNALS if name != "v(p2d)"]
    lines = [" ".join(names)] + [" ".join(f"{v:.12e}" for v in row)
                                 for row in np.column_stack([columns[n] for n in names])]
    (tmp_path / "clock_timing.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("")
    assert run_main(tmp_path, monkeypatch) == 1
    assert "v(p2d)" in capsys.readouterr().err


def test_main_fails_without_run(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch) == 1
    assert "no simulator log" in capsys.readouterr().err


def test_bitstream_matches_the_decisions():
    assert measure(build())["bs_errors"] == 0


def test_inverted_bitstream_misses_every_clock():
    # p1 phases from clock 5 to clock 10 rise after rst and are read at a later clk edge
    assert measure(build(bitstream="inverted"))["bs_errors"] == 6


def test_slipped_bitstream_misses_where_the_decision_changes():
    # decisions 0 1 1 0 1 0 against the ones before them, 0 0 1 1 0 1
    assert measure(build(bitstream="slipped"))["bs_errors"] == 4


def test_later_reset_compares_fewer_clocks():
    assert measure(build(reset_edges=6, bitstream="inverted"))["bs_errors"] == 4


def test_constant_decision_fails():
    columns = build()
    columns["v(v)"] = np.zeros_like(columns["time"])
    columns["v(bs)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError, match="one value"):
        measure(columns)


def test_too_few_decisions_fail():
    with pytest.raises(MeasurementError, match="bs compared at 2 clocks"):
        measure(build(reset_edges=8))


def reset_columns(rises=(), clocks=48, count_end=4.1, enable=2.2):
    """Clock, enable and rst of a reset run: clk rising at whole periods, rst falling at count_end and rising at
    each rise."""
    edges = []
    for k in range(clocks):
        edges += [k * PERIOD, (k + 0.5) * PERIOD]
    waves = {
        "v(clk)": ramp_points(edges, 0.0, 2 * NS),
        "v(en)": ramp_points([enable * PERIOD], 0.0, 2 * NS),
        "v(rst)": ramp_points([count_end * PERIOD] + [item for rise in rises for item in (rise * PERIOD, (rise + 0.4) * PERIOD)], SUPPLY),
    }
    for name in waves:
        waves[name][-1] = (clocks * PERIOD, waves[name][-1][1])
    time = np.unique(np.concatenate([[point[0] for point in wave] for wave in waves.values()]))
    columns = {"time": time, "v(vddd)": np.full_like(time, SUPPLY)}
    for name, points in waves.items():
        when, level = zip(*points)
        columns[name] = np.interp(time, when, level)
    return columns


def write_reset(path, columns):
    names = ["time"] + clock_post.RESET_SIGNALS
    lines = [" ".join(names)]
    for row in np.column_stack([columns[name] for name in names]):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def test_single_reset_has_no_rises():
    figures = clock_post.reset_rises(reset_columns())
    assert figures["rst_rises"] == 0
    assert figures["clocks_after_count"] == 43
    assert figures["rst_clocks"] == 2
    assert figures["count_end"] == pytest.approx(4.1 * PERIOD + 0.5 * NS, abs=1e-12)


def test_second_resets_are_counted():
    assert clock_post.reset_rises(reset_columns(rises=(20.3,)))["rst_rises"] == 1
    assert clock_post.reset_rises(reset_columns(rises=(12.3, 30.6)))["rst_rises"] == 2


def test_reset_that_falls_with_en_has_no_clocks():
    assert clock_post.reset_rises(reset_columns(count_end=2.21))["rst_clocks"] == 0
    assert clock_post.reset_rises(reset_columns(count_end=5.1))["rst_clocks"] == 3


def test_short_reset_record_fails():
    with pytest.raises(MeasurementError, match="40 needed"):
        clock_post.reset_rises(reset_columns(clocks=40))


def test_reset_that_never_falls_fails():
    columns = reset_columns()
    columns["v(rst)"] = np.full_like(columns["time"], SUPPLY)
    with pytest.raises(MeasurementError, match="never falls"):
        clock_post.reset_rises(columns)


def test_reset_main_prints_rises(tmp_path, monkeypatch, capsys):
    write_reset(tmp_path / "reset.txt", reset_columns(rises=(20.3,)))
    (tmp_path / "run.log").write_text("Operating point simulation skipped by 'uic'\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_post.main(["reset"]) == 0
    out = capsys.readouterr().out
    assert "rst_rises = 1" in out
    assert "rst_clocks = 2" in out
    assert "clocks_after_count = 43" in out


def test_reset_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_post.main(["reset"]) == 1
    captured = capsys.readouterr()
    assert "rst_rises" not in captured.out
    assert "reset.txt" in captured.err


def test_reset_main_fails_on_garbled_line(tmp_path, monkeypatch, capsys):
    write_reset(tmp_path / "reset.txt", reset_columns())
    path = tmp_path / "reset.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_post.main(["reset"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_unknown_mode_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock_post.main(["timing"]) == 1
    assert "unknown" in capsys.readouterr().err
