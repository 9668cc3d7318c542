Shovane reset hold while the reference is late
.include $ROOT/spice/shovane.spice

* SUPPLY AND LATE REFERENCE
vvdd vdd 0 pwl(0 0 20u 1.8)
vrefsource refsource 0 pwl(0 0 60u 0 60.01u 0.9)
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

.save v(vdd) v(nrst) v(ref)
.control
set num_threads=1
tran 10n 100u 0 50n

* HOLD WITHOUT REFERENCE
let nrstmax = -1
meas tran nrstmax max v(nrst) from=11.111u to=60u
if nrstmax lt -0.5
  echo "error: no NRST maximum in the window"
  quit 1
end
echo "nrst_max_v = $&nrstmax"

* RELEASE AFTER THE REFERENCE
* A missing release is printed as it is and stops nothing, so nrst_max_v stands.
let nrstref = -1
let nrstafter = -1
meas tran nrstref find v(nrst) at=60u
meas tran nrstafter find v(nrst) at=100u
if nrstafter lt -0.5
  echo "error: NRST not read at 100 us"
  quit 1
end
echo "nrst_after_ref_v = $&nrstafter"
if nrstafter gt 1.44
  if nrstref lt 1.44
    meas tran trelease when v(nrst)=1.44 rise=last from=60u
    let release = (trelease - 60e-6) * 1e6
    echo "release_us = $&release"
  else
    echo "NRST was already released when REF arrived"
  end
else
  echo "NRST was not released within 40 us of REF"
end
.endc
.end
