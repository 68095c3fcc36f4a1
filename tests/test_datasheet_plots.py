import numpy as np
import pytest

from olive import datasheet_plots, model, spectrum
from olive.waves import MeasurementError

PRINTED = {name: 1.0 for name in model.RANGES}


def test_model_figures_take_only_the_model_inputs():
    printed = dict(PRINTED, sndr_db=78.0, noise_bench_uvrms=13.3)
    assert set(datasheet_plots.model_figures(printed)) == set(model.RANGES)


def test_missing_model_figure_fails():
    name = next(name for name in model.RANGES if name not in model.DEFAULTS)
    printed = dict(PRINTED)
    del printed[name]
    with pytest.raises(MeasurementError, match=name):
        datasheet_plots.model_figures(printed)


def test_csv_columns(tmp_path):
    path = tmp_path / "levels.csv"
    path.write_text("level_dbfs,sndr_db\n-20,60.5\n-6,78.0\n")
    level, sndr = datasheet_plots.read_csv(path, ["level_dbfs", "sndr_db"])
    assert list(level) == [-20.0, -6.0]
    assert list(sndr) == [60.5, 78.0]


@pytest.mark.parametrize("content", [None, "", "level_dbfs,other\n-20,1\n"])
def test_missing_or_garbled_csv_fails(tmp_path, content):
    path = tmp_path / "levels.csv"
    if content is not None:
        path.write_text(content)
    with pytest.raises(MeasurementError):
        datasheet_plots.read_csv(path, ["level_dbfs", "sndr_db"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet_plots.corner_folder(tmp_path, "model_tone", "tt")


# a -6 dBFS tone on a bin reads -6 dBFS, and one at half its amplitude 6 dB lower
@pytest.mark.parametrize("dbfs", [-6.0, -12.0])
def test_spectrum_plot_reads_a_tone_at_its_level(dbfs):
    count = 65536
    values = 10 ** (dbfs / 20) * np.sin(2 * np.pi * 27 * np.arange(count) / count + 0.4)
    power = spectrum.power_spectrum(values, window="hann")
    frequency = np.arange(len(power)) * model.CLOCK_HZ / count
    levels = datasheet_plots.spectrum_levels(frequency, power)
    assert int(np.argmax(levels)) == 27
    assert levels[27] == pytest.approx(dbfs, abs=0.01)
    assert 10 * np.log10(2 * power[27]) == pytest.approx(dbfs - 10 * np.log10(1.5), abs=0.01)


@pytest.mark.parametrize("garble", ["start", "uneven", "negative", "short"])
def test_garbled_spectrum_fails(garble):
    power = np.full(33, 1e-6)
    frequency = np.arange(33) * 100.0
    if garble == "start":
        frequency = frequency + 100.0
    elif garble == "uneven":
        frequency[10] += 30.0
    elif garble == "negative":
        power[5] = -1e-6
    else:
        frequency, power = frequency[:2], power[:2]
    with pytest.raises(MeasurementError):
        datasheet_plots.spectrum_levels(frequency, power)
