import pytest

from olive.transient import merge_parts, segment_commands, spice_number, split_deck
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
    assert tran[0] == "10n"
    assert tran[1] == pytest.approx(137.7e-6)
    assert after == ["let x = v(clk)", "wrdata modulator.txt clk bs x"]


@pytest.mark.parametrize("broken, message", [
    (DECK.replace(".control\n", ""), "no .control"),
    (DECK.replace("tran 10n 0.1377m\n", ""), "no tran"),
    (DECK.replace("save clk bs\n", ""), "saves no vectors"),
    (DECK.replace("tran 10n 0.1377m", "tran 10n 0.1377m 0 1n"), "step and stop only"),
])
def test_split_deck_refuses_a_broken_deck(broken, message):
    with pytest.raises(MeasurementError, match=message):
        split_deck(broken)


def test_spice_numbers():
    assert spice_number("1.1377m") == pytest.approx(1.1377e-3)
    assert spice_number("20n") == pytest.approx(20e-9)
    assert spice_number("3") == 3.0
    with pytest.raises(MeasurementError):
        spice_number("fast")


def test_first_segment_sources_the_circuit_and_later_ones_load_a_snapshot():
    first = segment_commands(1, None, 15e-6, False, ["clk"], ("10n", 1e-3), ["wrdata modulator.txt clk"])
    later = segment_commands(2, "snapshot_1.bin", 30e-6, True, ["clk"], ("10n", 1e-3), ["wrdata modulator.txt clk"])
    assert "source circuit.sp" in first and "tran 10n" in first and "snsave snapshot_1.bin" in first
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
