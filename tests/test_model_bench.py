import math

import pytest

from olive import blocks, model_bench
from olive.waves import MeasurementError


def test_noise_difference_known_answer():
    assert model_bench.noise_difference_db(26.0, 13.0) == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert model_bench.noise_difference_db(13.0, 26.0) == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("ratio_db", [1.1, -1.1, 6.02])
def test_noise_beyond_one_db_fails(ratio_db):
    difference = model_bench.noise_difference_db(13.29 * 10 ** (ratio_db / 20), 13.29)
    with pytest.raises(MeasurementError, match="more than 1 dB"):
        model_bench.check_noise_agreement(difference)


@pytest.mark.parametrize("ratio_db", [0.9, -0.9, 0.0])
def test_noise_within_one_db_passes(ratio_db):
    difference = model_bench.noise_difference_db(13.29 * 10 ** (ratio_db / 20), 13.29)
    model_bench.check_noise_agreement(difference)


@pytest.mark.parametrize("model_uvrms, bench_uvrms", [(0.0, 13.0), (13.0, 0.0), (float("nan"), 13.0)])
def test_noise_without_a_figure_fails(model_uvrms, bench_uvrms):
    with pytest.raises(MeasurementError, match="cannot be compared"):
        model_bench.noise_difference_db(model_uvrms, bench_uvrms)


def test_a_nan_difference_fails():
    with pytest.raises(MeasurementError):
        model_bench.check_noise_agreement(float("nan"))


@pytest.mark.parametrize("line", ["Error: no such vector v(x1p)", "error: unknown subckt: xota1",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "tran simulation(s) aborted", "Note: simulation interrupted"])
def test_deck_log_failures_are_found(line):
    log = "Circuit: ota1 loop gain\n" + line + "\nNo. of Data Rows : 181\n"
    assert blocks.FAILED.search(log)


def test_a_clean_deck_log_passes():
    log = ("Circuit: * run at tt, 1.2 v, 27 c\nUsing SPARSE 1.3 as Direct Linear Solver\n"
           "Warning: redefinition of .subckt sg13g2_dfrbpq_1, ignored\nNo. of Data Rows : 181\n")
    assert blocks.FAILED.search(log) is None


def test_deck_without_the_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        blocks.run_deck("benches/ota1_loop.sp", tmp_path / "ota1_loop", tmp_path)


def test_deck_with_a_missing_header_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(MeasurementError, match="no such file"):
        blocks.run_deck("benches/ota1_loop.sp", tmp_path / "ota1_loop", tmp_path)


@pytest.mark.parametrize("text", [None, "", "warm"])
def test_a_missing_or_garbled_temperature_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(MeasurementError, match="SIGNOFF_TEMP"):
        blocks.corner_temperature()


def test_temperature_of_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert blocks.corner_temperature() == -20.0
