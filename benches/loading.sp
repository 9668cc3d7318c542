Summer loading of SENSE and REFLO at each code's own trip, -40 and 125 C, codes 0, 16 and 31, and code 8 with offset
.param b4=0 b3=0 b2=0 b1=0 b0=0 offset=0 supply=1.62

* VDD sits at the code's own trip, which the control section finds from the unloaded copies.
vvdd vdd 0 {supply}
vrefsource refsource 0 0.9
rref refsource ref 10k
vrefcopy refcopysource 0 0.9
rrefcopy refcopysource refcopy 10k
vhold hold 0 pwl(0 {supply} 2u {supply} 2.01u 0)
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

* OFFSET
* A part with offset trips with SENSE and REFLO apart, so the two summer currents differ by
* the offset over twice the summer resistance. The source stands in for that offset.
voffset sense sensein dc {offset}
xcomparator vdd 0 sensein reflo hold reset hys ok vcmp vcmp comparator
cok ok 0 5f

* UNLOADED COPY
xdividercopy vdd 0 trim4 trim3 trim2 trim1 trim0 hyscopy sensecopy divider
xrefdivcopy refcopy vdd 0 trim4 trim3 trim2 trim1 trim0 reflocopy refdiv

bdsense dsense 0 v=v(sense)-v(sensecopy)
bdreflo dreflo 0 v=v(reflo)-v(reflocopy)
.save v(vdd) v(dsense) v(dreflo) v(sensecopy) v(reflocopy) v(vcmp) v(reflo)
.control
set num_threads=1

* Every vector that outlives a plot is made here, before the first analysis.
let drift = 0
let offset_drift = 0
let sense_offset_drift = 0
let error_cold = 0
let error_hot = 0
let sense_cold = 0
let sense_hot = 0
let trip = 0
let missing = 1e30

* CASES
* 1 to 3 are codes 0, 16 and 31. 4 and 5 are code 8 with 12 mV of offset either way.
foreach case 1 2 3 4 5
  alterparam b4 = 0
  alterparam b3 = 0
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  alterparam offset = 0
  if $case eq 2
    alterparam b4 = 1
  end
  if $case eq 3
    alterparam b4 = 1
    alterparam b3 = 1
    alterparam b2 = 1
    alterparam b1 = 1
    alterparam b0 = 1
  end
  if $case eq 4
    alterparam b3 = 1
    alterparam offset = 0.012
  end
  if $case eq 5
    alterparam b3 = 1
    alterparam offset = -0.012
  end

  foreach tc -40 125

    * TRIP OF THE UNLOADED COPIES
    * The copies carry no current, so the tap ratio does not depend on VDD, and the trip is
    * REFLO over that ratio. Old plots are dropped first, so a failed operating point
    * cannot leave a stale tap behind.
    destroy all
    let trip = 0
    reset
    option temp=$tc
    op
    let trip = v(reflocopy) * v(vdd) / v(sensecopy)
    if trip lt 1.3 or trip gt 1.9
      echo "error: case $case at $tc C has no trip supply from the unloaded copies ($&trip V)"
      quit 1
    end
    alterparam supply = $&trip

    * LOADED COMPARATOR AT THE TRIP
    destroy all
    reset
    option temp=$tc
    tran 10n 30u 0 50n
    let dsenseavg = missing
    let drefloavg = missing
    let tapavg = missing
    let vcmpavg = missing
    let refloavg = missing
    meas tran dsenseavg avg v(dsense) from=25u to=30u
    meas tran drefloavg avg v(dreflo) from=25u to=30u
    meas tran tapavg avg v(sensecopy) from=25u to=30u
    meas tran vcmpavg avg v(vcmp) from=25u to=30u
    meas tran refloavg avg v(reflo) from=25u to=30u
    if abs(dsenseavg) + abs(drefloavg) + abs(tapavg) + abs(vcmpavg) + abs(refloavg) ge missing
      echo "error: a measure of case $case at $tc C did not run"
      quit 1
    end

    * ERROR REFERRED TO VDD
    let scale = trip / tapavg * 1e3
    let error = (dsenseavg - drefloavg) * scale
    let sense_part = dsenseavg * scale
    let reflo_part = drefloavg * scale
    let vcmp_offset = (vcmpavg - refloavg) * 1e3
    echo "case $case at $tc C: VDD $&trip V, sense part $&sense_part mV, reflo part $&reflo_part mV, VCMP - REFLO $&vcmp_offset mV"
    if $tc eq -40
      let error_cold = error
      let sense_cold = sense_part
    else
      let error_hot = error
      let sense_hot = sense_part
    end
  end

  echo "case $case: $&error_cold mV at -40 C, $&error_hot mV at 125 C"
  let change = abs(error_hot - error_cold)
  let sense_change = abs(sense_hot - sense_cold)
  if $case lt 4
    if change gt drift
      let drift = change
    end
  else
    if change gt offset_drift
      let offset_drift = change
    end
    if sense_change gt sense_offset_drift
      let sense_offset_drift = sense_change
    end
  end
end

echo "drift_mv = $&drift"
echo "offset_drift_mv = $&offset_drift"
echo "sense_offset_drift_mv = $&sense_offset_drift"
.endc
.end
