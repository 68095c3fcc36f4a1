import numpy as np
import pytest

from olive import switch_post
from olive.switch_post import SWEEPS, SWITCHES, MeasurementError, check_sweep, measure, on_resistance, worst


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(["v-sweep"] + names)]
    lines += [" ".join(f"{value:.10e}" for value in [row[0]] + list(row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_sweeps(directory, resistance, step=0.01, skip=None):
    """Write the four sweep files with a drop of resistance(switch, level) times the test current."""
    (directory / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    for sweep, (file_name, level_name, low, high) in SWEEPS.items():
        level = np.round(np.arange(low, high + step / 2, step), 6)
        columns = {level_name: level}
        for switch in SWITCHES:
            if switch.sweep == sweep and switch.node != skip:
                columns[switch.node] = level + resistance(switch, level) * switch_post.TEST_CURRENT
        write_table(directory / file_name, columns)


def flat(values):
    return lambda switch, level: np.full_like(level, values.get(switch.name, 2e3))


def test_known_largest_and_transfer(tmp_path):
    transfer = next(s for s in SWITCHES if s.device == "xrefnp")
    other = next(s for s in SWITCHES if s.cell == "sw2" and s.device == "xsha")
    write_sweeps(tmp_path, flat({transfer.name: 8.0e3, other.name: 31.0e3}))
    results = measure(tmp_path)
    assert len(results) == 29
    assert worst(results).ron == pytest.approx(31.0e3, rel=1e-4)
    assert worst(results).switch == other
    assert worst(results, transfer_only=True).ron == pytest.approx(8.0e3, rel=1e-4)
    assert worst(results, transfer_only=True).switch == transfer


def test_transfer_switch_can_be_the_largest(tmp_path):
    transfer = next(s for s in SWITCHES if s.cell == "sw1" and s.device == "xtrn")
    other = next(s for s in SWITCHES if s.cell == "sw1" and s.device == "xinp")
    write_sweeps(tmp_path, flat({transfer.name: 12.0e3, other.name: 6.0e3}))
    results = measure(tmp_path)
    assert worst(results).switch == transfer
    assert worst(results).ron == pytest.approx(12.0e3, rel=1e-4)
    assert worst(results, transfer_only=True).ron == pytest.approx(12.0e3, rel=1e-4)


def test_worst_point_inside_the_sweep(tmp_path):
    gate = next(s for s in SWITCHES if s.cell == "sw1" and s.device == "xsh")

    def bump(switch, level):
        if switch == gate:
            return 5e3 + 40e3 * np.exp(-((level - 0.52) / 0.03) ** 2)
        return np.full_like(level, 2e3)

    write_sweeps(tmp_path, bump)
    largest = worst(measure(tmp_path))
    assert largest.switch == gate
    assert largest.ron == pytest.approx(45e3, rel=1e-3)
    assert largest.level == pytest.approx(0.52, abs=1e-6)


def test_midrail_sweep_points_counted():
    level = np.round(np.arange(0.20, 0.905, 0.01), 6)
    assert level.size == 71
    check_sweep(level, 0.20, 0.90)


def test_missing_switch_column(tmp_path):
    write_sweeps(tmp_path, flat({}), skip="v(s2b_ap)")
    with pytest.raises(MeasurementError, match="s2b_ap"):
        measure(tmp_path)


def test_missing_file(tmp_path):
    write_sweeps(tmp_path, flat({}))
    (tmp_path / "switch_summing.txt").unlink()
    with pytest.raises(MeasurementError, match="no such data file"):
        measure(tmp_path)


def test_garbled_line(tmp_path):
    write_sweeps(tmp_path, flat({}))
    path = tmp_path / "switch_input.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure(tmp_path)


def test_coarse_sweep_fails(tmp_path):
    write_sweeps(tmp_path, flat({}), step=0.02)
    with pytest.raises(MeasurementError, match="step"):
        measure(tmp_path)


def test_short_sweep_fails():
    with pytest.raises(MeasurementError, match="covers"):
        check_sweep(np.arange(0.15, 0.405, 0.01), 0.15, 0.45)


def test_open_meter_fails():
    with pytest.raises(MeasurementError, match="no drop"):
        on_resistance(np.array([0.3, 0.31]), np.array([0.3, 0.31]))


def test_drop_scales_with_current():
    ron = on_resistance(np.array([0.302]), np.array([0.300]))
    assert ron[0] == pytest.approx(2.0e3, rel=1e-6)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_sweeps(tmp_path, flat({}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_post.main() == 0
    out = capsys.readouterr().out
    assert "ron_max_kohm = 2.000" in out
    assert "ron_transfer_max_kohm = 2.000" in out
    assert "measured 29 of 29 switches" in out


def test_transient_operating_point_fails(tmp_path):
    write_sweeps(tmp_path, flat({}))
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasurementError, match="transient"):
        measure(tmp_path)


def test_main_fails_without_data(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_post.main() == 1
    captured = capsys.readouterr()
    assert "ron_max_kohm" not in captured.out
    assert "no such data file" in captured.err
