Shovane supply current at 1.8 V after settling
.include $ROOT/spice/shovane.spice

vvdd vdd 0 pwl(0 0 10u {1.8 + 0})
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

.save v(vdd) v(nrst) i(vvdd)
.control
set num_threads=1
tran 10n 100u 0 50n
let idd = -1
let nrstend = -1
meas tran idd avg i(vvdd) from=60u to=100u
meas tran nrstend find v(nrst) at=99u
let idd_ua = -idd * 1e6
echo "nrst_end_v = $&nrstend"
if nrstend gt 1.44
  echo "idd_ua = $&idd_ua"
else
  echo "error: NRST was not released, so the macro had not settled"
  quit 1
end
.endc
.end
