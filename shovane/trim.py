"""Production trim: choose the TRIM code from the falling trip measured at two codes."""

import math
import sys

TARGET_V = 1.620
CODE_MIN = 0
CODE_MAX = 31
STEP_NOMINAL_MV = 5.0
STEP_TOLERANCE = 0.30
TRIP_MIN_V = 1.45
TRIP_MAX_V = 1.80


class TrimRefused(ValueError):
    """The readings cannot give a code that can be trusted."""


def _reading(code, trip):
    if code is None or trip is None:
        raise TrimRefused("missing reading")
    try:
        trip = float(trip)
    except (TypeError, ValueError):
        raise TrimRefused(f"trip {trip!r} is not a number") from None
    if not math.isfinite(trip):
        raise TrimRefused(f"trip at code {code} is not finite")
    if isinstance(code, bool) or not isinstance(code, int):
        if isinstance(code, float) and code.is_integer():
            code = int(code)
        else:
            raise TrimRefused(f"code {code!r} is not a whole number")
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimRefused(f"code {code} is outside {CODE_MIN} to {CODE_MAX}")
    if not TRIP_MIN_V <= trip <= TRIP_MAX_V:
        raise TrimRefused(
            f"trip {trip:.4f} V at code {code} is outside {TRIP_MIN_V} to {TRIP_MAX_V} V")
    return code, trip


def fit(code_a, trip_a, code_b, trip_b):
    """Intercept and slope of 1/trip against the code, and the step in mV per code."""
    code_a, trip_a = _reading(code_a, trip_a)
    code_b, trip_b = _reading(code_b, trip_b)
    if code_a == code_b:
        raise TrimRefused(f"both readings are at code {code_a}")

    step_mv = 1e3 * (trip_b - trip_a) / (code_b - code_a)
    if step_mv <= 0:
        raise TrimRefused(
            f"trip falls with the code ({step_mv:+.2f} mV per code), the readings are not monotonic")
    if abs(step_mv - STEP_NOMINAL_MV) > STEP_TOLERANCE * STEP_NOMINAL_MV:
        raise TrimRefused(
            f"step of {step_mv:.2f} mV per code is more than 30% off {STEP_NOMINAL_MV:.0f} mV")

    # The tap ratio is linear in the code, so the reciprocal of the trip is too.
    slope = (1.0 / trip_b - 1.0 / trip_a) / (code_b - code_a)
    intercept = 1.0 / trip_a - slope * code_a
    return intercept, slope, step_mv


def predicted_trip(intercept, slope, code):
    return 1.0 / (intercept + slope * code)


def choose_code(code_a, trip_a, code_b, trip_b, target=TARGET_V):
    """The code whose predicted falling trip is nearest the target."""
    intercept, slope, _ = fit(code_a, trip_a, code_b, trip_b)
    exact = (1.0 / target - intercept) / slope
    if not CODE_MIN - 0.5 <= exact <= CODE_MAX + 0.5:
        raise TrimRefused(f"the target needs code {exact:.1f}, outside {CODE_MIN} to {CODE_MAX}")

    candidates = {math.floor(exact), math.ceil(exact)}
    candidates = [c for c in candidates if CODE_MIN <= c <= CODE_MAX]
    return min(candidates, key=lambda c: abs(predicted_trip(intercept, slope, c) - target))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m shovane.trim CODE_A TRIP_A_V CODE_B TRIP_B_V", file=sys.stderr)
        return 2
    try:
        code_a, code_b = int(argv[0]), int(argv[2])
    except ValueError:
        print(f"refused: codes must be whole numbers, not {argv[0]!r} and {argv[2]!r}", file=sys.stderr)
        return 2
    try:
        code = choose_code(code_a, argv[1], code_b, argv[3])
    except TrimRefused as refusal:
        print(f"refused: {refusal}", file=sys.stderr)
        return 2
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
