"""Block decks for the trip model, run in ngspice by the model testbench."""

import os

from shovane.model import CODES, TEMPERATURES, label
from shovane.spice import trim_bits

SUPPLY_V = 1.62
REF_SOURCE_V = 0.9
REF_SOURCE_OHM = 10e3
FINE_RATE_V_PER_US = 0.00025


def _head(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
"""


def _trim_sources(code, suffix=""):
    return "\n".join(f"etrim{4 - index}{suffix} trim{4 - index}{suffix} 0 vdd 0 {bit}"
                     for index, bit in enumerate(trim_bits(code)))


def _alter_code(code):
    return "\n".join(f"alter etrim{4 - index} gain = {bit}"
                     for index, bit in enumerate(trim_bits(code)))


def _fresh(temp):
    """Control lines that drop old plots, so a failed analysis leaves no stale vector, and set
    the temperature."""
    return f"destroy all\nreset\noption temp={temp}"


def _tail(control):
    return f""".control
set num_threads=1
{control}
quit 0
.endc
.end
"""


# DIVIDER

def divider_deck():
    """Tap ratio SENSE / VDD at every code and temperature, the divider alone and unloaded."""
    steps = []
    for temp in TEMPERATURES:
        steps.append(f"option temp={temp}")
        for code in range(CODES):
            steps.append(f"""{_alter_code(code)}
destroy all
op
let ratio = v(sense) / v(vdd)
echo "kdiv_{label(temp)}_{code} = $&ratio\"""")
    return _head("Divider tap ratio at every code and temperature") + f"""
vvdd vdd 0 {SUPPLY_V}
{_trim_sources(16)}
rswitch hys 0 1e12
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 hys sense divider
.save v(sense) v(vdd)
""" + _tail("\n".join(steps))


def divider_figures():
    return [f"kdiv_{label(temp)}_{code}" for temp in TEMPERATURES for code in range(CODES)]


# REFERENCE DIVIDER

def refdiv_deck(code=16):
    """REFLO and the REF pin behind the 10 kOhm source at each temperature."""
    steps = []
    for temp in TEMPERATURES:
        steps.append(f"""option temp={temp}
destroy all
op
let reflo = v(reflo)
let refpin = v(ref)
echo "reflo_{label(temp)} = $&reflo"
echo "refpin_{label(temp)} = $&refpin\"""")
    return _head("Reference divider behind its source at each temperature") + f"""
vvdd vdd 0 {SUPPLY_V}
vrefsource refsource 0 {REF_SOURCE_V}
rref refsource ref {REF_SOURCE_OHM:g}
{_trim_sources(code)}
xrefdiv ref vdd 0 trim4 trim3 trim2 trim1 trim0 reflo refdiv
.save v(reflo) v(ref)
""" + _tail("\n".join(steps))


def refdiv_figures():
    return [f"{name}_{label(temp)}" for temp in TEMPERATURES for name in ("reflo", "refpin")]


# COMPARATOR

COMPARATOR_SETTLE_US = 20.0
COMPARATOR_SPAN_V = 0.010


def comparator_deck(reflo, rate_v_per_us, supply=SUPPLY_V, span=COMPARATOR_SPAN_V):
    """Input difference where OK falls on a slow ramp from +span to -span, inputs driven
    without impedance.

    reflo maps each temperature to the level that INN sits at."""
    start = COMPARATOR_SETTLE_US
    stop = start + 2 * span / rate_v_per_us
    steps = []
    for temp in TEMPERATURES:
        name = label(temp)
        steps.append(_fresh(temp) + f"""
alter vinn dc = {reflo[temp]:.6f}
tran 100n {stop:.6g}u 0 100n
let okbefore = -1
let tfall = -1
let vdiff = 0
meas tran okbefore find v(ok) at={start:.6g}u
if okbefore lt {supply / 2}
  echo "error: OK is low before the ramp at {temp} C"
  quit 1
end
meas tran tfall when v(ok)={supply / 2} fall=1 from={start:.6g}u
meas tran vdiff find v(diff) at=tfall
let vos = -vdiff
echo "vos_{name} = $&vos\"""")
    return _head("Comparator alone, falling crossing of a slow input ramp") + f"""
vvdd vdd 0 {supply}
vinn inn 0 0.672
vdiff inp inn pwl(0 {span} {start:.6g}u {span} {stop:.6g}u {-span})
bdiff diff 0 v=v(inp)-v(inn)
vhold hold 0 pwl(0 {supply} 2u {supply} 2.01u 0)
vreset reset 0 0
rhys vdd hys 100k
xcomparator vdd 0 inp inn hold reset hys ok vcmp vcmp comparator

* DEGLITCH FILTER INPUT AS LOAD
rload ok okf 570k
cload okf 0 2p
.save v(ok) v(diff)
""" + _tail("\n".join(steps))


def comparator_figures():
    return [f"vos_{label(temp)}" for temp in TEMPERATURES]


# SUMMER LOADING

def loading_deck(code=16):
    """Change of SENSE minus REFLO when the comparator loads both taps, at the code's own trip."""
    steps = []
    for temp in TEMPERATURES:
        name = label(temp)
        steps.append(_fresh(temp) + f"""
op
let trip = v(reflocopy) * v(vdd) / v(sensecopy)
if trip lt 1.3 or trip gt 1.9
  echo "error: no trip supply from the unloaded copies at {temp} C"
  quit 1
end
alterparam supply = $&trip
{_fresh(temp)}
tran 10n 30u 0 50n
let dsenseavg = 1e30
let drefloavg = 1e30
meas tran dsenseavg avg v(dsense) from=25u to=30u
meas tran drefloavg avg v(dreflo) from=25u to=30u
if abs(dsenseavg) + abs(drefloavg) ge 1e30
  echo "error: a loading measure did not run at {temp} C"
  quit 1
end
let vload = dsenseavg - drefloavg
echo "vload_{name} = $&vload\"""")
    return _head("Summer loading of SENSE and REFLO at the code's own trip") + f"""
.param supply={SUPPLY_V}
vvdd vdd 0 {{supply}}
vrefsource refsource 0 {REF_SOURCE_V}
rref refsource ref {REF_SOURCE_OHM:g}
vrefcopy refcopysource 0 {REF_SOURCE_V}
rrefcopy refcopysource refcopy {REF_SOURCE_OHM:g}
vhold hold 0 pwl(0 {{supply}} 2u {{supply}} 2.01u 0)
vreset reset 0 0
{_trim_sources(code)}

* LOADED BY THE COMPARATOR
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 hys sense divider
xrefdiv ref vdd 0 trim4 trim3 trim2 trim1 trim0 reflo refdiv
xcomparator vdd 0 sense reflo hold reset hys ok vcmp vcmp comparator
cok ok 0 5f

* UNLOADED COPY
xdividercopy vdd 0 trim4 trim3 trim2 trim1 trim0 hyscopy sensecopy divider
xrefdivcopy refcopy vdd 0 trim4 trim3 trim2 trim1 trim0 reflocopy refdiv

bdsense dsense 0 v=v(sense)-v(sensecopy)
bdreflo dreflo 0 v=v(reflo)-v(reflocopy)
.save v(vdd) v(dsense) v(dreflo) v(sensecopy) v(reflocopy)
""" + _tail("\n".join(steps))


def loading_figures():
    return [f"vload_{label(temp)}" for temp in TEMPERATURES]


# NOISE

NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e9
NOISE_PROBE_HZ = 100e6


def noise_deck(code, supply, temp=27):
    """Noise at the P first gate's output with the comparator and both dividers at the trip,
    referred to SENSE, and the capacitance of the summed node that P reads."""
    sump = "xcomparator.xfront_sump"
    return _head("Comparator and its two sources at the trip, noise referred to SENSE") + f"""
vvdd vdd 0 {supply:.6f}
vrefsource refsource 0 {REF_SOURCE_V}
rref refsource ref {REF_SOURCE_OHM:g}
vhold hold 0 0
vreset reset 0 0
{_trim_sources(code)}
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 hys sense divider
xrefdiv ref vdd 0 trim4 trim3 trim2 trim1 trim0 reflo refdiv
vinput sense sensein dc 0 ac 1
xcomparator vdd 0 sensein reflo hold reset hys ok vcmp vcmp comparator
rload ok okf 570k
cload okf 0 2p
iprobe 0 {sump} dc 0 ac 0
""" + _tail(f"""option temp={temp}
op
let ap = v(xcomparator.ap)
let pbias = v(xcomparator.pbias)
echo "ap_v = $&ap"
echo "pbias_v = $&pbias"
noise v(xcomparator.ap) vinput dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
alter vinput ac = 0
alter iprobe ac = 1
ac lin 1 {NOISE_PROBE_HZ:g} {NOISE_PROBE_HZ:g}
let zsump = abs(v({sump}))
echo "zsump_ohm = $&zsump\"""")


NOISE_FIGURES = ["ap_v", "pbias_v", "zsump_ohm"]
