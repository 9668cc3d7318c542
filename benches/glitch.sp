Shovane dip past the comparator and into the deglitch filter at code 16
.include $ROOT/spice/shovane.spice

* DIP WIDTH
* Time at 1.50 V between the 10 ns edges, the one value to re-choose when the filter or the
* comparator changes. The dip must take OK low at ff_hot, where the comparator is fastest,
* and leave OK low for less than the filter rejects at every corner (0.75, 0.87 and 1.05 us
* at ff_hot, tt and ss_cold in deglitch_tb). OK falls within the dip although the P delay
* after a step to 1.55 V is 0.70 us at ff_hot, because 1.50 V overdrives the comparator
* harder, and it stays low after VDD returns until the common-mode loop lifts N. 0.35 us
* keeps OK low for 0.54 us at ff_hot and 0.31 us at tt and does not move it at ss_cold, where
* the P delay is 1.29 us. At 0.4 us OK stays low for 0.65 us at ff_hot, too near 0.75 us.
.param width = 0.35u
.param start = 35u

* SUPPLY AND REFERENCE
* Power-up and settling as in the response testbench, then a rest at 1.70 V.
vvdd vdd 0 pwl(0 0 10u 1.8 20u 1.8 25u 1.70 {start} 1.70 {start + 10n} 1.50
+ {start + 10n + width} 1.50 {start + 20n + width} 1.70 60u 1.70)
vrefsource refsource 0 0.9
rref refsource ref 10k

* CODE 16
etrim4 trimdrive4 0 vdd 0 1
rtrim4 trimdrive4 trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdd 0 ref trim4 trim3 trim2 trim1 trim0 nrst shovane
cload nrst 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(half) v(nrst) v(xdut.ok)
.control
set num_threads=1
tran 5n 60u 0 5n

let okbefore = -1
let halfbefore = -1
let okend = -1
let halfend = -1
let nrstmin = -1
let lowtime = -1

* STATE BEFORE AND AFTER
* The dip starts at 35 us and ends by 40 us, so OK must be high again at 59.5 us, or the
* time below VDD/2 is cut short by the end of the run.
meas tran okbefore find v(xdut.ok) at=34.9u
meas tran halfbefore find v(half) at=34.9u
meas tran okend find v(xdut.ok) at=59.5u
meas tran halfend find v(half) at=59.5u
if halfbefore le 0
  echo "error: no supply reading before the dip"
  quit 1
end
if okbefore le halfbefore
  echo "error: OK was not high before the dip"
  quit 1
end
if halfend le 0
  echo "error: no supply reading at the end"
  quit 1
end
if okend le halfend
  echo "error: OK was not high again at the end of the run"
  quit 1
end

* LOWEST NRST
meas tran nrstmin min v(nrst) from=30u to=60u
if nrstmin lt -0.5
  echo "error: no NRST minimum after the settle"
  quit 1
end

* TIME OF OK BELOW VDD/2
let below = v(xdut.ok) lt v(half)
meas tran lowtime integ below from=34.9u to=60u
if lowtime lt 0
  echo "error: no integral of OK below VDD/2"
  quit 1
end
let oklow = lowtime * 1e6
echo "nrst_min_v = $&nrstmin"
echo "ok_low_us = $&oklow"
.endc
.end
