from pathlib import Path

import pytest

from shovane.measure import worst_error_mv
from shovane.spice import SimulationFailed, parse_figures, trim_bits

CASES = Path(__file__).resolve().parent / "cases"


# WORST TRIP ERROR

def test_worst_error_known_answer():
    assert worst_error_mv([1.6235, 1.6150, 1.6180], 1.620) == pytest.approx(5.0)


def test_worst_error_either_order():
    assert worst_error_mv([1.6100, 1.6260], 1.620) == pytest.approx(10.0)
    assert worst_error_mv([1.6260, 1.6100], 1.620) == pytest.approx(10.0)


def test_worst_error_sign_does_not_cancel():
    assert worst_error_mv([1.6300, 1.6100], 1.620) == pytest.approx(10.0)


@pytest.mark.parametrize("trips", [[], [1.62, None], [1.62, float("nan")]])
def test_worst_error_refuses_bad_input(trips):
    with pytest.raises(ValueError):
        worst_error_mv(trips, 1.620)


# NGSPICE OUTPUT

def test_parse_takes_last_value():
    text = (CASES / "ngspice_output.txt").read_text()
    figures = parse_figures(text, ["nrstratio", "dip_nrst_min_v", "delay_us"])
    assert figures == {"nrstratio": 0.99871, "dip_nrst_min_v": 1.6204, "delay_us": 1.25}


def test_parse_missing_figure_fails():
    text = (CASES / "ngspice_output.txt").read_text()
    with pytest.raises(SimulationFailed, match="not printed: trip"):
        parse_figures(text, ["delay_us", "trip"])


def test_parse_garbled_value_fails():
    with pytest.raises(SimulationFailed, match="unreadable"):
        parse_figures("trip = 1.6x2\n", ["trip"])


def test_parse_nan_fails():
    with pytest.raises(SimulationFailed, match="not finite"):
        parse_figures("trip = nan\n", ["trip"])


# TRIM PINS

def test_trim_bits_msb_first():
    assert trim_bits(16) == [1, 0, 0, 0, 0]
    assert trim_bits(11) == [0, 1, 0, 1, 1]


def test_trim_bits_range():
    with pytest.raises(ValueError):
        trim_bits(32)


# WRDATA

def test_wrdata_columns(tmp_path):
    from shovane.plots import read_wrdata

    path = tmp_path / "run.txt"
    path.write_text("0 1.0 0 0.0\n1e-6 1.5 1e-6 0.5\n")
    time, traces = read_wrdata(path, ["VDD", "OK"])
    assert list(time) == [0.0, 1e-6]
    assert list(traces["OK"]) == [0.0, 0.5]


def test_wrdata_wrong_columns(tmp_path):
    from shovane.plots import read_wrdata

    path = tmp_path / "run.txt"
    path.write_text("0 1.0 0 0.0\n")
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(path, ["VDD", "OK", "NRST"])
