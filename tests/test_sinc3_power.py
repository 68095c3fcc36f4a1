import pytest

from olive import sinc3_power
from olive.sinc3_power import PowerError

REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.000000e-06 1.000000e-07 7.000000e-08 2.170000e-06  40.0%
Combinational        3.000000e-07 4.000000e-07 1.000000e-07 8.000000e-07  15.0%
Clock                9.000000e-07 4.000000e-07 6.000000e-07 1.900000e-06  35.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                3.200000e-06 9.000000e-07 7.700000e-07 4.870000e-06 100.0%
                            65.7%        18.5%        15.8%
"""


def test_power_from_the_total_row():
    power = sinc3_power.parse_power(REPORT)
    assert power == pytest.approx({"internal": 3.2e-6, "switching": 9e-7, "leakage": 7.7e-7, "total": 4.87e-6})


def test_power_columns_are_not_swapped():
    swapped = REPORT.replace("Total                3.200000e-06 9.000000e-07",
                             "Total                9.000000e-07 3.200000e-06")
    power = sinc3_power.parse_power(swapped)
    assert power["internal"] == pytest.approx(9e-7)
    assert power["switching"] == pytest.approx(3.2e-6)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total                3.2", "Totals               3.2"),
    REPORT + "Total                1e-06 1e-06 1e-06 3e-06\n",
    REPORT.replace("4.870000e-06 100.0%", "9.740000e-06 100.0%"),
    REPORT.replace("Clock   ", "Clocks  "),
    REPORT.replace("7.700000e-07 4.870000e-06", "-7.70000e-07 3.330000e-06"),
])
def test_power_refuses_garbled_reports(text):
    with pytest.raises(PowerError):
        sinc3_power.parse_power(text)


def test_annotation_counts():
    assert sinc3_power.parse_annotation("vcd          4162\nunannotated     0\n") == (4162, 0)
    assert sinc3_power.parse_annotation("unannotated    12\nvcd 30\n") == (30, 12)


@pytest.mark.parametrize("text", ["", "vcd 4162\n", "vcd 0\nunannotated 0\n", "vcd 10\nunannotated x\n",
                                  "vcd 10\nunannotated 0\nvcd 11\n", "vcd 10 pins\nunannotated 0\n"])
def test_annotation_refuses_garbled_reports(text):
    with pytest.raises(PowerError):
        sinc3_power.parse_annotation(text)


def test_bits_are_read_and_checked(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110100\n")
    assert sinc3_power.read_bits(path, 5) == "01101"
    with pytest.raises(PowerError, match="needed"):
        sinc3_power.read_bits(path, 8)
    path.write_text("01201\n")
    with pytest.raises(PowerError, match="only 0 and 1"):
        sinc3_power.read_bits(path, 3)
    with pytest.raises(OSError):
        sinc3_power.read_bits(tmp_path / "missing.txt", 3)


def test_missing_flow_results_fail(tmp_path, capsys):
    bits = tmp_path / "bits.txt"
    bits.write_text("01" * 10000)
    assert sinc3_power.main([str(tmp_path / "none"), str(bits), str(tmp_path / "work")]) == 1
    assert "missing" in capsys.readouterr().err
