"""Longest dip from 1.70 V that leaves NRST high, at each depth, found by bisection at code 16."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shovane.plots import CORNERS, GLITCH_DEPTHS as DEPTHS_V  # noqa: E402
from shovane.plots import GLITCH_REST_V as REST_V, glitch_label as label, glitch_widths  # noqa: E402
from shovane.spice import SimulationFailed, bench_main, macro_deck, run_deck  # noqa: E402

CODE = 16
EDGE_NS = 10.0
NRST_MIN_V = 1.2

# BISECTION
# Ten halvings of 0.02 to 20.48 us leave a bracket of 20 ns.
SHORTEST_US = 0.02
LONGEST_US = 20.48
STEPS = 10

# SUPPLY
# Every depth of one round is dipped in turn in one run. Each dip is followed by 20 us at
# 1.70 V, so OK, the filter and NRST are back before the next one, and the run checks that
# they are.
SETTLE_US = 30.0
GAP_US = 20.0
MAX_STEP_NS = 10
READY_BEFORE_US = 0.1
OK_READY_RATIO = 0.8
NRST_READY_V = 0.9 * REST_V
DIP_FIGURES = ("okready", "nrstready", "nrstmin", "okback", "nrstback")


class Undecided(RuntimeError):
    """A bisection whose bounds do not bracket the longest tolerated width."""


# BISECTION ON A JUDGE OF MANY DIPS

def longest_tolerated(judge, depths, shortest=SHORTEST_US, longest=LONGEST_US, steps=STEPS):
    """For each depth, the longest width that judge finds tolerated, to (longest - shortest)
    / 2**steps. judge takes a list of (depth, width) and returns one bool per dip, True where
    NRST stayed high. Each round is one call, so every depth advances together."""
    bounds = [(depth, shortest) for depth in depths] + [(depth, longest) for depth in depths]
    verdicts = judge(bounds)
    if len(verdicts) != len(bounds):
        raise SimulationFailed(f"{len(verdicts)} verdicts for {len(bounds)} dips")
    for index, depth in enumerate(depths):
        if not verdicts[index]:
            raise Undecided(f"{depth:.2f} V: NRST fell at the shortest width, {shortest} us")
        if verdicts[len(depths) + index]:
            raise Undecided(f"{depth:.2f} V: NRST stayed high at the longest width, {longest} us")

    brackets = {depth: [shortest, longest] for depth in depths}
    for _ in range(steps):
        trials = [(depth, 0.5 * (low + high)) for depth, (low, high) in brackets.items()]
        verdicts = judge(trials)
        if len(verdicts) != len(trials):
            raise SimulationFailed(f"{len(verdicts)} verdicts for {len(trials)} dips")
        for (depth, width), tolerated in zip(trials, verdicts):
            brackets[depth][0 if tolerated else 1] = width
    return {depth: brackets[depth][0] for depth in depths}


# ONE RUN OF DIPS

def schedule(dips):
    """Start of each dip and the end of the run, in us."""
    starts = []
    time = SETTLE_US
    for _, width in dips:
        starts.append(time)
        time += width + 2 * EDGE_NS * 1e-3 + GAP_US
    return starts, time


def supply(dips):
    edge = EDGE_NS * 1e-3
    starts, stop = schedule(dips)
    points = [(0, 0), (10, 1.80), (20, 1.80), (25, REST_V)]
    for (depth, width), start in zip(dips, starts):
        points += [(start, REST_V), (start + edge, depth), (start + edge + width, depth),
                   (start + 2 * edge + width, REST_V)]
    points.append((stop, REST_V))
    return [(time * 1e-6, volts) for time, volts in points]


def control(dips):
    starts, stop = schedule(dips)
    checks = starts[1:] + [stop]
    lines = [f"tran {MAX_STEP_NS}n {stop:.6g}u 0 {MAX_STEP_NS}n"]
    for index, (start, check) in enumerate(zip(starts, checks)):
        before = f"{start - READY_BEFORE_US:.6g}u"
        after = f"{check - READY_BEFORE_US:.6g}u"
        lines += [f"let okready{index} = -1",
                  f"let nrstready{index} = -1",
                  f"let nrstmin{index} = -1",
                  f"let okback{index} = -1",
                  f"let nrstback{index} = -1",
                  f"meas tran okready{index} find v(xdut.ok) at={before}",
                  f"meas tran nrstready{index} find v(nrst) at={before}",
                  f"meas tran nrstmin{index} min v(nrst) from={start:.6g}u to={after}",
                  f"meas tran okback{index} find v(xdut.ok) at={after}",
                  f"meas tran nrstback{index} find v(nrst) at={after}"]
        for name in DIP_FIGURES:
            lines.append(f'echo "{name}{index} = $&{name}{index}"')
    return "\n".join(lines) + "\n"


def figure_names(count):
    return [f"{name}{index}" for index in range(count) for name in DIP_FIGURES]


def verdicts_from(figures, dips):
    """True where NRST stayed above NRST_MIN_V. A dip that did not start from, or end in,
    OK and NRST high cannot be judged."""
    verdicts = []
    for index, (depth, width) in enumerate(dips):
        where = f"dip {index} to {depth:.2f} V for {width:.4g} us"
        if figures[f"okready{index}"] < OK_READY_RATIO * REST_V:
            raise SimulationFailed(f"{where}: OK was not high before it")
        if figures[f"nrstready{index}"] < NRST_READY_V:
            raise SimulationFailed(f"{where}: NRST was not high before it")
        if figures[f"okback{index}"] < OK_READY_RATIO * REST_V:
            raise SimulationFailed(f"{where}: OK was not high again {GAP_US} us after it")
        if figures[f"nrstback{index}"] < NRST_READY_V:
            raise SimulationFailed(f"{where}: NRST was not high again {GAP_US} us after it")
        if figures[f"nrstmin{index}"] < -0.5:
            raise SimulationFailed(f"{where}: no NRST minimum")
        verdicts.append(figures[f"nrstmin{index}"] > NRST_MIN_V)
    return verdicts


class Judge:
    def __init__(self, folder, temp):
        self.folder = Path(folder)
        self.temp = temp
        self.round = 0

    def __call__(self, dips):
        name = f"round{self.round}"
        self.round += 1
        deck = macro_deck(f"glitch immunity {name}", supply(dips), CODE, self.temp,
                          control(dips), ".save v(vdd) v(nrst) v(xdut.ok)")
        figures = run_deck(deck, self.folder, name, figure_names(len(dips)))
        verdicts = verdicts_from(figures, dips)
        for (depth, width), tolerated in zip(dips, verdicts):
            print(f"{name}: {depth:.2f} V for {width:.4f} us, "
                  f"{'tolerated' if tolerated else 'reset'}", file=sys.stderr)
        return verdicts


# DATASHEET TABLE

def table(root):
    """Markdown table of the longest tolerated width at each depth and corner."""
    widths = {corner: glitch_widths(root, corner) for corner, _ in CORNERS}
    lines = ["| Dip to (V) | " + " | ".join(f"{corner} (µs)" for corner, _ in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for index, depth in enumerate(DEPTHS_V):
        lines.append(f"| {depth:.2f} | " +
                     " | ".join(f"{widths[corner][index]:.2f}" for corner, _ in CORNERS) + " |")
    return "\n".join(lines)


def measure(folder, temp):
    widths = longest_tolerated(Judge(folder, temp), DEPTHS_V)
    print(f"code = {CODE}")
    for depth in DEPTHS_V:
        print(f"width_{label(depth)}_us = {widths[depth]:.4f}")


def main(argv=None):
    return bench_main(__doc__, "glitch immunity", measure, table, (SimulationFailed, Undecided),
                      "build/glitch_immunity", argv)


if __name__ == "__main__":
    sys.exit(main())
