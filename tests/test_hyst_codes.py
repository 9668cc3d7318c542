import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import hyst_codes  # noqa: E402
from shovane.plots import PlotDataError, hysteresis_by_code, hysteresis_code_plot  # noqa: E402

LOG = ROOT / "tests" / "cases" / "hyst_codes_log.txt"


def _root(tmp_path, text):
    for corner, _ in hyst_codes.CORNERS:
        folder = tmp_path / "spec" / "hyst_codes" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


# TRIANGLE

def test_triangle_follows_the_trip():
    points = hyst_codes.triangle(1.5464 - hyst_codes.BELOW_V, 1.5464 + hyst_codes.ABOVE_V)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert min(volts for _, volts in points[1:]) == pytest.approx(1.4664)
    assert max(volts for _, volts in points) == pytest.approx(1.6664)


# PLOT AND TABLE

def test_plot_and_table(tmp_path):
    root = _root(tmp_path, LOG.read_text())
    assert hysteresis_by_code(root, "tt") == pytest.approx([34.73, 36.64, 38.63, 40.66, 42.45])
    target = tmp_path / "hysteresis.png"
    hysteresis_code_plot(root, target)
    assert target.stat().st_size > 0
    assert "| 0 | 1.5464 | 34.7 |" in hyst_codes.table(root)


def test_table_marks_a_value_outside_the_limits(tmp_path):
    root = _root(tmp_path, LOG.read_text().replace("hysteresis_mv_code31 = 42.450",
                                                   "hysteresis_mv_code31 = 52.450"))
    assert "52.5 (outside 30 to 50)" in hyst_codes.table(root)


def test_plot_refuses_missing_code(tmp_path):
    root = _root(tmp_path, LOG.read_text().replace("hysteresis_mv_code24 = 40.660\n", ""))
    with pytest.raises(PlotDataError, match="hysteresis_mv_code24"):
        hysteresis_code_plot(root, tmp_path / "hysteresis.png")
    assert not (tmp_path / "hysteresis.png").exists()


def test_table_refuses_missing_corner(tmp_path):
    root = _root(tmp_path, LOG.read_text())
    (root / "spec" / "hyst_codes" / "ss_cold" / "command.log").unlink()
    with pytest.raises(PlotDataError, match="does not exist"):
        hyst_codes.table(root)
