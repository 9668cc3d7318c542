Shovane summer-alive against HOLD on a slow ramp down, code 16
.include $ROOT/spice/shovane.spice

* WHOLE MACRO
* Power-up, 30 us settled at 1.8 V, then 1.8 to 0.3 V in 200 us, slow enough for both
* detectors to follow.
vvdd vdd 0 pwl(0 0 10u 1.8 40u 1.8 240u 0.3)
vrefsource refsource 0 0.9
rref refsource ref 10k
etrim4 trimdrive4 0 vdd 0 1
rtrim4 trimdrive4 trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xdut vdd 0 ref trim4 trim3 trim2 trim1 trim0 nrst shovane
cload nrst 0 1p
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(half) v(xdut.hold) v(xdut.xcomparator.alive)
.control
set num_threads=1
tran 20n 240u 0 100n
let missing = 1e30

* HOLD ON THE WAY DOWN
* Each crossing is searched from the start of the ramp, so the bench first checks that
* the detector sits in its settled state there.
let holdstart = missing
meas tran holdstart find v(xdut.hold) at=40u
if holdstart ge missing
  echo "error: HOLD (xdut.hold) cannot be read"
  quit 1
end
if holdstart gt 0.9
  echo "error: HOLD is still high ($&holdstart V) at 1.8 V before the ramp"
  quit 1
end
let thold = -1
meas tran thold when v(xdut.hold)=v(half) rise=1 from=40u
if thold lt 0
  echo "error: HOLD did not rise on the ramp down"
  quit 1
end
let holdfall = missing
meas tran holdfall find v(vdd) at=$&thold
if holdfall ge missing
  echo "error: VDD where HOLD rises was not measured"
  quit 1
end
echo "hold_fall_v = $&holdfall"

* SUMMER-ALIVE ON THE WAY DOWN
let alivestart = missing
meas tran alivestart find v(xdut.xcomparator.alive) at=40u
if alivestart ge missing
  echo "error: summer-alive (xdut.xcomparator.alive) cannot be read, so alive_fall_v has no value"
  quit 1
end
if alivestart lt 0.9
  echo "error: summer-alive is low ($&alivestart V) at 1.8 V before the ramp"
  quit 1
end
let talive = -1
meas tran talive when v(xdut.xcomparator.alive)=v(half) fall=1 from=40u
if talive lt 0
  echo "error: summer-alive did not fall on the ramp down"
  quit 1
end
let alivefall = missing
meas tran alivefall find v(vdd) at=$&talive
if alivefall ge missing
  echo "error: VDD where summer-alive falls was not measured"
  quit 1
end
let gap = alivefall - holdfall
echo "alive_fall_v = $&alivefall"
echo "alive_hold_gap_v = $&gap"
.endc
.end
