import numpy as np
import pytest

from olive import cmp_post

PERIOD = 3.90625e-6
STEP_S = 5e-9


def write_ramp(folder, trip, clocks=8, span=2e-3):
    """comparator.txt of a comparator that decides 1 above trip on a ramp up and down."""
    total = 2 + 2 * clocks + 1
    time = np.arange(0.0, total * PERIOD, STEP_S)
    p1 = (np.mod(time, PERIOD) < PERIOD / 2 - 22e-9).astype(float)
    rst = (time < 1.75 * PERIOD).astype(float)
    corners = np.array([0.0, 2.25, 2.25 + clocks, 2.25 + 2 * clocks, total]) * PERIOD
    levels = [-span, -span, span, -span, -span]
    ramp = np.interp(time, corners, levels)
    decision = np.zeros_like(time)
    for k in range(2, total):
        at = k * PERIOD
        decision[(time >= at + 5e-9) & (time < at + PERIOD)] = float(np.interp(at, corners, levels) > trip)
    table = np.column_stack([time, p1, decision, rst, ramp])
    np.savetxt(folder / "comparator.txt", table, header=" ".join(cmp_post.COLUMNS), comments="")


def figures(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


@pytest.mark.parametrize("trip", [0.3e-3, -0.8e-3])
def test_offset_is_the_trip_magnitude(tmp_path, monkeypatch, capsys, trip):
    write_ramp(tmp_path, trip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmp_post.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["offset_mv"] == pytest.approx(abs(printed["trip_mv"]))
    assert printed["offset_mv"] == pytest.approx(1e3 * abs(trip), abs=0.25)


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmp_post.main() == 1
    assert "no such data file" in capsys.readouterr().err


def test_a_comparator_that_never_turns_fails(tmp_path, monkeypatch):
    write_ramp(tmp_path, 5e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cmp_post.main() == 1
