import numpy as np
import pytest

from olive import model_runs
from olive.waves import MeasurementError

STEP = 64


def recovering(range_clocks, mean_clocks, cycles=224, overload=1.6):
    """States of a loop that holds the integrators at overload before the step, brings them back into the room
    range_clocks after it, and reads 0.5 FS from mean_clocks after it."""
    x1 = np.full(cycles, 0.3)
    x2 = np.full(cycles, 0.1)
    x1[:STEP] = overload
    x2[:STEP] = -overload / 2
    x1[STEP:STEP + range_clocks] = 0.9
    bits = np.zeros(cycles, dtype=int)
    bits[:STEP + mean_clocks] = 1
    bits[STEP + mean_clocks:] = np.tile([1, 1, 1, 0], (cycles - STEP - mean_clocks) // 4 + 1)[:cycles - STEP - mean_clocks]
    return bits, x1, x2


def test_recovery_known_clocks():
    bits, x1, x2 = recovering(7, 20)
    figures = model_runs.recovery(bits, x1, x2, STEP, 0.5)
    assert figures["range_clocks"] == 7
    assert figures["x1_overload_peak_v"] == pytest.approx(1.6)
    assert figures["x2_overload_peak_v"] == pytest.approx(0.8)
    assert figures["mean_final_fs"] == pytest.approx(0.5, abs=0.01)
    assert 0 < figures["mean_clocks"] <= 20


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_recovery_waits_for_both_integrators(first, second):
    bits, x1, x2 = recovering(0, 20)
    x1[STEP:STEP + first] = 0.9
    x2[STEP:STEP + second] = -0.9
    assert model_runs.recovery(bits, x1, x2, STEP, 0.5)["range_clocks"] == max(first, second)


def test_recovery_counts_a_later_excursion():
    bits, x1, x2 = recovering(4, 20)
    x2[STEP + 30] = 0.75
    assert model_runs.recovery(bits, x1, x2, STEP, 0.5)["range_clocks"] == 31


def test_recovery_refuses_a_loop_that_stays_out():
    bits, x1, x2 = recovering(4, 20)
    x1[-1] = -0.8
    with pytest.raises(MeasurementError, match="outside"):
        model_runs.recovery(bits, x1, x2, STEP, 0.5)


def test_recovery_refuses_a_wrong_mean():
    bits, x1, x2 = recovering(4, 20)
    with pytest.raises(MeasurementError, match="against -0.5 FS"):
        model_runs.recovery(bits, x1, x2, STEP, -0.5)


def test_recovery_refuses_a_short_run_and_unequal_records():
    bits, x1, x2 = recovering(4, 20, cycles=100)
    with pytest.raises(MeasurementError, match="window"):
        model_runs.recovery(bits, x1, x2, STEP, 0.5)
    bits, x1, x2 = recovering(4, 20)
    with pytest.raises(MeasurementError, match="differ in length"):
        model_runs.recovery(bits[:-1], x1, x2, STEP, 0.5)


def test_first_lasting():
    assert model_runs.first_lasting([False, True, False, True, True]) == 3
    assert model_runs.first_lasting([True, True]) == 0
    assert model_runs.first_lasting([True, False]) is None
    assert model_runs.first_lasting([]) is None


def write_log(folder, bench, corner, text):
    path = folder / bench / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_read_run_takes_printed_figures(tmp_path):
    write_log(tmp_path, "model_levels", "tt", "note: a line\nsndr_db_at_m6_dbfs = 78.04\ntone_hz = 62.5\n")
    figures = model_runs.read_run(tmp_path, "model_levels", "tt")
    assert figures == {"sndr_db_at_m6_dbfs": 78.04, "tone_hz": 62.5}


def test_read_run_refuses_a_missing_or_empty_log(tmp_path):
    with pytest.raises(MeasurementError, match="no log"):
        model_runs.read_run(tmp_path, "model_levels", "tt")
    write_log(tmp_path, "model_levels", "tt", "Traceback (most recent call last):\n")
    with pytest.raises(MeasurementError, match="no figures"):
        model_runs.read_run(tmp_path, "model_levels", "tt")


def test_report_lists_runs_that_gave_nothing_and_fails(tmp_path):
    levels = "".join(f"{model_runs.level_name(level)} = {80 + level}\n" for level in model_runs.LEVELS_DBFS)
    write_log(tmp_path, "model_levels", "tt", levels + "tone_hz = 62.5\n")
    write_log(tmp_path, "model_dc09", "ss_cold", "mean_transistor_fs = 0.8976\n")
    target = tmp_path / "model_runs.md"
    assert model_runs.report(tmp_path, target, "tests/cases/model_runs.toml") == 1
    text = target.read_text()
    assert "model_recovery at tt: " in text
    assert "model_dc09 at ss_cold: no mean_model_fs" in text
    assert "| -6 | 74.0 |" in text and "| -80 | 0.0 |" in text


def test_the_first_decision_is_the_transistors_at_the_tie_after_rst():
    # cycle 1 holds the tie that rst leaves, and the decision on it is read at cycle 2
    bits = [1, 0, 1, 0, 0, 1]
    x1 = [0.0, 0.0004, 0.0, 0.3, 0.6, 0.6]
    x2 = [0.0, 0.0, -0.076, -0.0005, 0.15, 0.22]
    assert model_runs.first_decision(bits, x1, x2) == 1
    assert model_runs.first_decision([1, 0, 0, 1, 1, 1], x1, [0.0, 0.0, 0.076, 0.0005, 0.15, 0.22]) == 0


def test_the_first_decision_needs_the_tie():
    with pytest.raises(MeasurementError, match="tie at zero"):
        model_runs.first_decision([1, 0, 1, 0, 0, 1], [0.0, 0.3, 0.0, 0.3, 0.6, 0.6],
                                  [0.0, 0.1, -0.076, -0.0005, 0.15, 0.22])
