Shovane falling trip at code 16
.include $ROOT/spice/shovane.spice

vvdd vdd 0 pwl(0 0 20u 1.8 30u 1.8 32u 1.71 35u 1.71 395u 1.53)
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
tran 10n 395u 0 100n
let tfall = -1
meas tran okbefore find v(xdut.ok) at=34.5u
meas tran tfall when v(xdut.ok)=v(half) fall=1 from=35u
if tfall gt 0
  if okbefore gt 1.37
    meas tran trip find v(vdd) at=$&tfall
    let error = (trip - 1.620) * 1e3
    echo "trip_v = $&trip"
    echo "error_mv = $&error"
  else
    echo "error: OK was not high before the ramp"
    quit 1
  end
else
  echo "error: OK did not fall on the ramp"
  quit 1
end
.endc
.end
