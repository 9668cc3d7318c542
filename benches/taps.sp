taps drift, trip supply of code 16 at -40 and 125 C

* SUPPLY, REFERENCE AND CODE
* CMOS trim levels referred to VDD, code 16. HYS is left open, as with the
* hysteresis switch off.
vvdd VDD 0 dc {1.62 + 0}
vrefsrc refsrc 0 dc {0.9 + 0}
rref refsrc REF 10k
etrim0 TRIM0 0 VDD 0 0
etrim1 TRIM1 0 VDD 0 0
etrim2 TRIM2 0 VDD 0 0
etrim3 TRIM3 0 VDD 0 0
etrim4 TRIM4 0 VDD 0 1

xdivider VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS SENSE divider
xrefdiv REF VDD 0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO refdiv

.control
set num_threads=1
save v(SENSE) v(REFLO)

* TRIP SUPPLY AT EACH TEMPERATURE
* VDD is swept through the trip, and the crossing of SENSE and REFLO is
* interpolated between 0.5 mV steps.
option temp = -40
dc vvdd 1.45 1.8 0.5m
let cold = -1
meas dc cold when v(SENSE)=v(REFLO)
if cold lt 0
  echo "error: SENSE does not cross REFLO at -40 C"
  quit 1
end
let trip_cold = cold

option temp = 125
dc vvdd 1.45 1.8 0.5m
let hot = -1
meas dc hot when v(SENSE)=v(REFLO)
if hot lt 0
  echo "error: SENSE does not cross REFLO at 125 C"
  quit 1
end
let trip_hot = hot

* FIGURES
let drift = 1e3 * abs(trip_hot - dc1.trip_cold)
echo "trip_cold_v = $&dc1.trip_cold"
echo "trip_hot_v = $&trip_hot"
echo "drift_mv = $&drift"
quit 0
.endc

.end
