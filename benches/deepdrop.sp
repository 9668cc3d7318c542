Shovane fast brown-outs from 1.8 V to 1.3, 1.1, 0.9 and 0.7 V at code 16
.include $ROOT/spice/shovane.spice

vvdd vdd 0 pwl(0 0 20u 1.8 40u 1.8 40.1u 1.3 60u 1.3 61u 1.8
+ 100u 1.8 100.1u 1.1 120u 1.1 121u 1.8
+ 160u 1.8 160.1u 0.9 180u 0.9 181u 1.8
+ 220u 1.8 220.1u 0.7 240u 0.7 241u 1.8 280u 1.8)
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

.save v(vdd) v(nrst)
.control
set num_threads=1
tran 10n 280u 0 50n
let errors = 0

* RELEASED BEFORE EACH DROP
foreach t 39u 99u 159u 219u 279u
  meas tran nrsthigh find v(nrst) at=$t
  let errors = errors + (nrsthigh lt 1.44)
end

* ASSERTED AT EACH LOW LEVEL
foreach t 50u 59u 110u 119u 170u 179u 230u 239u
  meas tran nrstlow find v(nrst) at=$t
  let errors = errors + (nrstlow gt 0.2)
end

echo "errors = $&errors"
.endc
.end
