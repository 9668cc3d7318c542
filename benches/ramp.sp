Shovane reset hold on a 100 us power-up ramp, window closed at the slow rising trip
.include $ROOT/spice/shovane.spice

* SUPPLY
* The 100 us ramp comes first. A brown-out and a slow ramp back up then give the rising
* trip of this corner and code, and the hold window ends there whatever OK did on the ramp.
vvdd vdd 0 pwl(0 0 100u 1.8 110u 1.8 112u 1.55 125u 1.55 127u 1.58 307u 1.76)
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

.save v(vdd) v(nrst) v(half) v(xdut.ok) v(xdut.hold)
.control
set num_threads=1
tran 10n 307u 0 50n
let trise = -1
let tho = -1
let okslow = -1
meas tran okslow find v(xdut.ok) at=126u
meas tran trise when v(xdut.ok)=v(half) rise=1 from=127u
meas tran tho when v(xdut.hold)=v(half) fall=1 from=5u to=100u
if okslow gt 0.2
  echo "error: OK was not low before the slow ramp"
  quit 1
end
if trise lt 0
  echo "error: OK did not rise on the slow ramp"
  quit 1
end
if tho lt 0
  echo "error: HOLD was not released on the 100 us ramp"
  quit 1
end

* WINDOW FROM 1.0 V TO THE RISING TRIP
meas tran rising find v(vdd) at=$&trise
let tend = rising / 1.8 * 100e-6
let nrstmax = -1
meas tran nrstmax max v(nrst) from=55.556u to=$&tend
if nrstmax lt -0.5
  echo "error: no NRST maximum in the window"
  quit 1
end
let vho = tho / 100e-6 * 1.8
echo "rising_trip_v = $&rising"
echo "v_ho_v = $&vho"
echo "nrst_max_v = $&nrstmax"
.endc
.end
