"""Trim at 27 C, then a 100 ns dip and a step to 1.55 V at the corner's temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shovane import trim  # noqa: E402
from shovane.spice import SimulationFailed, macro_deck, production_trim, run_deck  # noqa: E402

DIP_US = 35.0
STEP_US = 50.0
STOP_US = 58.0
EDGE_NS = 10.0
DIP_WIDTH_NS = 100.0


def supply():
    edge = EDGE_NS * 1e-9
    dip = DIP_US * 1e-6
    step = STEP_US * 1e-6
    return [(0, 0), (10e-6, 1.80), (20e-6, 1.80), (25e-6, 1.70),
            (dip, 1.70), (dip + edge, 1.50), (dip + edge + DIP_WIDTH_NS * 1e-9, 1.50),
            (dip + 2 * edge + DIP_WIDTH_NS * 1e-9, 1.70),
            (step, 1.70), (step + edge, 1.55), (STOP_US * 1e-6, 1.55)]


CONTROL = f"""tran 5n {STOP_US}u 0 5n
wrdata response.txt v(vdd) v(xdut.ok) v(nrst)
let tlow = -1
let delay = -1
let pdelay = -1
let okdelay = -1
meas tran dipmin min v(nrst) from={DIP_US - 0.5}u to={STEP_US - 0.1}u
meas tran nrststep find v(nrst) at={STEP_US}u
meas tran nrstafter min v(nrst) from={STEP_US}u to={STOP_US}u
if nrststep gt 0.775
  if nrstafter lt 0.775
    meas tran tlow when v(nrst)=0.775 fall=1 from={STEP_US}u
    let delay = (tlow - {STEP_US}e-6) * 1e6
  end
end

* P AND OK AFTER THE STEP
* Each crossing is searched only where it exists, because a search that finds nothing is an
* ngspice error. Below 0.775 V after the step means below VDD/2.
meas tran halfstep find v(half) at={STEP_US}u
meas tran pstep find v(xdut.xcomparator.p) at={STEP_US}u
meas tran pafter min v(xdut.xcomparator.p) from={STEP_US}u to={STOP_US}u
if pstep gt halfstep
  if pafter lt 0.775
    meas tran tplow when v(xdut.xcomparator.p)=v(half) fall=1 from={STEP_US}u
    let pdelay = (tplow - {STEP_US}e-6) * 1e6
  end
end
meas tran okstep find v(xdut.ok) at={STEP_US}u
meas tran okafter min v(xdut.ok) from={STEP_US}u to={STOP_US}u
if okstep gt halfstep
  if okafter lt 0.775
    meas tran toklow when v(xdut.ok)=v(half) fall=1 from={STEP_US}u
    let okdelay = (toklow - {STEP_US}e-6) * 1e6
  end
end
echo "dip_nrst_min_v = $&dipmin"
echo "delay_us = $&delay"
echo "p_delay_us = $&pdelay"
echo "ok_delay_us = $&okdelay"
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/response"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        code, _, _ = production_trim(folder)
        print(f"code = {code}")
        deck = macro_deck("response to a dip and a step", supply(), code, temp, CONTROL,
                          "bhalf half 0 v=v(vdd)/2\n"
                          ".save v(vdd) v(nrst) v(half) v(xdut.ok) v(xdut.xcomparator.p)")
        figures = run_deck(deck, folder, "response",
                           ["dip_nrst_min_v", "delay_us", "p_delay_us", "ok_delay_us"])
    except (SimulationFailed, trim.TrimRefused) as failure:
        print(f"response testbench failed: {failure}", file=sys.stderr)
        return 1
    # A macro that never released NRST still has its dip figure, which then reads low.
    # It has no delay, so the response row gets no value and fails.
    print(f"dip_nrst_min_v = {figures['dip_nrst_min_v']:.4f}")
    if figures["delay_us"] < 0:
        print("NRST was not high at the step or did not fall after it, so no delay is printed",
              file=sys.stderr)
    else:
        print(f"delay_us = {figures['delay_us']:.4f}")
    for name, node in (("p_delay_us", "P"), ("ok_delay_us", "OK")):
        if figures[name] < 0:
            print(f"{node} was not high at the step or did not fall after it, so no {name} is "
                  "printed", file=sys.stderr)
        else:
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
