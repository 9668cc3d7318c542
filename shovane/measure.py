"""Figures that the testbenches reduce from several runs."""

import math


def worst_error_mv(trips_v, target_v):
    """Largest distance of any trip from the target, in mV."""
    trips_v = list(trips_v)
    if not trips_v:
        raise ValueError("no trips to judge")
    for trip in trips_v:
        if trip is None or not math.isfinite(trip):
            raise ValueError(f"trip {trip!r} is not a finite reading")
    return max(abs(trip - target_v) for trip in trips_v) * 1e3

