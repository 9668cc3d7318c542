"""Decks for the whole macro, run in ngspice by the command testbenches, and readers of what
the testbenches print."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationFailed(RuntimeError):
    """ngspice did not run, or did not print a figure that the testbench needs."""


class OutputUnreadable(ValueError):
    """A testbench's printout or data file is missing or unreadable."""


def parse_figures(text, names):
    """The last value printed as 'name = number' for each name, all of them finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationFailed(f"unreadable value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationFailed("not printed: " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise SimulationFailed("not finite: " + ", ".join(bad))
    return found


# PRINTOUTS AND DATA FILES

def read_figures(path, names=()):
    """Every 'name = number' line of a command log, and each of names among them."""
    path = Path(path)
    if not path.is_file():
        raise OutputUnreadable(f"{path} does not exist")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise OutputUnreadable(f"{path}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise OutputUnreadable(f"{path}: {name} is not finite")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise OutputUnreadable(f"{path}: not printed: {', '.join(missing)}")
    return figures


def read_wrdata(path, names):
    """Time and one column per name from a wrdata file (time and value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise OutputUnreadable(f"{path} does not exist")
    if not path.read_text().strip():
        raise OutputUnreadable(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise OutputUnreadable(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise OutputUnreadable(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2:
        raise OutputUnreadable(f"{path} holds fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise OutputUnreadable(f"{path} holds values that are not finite")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def trim_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def macro_deck(title, supply, code, temp, control, extra=""):
    """A deck of the whole macro: supply is a PWL list, control the lines after the temperature."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    points = " ".join(f"{time:.9g} {volts:.6g}" for time, volts in supply)
    bits = trim_bits(code)
    trim_lines = "\n".join(
        f"etrim{4 - index} trimdrive{4 - index} 0 vdd 0 {bit}\n"
        f"rtrim{4 - index} trimdrive{4 - index} trim{4 - index} 1k"
        for index, bit in enumerate(bits))
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'shovane.spice'}

* SUPPLY AND REFERENCE
vvdd vdd 0 pwl({points})
vrefsource refsource 0 0.9
rref refsource ref 10k

* TRIM PINS
{trim_lines}

xdut vdd 0 ref trim4 trim3 trim2 trim1 trim0 nrst shovane
cload nrst 0 1p
{extra}
.control
set num_threads=1
option temp={temp}
{control}
.endc
.end
"""


def run_deck(deck, folder, name, figures):
    """Write the deck, run it in batch mode and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exited with {result.returncode}")
    if re.search(r"^\s*(Error|error)\b", result.stdout + result.stderr, re.MULTILINE):
        raise SimulationFailed(f"{name}: ngspice reported an error, see {name}.log")
    return parse_figures(result.stdout, figures)


# FALLING TRIP

COARSE_RATE_V_PER_US = 0.005
COARSE_TOP_V = 1.75
COARSE_BOTTOM_V = 1.45
FINE_RATE_V_PER_US = 0.00025
FINE_ABOVE_V = 0.02
FINE_BELOW_V = 0.004
SETTLE_US = 25.0
APPROACH_V_PER_US = 0.02
HOLD_US = 5.0


def _trip_control(start_us, stop_us, step_ns):
    return f"""tran {step_ns}n {stop_us}u 0 {step_ns}n
let okbefore = -1
let vddbefore = -1
let okend = -1
let vddend = -1
let tfall = -1
let trip = 0
let vcmp = 0
meas tran okbefore find v(xdut.ok) at={start_us}u
meas tran vddbefore find v(vdd) at={start_us}u
meas tran okend find v(xdut.ok) at={stop_us - 0.2:.6g}u
meas tran vddend find v(vdd) at={stop_us - 0.2:.6g}u

* A crossing search that finds nothing is an ngspice error, so it runs only where OK
* starts high and ends low, and the caller can widen the ramp.
if okend lt vddend / 2
  if okbefore gt vddbefore / 2
    meas tran tfall when v(xdut.ok)=v(half) fall=1 from={start_us}u
    meas tran trip find v(vdd) at=tfall
    meas tran vcmp find v(xdut.vcmp) at=tfall
  end
end
let okratio = okbefore / vddbefore
echo "okratio = $&okratio"
echo "fell = $&tfall"
echo "trip = $&trip"
echo "vcmp = $&vcmp"
"""


def _ramp(folder, name, code, temp, top, bottom, rate):
    """Falling trip on one ramp from top to bottom, or None if OK did not fall on it."""
    half = "bhalf half 0 v=v(vdd)/2\n.save v(vdd) v(half) v(xdut.ok) v(xdut.vcmp)"
    # A fall of 100 mV/us that ends a few mV above the trip pulls SUMP and SUMN down
    # together and can reset the latch before the ramp starts, so the supply comes down
    # to the top of the ramp at 20 mV/us.
    arrive = SETTLE_US + (1.80 - top) / APPROACH_V_PER_US
    start = arrive + HOLD_US
    stop = start + (top - bottom) / rate
    supply = [(0, 0), (10e-6, 1.80), (SETTLE_US * 1e-6, 1.80), (arrive * 1e-6, top),
              (start * 1e-6, top), (stop * 1e-6, bottom)]
    deck = macro_deck(f"{name} falling trip", supply, code, temp, _trip_control(start, stop, 100),
                      half)
    figures = run_deck(deck, folder, name, ["okratio", "fell", "trip", "vcmp"])
    if figures["okratio"] < 0.8 or figures["fell"] <= 0:
        return None
    return figures["trip"], figures["vcmp"]


def falling_trip(folder, name, code, temp, expected=None):
    """Supply where OK falls on a slow ramp near the expected trip, found coarsely if needed."""
    if expected is not None:
        found = _ramp(folder, name, code, temp, expected + FINE_ABOVE_V,
                      expected - FINE_BELOW_V, FINE_RATE_V_PER_US)
        if found is not None:
            return found

    coarse = _ramp(folder, f"{name}_coarse", code, temp, COARSE_TOP_V, COARSE_BOTTOM_V,
                   COARSE_RATE_V_PER_US)
    if coarse is None:
        raise SimulationFailed(f"{name}: OK did not fall between {COARSE_TOP_V} and "
                               f"{COARSE_BOTTOM_V} V, or was not high before the ramp")

    # The coarse ramp reads late, so the trip lies just above its reading. Where the
    # comparator is slow the fine ramp can start below the trip, and it starts twice as high
    # again if OK was already low at its top.
    for suffix, above in (("", FINE_ABOVE_V), ("_wide", 2 * FINE_ABOVE_V)):
        found = _ramp(folder, name + suffix, code, temp, coarse[0] + above,
                      coarse[0] - FINE_BELOW_V, FINE_RATE_V_PER_US)
        if found is not None:
            return found
    raise SimulationFailed(f"{name}: OK did not fall on the fine ramp near {coarse[0]:.4f} V")


def production_trim(folder, codes=(8, 24), temp=27):
    """The code that the production procedure picks from trips read at two codes, and the
    trip that the fit predicts at that code."""
    from shovane import trim

    readings = []
    for code in codes:
        trip, _ = falling_trip(folder, f"read_code{code}", code, temp)
        readings.append((code, trip))
    (code_a, trip_a), (code_b, trip_b) = readings
    code = trim.choose_code(code_a, trip_a, code_b, trip_b)
    intercept, slope, _ = trim.fit(code_a, trip_a, code_b, trip_b)
    return code, readings, trim.predicted_trip(intercept, slope, code)


def bench_main(description, name, measure, table, failures, folder, argv=None):
    """Run a command testbench in $SIGNOFF_DIR, or print its datasheet table from the run
    folders of an earlier run. Returns the exit status."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--table", metavar="ROOT",
                        help="print the table from the run folders under ROOT instead")
    arguments = parser.parse_args(argv)
    if arguments.table:
        try:
            print(table(arguments.table))
        except OutputUnreadable as error:
            print(f"{name} table not printed: {error}", file=sys.stderr)
            return 1
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", folder))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        measure(folder, temp)
    except failures as failure:
        print(f"{name} testbench failed: {failure}", file=sys.stderr)
        return 1
    return 0
