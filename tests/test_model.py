"""Behavioural model tests"""

import math
import re
import sys
from dataclasses import fields, replace

import numpy as np
import pytest
from scipy.optimize import least_squares

from conftest import ROOT, run_ngspice
from elavo.model import (
    BAND_HZ,
    CENTRE_HZ,
    GAIN_FIELDS,
    INPUT_FIELDS,
    NOISE_FIELDS,
    OUTPUT_FIELDS,
    GAIN_TOLERANCE_DB,
    MATCH_WINDOW_HZ,
    PHASE_TOLERANCE_DEG,
    FitError,
    ModelParameters,
    base_voltage,
    compression_drive,
    compression_limit,
    fit,
    fit_gain,
    fit_input,
    fit_output,
    model_ip1db_dbm,
    model_nf_db,
    model_noise_parameters,
    model_s,
    nf_error_db,
    noise_correlation,
)
from elavo.noise import BOLTZMANN, T0, band_curve, read_noise_plot
from elavo.p1db import fundamental
from elavo.touchstone import read_s2p
from elavo.twoport_noise import NoiseParameters, read_noise_parameters

GRID = np.arange(2, 241) * 0.5e9
NOISE_GRID = np.linspace(57e9, 64e9, 15)
IP1DB_DBM = -15.0
ISOLATION = 0.012

# A two-port away from the defaults, so the fit cannot land on them by accident
KNOWN = ModelParameters(
    input_resistance=45.0,
    input_inductance=100e-12,
    input_capacitance=83e-15,
    input_pad_capacitance=9.4e-15,
    input_shunt_inductance=420e-12,
    input_shunt_resistance=12.0,
    input_transconductance=70e-3,
    tank_capacitance=45e-15,
    interstage_resistance=90.0,
    interstage_inductance=80e-12,
    interstage_capacitance=30e-15,
    output_current_limit=20e-3,
    output_resistance=40.0,
    output_inductance=52e-12,
    output_capacitance=125e-15,
    output_series_inductance=345e-12,
    output_series_capacitance=25e-15,
    output_pad_capacitance=29e-15,
    noise_voltage_correlated=0.6e-9,
    noise_voltage_uncorrelated=0.35e-9,
    noise_current_uncorrelated=7.5e-12,
    noise_conductance=-8e-3,
    noise_capacitance=40e-15,
)
SOURCES = (25.0, 50.0, 100.0)
UNIQUE_FIELDS = (*INPUT_FIELDS, *GAIN_FIELDS, "output_current_limit", *OUTPUT_FIELDS)


def progress(message):
    print(f"test_model: {message}", file=sys.stderr, flush=True)


def synthetic(parameters=KNOWN, frequency=GRID):
    """S-parameters of the model with a small reverse path added, which the model itself lacks."""
    s = model_s(parameters, frequency)
    s[:, 0, 1] = ISOLATION * np.exp(-2j * math.pi * frequency * 12e-12)
    return s


def db(value):
    return 20.0 * np.log10(np.abs(value))


def known_noise(parameters=KNOWN):
    return model_noise_parameters(parameters, NOISE_GRID)


@pytest.fixture(scope="module")
def fitted():
    progress("fitting the synthetic two-port")
    ip1db = model_ip1db_dbm(KNOWN)
    return fit(GRID, synthetic(), NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), ip1db, noise=known_noise()), ip1db


def deck(title, osdi, body, parameters=KNOWN):
    return "\n".join([title, ".control", f"pre_osdi {osdi}", ".endc", body, parameters.card(), ".end", ""])


# Fit back a known two-port


def test_parameters_come_back(fitted):
    parameters, _ = fitted
    for name in UNIQUE_FIELDS:
        assert getattr(parameters, name) == pytest.approx(getattr(KNOWN, name), rel=0.01), name


def test_gain_comes_back(fitted):
    parameters, _ = fitted
    band = (GRID >= BAND_HZ[0]) & (GRID <= BAND_HZ[1])
    ratio = model_s(parameters, GRID[band])[:, 1, 0] / model_s(KNOWN, GRID[band])[:, 1, 0]
    assert np.max(np.abs(db(ratio))) < 0.01
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) < 0.1


def test_noise_parameters_come_back(fitted):
    parameters, _ = fitted
    model, known = model_noise_parameters(parameters, NOISE_GRID), known_noise()
    progress(f"known correlation at 60 GHz {complex(noise_correlation(KNOWN)):.3f}, fitted {complex(noise_correlation(parameters)):.3f}")
    assert np.max(np.abs(model.fmin_db - known.fmin_db)) < 0.005
    assert model.rn_ohm == pytest.approx(known.rn_ohm, rel=0.002)
    assert np.max(np.abs(model.gamma_opt - known.gamma_opt)) < 0.002
    for source in SOURCES:
        assert nf_error_db(parameters, known, source) < 0.005, source
    for name in NOISE_FIELDS:
        assert getattr(parameters, name) == pytest.approx(getattr(KNOWN, name), rel=1e-3), name


def test_known_noise_is_complex():
    # The correlation of the known two-port has an imaginary part, and a reactive optimum follows from it
    correlation = complex(noise_correlation(KNOWN))
    shared = KNOWN.noise_voltage_correlated**2
    admittance = KNOWN.noise_conductance + 2j * math.pi * CENTRE_HZ * KNOWN.noise_capacitance
    current = KNOWN.noise_current_uncorrelated**2 + abs(admittance) ** 2 * shared
    voltage = shared + KNOWN.noise_voltage_uncorrelated**2
    assert correlation == pytest.approx(admittance * shared / math.sqrt(current * voltage))
    assert correlation.real < 0 < correlation.imag
    assert np.all(np.abs(known_noise().gamma_opt.imag) > 0.01)


def test_noise_figure_at_any_source(fitted):
    # The noise figure from the four noise parameters equals the one from the sources themselves
    known = known_noise()
    for source in SOURCES + (30.0 + 20.0j,):
        assert model_nf_db(KNOWN, NOISE_GRID, source) == pytest.approx(known.nf_db(source), abs=1e-9), source
    assert model_nf_db(KNOWN, NOISE_GRID, 25.0)[0] != pytest.approx(model_nf_db(KNOWN, NOISE_GRID, 100.0)[0], abs=0.05)


def test_lossy_source_formula():
    # Only the loop's own voltage: F = 1 + en^2 |1 + Ysh Zs|^2 / (4 k T0 Rs), with the shunt arm's admittance
    parameters = replace(KNOWN, noise_voltage_correlated=0.0, noise_current_uncorrelated=0.0)
    omega = 2.0 * math.pi * CENTRE_HZ
    shunt = 1j * omega * KNOWN.input_pad_capacitance + 1.0 / (KNOWN.input_shunt_resistance + 1j * omega * KNOWN.input_shunt_inductance)
    for source in SOURCES:
        factor = 1.0 + KNOWN.noise_voltage_uncorrelated**2 * abs(1.0 + shunt * source) ** 2 / (4.0 * BOLTZMANN * T0 * source)
        assert model_nf_db(parameters, [CENTRE_HZ], source)[0] == pytest.approx(10.0 * math.log10(factor), abs=1e-9)


def test_noise_capacitance_is_needed(fitted):
    # Drop the capacitance and refit the rest to the noise figure at three sources, which must then miss
    targets = {source: model_nf_db(KNOWN, NOISE_GRID, source) for source in SOURCES}
    unit = math.sqrt(4.0 * BOLTZMANN * T0 * 50.0)

    def resistive_miss(x):
        trial = replace(
            KNOWN,
            noise_voltage_correlated=x[0] * unit,
            noise_voltage_uncorrelated=x[1] * unit,
            noise_current_uncorrelated=x[2] * unit / 50.0,
            noise_conductance=x[3] / 50.0,
            noise_capacitance=0.0,
        )
        return np.concatenate([model_nf_db(trial, NOISE_GRID, source) - target for source, target in targets.items()])

    best = min(
        (
            least_squares(resistive_miss, start, bounds=([0.0, 0.0, 0.0, -20.0], [10.0, 10.0, 10.0, 20.0]))
            for start in ([0.5, 0.5, 0.5, -0.5], [1.0, 0.1, 0.3, 0.5], [0.2, 1.0, 1.0, 0.0])
        ),
        key=lambda result: result.cost,
    )
    progress(f"a resistive correlation misses the known noise figures by {np.max(np.abs(best.fun)):.3f} dB")
    assert np.max(np.abs(best.fun)) > 0.1


def test_compression_point_comes_back(fitted):
    parameters, ip1db = fitted
    assert model_ip1db_dbm(parameters) == pytest.approx(ip1db, abs=0.01)


def test_card_holds_every_parameter():
    card = KNOWN.card("lna_test")
    words = card.split()
    assert words[:3] == [".model", "lna_test", "elavo_lna"]
    values = dict(word.split("=") for word in words[3:])
    assert list(values) == [field.name for field in fields(ModelParameters)]
    for name, value in values.items():
        assert float(value) == pytest.approx(getattr(KNOWN, name), rel=1e-9)
    assert "\n" not in card


def test_source_defaults_match():
    # The Verilog-A defaults and the Python defaults are both the typical fit
    source = (ROOT / "model" / "lna.va").read_text()
    defaults = dict(re.findall(r"^\s*parameter real (\w+) = ([-+0-9.eE]+)", source, flags=re.MULTILINE))
    assert sorted(defaults) == sorted(field.name for field in fields(ModelParameters))
    for name, value in ModelParameters().as_dict().items():
        assert float(defaults[name]) == pytest.approx(value, rel=1e-12), name


def test_limit_places_a_given_point():
    parameters = replace(KNOWN, output_current_limit=compression_limit(KNOWN, IP1DB_DBM))
    assert model_ip1db_dbm(parameters) == pytest.approx(IP1DB_DBM, abs=1e-6)
    drive = compression_drive()
    emf = math.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (IP1DB_DBM / 10.0))
    linear = abs(parameters.output_transconductance * base_voltage(parameters, CENTRE_HZ)) * emf
    assert linear / parameters.output_current_limit == pytest.approx(drive, rel=1e-9)


# Data the fit must refuse


def test_negated_s21_is_caught():
    s = synthetic()
    s[:, 1, 0] = -s[:, 1, 0]
    progress("fitting a negated S21")
    with pytest.raises(FitError, match="phase"):
        fit(GRID, s, NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=known_noise())


def test_swapped_ports_are_caught():
    s = synthetic()[:, ::-1, ::-1]
    with pytest.raises(FitError, match="swapped"):
        fit(GRID, s, NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=known_noise())


def test_attenuator_is_caught():
    s = synthetic()
    s[:, 1, 0] *= 0.05
    s[:, 0, 1] *= 0.01
    with pytest.raises(FitError, match="gain"):
        fit(GRID, s, NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=known_noise())


def test_s11_the_model_cannot_follow_is_caught():
    s = synthetic()
    s[:, 0, 0] += 0.15 * np.sin(2.0 * math.pi * GRID / 3e9)
    with pytest.raises(FitError, match="S11 misses"):
        fit(GRID, s, NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=known_noise())


def test_gain_the_model_cannot_follow_is_caught():
    s = synthetic()
    s[:, 1, 0] *= 10.0 ** (0.8 * np.sin(2.0 * math.pi * GRID / 2e9) / 20.0)
    progress("fitting a rippled S21")
    with pytest.raises(FitError, match="S21"):
        fit(GRID, s, NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=known_noise())


def test_gain_of_the_transistors_at_fast_fits():
    """The transistors' S21 at fast rises 1.8 dB across the band and peaks at
    63 GHz; a least-squares fit alone left 0.25 dB at 64 GHz, over the tolerance."""
    network = read_s2p(ROOT / "tests" / "cases" / "model_fit_fast.s2p")
    frequency, s = network.frequency, network.s
    window = (frequency >= MATCH_WINDOW_HZ[0]) & (frequency <= MATCH_WINDOW_HZ[1])
    band = (frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1])
    values = ModelParameters().as_dict()
    values.update(fit_input(frequency[window], s[window, 0, 0], 50.0))
    values.update(fit_output(frequency[window], s[window, 1, 1], 50.0))
    progress("fitting the transistors' S21 at fast")
    values.update(fit_gain(ModelParameters(**values), frequency[band], s[band, 1, 0], 50.0))
    ratio = model_s(ModelParameters(**values), frequency[band])[:, 1, 0] / s[band, 1, 0]
    assert np.max(np.abs(20.0 * np.log10(np.abs(ratio)))) <= GAIN_TOLERANCE_DB
    assert np.max(np.abs(np.degrees(np.angle(ratio)))) <= PHASE_TOLERANCE_DEG


def test_noise_figure_the_model_cannot_follow_is_caught():
    nf = model_nf_db(KNOWN, NOISE_GRID) + 0.6 * np.sin(2.0 * math.pi * NOISE_GRID / 2e9)
    progress("fitting a rippled noise figure")
    with pytest.raises(FitError, match="noise figure misses"):
        fit(GRID, synthetic(), NOISE_GRID, nf, IP1DB_DBM, noise=known_noise())


def test_fully_correlated_noise_is_caught():
    # Without noise of their own the sources can only be met with both uncorrelated parts on their lower bounds
    correlated = replace(KNOWN, noise_voltage_uncorrelated=0.0, noise_current_uncorrelated=0.0)
    progress("fitting fully correlated noise")
    with pytest.raises(FitError, match="noise fit ended on a bound: noise_(voltage|current)_uncorrelated"):
        fit(GRID, synthetic(), NOISE_GRID, model_nf_db(correlated, NOISE_GRID), IP1DB_DBM, noise=known_noise(correlated))


def test_one_vanished_uncorrelated_source_is_fitted():
    quiet = replace(KNOWN, noise_voltage_uncorrelated=0.0)
    progress("fitting noise with no uncorrelated loop voltage")
    fitted = fit(GRID, synthetic(), NOISE_GRID, model_nf_db(quiet, NOISE_GRID), IP1DB_DBM, noise=known_noise(quiet))
    assert fitted.noise_voltage_uncorrelated < 0.05 * KNOWN.noise_voltage_uncorrelated
    assert fitted.noise_current_uncorrelated == pytest.approx(KNOWN.noise_current_uncorrelated, rel=0.1)
    for rs in (25.0, 100.0):
        assert np.max(np.abs(model_nf_db(fitted, NOISE_GRID, rs) - model_nf_db(quiet, NOISE_GRID, rs))) < 0.05


def test_negative_noise_capacitance_is_caught():
    inductive = replace(KNOWN, noise_capacitance=-KNOWN.noise_capacitance)
    progress("fitting noise that needs a negative capacitance")
    with pytest.raises(FitError, match="noise fit ended on a bound: noise_capacitance"):
        fit(GRID, synthetic(), NOISE_GRID, model_nf_db(inductive, NOISE_GRID), IP1DB_DBM, noise=known_noise(inductive))


def test_noise_parameters_off_the_noise_figure_are_caught():
    # Noise parameters 1 dB above the noise figure cannot both be met within 0.1 dB
    known = known_noise()
    shifted = NoiseParameters(known.frequency_hz, known.fmin_db + 1.0, known.rn_ohm, known.gamma_opt)
    with pytest.raises(FitError, match="noise figure misses"):
        fit(GRID, synthetic(), NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=shifted)


@pytest.mark.parametrize(
    "case, reason",
    [
        ("not noise parameters", "must be NoiseParameters"),
        ("other reference", "referred to 75 ohm"),
        ("band not covered", "do not cover the band"),
        ("too few points", "noise parameter points"),
        ("zero noise resistance", "not positive"),
    ],
)
def test_garbled_noise_parameters_fail(case, reason):
    known = known_noise()
    if case == "not noise parameters":
        noise = {"fmin_db": known.fmin_db}
    elif case == "other reference":
        noise = NoiseParameters(known.frequency_hz, known.fmin_db, known.rn_ohm, known.gamma_opt, 75.0)
    elif case == "band not covered":
        noise = known.select(known.frequency_hz <= 62e9)
    elif case == "too few points":
        noise = known.select(np.isin(np.arange(known.frequency_hz.size), [0, 7, 14]))
    else:
        noise = NoiseParameters(known.frequency_hz, known.fmin_db, np.where(np.arange(15) == 4, 0.0, known.rn_ohm), known.gamma_opt)
    with pytest.raises(FitError, match=reason):
        fit(GRID, synthetic(), NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM, noise=noise)


def garbled(case):
    frequency, s = GRID, synthetic()
    nf_frequency, nf, ip1db = NOISE_GRID, model_nf_db(KNOWN, NOISE_GRID), IP1DB_DBM
    if case == "nan in S":
        s = s.copy()
        s[100, 1, 0] = np.nan
    elif case == "too few points":
        frequency = np.arange(50, 72, 2) * 1e9
        s = synthetic(frequency=frequency)
    elif case == "band not covered":
        frequency = GRID[GRID <= 63e9]
        s = s[: frequency.size]
    elif case == "no 60 GHz point":
        frequency = GRID + 0.25e9
        s = synthetic(frequency=frequency)
    elif case == "falling frequency":
        frequency = GRID.copy()
        frequency[[10, 11]] = frequency[[11, 10]]
    elif case == "wrong S shape":
        s = s[:, 0, :]
    elif case == "S rows short":
        s = s[:-1]
    elif case == "noise lengths differ":
        nf = nf[:-1]
    elif case == "nan in noise":
        nf = nf.copy()
        nf[3] = np.nan
    elif case == "noise band not covered":
        nf_frequency, nf = nf_frequency[:-2], nf[:-2]
    elif case == "too few noise points":
        nf_frequency, nf = nf_frequency[[0, 7, 14]], nf[[0, 7, 14]]
    elif case == "nan compression":
        ip1db = math.nan
    return frequency, s, nf_frequency, nf, ip1db


@pytest.mark.parametrize(
    "case, reason",
    [
        ("nan in S", "not finite"),
        ("too few points", "points in the band"),
        ("band not covered", "do not cover the band"),
        ("no 60 GHz point", "no point at exactly 60 GHz"),
        ("falling frequency", "do not rise"),
        ("wrong S shape", "shape"),
        ("S rows short", "shape"),
        ("noise lengths differ", "values for"),
        ("nan in noise", "finite positive"),
        ("noise band not covered", "do not cover the band"),
        ("too few noise points", "noise figure points"),
        ("nan compression", "compression"),
    ],
)
def test_garbled_input_fails(case, reason):
    with pytest.raises(FitError, match=reason):
        fit(*garbled(case), known_noise())


# The compiled model against its equations


def test_compiled_s_parameters(osdi, tmp_path):
    body = "\n".join(
        [
            "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
            "n1 rfin rfout 0 lna_fit",
            ".sp lin 41 50g 70g",
            ".csparam Rbase=50",
            ".control",
            "set num_threads=1",
            "run",
            "wrs2p model.s2p",
            ".endc",
        ]
    )
    network = read_s2p(run_ngspice(deck("elavo model S-parameters", osdi, body), tmp_path, "model.s2p"), points=41)
    expected = model_s(KNOWN, network.frequency)
    error = np.abs(network.s - expected) / np.maximum(1.0, np.abs(expected))
    progress(f"largest S difference against the equations {np.max(error):.2e}")
    assert np.max(error) < 1e-5


@pytest.mark.parametrize("source", SOURCES)
def test_compiled_noise_figure(osdi, tmp_path, source):
    body = "\n".join(
        [
            "vin emf 0 dc 0 ac 1",
            f"rsource emf rfin {source:g} noisy=0",
            "rload rfout 0 50 noisy=0",
            "n1 rfin rfout 0 lna_fit",
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            "noise v(rfout) vin lin 15 57g 64g 1",
            "setplot noise1",
            "write noise.raw all",
            ".endc",
        ]
    )
    raw = run_ngspice(deck("elavo model noise", osdi, body), tmp_path, "noise.raw")
    curve = band_curve(raw, source, read_noise_plot(raw))
    frequency = np.array([point[0] for point in curve])
    nf = np.array([point[1] for point in curve])
    progress(f"noise figure from ngspice with a {source:g} ohm source {nf.min():.3f} to {nf.max():.3f} dB")
    assert frequency.size == 15
    assert np.max(np.abs(nf - model_nf_db(KNOWN, frequency, source))) < 1e-3


def test_compiled_noise_parameters(osdi, tmp_path):
    # ngspice refers its noise parameters to the circuit temperature, which is 290 K here
    body = "\n".join(
        [
            ".temp 16.85",
            "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
            "n1 rfin rfout 0 lna_fit",
            ".sp lin 15 57g 64g 1",
            ".control",
            "set num_threads=1",
            "run",
            "set filetype=ascii",
            "write noise_parameters.raw frequency nf nfmin rn sopt",
            ".endc",
        ]
    )
    raw = run_ngspice(deck("elavo model noise parameters", osdi, body), tmp_path, "noise_parameters.raw")
    compiled = read_noise_parameters(raw, 16.85)
    expected = model_noise_parameters(KNOWN, compiled.frequency_hz)
    progress(f"Fmin from ngspice {compiled.fmin_db.min():.3f} to {compiled.fmin_db.max():.3f} dB")
    assert np.max(np.abs(compiled.fmin_db - expected.fmin_db)) < 1e-3
    assert compiled.rn_ohm == pytest.approx(expected.rn_ohm, rel=1e-4)
    assert np.max(np.abs(compiled.gamma_opt - expected.gamma_opt)) < 1e-4


def test_compiled_limit_compresses_1db(osdi, tmp_path):
    # Drive two copies side by side, one 20 dB below the fitted point and one at it
    point = model_ip1db_dbm(KNOWN)
    lines = []
    for name, level in (("small", point - 20.0), ("large", point)):
        amplitude = math.sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (level / 10.0))
        lines += [
            f"v{name} emf_{name} 0 dc 0 sin(0 {amplitude:.9g} 60g)",
            f"rs_{name} emf_{name} in_{name} 50",
            f"n_{name} in_{name} out_{name} 0 lna_fit",
            f"rl_{name} out_{name} 0 50",
        ]
    lines += [
        ".tran 0.1p 500p 0 0.1p",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.txt v(emf_small) v(out_small) v(emf_large) v(out_large)",
        ".endc",
    ]
    data = np.loadtxt(run_ngspice(deck("elavo model compression", osdi, "\n".join(lines)), tmp_path, "tran.txt"), skiprows=1)

    # Take the last four periods, after the tanks have settled
    time = data[:, 0]
    last = time >= time[-1] - 4.0 / CENTRE_HZ
    gains = []
    for emf, output in ((data[:, 1], data[:, 2]), (data[:, 3], data[:, 4])):
        ratio = fundamental(time[last], output[last], CENTRE_HZ) / fundamental(time[last], emf[last], CENTRE_HZ)
        gains.append(20.0 * math.log10(2.0 * abs(ratio)))
    progress(f"transducer gain {gains[0]:.3f} dB small, {gains[1]:.3f} dB at the fitted point")
    assert gains[0] == pytest.approx(db(model_s(KNOWN, [CENTRE_HZ])[0, 1, 0]), abs=0.05)
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.05)
