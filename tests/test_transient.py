import pytest

from olive import transient
from olive.transient import Tran, merge_parts, segment_commands, segment_work, spice_number, split_deck, tran_command
from olive.waves import MeasurementError

DECK = """bench title
.include cells/modulator.sp
vin_source vin_drive 0 0.15
.control
set num_threads=1
save clk bs
tran 10n 0.1377m
let x = v(clk)
wrdata modulator.txt clk bs x
.endc
.end
"""


def test_split_deck_finds_every_part():
    netlist, saves, tran, after = split_deck(DECK)
    assert netlist[0] == "bench title"
    assert netlist[-1] == "vin_source vin_drive 0 0.15"
    assert saves == ["clk", "bs"]
    assert tran.step == "10n"
    assert tran.stop == pytest.approx(137.7e-6)
    assert tran.start == 0.0 and tran.largest is None
    assert after == ["let x = v(clk)", "wrdata modulator.txt clk bs x"]


@pytest.mark.parametrize("broken, message", [
    (DECK.replace(".control\n", ""), "no .control"),
    (DECK.replace("tran 10n 0.1377m\n", ""), "no tran"),
    (DECK.replace("save clk bs\n", ""), "saves no vectors"),
    (DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 0 100n 1n"), "at most start and largest"),
    (DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 0 fast"), "not a number"),
    (DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 0.2m"), "start must lie"),
    (DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 0 -100n"), "must be positive"),
])
def test_split_deck_refuses_a_broken_deck(broken, message):
    with pytest.raises(MeasurementError, match=message):
        split_deck(broken)


def test_split_deck_keeps_start_and_largest_step():
    _, _, tran, _ = split_deck(DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 20u 100n"))
    assert tran.start == pytest.approx(20e-6)
    assert tran.largest == "100n"
    assert tran_command(tran) == "tran 10n 1.377000000e-04 2.000000000e-05 100n uic"


def test_tran_command_without_largest_step():
    assert tran_command(Tran("10n", 1e-3, 0.0, None)) == "tran 10n 1.000000000e-03 uic"
    assert tran_command(Tran("10n", 1e-3, 0.0, "100n")) == "tran 10n 1.000000000e-03 0.000000000e+00 100n uic"


def test_spice_numbers():
    assert spice_number("1.1377m") == pytest.approx(1.1377e-3)
    assert spice_number("20n") == pytest.approx(20e-9)
    assert spice_number("3") == 3.0
    with pytest.raises(MeasurementError):
        spice_number("fast")


def test_first_segment_sources_the_circuit_and_later_ones_load_a_snapshot():
    tran = Tran("10n", 1e-3, 0.0, "100n")
    first = segment_commands(1, None, 15e-6, False, ["clk"], tran, ["wrdata modulator.txt clk"])
    later = segment_commands(2, "snapshot_1.bin", 30e-6, True, ["clk"], tran, ["wrdata modulator.txt clk"])
    assert "source circuit.sp" in first and "snsave snapshot_1.bin" in first
    assert "tran 10n 1.000000000e-03 0.000000000e+00 100n uic" in first
    assert first.count("rusage traniter tranpoints") == 1
    assert later.count("rusage traniter tranpoints") == 2
    assert "snload circuit.sp snapshot_1.bin" in later and "resume" in later
    assert "snsave" not in later and "stop when" not in later
    assert "wrdata part_2_modulator.txt clk" in later


def test_merge_keeps_time_increasing(tmp_path):
    (tmp_path / "part_1_data.txt").write_text(" time a\n 0 1\n 1 2\n 2 3\n")
    (tmp_path / "part_4_data.txt").write_text(" time a\n 2 3\n 3 4\n")
    merge_parts(tmp_path, ["data.txt"], [1, 4])
    rows = (tmp_path / "data.txt").read_text().splitlines()
    assert [row.split()[0] for row in rows[1:]] == ["0", "1", "2", "3"]


def test_merge_fails_on_a_missing_part(tmp_path):
    (tmp_path / "part_1_data.txt").write_text(" time a\n 0 1\n")
    with pytest.raises(MeasurementError, match="segment 2"):
        merge_parts(tmp_path, ["data.txt"], [1, 2])


RUSAGE = """ngspice 4 -> rusage traniter tranpoints
Transient iterations = {0}
Transient timepoints = {1}
"""


def test_segment_work_of_a_first_run():
    assert segment_work(RUSAGE.format(2443, 807), loaded=False) == (2443, 807)


def test_segment_work_counts_only_what_follows_the_snapshot():
    output = RUSAGE.format(1956, 497) + "ngspice 6 -> resume\n" + RUSAGE.format(2607, 763)
    assert segment_work(output, loaded=True) == (651, 266)


@pytest.mark.parametrize("output", [
    "",
    RUSAGE.format(1956, 497),
    RUSAGE.format("1956x", 497) + RUSAGE.format(2607, 763),
    RUSAGE.format(1956, 497).replace("Transient timepoints", "Transient points") + RUSAGE.format(2607, 763),
])
def test_segment_work_refuses_missing_or_garbled_counts(output):
    assert segment_work(output, loaded=True) is None


def fake_runs(results):
    """A stand-in for run_segment that writes each segment's data and returns the planned outcome."""
    calls = []

    def run(folder, commands, log):
        index = len(calls) + 1
        failed, reached, work = results[len(calls)]
        calls.append(commands)
        (folder / f"part_{index}_modulator.txt").write_text(f" time clk\n {reached} 1\n")
        return failed, reached, work
    return run, calls


def test_simulate_counts_every_run_and_prints_restarts(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("tran 10n 0.1377m", "tran 10n 30u 0 100n"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    run, calls = fake_runs([
        (False, 15.625e-6, (1000, 300)),
        (True, 20e-6, (400, 150)),
        (False, 17.8125e-6, (200, 60)),
        (False, 30e-6, (1500, 420)),
    ])
    monkeypatch.setattr(transient, "run_segment", run)
    transient.simulate(deck, tmp_path, tmp_path)
    out = capsys.readouterr().out
    assert "restarts = 1" in out
    assert "newton_iterations = 3100" in out
    assert "time_points = 930" in out
    assert "simulated_us = 30.0000" in out
    assert "snload circuit.sp snapshot_3.bin" in calls[3]
    assert (tmp_path / "modulator.txt").read_text().split() == ["time", "clk", "1.5625e-05", "1", "1.78125e-05", "1", "3e-05", "1"]


def test_simulate_fails_when_an_accepted_run_gives_no_counts(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("tran 10n 0.1377m", "tran 10n 10u"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    run, _ = fake_runs([(False, 10e-6, None)])
    monkeypatch.setattr(transient, "run_segment", run)
    with pytest.raises(MeasurementError, match="no iteration and time point counts"):
        transient.simulate(deck, tmp_path, tmp_path)
