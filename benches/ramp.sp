Shovane reset hold on a 100 us power-up ramp, window closed at the slow rising trip
.include $ROOT/spice/shovane.spice

* 100 US RAMP
vvdd vdd 0 pwl(0 0 100u 1.8 130u 1.8)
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

* SLOW COPY FOR THE RISING TRIP
* A second macro on its own slow ramp gives the rising trip at this corner and code, so the
* window below ends there whatever OK of the fast copy does.
vslow vslow 0 pwl(0 0 20u 1.55 30u 1.55 330u 1.75)
vrefslow refslowsource 0 0.9
rrefslow refslowsource refslow 10k
etrimslow4 trimslowdrive4 0 vslow 0 1
rtrimslow4 trimslowdrive4 trimslow4 1k
rtrimslow3 trimslow3 0 1k
rtrimslow2 trimslow2 0 1k
rtrimslow1 trimslow1 0 1k
rtrimslow0 trimslow0 0 1k
xslow vslow 0 refslow trimslow4 trimslow3 trimslow2 trimslow1 trimslow0 nrstslow shovane
cloadslow nrstslow 0 1p
bhalfslow halfslow 0 v=v(vslow)/2

.save v(vdd) v(nrst) v(half) v(xdut.ok) v(xdut.hold) v(vslow) v(halfslow) v(xslow.ok)
.control
set num_threads=1
tran 10n 330u 0 50n
let trise = -1
let tho = -1
let tok = -1
meas tran trise when v(xslow.ok)=v(halfslow) rise=1 from=30u
meas tran tho when v(xdut.hold)=v(half) fall=1
meas tran tok when v(xdut.ok)=v(half) rise=1
if trise gt 0
  let rising = 1.55 + (trise - 30e-6) * 0.2 / 300e-6
  let tend = rising / 1.8 * 100e-6
  meas tran nrstmax max v(nrst) from=55.556u to=$&tend
  echo "rising_trip_v = $&rising"
  echo "nrst_max_v = $&nrstmax"
else
  echo "error: the slow copy never released OK"
end
if tho gt 0
  let vho = tho / 100e-6 * 1.8
  echo "v_ho_v = $&vho"
else
  echo "error: HOLD never released"
end
if tok gt 0
  let vok = tok / 100e-6 * 1.8
  echo "ok_rise_v = $&vok"
end
.endc
.end
