import pytest

from olive import startup_report
from olive.waves import MeasurementError

CONFIG = """
[[spec]]
name = "cm_start"
figure = "cm_start.cm_error_mv"
max = 50.0
unit = "mV"

[[spec]]
name = "start_summing_cm"
figure = "cm_start.summing_cm_v"
min = 0.15
max = 0.45
unit = "V"

[[spec]]
name = "start_tail_headroom"
figure = "cm_start.tail_headroom_v"
min = 0.1
unit = "V"
"""

LOG = """startup ss_cold enable_phase=0.05: restarts=0, cm_error_mv=9.85, summing_cm_v=0.366, tail_headroom_v=0.31
startup ss_cold enable_phase=0.5: restarts=1, cm_error_mv=11.2, summing_cm_v=0.259, tail_headroom_v=0.45
startup ff_hot enable_phase=0.05: restarts=0, cm_error_mv=28.1, summing_cm_v=0.31, tail_headroom_v=0.52
Not a sign-off.
"""


def write(tmp_path, log=LOG):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "startup.log").write_text(log)
    return [str(tmp_path / "startup.log"), str(tmp_path / "startup.md"), "--config", str(tmp_path / "config.toml")]


def test_runs_within_limits(tmp_path):
    assert startup_report.main(write(tmp_path)) == 0
    text = (tmp_path / "startup.md").read_text()
    assert "| ss_cold | 0.05 | 0.366 | 0.31 | 9.85 |" in text
    assert "| ff_hot | 0.05 | 0.31 | 0.52 | 28.1 |" in text
    assert "missed" not in text


def test_latched_start_is_missed(tmp_path):
    log = LOG.replace("summing_cm_v=0.259, tail_headroom_v=0.45", "summing_cm_v=1.036, tail_headroom_v=0.0013")
    assert startup_report.main(write(tmp_path, log)) == 1
    text = (tmp_path / "startup.md").read_text()
    assert "| ss_cold | 0.5 | 1.036, missed | 0.0013, missed | 11.2 |" in text


def test_run_without_figures_fails(tmp_path):
    log = LOG + "startup tt enable_phase=0.3: the command of bench startup exited with 1\n"
    assert startup_report.main(write(tmp_path, log)) == 1
    assert "| tt | 0.3 | failed | failed | failed |" in (tmp_path / "startup.md").read_text()


def test_garbled_phase_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        startup_report.read_log(write(tmp_path, LOG.replace("enable_phase=0.5", "enable_phase=0.x5"))[0])


def test_missing_log_fails(tmp_path):
    arguments = write(tmp_path)
    (tmp_path / "startup.log").unlink()
    assert startup_report.main(arguments) == 1
    assert not (tmp_path / "startup.md").exists()


def test_empty_log_fails(tmp_path):
    assert startup_report.main(write(tmp_path, "Not a sign-off.\n")) == 1


def test_spread_between_phases(tmp_path):
    runs = startup_report.read_log(write(tmp_path)[0])
    spreads = startup_report.phase_spreads(runs)
    assert spreads == {"ss_cold": pytest.approx(0.107)}
    startup_report.main(write(tmp_path))
    assert "ss_cold 107.00 mV of summing_cm_v" in (tmp_path / "startup.md").read_text()
