Summer loading of SENSE and REFLO at 1.62 V, -40 and 125 C, codes 0, 16 and 31
.param b4=0 b3=0 b2=0 b1=0 b0=0

vvdd vdd 0 {1.62 + 0}
vrefsource refsource 0 0.9
rref refsource ref 10k
vrefcopy refcopysource 0 0.9
rrefcopy refcopysource refcopy 10k
vhold hold 0 pwl(0 {1.62 + 0} 2u {1.62 + 0} 2.01u 0)
vreset reset 0 0

* TRIM PINS
etrim4 trimdrive4 0 vdd 0 {b4}
rtrim4 trimdrive4 trim4 1k
etrim3 trimdrive3 0 vdd 0 {b3}
rtrim3 trimdrive3 trim3 1k
etrim2 trimdrive2 0 vdd 0 {b2}
rtrim2 trimdrive2 trim2 1k
etrim1 trimdrive1 0 vdd 0 {b1}
rtrim1 trimdrive1 trim1 1k
etrim0 trimdrive0 0 vdd 0 {b0}
rtrim0 trimdrive0 trim0 1k

* LOADED BY THE COMPARATOR
xdivider vdd 0 trim4 trim3 trim2 trim1 trim0 hys sense divider
xrefdiv ref vdd 0 trim4 trim3 trim2 trim1 trim0 reflo refdiv
xcomparator vdd 0 sense reflo hold reset hys ok vcmp comparator
cok ok 0 5f

* UNLOADED COPY
xdividercopy vdd 0 trim4 trim3 trim2 trim1 trim0 hyscopy sensecopy divider
xrefdivcopy refcopy vdd 0 trim4 trim3 trim2 trim1 trim0 reflocopy refdiv

bdsense dsense 0 v=v(sense)-v(sensecopy)
bdreflo dreflo 0 v=v(reflo)-v(reflocopy)
.save v(dsense) v(dreflo) v(sensecopy) v(vcmp) v(reflo)
.control
set num_threads=1
let drift = 0
foreach code 0 16 31
  alterparam b4 = 0
  alterparam b3 = 0
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  if $code eq 16
    alterparam b4 = 1
  end
  if $code eq 31
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  let error_cold = 0
  let error_hot = 0
  foreach tc -40 125
    reset
    option temp=$tc
    tran 10n 30u 0 50n
    meas tran dsenseavg avg v(dsense) from=25u to=30u
    meas tran drefloavg avg v(dreflo) from=25u to=30u
    meas tran ratio avg v(sensecopy) from=25u to=30u
    meas tran vcmpavg avg v(vcmp) from=25u to=30u
    meas tran refloavg avg v(reflo) from=25u to=30u
    let error = (dsenseavg - drefloavg) * 1.62 / ratio * 1e3
    let sense_part = dsenseavg * 1.62 / ratio * 1e3
    let reflo_part = drefloavg * 1.62 / ratio * 1e3
    let vcmp_offset = (vcmpavg - refloavg) * 1e3
    echo "code $code at $tc C: sense part $&sense_part mV, reflo part $&reflo_part mV, VCMP - REFLO $&vcmp_offset mV"
    if $tc eq -40
      let error_cold = error
    else
      let error_hot = error
    end
  end
  echo "loading_cold_code_$code = $&error_cold"
  echo "loading_hot_code_$code = $&error_hot"
  let change = abs(error_hot - error_cold)
  if change gt drift
    let drift = change
  end
end
echo "drift_mv = $&drift"
.endc
.end
