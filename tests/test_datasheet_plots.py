import pytest

from olive import datasheet_plots, model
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
