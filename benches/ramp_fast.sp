Shovane reset hold on a 1 us power-up ramp, window closed at the slow rising trip
.include $ROOT/spice/shovane.spice

* SUPPLY
* The 1 us ramp comes first and settles for 20 us. A brown-out and a slow ramp back up
* then give the rising trip of this corner and code, and the hold window ends there
* whatever OK did on the ramp.
vvdd vdd 0 pwl(0 0 1u 1.8 21u 1.8 23u 1.55 36u 1.55 38u 1.58 218u 1.76)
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

.save v(vdd) v(nrst) v(half) v(xdut.ok)
.control
set num_threads=1

* The window on the ramp lasts under 0.4 us, so the step limit is 20 ns.
tran 1n 218u 0 20n
let trise = -1
let okslow = -1
meas tran okslow find v(xdut.ok) at=37u
meas tran trise when v(xdut.ok)=v(half) rise=1 from=38u
if okslow gt 0.2
  echo "error: OK was not low before the slow ramp"
  quit 1
end
if trise lt 0
  echo "error: OK did not rise on the slow ramp"
  quit 1
end

* WINDOW FROM 1.0 V TO THE RISING TRIP
meas tran rising find v(vdd) at=$&trise
let tend = rising / 1.8 * 1e-6
let nrstmax = -1
meas tran nrstmax max v(nrst) from=0.55556u to=$&tend
if nrstmax lt -0.5
  echo "error: no NRST maximum in the window"
  quit 1
end
echo "rising_trip_v = $&rising"
echo "nrst_max_v = $&nrstmax"
.endc
.end
