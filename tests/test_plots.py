from pathlib import Path

import pytest

from shovane.plots import (PlotDataError, read_code, read_figures, read_wrdata,
                           trip_temperature_plot)

CASES = Path(__file__).resolve().parent / "cases"
TRIM_LOG = CASES / "trim_printout.txt"


def _edited(tmp_path, old, new):
    text = TRIM_LOG.read_text()
    assert old in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(old, new))
    return path


# COMMAND LOG

def test_known_log():
    figures = read_figures(TRIM_LOG, ["read_code8_v", "read_code24_v", "code", "trip_27_v"])
    assert figures["read_code8_v"] == pytest.approx(1.58231)
    assert figures["trip_27_v"] == pytest.approx(1.62095)
    assert figures["trip_error_mv"] == pytest.approx(2.41)
    assert read_code(figures, TRIM_LOG) == 15
    assert len(figures) == 10


def test_missing_figure_raises(tmp_path):
    path = _edited(tmp_path, "trip_27_v = 1.620950\n", "")
    with pytest.raises(PlotDataError, match="trip_27_v"):
        read_figures(path, ["code", "trip_27_v"])


@pytest.mark.parametrize("value", ["1.62o950", "nan", "-"])
def test_garbled_value_raises(tmp_path, value):
    path = _edited(tmp_path, "1.620950", value)
    with pytest.raises(PlotDataError, match="trip_27_v"):
        read_figures(path, ["trip_27_v"])


def test_missing_log_raises(tmp_path):
    with pytest.raises(PlotDataError, match="does not exist"):
        read_figures(tmp_path / "command.log", ["code"])


@pytest.mark.parametrize("code", ["15.5", "32"])
def test_bad_code_raises(tmp_path, code):
    path = _edited(tmp_path, "code = 15", f"code = {code}")
    with pytest.raises(PlotDataError, match="code"):
        read_code(read_figures(path), path)


# WRDATA

@pytest.mark.parametrize("text", ["", "0 1.8 0 0.0\n1e-6 1.7 1e-6 x\n", "0 1.8 0 0.0\n"])
def test_bad_wrdata_raises(tmp_path, text):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(PlotDataError):
        read_wrdata(path, ["VDD", "OK"])


# NO EMPTY PLOT

def test_missing_run_draws_nothing(tmp_path):
    target = tmp_path / "trip_temperature.png"
    with pytest.raises(PlotDataError, match="does not exist"):
        trip_temperature_plot(tmp_path / "run", target)
    assert not target.exists()
