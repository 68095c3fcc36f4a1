import threading
from pathlib import Path

import pytest

from olive import transient
from olive.transient import Tran, merge_parts, plan, run_commands, run_outcome, run_work, spice_number, split_deck, tran_command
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


def test_plan_takes_a_snapshot_every_four_clocks_and_ends_at_the_stop():
    assert plan(0.0, 40e-6) == pytest.approx([15.625e-6, 31.25e-6, 40e-6])
    assert plan(31.25e-6, 40e-6) == pytest.approx([40e-6])


def test_a_first_run_sources_the_circuit_and_chains_its_segments():
    tran = Tran("10n", 40e-6, 0.0, "100n")
    commands = run_commands(1, None, [15.625e-6, 31.25e-6, 40e-6], ["clk"], tran, ["wrdata modulator.txt clk"])
    lines = commands.splitlines()
    assert "source circuit.sp" in lines and "snload" not in commands
    assert lines.count("tran 10n 4.000000000e-05 0.000000000e+00 100n uic") == 1
    assert lines.count("resume") == 2
    assert lines.count("delete all") == 2
    assert "stop when time > 1.562500000e-05" in lines and "stop when time > 3.125000000e-05" in lines
    assert "snsave snapshot_1_1.bin" in lines and "snsave snapshot_1_2.bin" in lines
    assert "snsave snapshot_1_3.bin" not in lines
    # data is written in each abort branch and once at the end
    assert lines.count("wrdata part_1_modulator.txt clk") == 3
    assert lines.count("rusage traniter tranpoints") == 3
    assert lines[-1] == "quit"


def test_a_loaded_run_counts_from_its_snapshot():
    tran = Tran("10n", 40e-6, 0.0, "100n")
    commands = run_commands(5, "snapshot_2_1.bin", [20e-6], ["clk"], tran, ["wrdata modulator.txt clk"])
    lines = commands.splitlines()
    assert "snload circuit.sp snapshot_2_1.bin" in lines
    assert lines.index("rusage traniter tranpoints") < lines.index("resume")
    assert "snsave snapshot_5_1.bin" in lines
    assert not any(line.startswith("tran ") for line in lines)


def test_merge_takes_each_piece_from_its_run(tmp_path):
    (tmp_path / "part_1_data.txt").write_text(" time a\n 0 1\n 1 2\n 2 3\n 3 9\n")
    (tmp_path / "part_4_data.txt").write_text(" time a\n 2 3\n 3 4\n 4 5\n")
    merge_parts(tmp_path, ["data.txt"], [(1, 0.0, 1.0), (1, 1.0, 2.0), (4, 2.0, 4.0)])
    rows = (tmp_path / "data.txt").read_text().splitlines()
    assert [row.split()[1] for row in rows[1:]] == ["1", "2", "3", "4", "5"]


def test_merge_fails_on_a_missing_part(tmp_path):
    (tmp_path / "part_1_data.txt").write_text(" time a\n 0 1\n")
    with pytest.raises(MeasurementError, match="run 2"):
        merge_parts(tmp_path, ["data.txt"], [(1, 0.0, 0.0), (2, 0.0, 1.0)])


RUSAGE = """ngspice 4 -> rusage traniter tranpoints
Transient iterations = {0}
Transient timepoints = {1}
"""


def test_run_work_of_a_first_run():
    output = RUSAGE.format(2443, 807) + RUSAGE.format(4000, 1200)
    assert run_work(output, loaded=False, segments=2) == (4000, 1200)


def test_run_work_counts_only_what_follows_the_snapshot():
    output = RUSAGE.format(1956, 497) + "ngspice 6 -> resume\n" + RUSAGE.format(2607, 763)
    assert run_work(output, loaded=True, segments=1) == (651, 266)


@pytest.mark.parametrize("output", [
    "",
    RUSAGE.format(1956, 497),
    RUSAGE.format("1956x", 497) + RUSAGE.format(2607, 763),
    RUSAGE.format(1956, 497).replace("Transient timepoints", "Transient points") + RUSAGE.format(2607, 763),
])
def test_run_work_refuses_missing_or_garbled_counts(output):
    assert run_work(output, loaded=True, segments=1) is None


def test_run_outcome_finds_the_segment_that_fell_short():
    output = "segment_end = 1.5625e-05\nsegment_end = 2.2e-05\ntimestep too small\n"
    done, failed, failure, _ = run_outcome(output, 0, [15.625e-6, 31.25e-6, 40e-6], False)
    assert done == pytest.approx([15.625e-6])
    assert failed and failure == pytest.approx(22e-6)


def test_run_outcome_fails_a_run_that_crashed_after_its_last_segment():
    output = "segment_end = 1.5625e-05\n"
    done, failed, failure, _ = run_outcome(output, 139, [15.625e-6], False)
    assert done == pytest.approx([15.625e-6]) and failed and failure is None


def fake_ngspice(fates, write=None):
    """A stand-in for ngspice: each run reaches its planned segment ends until the time its fate names."""
    calls = []

    def run(folder, commands, log):
        number = len(calls) + 1
        fail_at = fates[len(calls)]
        calls.append(commands)
        ends = [float(line.split()[-1]) for line in commands.splitlines() if line.startswith("stop when")]
        if commands.splitlines().count("print segment_end") > len(ends):
            ends.append(40e-6)
        loaded = "snload" in commands
        output = RUSAGE.format(1000, 100) if loaded else ""
        times = []
        for count, end in enumerate(ends, 1):
            reached = end if fail_at is None or end < fail_at else fail_at
            times.append(reached)
            output += f"segment_end = {reached}\n" + RUSAGE.format(1000 + 500 * count, 100 + 50 * count)
            if reached < end:
                output += "timestep too small\n"
                break
        if write is None or write[len(calls) - 1]:
            rows = "".join(f" {time} {number}\n" for time in times)
            (folder / f"part_{number}_modulator.txt").write_text(" time clk\n" + rows)
        return output, 0
    return run, calls


@pytest.fixture
def deck(tmp_path, monkeypatch):
    path = tmp_path / "deck.sp"
    path.write_text(DECK.replace("tran 10n 0.1377m", "tran 10n 40u 0 100n"))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return path


def test_simulate_chains_segments_and_restarts_short_of_a_failure(deck, tmp_path, monkeypatch, capsys):
    # the first run fails at 20 us, after its first snapshot; the short run from that snapshot stops
    # halfway to the failure, and the last run goes on from the short run's snapshot to the end
    run, calls = fake_ngspice([20e-6, None, None])
    monkeypatch.setattr(transient, "run_ngspice", run)
    transient.simulate(deck, tmp_path, tmp_path)
    out = capsys.readouterr().out
    assert "restarts = 1" in out
    assert "snload circuit.sp snapshot_1_1.bin" in calls[1]
    assert "stop when time > 1.781250000e-05" in calls[1]
    assert "snload circuit.sp snapshot_2_1.bin" in calls[2]
    assert "newton_iterations = 3500" in out and "time_points = 350" in out
    rows = (tmp_path / "modulator.txt").read_text().split()
    assert rows == ["time", "clk", "1.5625e-05", "1", "1.78125e-05", "2", "3.34375e-05", "3", "4e-05", "3"]


def test_simulate_drops_the_segments_of_a_run_that_wrote_no_data(deck, tmp_path, monkeypatch, capsys):
    run, calls = fake_ngspice([20e-6, None, None], write=[False, True, True])
    monkeypatch.setattr(transient, "run_ngspice", run)
    transient.simulate(deck, tmp_path, tmp_path)
    assert "source circuit.sp" in calls[1] and "stop when time > 1.000000000e-05" in calls[1]


def test_simulate_fails_when_an_accepted_run_gives_no_counts(deck, tmp_path, monkeypatch):
    def run(folder, commands, log):
        (folder / "part_1_modulator.txt").write_text(" time clk\n 4e-05 1\n")
        return "segment_end = 1.5625e-05\nsegment_end = 3.125e-05\nsegment_end = 4e-05\n", 0
    monkeypatch.setattr(transient, "run_ngspice", run)
    with pytest.raises(MeasurementError, match="no iteration and time point counts"):
        transient.simulate(deck, tmp_path, tmp_path)


def test_simulate_gives_up_at_the_operating_point(deck, tmp_path, monkeypatch):
    run, _ = fake_ngspice([0.0])
    monkeypatch.setattr(transient, "run_ngspice", run)
    with pytest.raises(MeasurementError, match="operating point"):
        transient.simulate(deck, tmp_path, tmp_path)


def test_a_failure_that_comes_back_is_restarted_just_ahead_of_it(deck, tmp_path, monkeypatch, capsys):
    # the run after the first restart fails at the same time again, so the next short run ends 2 ns
    # ahead of the failure and the last run goes on from its snapshot
    run, calls = fake_ngspice([20e-6, None, 20e-6, None, None])
    monkeypatch.setattr(transient, "run_ngspice", run)
    transient.simulate(deck, tmp_path, tmp_path)
    assert "restarts = 2" in capsys.readouterr().out
    assert "snload circuit.sp snapshot_2_1.bin" in calls[3]
    assert "stop when time > 1.999800000e-05" in calls[3]
    assert "snload circuit.sp snapshot_4_1.bin" in calls[4]


def test_simulate_fails_on_a_run_that_printed_no_time(deck, tmp_path, monkeypatch):
    def run(folder, commands, log):
        return "Segmentation fault\n", 139
    monkeypatch.setattr(transient, "run_ngspice", run)
    with pytest.raises(MeasurementError, match="stopped without printing the time"):
        transient.simulate(deck, tmp_path, tmp_path)


@pytest.fixture
def sign_off_run(tmp_path, monkeypatch):
    """A project root with the deck and its include, and the spec folder of a sign-off run with the header and
    cells that signoff writes for a corner."""
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    (root / "cells" / "modulator.sp").write_text(".subckt modulator\n.ends\n")
    deck = root / "dc.sp"
    deck.write_text(DECK.replace("tran 10n 0.1377m", "tran 10n 40u 0 100n"))
    spec = tmp_path / "build" / "signoff" / "olive_loop" / "spec"
    spec.mkdir(parents=True)
    (spec / "header.spice").write_text(".lib tt\n.temp 27\n")
    (spec / "cells.spice").write_text(".subckt ota1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(spec / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(spec / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return root, deck, spec


def bench_folder(spec, bench, monkeypatch, corner="tt"):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def counting_simulate(monkeypatch, fail=False):
    """A stand-in for simulate that writes the deck's data and prints its counts, and records each call."""
    calls = []

    def simulate(deck, folder, root):
        calls.append(Path(folder))
        if fail:
            raise MeasurementError("transient failed 61 times")
        (Path(folder) / "modulator.txt").write_text(f" time clk\n 0 {len(calls)}\n")
        print(f"restarts = 0\nnewton_iterations = {1000 * len(calls)}")
    monkeypatch.setattr(transient, "simulate", simulate)
    return calls


def test_the_run_key_follows_the_deck_its_include_the_header_cells_and_corner(sign_off_run, monkeypatch):
    root, deck, spec = sign_off_run
    key = transient.run_key(deck, root)
    assert transient.run_key(deck, root) == key
    changes = [
        lambda: deck.write_text(deck.read_text().replace("0.15", "-0.09")),
        lambda: (root / "cells" / "modulator.sp").write_text(".subckt modulator x\n.ends\n"),
        lambda: (spec / "header.spice").write_text(".lib ss\n.temp -20\n"),
        lambda: (spec / "cells.spice").write_text(".subckt ota2\n.ends\n"),
        lambda: monkeypatch.setenv("SIGNOFF_SEED", "7"),
    ]
    keys = {key}
    for change in changes:
        change()
        keys.add(transient.run_key(deck, root))
    assert len(keys) == len(changes) + 1


def test_the_run_key_ignores_the_bench_folder_and_the_comment_that_names_the_bench(sign_off_run, monkeypatch):
    root, deck, spec = sign_off_run
    bench_folder(spec, "dc_pos", monkeypatch)
    (spec / "cells.spice").write_text("* The cells of bench dc_pos\n.subckt ota1\n.ends\n")
    key = transient.run_key(deck, root)
    bench_folder(spec, "model_agree", monkeypatch)
    (spec / "cells.spice").write_text("* The cells of bench model_agree\n.subckt ota1\n.ends\n")
    assert transient.run_key(deck, root) == key


def test_nothing_is_shared_outside_a_sign_off_spec_folder(sign_off_run, tmp_path, monkeypatch):
    root, deck, _ = sign_off_run
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transient.shared_place(deck, root) is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere" / "dc_pos" / "tt"))
    assert transient.shared_place(deck, root) is None


def test_two_benches_share_one_run_of_the_same_deck(sign_off_run, monkeypatch, capsys):
    root, deck, spec = sign_off_run
    calls = counting_simulate(monkeypatch)
    first = bench_folder(spec, "dc_pos", monkeypatch)
    transient.simulate_shared(deck, first, root)
    first_out = capsys.readouterr().out
    second = bench_folder(spec, "model_agree", monkeypatch) / "modulator"
    second.mkdir()
    transient.simulate_shared(deck, second, root)
    second_out = capsys.readouterr().out
    assert len(calls) == 1 and calls[0].parent.name == transient.SHARED
    assert (first / "modulator.txt").read_text() == (second / "modulator.txt").read_text()
    assert "newton_iterations = 1000" in first_out and "newton_iterations = 1000" in second_out
    assert "simulated for another bench" in second_out


def test_another_corner_is_simulated_again(sign_off_run, monkeypatch):
    root, deck, spec = sign_off_run
    calls = counting_simulate(monkeypatch)
    transient.simulate_shared(deck, bench_folder(spec, "dc_pos", monkeypatch), root)
    (spec / "header.spice").write_text(".lib ff\n.temp 85\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    transient.simulate_shared(deck, bench_folder(spec, "model_agree", monkeypatch, "ff_hot"), root)
    assert len(calls) == 2 and calls[0] != calls[1]


def test_a_failed_shared_run_is_simulated_again_by_the_next_bench(sign_off_run, monkeypatch):
    root, deck, spec = sign_off_run
    counting_simulate(monkeypatch, fail=True)
    with pytest.raises(MeasurementError, match="61 times"):
        transient.simulate_shared(deck, bench_folder(spec, "dc_pos", monkeypatch), root)
    place = transient.shared_place(deck, root)
    (place / "part_7_modulator.txt").write_text(" time clk\n 0 7\n")
    calls = counting_simulate(monkeypatch)
    folder = bench_folder(spec, "model_agree", monkeypatch)
    transient.simulate_shared(deck, folder, root)
    assert len(calls) == 1 and (folder / "modulator.txt").is_file()
    assert not (place / "part_7_modulator.txt").exists()


def test_a_bench_waits_for_the_shared_run_that_another_is_making(sign_off_run, monkeypatch):
    root, deck, spec = sign_off_run
    started = threading.Event()
    release = threading.Event()
    calls = []

    def slow_simulate(deck, folder, root):
        calls.append(folder)
        started.set()
        release.wait(10)
        (Path(folder) / "modulator.txt").write_text(" time clk\n 0 1\n")
        print("newton_iterations = 1000")
    monkeypatch.setattr(transient, "simulate", slow_simulate)
    first = bench_folder(spec, "dc_pos", monkeypatch)
    second = spec / "model_agree" / "tt"
    second.mkdir(parents=True)
    # both benches are one process here, so the folder that shared_place reads is the same for both
    worker = threading.Thread(target=transient.simulate_shared, args=(deck, first, root))
    worker.start()
    assert started.wait(10)
    waiter = threading.Thread(target=transient.simulate_shared, args=(deck, second, root))
    waiter.start()
    waiter.join(0.5)
    assert waiter.is_alive() and not (second / "modulator.txt").exists()
    release.set()
    worker.join(10)
    waiter.join(10)
    assert len(calls) == 1 and (second / "modulator.txt").read_text() == " time clk\n 0 1\n"
