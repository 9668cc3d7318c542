"""Falling trip of the macro from block figures taken at one corner.

V_trip(code, T) = [k_ref(T) * V_REF * (1 - delta_src(T)) - V_os(T) - V_load(T)] / k_div(code, T)
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import BarycentricInterpolator

from shovane import trim

TEMPERATURES = (-40, 27, 125)
CODES = 32
V_REF = 0.9
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(ValueError):
    """A block figure is missing, unreadable or outside what the blocks can give."""


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def figure(figures, name, low, high):
    if name not in figures:
        raise ModelError(f"figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"figure {name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is not finite")
    if not low < value < high:
        raise ModelError(f"figure {name} = {value:g} is outside {low:g} to {high:g}")
    return value


@dataclass(frozen=True)
class TripModel:
    temperatures: tuple
    k_div: np.ndarray      # SENSE / VDD, [temperature, code]
    k_ref: np.ndarray      # REFLO / REF pin, [temperature]
    delta_src: np.ndarray  # drop across the 10 kOhm source over V_REF, [temperature]
    v_os: np.ndarray       # REFLO - SENSE unloaded where OK falls, less v_load, [temperature]
    v_load: np.ndarray     # summer loading at the trip, change of SENSE - REFLO, [temperature]
    v_ref: float = V_REF
    jitter_rms: float = 0.0  # trip noise at VDD, an estimate from .noise

    def _at(self, values, temp):
        low, high = min(self.temperatures), max(self.temperatures)
        if not low <= temp <= high:
            raise ModelError(f"{temp} C is outside the modelled {low} to {high} C")
        if temp in self.temperatures:
            return values[self.temperatures.index(temp)]
        return BarycentricInterpolator(self.temperatures, values, axis=0)(temp)

    def reflo(self, temp):
        """REFLO unloaded, behind the reference's own source."""
        return self._at(self.k_ref, temp) * self.v_ref * (1 - self._at(self.delta_src, temp))

    def trip(self, code, temp):
        """Falling trip at VDD for a TRIM code and a temperature."""
        if not 0 <= code < CODES:
            raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
        k_div = self._at(self.k_div[:, code], temp)
        v_os = self._at(self.v_os, temp)
        v_load = self._at(self.v_load, temp)
        return float((self.reflo(temp) - v_os - v_load) / k_div)

    def vector(self):
        return np.concatenate([self.k_div.ravel(), self.k_ref, self.delta_src, self.v_os,
                               self.v_load])

    def from_vector(self, vector):
        vector = np.asarray(vector, dtype=float)
        count = len(self.temperatures)
        k_div = vector[:count * CODES].reshape(count, CODES)
        rest = vector[count * CODES:].reshape(4, count)
        return replace(self, k_div=k_div, k_ref=rest[0], delta_src=rest[1], v_os=rest[2],
                       v_load=rest[3])


def from_figures(figures, temperatures=TEMPERATURES, v_ref=V_REF, with_jitter=False):
    """The model from the figures that the block decks print.

    Names are kdiv_T_CODE, reflo_T and refpin_T, vos_T and vload_T, with T as m40, 27 or
    125, in volts and plain ratios, and jitter_estimate_mv where the jitter is asked for."""
    temperatures = tuple(temperatures)
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures):
        raise ModelError("the model needs at least two different temperatures")
    k_div = np.array([[figure(figures, f"kdiv_{label(temp)}_{code}", 0.0, 1.0)
                       for code in range(CODES)] for temp in temperatures])
    refpin = np.array([figure(figures, f"refpin_{label(temp)}", 0.0, v_ref)
                       for temp in temperatures])
    reflo = np.array([figure(figures, f"reflo_{label(temp)}", 0.0, v_ref)
                      for temp in temperatures])
    if np.any(reflo >= refpin):
        raise ModelError("REFLO is not below the REF pin")
    v_os = np.array([figure(figures, f"vos_{label(temp)}", -0.1, 0.1) for temp in temperatures])
    v_load = np.array([figure(figures, f"vload_{label(temp)}", -0.1, 0.1)
                       for temp in temperatures])
    jitter = 1e-3 * figure(figures, "jitter_estimate_mv", 0.0, 100.0) if with_jitter else 0.0
    return TripModel(temperatures=temperatures, k_div=k_div, k_ref=reflo / refpin,
                     delta_src=1 - refpin / v_ref, v_os=v_os, v_load=v_load, v_ref=v_ref,
                     jitter_rms=jitter)


# TRIM ON THE MODEL

def model_trim(model, codes=(8, 24), temp=27, readings_noise=(0.0, 0.0)):
    """The code that the production procedure picks from the model's trips at two codes.
    A reading may carry noise, as a tester's reading would."""
    readings = [(code, model.trip(code, temp) + noise)
                for code, noise in zip(codes, readings_noise)]
    (code_a, trip_a), (code_b, trip_b) = readings
    return trim.choose_code(code_a, trip_a, code_b, trip_b), readings


def agreement_mv(model_trips, transistor_trips):
    """Worst |model trip - transistor trip| in mV over the temperatures of both maps."""
    if not model_trips or set(model_trips) != set(transistor_trips):
        raise ModelError("the model and the transistors were not taken at the same temperatures")
    worst = 0.0
    for temp, modelled in model_trips.items():
        measured = transistor_trips[temp]
        for value in (modelled, measured):
            if value is None or not math.isfinite(value):
                raise ModelError(f"trip {value!r} at {temp} C is not a finite reading")
        worst = max(worst, abs(modelled - measured))
    return 1e3 * worst


# JITTER ESTIMATE

def band_edge_hz(frequency, gain):
    """First frequency above the gain's peak where it falls under the low-frequency gain
    over the square root of two."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain))
    if frequency.size < 3 or frequency.shape != gain.shape or not np.all(np.diff(frequency) > 0):
        raise ModelError("the gain needs three or more points at rising frequencies")
    if not np.all(np.isfinite(gain)) or gain[0] <= 0:
        raise ModelError("the gain is not finite and positive at low frequency")
    peak = int(np.argmax(gain))
    below = np.nonzero(gain[peak:] < gain[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise ModelError("the gain does not roll off within the swept frequencies")
    index = peak + int(below[0])
    # Interpolated in log frequency between the two points either side.
    level = gain[0] / math.sqrt(2)
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain[index - 1], gain[index]
    return math.exp(f0 + (f1 - f0) * (g0 - level) / (g0 - g1))


def integrated_noise(frequency, density, low_hz, high_hz):
    """RMS of a noise density in units/sqrt(Hz), integrated from low_hz to high_hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or not np.all(np.isfinite(density)):
        raise ModelError("the noise density is not finite at every frequency")
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise ModelError(f"the band {low_hz:g} to {high_hz:g} Hz is outside the swept frequencies")
    grid = np.geomspace(low_hz, high_hz, 400)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(trapezoid(power, grid))


def ktc_rms(capacitance, temp):
    if not capacitance > 0:
        raise ModelError("the capacitance must be positive")
    return math.sqrt(BOLTZMANN * (temp + KELVIN) / capacitance)


# Above this share of its 4kTR a tap makes more noise than its resistors can.
TAP_NOISE_EXCESS = 1.2


def thermal_density(resistance, temp):
    """4kTR of a resistance in V^2/Hz."""
    if not resistance > 0:
        raise ModelError("the resistance must be positive")
    return 4 * BOLTZMANN * (temp + KELVIN) * resistance


def missing_thermal_density(resistance, density, temp):
    """The part of a tap's 4kTR, in V^2/Hz, that a .noise run left out, from the tap's Thevenin
    resistance and the density in V/sqrt(Hz) that the run gave at the tap."""
    thermal = thermal_density(resistance, temp)
    if not math.isfinite(density) or density < 0:
        raise ModelError(f"the tap's noise density {density!r} is not a finite positive number")
    if density ** 2 > TAP_NOISE_EXCESS * thermal:
        raise ModelError(f"the tap makes {density ** 2 / thermal:.2f} times its 4kTR, so its "
                         "resistance or its noise was not read at the same point")
    return max(thermal - density ** 2, 0.0)


def white_noise_rms(density_squared, low_hz, high_hz):
    """RMS of a white density in V^2/Hz from low_hz to high_hz."""
    if density_squared < 0 or not 0 <= low_hz < high_hz:
        raise ModelError("a white noise needs a density of zero or more and a rising band")
    return math.sqrt(density_squared * (high_hz - low_hz))


# PART-TO-PART SPREAD

def sample_parts(nominal, samples, count, seed):
    """count parts around the nominal model whose terms spread as the mismatch samples do.

    Each part adds a random mix of the samples' deviations from their mean, which has the
    samples' covariance, so terms that move together (the offset at each temperature) stay
    together."""
    if len(samples) < 2:
        raise ModelError("the spread needs two or more mismatch samples")
    matrix = np.array([sample.vector() for sample in samples])
    deviations = (matrix - matrix.mean(axis=0)) / math.sqrt(len(samples) - 1)
    weights = np.random.default_rng(seed).standard_normal((count, len(samples)))
    base = nominal.vector()
    return [nominal.from_vector(base + row) for row in weights @ deviations]


# Each spread term and the fields of the model that it moves
SPREAD_TERMS = {"k_div": ("k_div",), "reference": ("k_ref", "delta_src"), "v_os": ("v_os",),
                "v_load": ("v_load",)}


def _with_term(nominal, sample, term):
    return replace(nominal, **{field: getattr(sample, field) for field in SPREAD_TERMS[term]})


def untrimmed_spread(nominal, samples, code=16, temp=27):
    """Sigma of the untrimmed trip over the samples, in V, from each term alone (the others
    nominal), from all terms together, and the root sum of squares of the terms alone, which
    differs from all together by the terms' correlation."""
    if len(samples) < 2:
        raise ModelError("the spread needs two or more mismatch samples")
    spread = {}
    for term in SPREAD_TERMS:
        trips = [_with_term(nominal, sample, term).trip(code, temp) for sample in samples]
        spread[term] = float(np.std(trips, ddof=1))
    spread["all"] = float(np.std([sample.trip(code, temp) for sample in samples], ddof=1))
    spread["root_sum_square"] = math.sqrt(sum(spread[term] ** 2 for term in SPREAD_TERMS))
    return spread


def trimmed_errors_mv(parts, with_jitter=False, seed=0, target=trim.TARGET_V):
    """Worst |trip - target| over the modelled temperatures for each part after the production
    trim, in mV, NaN where the trim refuses. With the jitter, the two readings and each trip
    that is judged carry a draw of the part's trip noise."""
    rng = np.random.default_rng(seed)
    errors = []
    for part in parts:
        rms = part.jitter_rms if with_jitter else 0.0
        noise = rng.normal(0.0, rms, 2 + len(part.temperatures))
        try:
            code, _ = model_trim(part, readings_noise=noise[:2])
        except trim.TrimRefused:
            errors.append(math.nan)
            continue
        trips = [part.trip(code, temp) + extra for temp, extra in zip(part.temperatures, noise[2:])]
        errors.append(1e3 * max(abs(trip - target) for trip in trips))
    return np.array(errors)


def yield_fraction(errors_mv, limit_mv):
    """Share of parts trimmed within the limit, refusals counted as failures."""
    errors_mv = np.asarray(errors_mv, dtype=float)
    if errors_mv.size == 0:
        raise ModelError("no parts to judge")
    return float(np.mean(np.nan_to_num(errors_mv, nan=np.inf) <= limit_mv))

