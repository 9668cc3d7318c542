Shovane VCMP start-up after VDD rises from 0 in 1 us, code 16
.include $ROOT/spice/shovane.spice

vvdd vdd 0 pwl(0 0 1u {vdd})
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

.save v(vdd) v(xdut.vcmp)
.control
set num_threads=1
tran 5n 40u 0 20n
let final = -1
let tsettle = -1
meas tran final avg v(xdut.vcmp) from=35u to=40u
let away = abs(v(xdut.vcmp) - final)
meas tran lastaway max away from=35u to=40u
if lastaway gt 0.01
  echo "error: VCMP still moves by more than 10 mV at the end of the run"
  quit 1
end
meas tran tsettle when away=0.01 fall=last
if tsettle lt 0
  echo "error: no settling instant found"
  quit 1
end
let settle_us = tsettle * 1e6
echo "vcmp_final_v = $&final"
echo "settle_us = $&settle_us"
.endc
.end
