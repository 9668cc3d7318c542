import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from shovane import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "trim.toml").read_text())


def _value(text):
    if text == "none":
        return None
    return text


def _divider_readings():
    divider = CASES["divider"]
    readings = []
    for code in divider["codes"]:
        ratio = divider["k_zero"] - divider["k_step"] * code
        readings.append((code, divider["reflo_v"] / ratio))
    return readings


# KNOWN DIVIDER

def test_divider_answer_in_both_orders():
    (code_a, trip_a), (code_b, trip_b) = _divider_readings()
    expected = CASES["divider"]["expected_code"]
    assert trim.choose_code(code_a, trip_a, code_b, trip_b) == expected
    assert trim.choose_code(code_b, trip_b, code_a, trip_a) == expected


def test_divider_fit_is_exact():
    (code_a, trip_a), (code_b, trip_b) = _divider_readings()
    intercept, slope, _ = trim.fit(code_a, trip_a, code_b, trip_b)
    divider = CASES["divider"]
    for code in (0, 11, 31):
        exact = divider["reflo_v"] / (divider["k_zero"] - divider["k_step"] * code)
        assert trim.predicted_trip(intercept, slope, code) == pytest.approx(exact, abs=1e-9)


def test_divider_step_sign_and_size():
    (code_a, trip_a), (code_b, trip_b) = _divider_readings()
    _, slope, step_mv = trim.fit(code_a, trip_a, code_b, trip_b)
    assert slope < 0
    assert 4.8 < step_mv < 5.4


# ACCEPTED READINGS

@pytest.mark.parametrize("case", CASES["accepted"], ids=lambda case: case["name"])
def test_accepted(case):
    (code_a, trip_a), (code_b, trip_b) = case["readings"]
    assert trim.choose_code(code_a, trip_a, code_b, trip_b) == case["expected_code"]
    assert trim.choose_code(code_b, trip_b, code_a, trip_a) == case["expected_code"]


# REFUSALS

@pytest.mark.parametrize("case", CASES["refused"], ids=lambda case: case["name"])
def test_refused(case):
    (code_a, trip_a), (code_b, trip_b) = case["readings"]
    for args in ((code_a, _value(trip_a), code_b, _value(trip_b)),
                 (code_b, _value(trip_b), code_a, _value(trip_a))):
        with pytest.raises(trim.TrimRefused, match=case["reason"]):
            trim.choose_code(*args)


def test_missing_code_refused():
    with pytest.raises(trim.TrimRefused, match="missing"):
        trim.choose_code(None, 1.58, 24, 1.66)


def test_nan_float_refused():
    with pytest.raises(trim.TrimRefused, match="not finite"):
        trim.choose_code(8, math.nan, 24, 1.66)


# COMMAND LINE

def _run(*args):
    return subprocess.run([sys.executable, "-m", "shovane.trim", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_code():
    result = _run("8", "1.580", "24", "1.660")
    assert result.returncode == 0
    assert result.stdout.strip() == "16"


def test_command_refuses_falling_readings():
    result = _run("8", "1.655", "24", "1.575")
    assert result.returncode == 2
    assert "not monotonic" in result.stderr


def test_command_refuses_garbled_code():
    result = _run("eight", "1.580", "24", "1.660")
    assert result.returncode == 2
    assert "whole numbers" in result.stderr


def test_command_needs_four_arguments():
    assert _run("8", "1.580").returncode == 2
