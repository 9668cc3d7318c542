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

THEVENIN_CODE = 16


def _thevenin(node, name, temp):
    """Impedance at node from a 1 A AC probe at 1 Hz, where no capacitor of the taps matters.
    The probe is switched off again afterwards."""
    return f"""alter iprobe ac = 1
destroy all
ac lin 1 1 1
let thevenin = mag(v({node}))
echo "{name}_{label(temp)} = $&thevenin"
alter iprobe ac = 0"""


def _tap_noise(node, source, name, temp):
    """Noise density at a tap at the band's low edge, where the tap is still resistive."""
    return f"""destroy all
noise v({node}) {source} lin 1 {NOISE_LOW_HZ:g} {NOISE_LOW_HZ:g}
let density = mean(onoise_spectrum)
echo "{name}_{label(temp)} = $&density\""""


def divider_deck():
    """Tap ratio SENSE / VDD at every code and temperature, the divider alone and unloaded, and
    SENSE's Thevenin resistance at code 16."""
    steps = []
    for temp in TEMPERATURES:
        steps.append(f"option temp={temp}")
        for code in range(CODES):
            steps.append(f"""{_alter_code(code)}
destroy all
op
let ratio = v(sense) / v(vdd)
echo "kdiv_{label(temp)}_{code} = $&ratio\"""")
        steps.append(_alter_code(THEVENIN_CODE))
        steps.append(_thevenin("sense", "rsense", temp))
        steps.append(_tap_noise("sense", "vvdd", "nsense", temp))
    return _head("Divider tap ratio at every code and temperature") + f"""
vvdd vdd 0 dc {SUPPLY_V} ac 0
{_trim_sources(16)}
rswitch hys 0 1e12
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 hys sense divider
iprobe 0 sense dc 0 ac 0
""" + _tail("\n".join(steps))


def divider_figures():
    return ([f"kdiv_{label(temp)}_{code}" for temp in TEMPERATURES for code in range(CODES)]
            + [f"{name}_{label(temp)}" for temp in TEMPERATURES for name in ("rsense", "nsense")])


# REFERENCE DIVIDER

def refdiv_deck(code=THEVENIN_CODE):
    """REFLO and the REF pin behind the 10 kOhm source at each temperature, and REFLO's
    Thevenin resistance."""
    steps = []
    for temp in TEMPERATURES:
        steps.append(f"""option temp={temp}
destroy all
op
let reflo = v(reflo)
let refpin = v(ref)
echo "reflo_{label(temp)} = $&reflo"
echo "refpin_{label(temp)} = $&refpin\"""")
        steps.append(_thevenin("reflo", "rreflo", temp))
        steps.append(_tap_noise("reflo", "vrefsource", "nreflo", temp))
    return _head("Reference divider behind its source at each temperature") + f"""
vvdd vdd 0 {SUPPLY_V}
vrefsource refsource 0 dc {REF_SOURCE_V} ac 0
rref refsource ref {REF_SOURCE_OHM:g}
{_trim_sources(code)}
xrefdiv ref vdd 0 trim4 trim3 trim2 trim1 trim0 reflo refdiv
iprobe 0 reflo dc 0 ac 0
""" + _tail("\n".join(steps))


def refdiv_figures():
    return [f"{name}_{label(temp)}" for temp in TEMPERATURES
            for name in ("reflo", "refpin", "rreflo", "nreflo")]


# COMPARATOR

COMPARATOR_SETTLE_US = 20.0
COMPARATOR_SPAN_V = 0.010

# The latch kicks both inputs back through the summer as OK falls, so the loading is read
# this long before, where it still follows the input difference.
LOADING_LEAD_US = 1.0


def comparator_deck(reflo, thevenin, rate_v_per_us, supply=SUPPLY_V, span=COMPARATOR_SPAN_V):
    """Where OK falls on a slow ramp of SENSE from +span to -span about REFLO, each input driven
    through its tap's Thevenin resistance. The sources' difference at the fall is the offset
    and the loading together. The loading is the pins' difference less the sources' just before
    the fall, and the offset is the rest, so both come from one comparator.

    reflo maps each temperature to REFLO's level, and thevenin to the resistances of SENSE and
    REFLO."""
    start = COMPARATOR_SETTLE_US
    stop = start + 2 * span / rate_v_per_us
    steps = []
    for temp in TEMPERATURES:
        name = label(temp)
        sense_ohm, reflo_ohm = thevenin[temp]
        steps.append(_fresh(temp) + f"""
alter vinn dc = {reflo[temp]:.6f}
alter rinp = {sense_ohm:.6g}
alter rinn = {reflo_ohm:.6g}
tran 100n {stop:.6g}u 0 100n
let okbefore = -1
let tfall = -1
let vsources = 1
let vload = 1
meas tran okbefore find v(ok) at={start:.6g}u
if okbefore lt {supply / 2}
  echo "error: OK is low before the ramp at {temp} C"
  quit 1
end
meas tran tfall when v(ok)={supply / 2} fall=1 from={start:.6g}u
let tload = tfall - {LOADING_LEAD_US:g}u
meas tran vsources find v(sources) at=tfall
meas tran vload find v(loading) at=tload
if vsources ge 1 or vload ge 1
  echo "error: the input differences were not read at {temp} C"
  quit 1
end
let vos = -vsources - vload
echo "vos_{name} = $&vos"
echo "vload_{name} = $&vload\"""")
    return _head("Comparator behind the taps' resistances, falling crossing of a slow ramp") + f"""
vvdd vdd 0 {supply}
vinn innsource 0 0.672
vdiff inpsource innsource pwl(0 {span} {start:.6g}u {span} {stop:.6g}u {-span})
rinp inpsource inp 570k
rinn innsource inn 570k
bsources sources 0 v=v(inpsource)-v(innsource)
bloading loading 0 v=v(inp)-v(inn)-v(inpsource)+v(innsource)
vhold hold 0 pwl(0 {supply} 2u {supply} 2.01u 0)
vreset reset 0 0
rhys vdd hys 100k
xcomparator vdd 0 inp inn hold reset hys ok vcmp vcmp comparator

* DEGLITCH FILTER INPUT AS LOAD
rload ok okf 570k
cload okf 0 2p
.save v(ok) v(sources) v(loading)
""" + _tail("\n".join(steps))


def comparator_figures():
    return [f"{name}_{label(temp)}" for temp in TEMPERATURES for name in ("vos", "vload")]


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
