"""Trim at 27 C with the production procedure, then the falling trip over temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shovane import trim  # noqa: E402
from shovane.measure import worst_error_mv  # noqa: E402
from shovane.spice import SimulationFailed, falling_trip, production_trim  # noqa: E402

TEMPERATURES = (-40, 27, 125)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    try:
        code, readings, predicted = production_trim(folder)
        for read_code, trip in readings:
            print(f"read_code{read_code}_v = {trip:.6f}")
        print(f"code = {code}")

        trips = []
        for temp in TEMPERATURES:
            label = f"m{-temp}" if temp < 0 else str(temp)
            trip, vcmp = falling_trip(folder, f"trip_{label}", code, temp, predicted)
            print(f"trip_{label}_v = {trip:.6f}")
            print(f"vcmp_{label}_v = {vcmp:.6f}")
            trips.append(trip)
    except (SimulationFailed, trim.TrimRefused) as failure:
        print(f"trim testbench failed: {failure}", file=sys.stderr)
        return 1
    print(f"trip_error_mv = {worst_error_mv(trips, trim.TARGET_V):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
