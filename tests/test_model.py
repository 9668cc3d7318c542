import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from shovane import blocks, model, trim, trim_yield

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "model.toml").read_text())
NOISE = tomllib.loads((ROOT / "tests" / "cases" / "tap_noise.toml").read_text())


def _figures(vos=None, vload=None):
    divider = CASES["divider"]
    figures = {}
    for temp in model.TEMPERATURES:
        name = model.label(temp)
        for code in range(model.CODES):
            figures[f"kdiv_{name}_{code}"] = divider["k_zero"] - divider["k_step"] * code
        figures[f"refpin_{name}"] = divider["refpin_v"]
        figures[f"reflo_{name}"] = divider["k_ref"] * divider["refpin_v"]
        figures[f"vos_{name}"] = 0.0 if vos is None else vos[temp]
        figures[f"vload_{name}"] = 0.0 if vload is None else vload[temp]
    return figures


def _offset():
    low, high = CASES["offset"]["vos_m40"], CASES["offset"]["vos_125"]
    return {temp: low + (high - low) * (temp + 40) / 165 for temp in model.TEMPERATURES}


# KNOWN DIVIDER AND REFERENCE

def test_known_trip():
    fitted = model.from_figures(_figures())
    for temp in model.TEMPERATURES:
        assert fitted.trip(13, temp) == pytest.approx(CASES["divider"]["expected_trip_v"], abs=2e-6)


def test_reference_terms():
    fitted = model.from_figures(_figures())
    assert fitted.k_ref[0] == pytest.approx(0.75)
    assert fitted.delta_src[0] == pytest.approx(0.004 / 0.9)
    assert fitted.reflo(27) == pytest.approx(0.672)


def test_trim_on_the_model_picks_the_known_code():
    code, readings = model.model_trim(model.from_figures(_figures()))
    assert code == CASES["divider"]["expected_code"]
    assert [read_code for read_code, _ in readings] == [8, 24]


def test_offset_lowers_the_trip_by_its_gain():
    plain = model.from_figures(_figures())
    offset = _offset()
    shifted = model.from_figures(_figures(offset))
    for temp in model.TEMPERATURES:
        gain = 1 / plain.k_div[plain.temperatures.index(temp), 13]
        assert plain.trip(13, temp) - shifted.trip(13, temp) == pytest.approx(offset[temp] * gain)


def test_temperature_between_the_benches():
    shifted = model.from_figures(_figures(_offset()))
    plain = model.from_figures(_figures())
    # The offset is linear in temperature, so half-way it is zero.
    assert shifted.trip(13, 42.5) == pytest.approx(plain.trip(13, 42.5), abs=1e-9)


def test_temperature_outside_the_benches_is_refused():
    with pytest.raises(model.ModelError):
        model.from_figures(_figures()).trip(13, 150)


def test_code_outside_the_ladder_is_refused():
    with pytest.raises(model.ModelError):
        model.from_figures(_figures()).trip(32, 27)


# WORST DIFFERENCE, BOTH ORDERS

def test_agreement_picks_the_worst_in_both_orders():
    cases = CASES["agreement"]
    modelled = dict(cases["model"])
    measured = dict(cases["transistors"])
    assert model.agreement_mv(modelled, measured) == pytest.approx(cases["worst_mv"])
    assert model.agreement_mv(measured, modelled) == pytest.approx(cases["worst_mv"])
    reversed_model = dict(reversed(cases["model"]))
    assert model.agreement_mv(reversed_model, measured) == pytest.approx(cases["worst_mv"])


def test_agreement_needs_the_same_temperatures():
    cases = CASES["agreement"]
    measured = dict(cases["transistors"][:2])
    with pytest.raises(model.ModelError):
        model.agreement_mv(dict(cases["model"]), measured)


def test_agreement_refuses_a_missing_trip():
    cases = CASES["agreement"]
    measured = dict(cases["transistors"])
    measured[27] = math.nan
    with pytest.raises(model.ModelError):
        model.agreement_mv(dict(cases["model"]), measured)


# MISSING OR GARBLED FIGURES

@pytest.mark.parametrize("name", ["kdiv_m40_0", "kdiv_125_31", "reflo_27", "refpin_m40",
                                  "vos_125", "vload_27"])
def test_missing_figure_fails(name):
    figures = _figures()
    del figures[name]
    with pytest.raises(model.ModelError, match=name):
        model.from_figures(figures)


@pytest.mark.parametrize("value", CASES["garbled"]["values"])
def test_garbled_figure_fails(value):
    figures = _figures()
    figures["kdiv_27_16"] = value
    with pytest.raises(model.ModelError, match="kdiv_27_16"):
        model.from_figures(figures)


def test_reflo_above_the_ref_pin_fails():
    figures = _figures()
    figures["reflo_27"] = 0.897
    with pytest.raises(model.ModelError):
        model.from_figures(figures)


# JITTER

def test_band_edge_of_one_pole():
    frequency = np.geomspace(1e3, 1e9, 121)
    gain = 1.7 / (1 + 1j * frequency / 0.6e6)
    assert model.band_edge_hz(frequency, gain) == pytest.approx(0.6e6, rel=0.02)


def test_band_edge_after_a_peak():
    frequency = np.geomspace(1e3, 1e9, 121)
    # A zero at 100 kHz and two poles at 300 kHz and 1 MHz lift the gain before it falls.
    gain = np.abs(1.7 * (1 + 1j * frequency / 1e5)
                  / ((1 + 1j * frequency / 3e5) * (1 + 1j * frequency / 1e6)))
    edge = model.band_edge_hz(frequency, gain)
    assert gain[np.searchsorted(frequency, edge) - 1] >= 1.7 / math.sqrt(2)
    assert edge > 1e6


def test_band_edge_needs_a_roll_off():
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(model.ModelError):
        model.band_edge_hz(frequency, np.ones_like(frequency))


def test_white_noise_over_a_band():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = np.full_like(frequency, 1e-7)
    assert model.integrated_noise(frequency, density, 1e3, 1e6) == pytest.approx(
        1e-7 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, np.full_like(frequency, 1e-7), 1e2, 1e5)


def test_ktc_of_one_picofarad():
    assert model.ktc_rms(1e-12, 27) == pytest.approx(64.4e-6, rel=0.01)


# TAP NOISE

def test_thermal_density_of_one_megohm():
    case = NOISE["one_megohm"]
    assert model.thermal_density(case["resistance_ohm"], case["temp"]) == pytest.approx(
        case["density_squared"], rel=1e-4)


def test_two_taps_over_the_band_at_vdd():
    case = NOISE["two_taps"]
    both = 2 * model.thermal_density(case["resistance_ohm"], case["temp"])
    rms = model.white_noise_rms(both, case["low_hz"], case["edge_hz"]) / case["k_div"]
    assert 1e3 * rms == pytest.approx(case["rms_mv"], rel=1e-3)


def test_silent_tap_gets_its_whole_thermal_noise():
    case = NOISE["one_megohm"]
    missing = model.missing_thermal_density(case["resistance_ohm"], 0.0, case["temp"])
    assert missing == pytest.approx(case["density_squared"], rel=1e-4)


def test_noisy_tap_gets_nothing_added():
    case = NOISE["one_megohm"]
    density = math.sqrt(case["density_squared"])
    assert model.missing_thermal_density(case["resistance_ohm"], density, case["temp"]) == \
        pytest.approx(0.0, abs=1e-4 * case["density_squared"])


def test_partly_noisy_tap_gets_the_rest():
    case = NOISE["partial"]
    missing = model.missing_thermal_density(case["resistance_ohm"], case["density"], case["temp"])
    assert missing == pytest.approx(case["missing"], rel=1e-3)


def test_tap_louder_than_its_resistance_is_refused():
    case = NOISE["partial"]
    with pytest.raises(model.ModelError, match="4kTR"):
        model.missing_thermal_density(case["resistance_ohm"], case["excess_density"], case["temp"])


@pytest.mark.parametrize("density", [math.nan, -1e-9])
def test_unreadable_tap_density_is_refused(density):
    with pytest.raises(model.ModelError):
        model.missing_thermal_density(1e6, density, 27)


def test_white_noise_needs_a_rising_band():
    with pytest.raises(model.ModelError):
        model.white_noise_rms(1e-14, 1e6, 1e3)


# COMPARATOR BEHIND THE TAPS

def test_comparator_deck_drives_through_each_temperatures_resistances(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    reflo = {temp: 0.672 for temp in model.TEMPERATURES}
    thevenin = {-40: (557e3, 558e3), 27: (573e3, 574e3), 125: (607e3, 606e3)}
    deck = blocks.comparator_deck(reflo, thevenin, 0.1)
    for sense_ohm, reflo_ohm in thevenin.values():
        assert f"alter rinp = {sense_ohm:g}" in deck
        assert f"alter rinn = {reflo_ohm:g}" in deck
    assert deck.index("alter rinp = 557000") < deck.index("alter rinp = 573000") < \
        deck.index("alter rinp = 607000")
    assert set(blocks.comparator_figures()) == {f"{name}_{model.label(temp)}"
                                                for temp in model.TEMPERATURES
                                                for name in ("vos", "vload")}


# SPREAD TERMS

def _correlated_samples():
    case = NOISE["correlated"]
    rng = np.random.default_rng(case["seed"])
    samples = []
    for offset in rng.normal(0, case["offset_sigma_v"], case["count"]):
        vos = {temp: offset for temp in model.TEMPERATURES}
        vload = {temp: case["loading_share"] * offset for temp in model.TEMPERATURES}
        samples.append(model.from_figures(_figures(vos, vload)))
    return samples


def test_spread_of_the_offset_alone():
    nominal = model.from_figures(_figures())
    samples = [model.from_figures(_figures({temp: offset for temp in model.TEMPERATURES}))
               for offset in (-0.002, 0.0, 0.002)]
    spread = model.untrimmed_spread(nominal, samples)
    gain = 1 / nominal.k_div[nominal.temperatures.index(27), 16]
    assert spread["v_os"] == pytest.approx(0.002 * gain)
    assert spread["all"] == pytest.approx(spread["v_os"])
    assert spread["root_sum_square"] == pytest.approx(spread["v_os"])
    for term in ("k_div", "reference", "v_load"):
        assert spread[term] == pytest.approx(0.0, abs=1e-12)


def test_correlated_terms_do_not_add_in_squares():
    share = NOISE["correlated"]["loading_share"]
    spread = model.untrimmed_spread(model.from_figures(_figures()), _correlated_samples())
    assert spread["v_load"] == pytest.approx(abs(share) * spread["v_os"])
    assert spread["all"] == pytest.approx((1 + share) * spread["v_os"])
    assert spread["root_sum_square"] == pytest.approx(math.sqrt(1 + share ** 2) * spread["v_os"])


def test_spread_needs_two_samples():
    nominal = model.from_figures(_figures())
    with pytest.raises(model.ModelError):
        model.untrimmed_spread(nominal, [nominal])


# SPREAD AND YIELD

def test_parts_follow_the_samples_covariance():
    nominal = model.from_figures(_figures())
    rng = np.random.default_rng(3)
    samples = [model.from_figures(_figures({temp: offset for temp in model.TEMPERATURES}))
               for offset in rng.normal(0, 0.003, 40)]
    parts = model.sample_parts(nominal, samples, 2000, seed=1)
    spread = np.std([part.v_os[1] for part in parts])
    expected = np.std([sample.v_os[1] for sample in samples], ddof=1)
    assert spread == pytest.approx(expected, rel=0.08)
    again = model.sample_parts(nominal, samples, 2000, seed=1)
    assert again[7].v_os[1] == parts[7].v_os[1]


def test_trimmed_error_of_the_known_part():
    part = model.from_figures(_figures())
    errors = model.trimmed_errors_mv([part])
    expected = 1e3 * abs(CASES["divider"]["expected_trip_v"] - trim.TARGET_V)
    assert errors[0] == pytest.approx(expected, abs=0.01)


def test_refused_trim_counts_as_a_failure():
    figures = _figures()
    for temp in model.TEMPERATURES:
        figures[f"kdiv_{model.label(temp)}_8"] = figures[f"kdiv_{model.label(temp)}_16"]
    errors = model.trimmed_errors_mv([model.from_figures(figures), model.from_figures(_figures())])
    assert math.isnan(errors[0])
    assert model.yield_fraction(errors, 20) == 0.5
    assert model.yield_fraction(errors[::-1], 20) == 0.5


def test_jitter_figure_is_required_when_asked_for():
    figures = _figures()
    with pytest.raises(model.ModelError, match="jitter_estimate_mv"):
        model.from_figures(figures, with_jitter=True)
    figures["jitter_estimate_mv"] = "0.9"
    assert model.from_figures(figures, with_jitter=True).jitter_rms == pytest.approx(0.9e-3)


def test_jitter_spreads_the_trimmed_trip_with_a_fixed_seed():
    figures = _figures()
    figures["jitter_estimate_mv"] = 2.0
    part = model.from_figures(figures, with_jitter=True)
    static = model.trimmed_errors_mv([part] * 200)
    noisy = model.trimmed_errors_mv([part] * 200, with_jitter=True, seed=5)
    assert np.ptp(static) == 0
    assert np.std(noisy) > 0.5
    assert np.array_equal(noisy, model.trimmed_errors_mv([part] * 200, with_jitter=True, seed=5))


# YIELD REPORT

def _write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_yield_report_of_known_parts(tmp_path, capsys):
    figures = _figures()
    figures["jitter_estimate_mv"] = 0.9
    figures["corner_temp_c"] = 125
    _write_log(tmp_path / "nominal" / "tt" / "command.log", figures)
    for sample, offset in enumerate((-0.002, 0.0, 0.002), start=1):
        _write_log(tmp_path / "samples" / f"tt_sample_{sample}" / "command.log",
                   _figures({temp: offset for temp in model.TEMPERATURES}))
    status = trim_yield.main([str(tmp_path / "nominal"), str(tmp_path / "samples"),
                              "--corners", "tt", "--parts", "50"])
    report = capsys.readouterr().out
    assert status == 0
    assert "3 mismatch samples, 50 parts" in report
    assert "yield within +-20 mV: 100.0 %" in report
    assert "untrimmed sigma of the samples at code 16 and 27 C, mV at VDD: all" in report
    assert "untrimmed sigma of the samples at code 16 and 125 C, mV at VDD: all" in report


def test_yield_report_fails_without_samples(tmp_path, capsys):
    figures = _figures()
    figures["jitter_estimate_mv"] = 0.9
    figures["corner_temp_c"] = 27
    _write_log(tmp_path / "nominal" / "tt" / "command.log", figures)
    status = trim_yield.main([str(tmp_path / "nominal"), str(tmp_path / "samples"),
                              "--corners", "tt"])
    assert status == 1
    assert "no mismatch samples" in capsys.readouterr().out


def test_yield_report_fails_without_the_corner_temperature(tmp_path, capsys):
    figures = _figures()
    figures["jitter_estimate_mv"] = 0.9
    _write_log(tmp_path / "nominal" / "tt" / "command.log", figures)
    _write_log(tmp_path / "samples" / "tt_sample_1" / "command.log", _figures())
    _write_log(tmp_path / "samples" / "tt_sample_2" / "command.log", _figures())
    status = trim_yield.main([str(tmp_path / "nominal"), str(tmp_path / "samples"),
                              "--corners", "tt"])
    assert status == 1
    assert "corner_temp_c" in capsys.readouterr().out
