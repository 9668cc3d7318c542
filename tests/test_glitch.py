import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import glitch_immunity as glitch  # noqa: E402
from shovane.plots import PlotDataError, glitch_immunity_plot, glitch_widths  # noqa: E402
from shovane.spice import SimulationFailed, parse_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOG = CASES / "glitch_immunity_log.txt"
ROUND = CASES / "glitch_round_output.txt"
LIMITS_US = {1.60: 5.137, 1.55: 1.2801, 1.50: 0.64, 1.40: 0.4409, 1.30: 0.02}


class Stub:
    """Tolerates a dip up to each depth's own limit and counts its calls."""

    def __init__(self, limits):
        self.limits = limits
        self.calls = 0

    def __call__(self, dips):
        self.calls += 1
        return [width <= self.limits[depth] for depth, width in dips]


# BISECTION

def test_bisection_brackets_every_limit():
    stub = Stub(LIMITS_US)
    widths = glitch.longest_tolerated(stub, tuple(LIMITS_US))
    step = (glitch.LONGEST_US - glitch.SHORTEST_US) / 2 ** glitch.STEPS
    assert step <= 0.02
    for depth, limit in LIMITS_US.items():
        assert widths[depth] <= limit
        assert limit - widths[depth] < step
    assert stub.calls == glitch.STEPS + 1


def test_shortest_width_reset_is_undecided():
    with pytest.raises(glitch.Undecided, match="shortest"):
        glitch.longest_tolerated(Stub({1.50: 0.01}), (1.50,))


def test_longest_width_tolerated_is_undecided():
    with pytest.raises(glitch.Undecided, match="longest"):
        glitch.longest_tolerated(Stub({1.50: 30.0}), (1.50,))


def test_short_verdict_list_fails():
    with pytest.raises(SimulationFailed, match="verdicts"):
        glitch.longest_tolerated(lambda dips: [True], (1.50, 1.40))


# SUPPLY

def test_supply_times_rise():
    dips = [(1.60, glitch.SHORTEST_US), (1.30, glitch.LONGEST_US)]
    times = [time for time, _ in glitch.supply(dips)]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    levels = {volts for _, volts in glitch.supply(dips)}
    assert {1.60, 1.30, glitch.REST_V} <= levels


# PARSING A ROUND

def test_round_verdicts():
    dips = [(1.55, 0.5), (1.55, 1.5)]
    figures = parse_figures(ROUND.read_text(), glitch.figure_names(len(dips)))
    assert glitch.verdicts_from(figures, dips) == [True, False]


def test_round_with_missing_figure_fails():
    text = ROUND.read_text().replace("nrstmin1 = 2.305000e-03\n", "")
    with pytest.raises(SimulationFailed, match="nrstmin1"):
        parse_figures(text, glitch.figure_names(2))


@pytest.mark.parametrize("name", ["okready1", "nrstready1", "okback1", "nrstback1"])
def test_dip_not_recovered_fails(name):
    figures = parse_figures(ROUND.read_text(), glitch.figure_names(2))
    figures[name] = 0.4
    with pytest.raises(SimulationFailed, match="dip 1"):
        glitch.verdicts_from(figures, [(1.55, 0.5), (1.55, 1.5)])


def test_failed_minimum_fails():
    figures = parse_figures(ROUND.read_text(), glitch.figure_names(2))
    figures["nrstmin0"] = -1
    with pytest.raises(SimulationFailed, match="no NRST minimum"):
        glitch.verdicts_from(figures, [(1.55, 0.5), (1.55, 1.5)])


# PLOT AND TABLE

def _root(tmp_path, text):
    for corner, _ in glitch.CORNERS:
        folder = tmp_path / "spec" / "glitch_immunity" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_plot_and_table(tmp_path):
    root = _root(tmp_path, LOG.read_text())
    assert glitch_widths(root, "tt") == pytest.approx([1.7383, 0.9191, 0.6394, 0.3796, 0.2198])
    target = tmp_path / "immunity.png"
    glitch_immunity_plot(root, target)
    assert target.stat().st_size > 0
    table = glitch.table(root)
    assert "| 1.30 | 0.22 | 0.22 | 0.22 |" in table


def test_plot_refuses_missing_width(tmp_path):
    root = _root(tmp_path, LOG.read_text().replace("width_1p30_us = 0.2198\n", ""))
    with pytest.raises(PlotDataError, match="width_1p30_us"):
        glitch_immunity_plot(root, tmp_path / "immunity.png")
    assert not (tmp_path / "immunity.png").exists()


def test_plot_refuses_missing_corner(tmp_path):
    root = _root(tmp_path, LOG.read_text())
    (root / "spec" / "glitch_immunity" / "ff_hot" / "command.log").unlink()
    with pytest.raises(PlotDataError, match="does not exist"):
        glitch_immunity_plot(root, tmp_path / "immunity.png")


def test_plot_refuses_zero_width(tmp_path):
    root = _root(tmp_path, LOG.read_text().replace("0.2198", "0.0000"))
    with pytest.raises(PlotDataError, match="not positive"):
        glitch_immunity_plot(root, tmp_path / "immunity.png")
