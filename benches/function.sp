Shovane power-up, brown-out, recovery, dip and power-down at code 16
.include $ROOT/spice/shovane.spice

* SUPPLY AND REFERENCE
vvdd vdd 0 pwl(0 0 100u 1.8 150u 1.8 151u 1.55 180u 1.55 190u 1.8
+ 220u 1.8 220.01u 1.5 220.11u 1.5 220.12u 1.8 250u 1.8 350u 0)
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

.save v(vdd) v(nrst) v(xdut.ok)
.control
set num_threads=1
tran 10n 320u 0 50n
let errors = 0

* POWER-UP: LOW UNTIL THE TRIP, THEN HIGH
foreach t 56u 70u 85u
  meas tran nrstlow find v(nrst) at=$t
  let errors = errors + (nrstlow gt 0.2)
end
foreach t 110u 140u
  meas tran nrsthigh find v(nrst) at=$t
  let errors = errors + (nrsthigh lt 1.44)
end

* BROWN-OUT TO 1.55 V
foreach t 156u 175u
  meas tran nrstlow find v(nrst) at=$t
  let errors = errors + (nrstlow gt 0.2)
end

* RECOVERY
foreach t 200u 215u
  meas tran nrsthigh find v(nrst) at=$t
  let errors = errors + (nrsthigh lt 1.44)
end

* 100 NS DIP TO 1.5 V
meas tran dipmin min v(nrst) from=219.9u to=249u
let errors = errors + (dipmin lt 1.2)

* POWER-DOWN
foreach t 268u 280u 295u 310u
  meas tran nrstlow find v(nrst) at=$t
  let errors = errors + (nrstlow gt 0.2)
end

echo "dip_nrst_min_v = $&dipmin"
echo "errors = $&errors"
wrdata function.txt v(vdd) v(xdut.ok) v(nrst)
.endc
.end
