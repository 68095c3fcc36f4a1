import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "loop.py"


def loop(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


def numbers(line):
    return [float(value) for value in re.findall(r"[-+]?\d+\.\d+", line)]


@pytest.fixture(scope="module")
def printed():
    result = loop()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    values = {}
    for line in lines:
        for name, value in re.findall(r"(\w[\w /]*?) = ([-+]?\d+\.\d+)", line):
            values[name.strip()] = float(value)
    return {
        "lines": lines,
        "values": values,
        "numerator": numbers(next(line for line in lines if line.startswith("ntf numerator"))),
        "denominator": numbers(next(line for line in lines if line.startswith("ntf denominator"))),
        "candidates": table(lines, "ratio"),
        "peaks": table(lines, "input"),
        "step_peaks": table(lines, "step"),
    }


def table(lines, heading):
    start = next(i for i, line in enumerate(lines) if line.startswith(heading))
    rows = []
    for line in lines[start + 1:]:
        if not re.match(r"\s*\d\.\d\d\s", line):
            break
        rows.append(numbers(line))
    return rows


def test_ntf_zeros_sit_at_dc(printed):
    assert printed["numerator"] == [1.0, -2.0, 1.0]


def test_ntf_out_of_band_gain_and_poles(printed):
    numerator = np.array(printed["numerator"])
    denominator = np.array(printed["denominator"])
    assert abs(np.polyval(numerator, -1.0) / np.polyval(denominator, -1.0)) == pytest.approx(1.5, abs=1e-5)
    radius = np.abs(np.roots(denominator)).max()
    assert radius < 1.0
    assert printed["values"]["pole radius"] == pytest.approx(radius, abs=5e-4)


def test_printed_coefficients(printed):
    values = printed["values"]
    assert values["a1"] == 0.5
    assert values["a2"] == 0.25
    assert values["c1"] == 0.25
    assert values["a1 c1 / a2"] == pytest.approx(values["a1"] * values["c1"] / values["a2"], abs=5e-4)


def test_coefficients_give_the_printed_ntf(printed):
    # the linearised loop, with the quantizer gain that the z^1 term implies, must have the NTF's poles
    a1, c1, a2 = (printed["values"][name] for name in ("a1", "c1", "a2"))
    denominator = printed["denominator"]
    gain = (denominator[1] + 2.0) / a2
    state = np.array([[1.0, -a1 * gain], [c1, 1.0 - a2 * gain]])
    assert np.poly(state) == pytest.approx(denominator, abs=2e-6)


def test_capacitors_per_side(printed):
    capacitors = {}
    for line in printed["lines"]:
        match = re.match(r"(\w+)\s+= (\d+\.\d+) pF per side", line)
        if match:
            capacitors[match.group(1)] = float(match.group(2))
    assert capacitors == {"cs1": 2.0, "ci1": 4.0, "c1": 0.25, "a2": 0.25, "ci2": 1.0}


def test_ideal_loop_converts_a_dc_input(printed):
    a1, c1, a2 = (printed["values"][name] for name in ("a1", "c1", "a2"))
    for level in (0.5, -0.3):
        x1 = x2 = 0.0
        total = 0.0
        for _ in range(8192):
            v = 1.0 if x2 >= 0 else -1.0
            total += v
            x1, x2 = x1 + a1 * (level - v), x2 + c1 * x1 - a2 * v
        assert total / 8192 == pytest.approx(level, abs=2e-3)


def test_peaks_and_sqnr(printed):
    assert [row[0] for row in printed["peaks"]] == [0.67, 0.8, 0.9]
    for column in (1, 2):
        assert [row[column] for row in printed["peaks"]] == sorted(row[column] for row in printed["peaks"])
    sqnr = next(line for line in printed["lines"] if line.startswith("sqnr at -6 dBFS"))
    assert numbers(sqnr.split("=")[1]) == [85.2]
    assert [row[0] for row in printed["step_peaks"]] == [0.67, 0.8]


def test_chosen_ratio_has_the_best_sqnr_within_the_room(printed):
    room = numbers(printed["lines"][0])[-1]
    inside = [row for row in printed["candidates"] if row[2] <= room and row[3] <= room]
    assert len(inside) < len(printed["candidates"])
    best = max(inside, key=lambda row: row[1])
    assert printed["values"]["a1 c1 / a2"] == best[0]
    assert best[0] == 0.5


def test_no_ratio_fits_a_tiny_room():
    result = loop("--room", "0.05")
    assert result.returncode == 2
    assert "loop: no ratio keeps both integrators within" in result.stderr


def test_json_agrees_with_the_text(printed):
    result = loop("--json")
    assert result.returncode == 0, result.stderr
    design = json.loads(result.stdout)
    assert design["ntf_denominator"] == pytest.approx(printed["denominator"], abs=1e-6)
    assert design["c1"] == pytest.approx(printed["values"]["c1"], abs=5e-5)
    assert design["capacitors_f"]["ci1"] == pytest.approx(4e-12, rel=1e-9)


@pytest.mark.parametrize("arguments, message", [
    (["--order", "3"], "order must be 2"),
    (["--osr", "4"], "osr must be 8 or more"),
    (["--cs1", "0"], "cs1 must be a positive capacitance"),
    (["--ci2=-1e-12"], "ci2 must be a positive capacitance"),
    (["--h-inf", "1.0"], "out-of-band gain must lie between 1 and 4"),
    (["--h-inf", "4.5"], "out-of-band gain must lie between 1 and 4"),
    (["--a2", "0"], "a1 and a2 must be positive"),
    (["--room", "0"], "output room must be positive"),
])
def test_bad_argument_is_refused(arguments, message):
    result = loop(*arguments)
    assert result.returncode == 2
    assert f"loop: {message}" in result.stderr
    assert result.stdout == ""


def test_unparsed_argument_is_refused():
    result = loop("--osr", "four")
    assert result.returncode == 2
    assert "invalid int value" in result.stderr
    assert result.stdout == ""
