Shovane hysteresis at code 16 on a slow triangle
.include $ROOT/spice/shovane.spice

vvdd vdd 0 pwl(0 0 20u 1.54 30u 1.54 430u 1.74 830u 1.54)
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

.save v(vdd) v(half) v(xdut.ok)
.control
set num_threads=1
tran 10n 830u 0 100n

* OK EDGES ON EACH SLOPE
* Each change of OK's side of VDD/2 between stored time points is one edge, counted at the
* later point. The rising slope runs from 30 to 430 us, the falling one to 830 us.
let above = v(xdut.ok) gt v(half)
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let onrise = change * (later gt 30e-6) * (later le 430e-6)
let onfall = change * (later gt 430e-6)
let edgesrising = floor(mean(onrise) * length(onrise) + 0.5)
let edgesfalling = floor(mean(onfall) * length(onfall) + 0.5)
if edgesrising + edgesfalling lt 1
  echo "error: OK never crossed VDD/2 on the triangle"
  quit 1
end
let edges = max(edgesrising, edgesfalling)
echo "edges_rising = $&edgesrising"
echo "edges_falling = $&edgesfalling"
echo "edges = $&edges"

* TRIPS
let trise = -1
let tfall = -1
meas tran trise when v(xdut.ok)=v(half) rise=1 from=30u
meas tran tfall when v(xdut.ok)=v(half) fall=1 from=430u
if trise gt 0
  if tfall gt 0
    meas tran rising find v(vdd) at=$&trise
    meas tran falling find v(vdd) at=$&tfall
    let hysteresis = (rising - falling) * 1e3
    echo "rising_trip_v = $&rising"
    echo "falling_trip_v = $&falling"
    echo "hysteresis_mv = $&hysteresis"
  else
    echo "error: OK did not fall on the way down"
    quit 1
  end
else
  echo "error: OK did not rise on the way up"
  quit 1
end
.endc
.end
