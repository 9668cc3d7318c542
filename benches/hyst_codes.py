"""Hysteresis on a slow triangle at codes across the trim range, each triangle placed on its
code's falling trip."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shovane import trim  # noqa: E402
from shovane.plots import CORNERS, HYSTERESIS_CODES as CODES  # noqa: E402
from shovane.plots import HYSTERESIS_LIMITS_MV as LIMITS_MV, command_log  # noqa: E402
from shovane.spice import (SimulationFailed, bench_main, falling_trip, macro_deck,  # noqa: E402
                           read_figures, run_deck)

READ_CODES = (8, 24)

# TRIANGLE
# The hyst testbench's triangle at code 16 runs from 1.54 to 1.74 V, 80 mV under and 120 mV
# over a falling trip of 1.62 V, at 0.5 mV/us. Each code gets the same triangle moved by its
# own trip, predicted from falling trips read at codes 8 and 24 at the corner's temperature.
BELOW_V = 0.080
ABOVE_V = 0.120
RAMP_US = 400.0
POWER_UP_US = 20.0
HOLD_US = 10.0


def triangle(bottom, top):
    rise_start = POWER_UP_US + HOLD_US
    peak = rise_start + RAMP_US
    return [(0, 0), (POWER_UP_US * 1e-6, bottom), (rise_start * 1e-6, bottom),
            (peak * 1e-6, top), ((peak + RAMP_US) * 1e-6, bottom)]


def control():
    rise_start = POWER_UP_US + HOLD_US
    peak = rise_start + RAMP_US
    stop = peak + RAMP_US
    return f"""tran 10n {stop:g}u 0 100n

* OK EDGES ON EACH SLOPE
* Each change of OK's side of VDD/2 between stored time points is one edge, counted at the
* later point.
let above = v(xdut.ok) gt v(half)
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let onrise = change * (later gt {rise_start:g}e-6) * (later le {peak:g}e-6)
let onfall = change * (later gt {peak:g}e-6)
let edgesrising = floor(mean(onrise) * length(onrise) + 0.5)
let edgesfalling = floor(mean(onfall) * length(onfall) + 0.5)
echo "edges_rising = $&edgesrising"
echo "edges_falling = $&edgesfalling"

* TRIPS
* A crossing search that finds nothing is an ngspice error, so each runs only where OK
* ends its slope on the other side of VDD/2.
let rising = -1
let falling = -1
meas tran okpeak find v(xdut.ok) at={peak:g}u
meas tran halfpeak find v(half) at={peak:g}u
meas tran okend find v(xdut.ok) at={stop - 0.2:g}u
meas tran halfend find v(half) at={stop - 0.2:g}u
if okpeak gt halfpeak
  meas tran trise when v(xdut.ok)=v(half) rise=1 from={rise_start:g}u
  meas tran rising find v(vdd) at=trise
  if okend lt halfend
    meas tran tfall when v(xdut.ok)=v(half) fall=1 from={peak:g}u
    meas tran falling find v(vdd) at=tfall
  end
end
echo "rising_trip_v = $&rising"
echo "falling_trip_v = $&falling"
"""


def hysteresis(folder, code, temp, falling_expected):
    bottom = falling_expected - BELOW_V
    top = falling_expected + ABOVE_V
    deck = macro_deck(f"hysteresis at code {code}", triangle(bottom, top), code, temp, control(),
                      "bhalf half 0 v=v(vdd)/2\n.save v(vdd) v(half) v(xdut.ok)")
    figures = run_deck(deck, folder, f"hyst_code{code}",
                       ["edges_rising", "edges_falling", "rising_trip_v", "falling_trip_v"])
    if figures["rising_trip_v"] < 0:
        raise SimulationFailed(f"code {code}: OK did not rise between {bottom:.3f} and "
                               f"{top:.3f} V")
    if figures["falling_trip_v"] < 0:
        raise SimulationFailed(f"code {code}: OK did not fall between {top:.3f} and "
                               f"{bottom:.3f} V")
    return figures


def measure(folder, temp):
    readings = [(code, falling_trip(folder, f"read_code{code}", code, temp)[0])
                for code in READ_CODES]
    (code_a, trip_a), (code_b, trip_b) = readings
    intercept, slope, _ = trim.fit(code_a, trip_a, code_b, trip_b)
    for code, trip in readings:
        print(f"read_code{code}_v = {trip:.6f}")
    for code in CODES:
        figures = hysteresis(folder, code, temp, trim.predicted_trip(intercept, slope, code))
        value = (figures["rising_trip_v"] - figures["falling_trip_v"]) * 1e3
        edges = max(figures["edges_rising"], figures["edges_falling"])
        print(f"rising_trip_v_code{code} = {figures['rising_trip_v']:.6f}")
        print(f"falling_trip_v_code{code} = {figures['falling_trip_v']:.6f}")
        print(f"edges_code{code} = {edges:.0f}")
        print(f"hysteresis_mv_code{code} = {value:.3f}")


# DATASHEET TABLE

def table(root):
    """Markdown table of the hysteresis at each code and corner, from the command logs."""
    names = [f"{kind}_code{code}" for code in CODES
             for kind in ("hysteresis_mv", "falling_trip_v", "edges")]
    logs = {corner: read_figures(command_log(root, "hyst_codes", corner), names)
            for corner, _ in CORNERS}
    lines = ["| Code | " + " | ".join(f"{corner} falling trip (V) | {corner} hysteresis (mV)"
                                      for corner, _ in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    for code in CODES:
        cells = []
        for corner, _ in CORNERS:
            figures = logs[corner]
            value = figures[f"hysteresis_mv_code{code}"]
            inside = LIMITS_MV[0] <= value <= LIMITS_MV[1]
            edges = figures[f"edges_code{code}"]
            note = "" if inside else f" (outside {LIMITS_MV[0]} to {LIMITS_MV[1]})"
            if edges > 1:
                note += f" ({edges:.0f} edges)"
            cells += [f"{figures[f'falling_trip_v_code{code}']:.4f}", f"{value:.1f}{note}"]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    return bench_main(__doc__, "hysteresis", measure, table,
                      (SimulationFailed, trim.TrimRefused), "build/hyst_codes", argv)


if __name__ == "__main__":
    sys.exit(main())
