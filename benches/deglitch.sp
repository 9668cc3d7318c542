deglitch rejection of the drawn filter, longest low pulse on OK that leaves NRST high

* SUPPLY AND OK FROM THE LATCH
* The control section sets the width of the low pulse on OK for each trial.
vsup VDD 0 dc {vdd}
vok OKSRC 0 pulse({vdd} 0 1u 1n 1n 0.5u 1)
rok OKSRC OK 2k
vhold HOLD 0 0

* DEVICE UNDER TEST
xdut VDD 0 OK HOLD RESET NRST deglitch

* LOADS
creset RESET 0 5f
cnrst NRST 0 1p

.control
set num_threads=1
save v(VDD) v(NRST)
setplot const
let vsupply = -1
let nrst_min = -1
let held = 0
let width = 0
let pw = 0
let tstop = 0
let trial = 0
let short = 0
let long = 0

* CORNER SUPPLY
op
let const.vsupply = v(VDD)

* BISECTION
* The first two trials check that 0.2 us is rejected and 2.76 us is not, and ten halvings
* of that bracket leave 2.5 ns. The pulse is timed between the half-swing points of the
* source, so its flat part is 1 ns shorter. FILT is lowest at the end of the pulse, and
* each trial runs 3 us past it, several filter time constants, for NRST to fall.
let const.short = 0.2e-6
let const.long = 2.76e-6

while const.trial < 12
  if const.trial eq 0
    let const.width = const.short
  else
    if const.trial eq 1
      let const.width = const.long
    else
      let const.width = (const.short + const.long) / 2
    end
  end

  let const.pw = const.width - 1e-9
  let const.tstop = 1e-6 + const.width + 3e-6
  alter @vok[pulse] = [ $&const.vsupply 0 1e-6 1e-9 1e-9 $&const.pw 1 ]
  destroy all
  let const.nrst_min = -1
  tran 5n $&const.tstop 0 10n
  let const.nrst_min = vecmin(v(NRST))
  if const.nrst_min lt -0.5
    echo "error: no NRST minimum at a pulse of $&const.width s"
    quit 1
  end
  let const.held = const.nrst_min gt 0.9 * const.vsupply

  if const.trial eq 0
    if const.held eq 0
      echo "error: NRST fell after the shortest pulse"
      quit 1
    end
  else
    if const.trial eq 1
      if const.held eq 1
        echo "error: NRST stayed high after the longest pulse"
        quit 1
      end
    else
      if const.held eq 1
        let const.short = const.width
      else
        let const.long = const.width
      end
    end
  end
  let const.trial = const.trial + 1
end

let reject = const.short * 1e6
echo "reject_us = $&reject"
quit 0
.endc
.end
