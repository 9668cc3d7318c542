Shovane brown-outs from 1.8 V to 1.3, 1.1, 0.9 and 0.7 V falling in 1, 2 and 5 us, and a return from 0.6 V, at code 16
.include $ROOT/spice/shovane.spice

* SUPPLY
* Power-up, then a slow ramp through the rising trip, which closes the window of the return
* from 0.6 V. Each drop falls in 1, 2 or 5 us, rests 20 us at its low level, returns in 1 us
* and rests 39 us at 1.8 V.
vvdd vdd 0 pwl(0 0 20u 1.8 40u 1.8 42u 1.55 55u 1.55 57u 1.58 93u 1.76 94u 1.8
+ 134u 1.8 135u 0.6 140u 0.6 141u 1.8
+ 181u 1.8 182u 1.3 202u 1.3 203u 1.8
+ 242u 1.8 243u 1.1 263u 1.1 264u 1.8
+ 303u 1.8 304u 0.9 324u 0.9 325u 1.8
+ 364u 1.8 365u 0.7 385u 0.7 386u 1.8
+ 425u 1.8 427u 1.3 447u 1.3 448u 1.8
+ 487u 1.8 489u 1.1 509u 1.1 510u 1.8
+ 549u 1.8 551u 0.9 571u 0.9 572u 1.8
+ 611u 1.8 613u 0.7 633u 0.7 634u 1.8
+ 673u 1.8 678u 1.3 698u 1.3 699u 1.8
+ 738u 1.8 743u 1.1 763u 1.1 764u 1.8
+ 803u 1.8 808u 0.9 828u 0.9 829u 1.8
+ 868u 1.8 873u 0.7 893u 0.7 894u 1.8 933u 1.8)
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
tran 10n 933u 0 50n
let errors = 0

* RISING TRIP
let okslow = -1
let trise = -1
meas tran okslow find v(xdut.ok) at=56u
meas tran trise when v(xdut.ok)=v(half) rise=1 from=57u to=94u
if okslow gt 0.2
  echo "error: OK was not low before the slow ramp"
  quit 1
end
if trise lt 0
  echo "error: OK did not rise on the slow ramp"
  quit 1
end
meas tran rising find v(vdd) at=$&trise

* RELEASED BEFORE EACH DROP
foreach t 133u 180u 241u 302u 363u 424u 486u 548u 610u 672u 737u 802u 867u 932u
  meas tran nrsthigh find v(nrst) at=$t
  let errors = errors + (nrsthigh lt 1.44)
end

* RETURN FROM 0.6 V, FROM 1.0 V TO THE RISING TRIP
let wstart = -1
let wend = -1
let nrstreturn = -1
meas tran wstart when v(vdd)=1.0 rise=1 from=140u to=141u
meas tran wend when v(vdd)=$&rising rise=1 from=140u to=141u
if wstart lt 0
  echo "error: no return window"
  quit 1
end
if wend lt 0
  echo "error: no return window"
  quit 1
end
meas tran nrstreturn max v(nrst) from=$&wstart to=$&wend
if nrstreturn lt -0.5
  echo "error: no NRST maximum in the return window"
  quit 1
end

* ASSERTED AT EACH LOW LEVEL
* The assertion time runs from VDD reaching the low level to the last fall of NRST
* through 0.2 V before the second checkpoint, and counts as zero when NRST is low first.
* A drop with no such fall reads the whole 19 us, and its second checkpoint is wrong.
compose starts values 181e-6 242e-6 303e-6 364e-6 425e-6 487e-6 549e-6 611e-6 673e-6 738e-6 803e-6 868e-6
compose lows values 182e-6 243e-6 304e-6 365e-6 427e-6 489e-6 551e-6 613e-6 678e-6 743e-6 808e-6 873e-6
let assertmax = 0
let i = 0
while i lt 12
  let start = starts[i]
  let low = lows[i]
  let first = low + 10e-6
  let second = low + 19e-6
  meas tran nrstlow find v(nrst) at=$&first
  let errors = errors + (nrstlow gt 0.2)
  meas tran nrstlow find v(nrst) at=$&second
  let errors = errors + (nrstlow gt 0.2)
  let tassert = -1
  meas tran tassert when v(nrst)=0.2 fall=last from=$&start to=$&second
  if tassert lt 0
    let tassert = second
  end
  if tassert - low gt assertmax
    let assertmax = tassert - low
  end
  let i = i + 1
end

let assertus = assertmax * 1e6
echo "rising_trip_v = $&rising"
echo "return_nrst_max_v = $&nrstreturn"
echo "assert_max_us = $&assertus"
echo "errors = $&errors"
.endc
.end
