"""Fit the trip model from block decks at this corner, trim it, and compare it with the macro."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shovane import blocks, model, trim  # noqa: E402
from shovane.spice import (OutputUnreadable, SimulationFailed, falling_trip,  # noqa: E402
                           read_wrdata, run_deck)

TRIM_TEMP = 27
# The macro's trip is read on a ramp of VDD, so the comparator alone sees the same rate at
# its input.
MACRO_RATE_V_PER_US = 0.00025
# A part with mismatch can trip up to about 10 mV from REFLO, three times the offset sigma.
SAMPLE_SPAN_V = 0.025
NOISE_BALANCE_V = 0.1


def block_figures(folder, span=blocks.COMPARATOR_SPAN_V):
    """Every figure the model needs, from the divider, refdiv and comparator decks."""
    figures = {}
    figures.update(run_deck(blocks.divider_deck(), folder, "divider", blocks.divider_figures()))
    figures.update(run_deck(blocks.refdiv_deck(), folder, "refdiv", blocks.refdiv_figures()))
    reflo, thevenin = {}, {}
    for temp in blocks.TEMPERATURES:
        name = model.label(temp)
        reflo[temp] = figures[f"reflo_{name}"]
        thevenin[temp] = (model.figure(figures, f"rsense_{name}", 1e3, 1e8),
                          model.figure(figures, f"rreflo_{name}", 1e3, 1e8))
    rate = MACRO_RATE_V_PER_US * figures[f"kdiv_{model.label(TRIM_TEMP)}_16"]
    comparator = blocks.comparator_deck(reflo, thevenin, rate, span=span)
    figures.update(run_deck(comparator, folder, "comparator", blocks.comparator_figures()))
    return figures


def tap_noise(figures, temp=TRIM_TEMP):
    """Each tap's 4kTR from its simulated Thevenin resistance, and the part of it that the
    tap's own .noise run did not give, in V^2/Hz at the tap."""
    thermal, missing = 0.0, 0.0
    for tap in ("sense", "reflo"):
        resistance = model.figure(figures, f"r{tap}_{model.label(temp)}", 1e3, 1e8)
        density = model.figure(figures, f"n{tap}_{model.label(temp)}", -1e-12, 1e-3)
        thermal += model.thermal_density(resistance, temp)
        missing += model.missing_thermal_density(resistance, density, temp)
    return thermal, missing


def jitter(folder, fitted, code, figures):
    """Trip jitter at VDD (an estimate from .noise, with any tap noise that .noise leaves out
    added by hand), the taps' whole thermal noise at VDD, the part of it added, and the kT/C
    floor of the summed node."""
    supply = fitted.trip(code, TRIM_TEMP)
    noise = run_deck(blocks.noise_deck(code, supply, TRIM_TEMP), folder, "noise",
                     blocks.NOISE_FIGURES)
    # The decision needs P's first gate in its linear range, where AP sits at PBIAS.
    if abs(noise["ap_v"] - noise["pbias_v"]) > NOISE_BALANCE_V:
        raise model.ModelError(f"AP is {noise['ap_v']:.3f} V against PBIAS at "
                               f"{noise['pbias_v']:.3f} V, so the noise deck is not at the trip")
    frequency, spectra = read_wrdata(Path(folder) / "noise.txt", ["input", "output"])
    edge = model.band_edge_hz(frequency, spectra["output"] / spectra["input"])
    at_input = model.integrated_noise(frequency, spectra["input"], blocks.NOISE_LOW_HZ, edge)
    k_div = fitted.k_div[fitted.temperatures.index(TRIM_TEMP), code]

    # Only the part of each tap's 4kTR that its own .noise run lacks is added, because the
    # noise deck hears the taps wherever the kit's resistor model is noisy. It is taken as
    # white over the same band.
    thermal, missing = tap_noise(figures)
    taps = model.white_noise_rms(thermal, blocks.NOISE_LOW_HZ, edge)
    added = model.white_noise_rms(missing, blocks.NOISE_LOW_HZ, edge)
    estimate = math.hypot(at_input, added)

    capacitance = 1 / (2 * math.pi * blocks.NOISE_PROBE_HZ * noise["zsump_ohm"])
    # SUMP is the mean of SENSE and VCMP, so its own kT/C counts twice at SENSE.
    floor = 2 * model.ktc_rms(capacitance, TRIM_TEMP) / k_div
    return {"estimate": estimate / k_div, "simulated": at_input / k_div, "taps": taps / k_div,
            "added": added / k_div, "floor": floor, "edge": edge, "capacitance": capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks", action="store_true",
                        help="print the block figures alone, for the mismatch samples")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))

    try:
        span = SAMPLE_SPAN_V if options.blocks else blocks.COMPARATOR_SPAN_V
        figures = block_figures(folder, span)
        fitted = model.from_figures(figures)
        for name, value in sorted(figures.items()):
            print(f"{name} = {value:.9g}")
        # The whole-macro benches run at the corner's own temperature, so the yield report
        # gives the untrimmed spread there too.
        print(f"corner_temp_c = {float(os.environ.get('SIGNOFF_TEMP', TRIM_TEMP)):g}")
        if options.blocks:
            return 0

        code, readings = model.model_trim(fitted, temp=TRIM_TEMP)
        for read_code, trip in readings:
            print(f"model_read_code{read_code}_v = {trip:.6f}")
        print(f"code = {code}")

        noise = jitter(folder, fitted, code, figures)
        print(f"jitter_estimate_mv = {1e3 * noise['estimate']:.4f}")
        print(f"jitter_simulated_mv = {1e3 * noise['simulated']:.4f}")
        print(f"tap_thermal_mv = {1e3 * noise['taps']:.4f}")
        print(f"tap_noise_added_mv = {1e3 * noise['added']:.4f}")
        print(f"jitter_floor_mv = {1e3 * noise['floor']:.4f}")
        print(f"comparator_band_mhz = {noise['edge'] / 1e6:.4f}")
        print(f"sump_capacitance_ff = {1e15 * noise['capacitance']:.2f}")
        if noise["estimate"] < noise["floor"] / 2:
            raise model.ModelError("the .noise estimate is under half the kT/C floor of the "
                                   "summed node, so noise is missing from the run")

        modelled, measured = {}, {}
        for temp in blocks.TEMPERATURES:
            name = model.label(temp)
            modelled[temp] = fitted.trip(code, temp)
            measured[temp], _ = falling_trip(folder, f"trip_{name}", code, temp, modelled[temp])
            print(f"model_trip_{name}_v = {modelled[temp]:.6f}")
            print(f"trip_{name}_v = {measured[temp]:.6f}")
        agreement = model.agreement_mv(modelled, measured)
    except (SimulationFailed, OutputUnreadable, model.ModelError, trim.TrimRefused) as failure:
        print(f"model testbench failed: {failure}", file=sys.stderr)
        return 1
    print(f"agreement_mv = {agreement:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
