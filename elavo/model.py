"""Behavioural model fit"""

import math
from dataclasses import asdict, dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from elavo import BAND_HZ, CENTRE_HZ, MeasurementError
from elavo.noise import BOLTZMANN, T0
from elavo.twoport_noise import NoiseParameters

MATCH_WINDOW_HZ = (50e9, 70e9)

# Frequencies are printed to 7 digits, so match points to 1 ppm
TOLERANCE = 1e-6

MIN_BAND_POINTS = 8
MIN_NOISE_POINTS = 5
MATCH_TOLERANCE = 0.05
GAIN_TOLERANCE_DB = 0.25
PHASE_TOLERANCE_DEG = 2.0
NF_TOLERANCE_DB = 0.1
COMPRESSION_DROP_DB = 1.0

# These two are held, because S21 sets only their products with fitted values
TANK_INDUCTANCE = 100e-12
OUTPUT_TRANSCONDUCTANCE = 0.1

# Start of the shunt arm at rfin, the input discharge coil with its Q of 15
SHUNT_INDUCTANCE = 380e-12
SHUNT_RESISTANCE = 2.0 * math.pi * CENTRE_HZ * SHUNT_INDUCTANCE / 15.0


class FitError(MeasurementError):
    """Data the behavioural model cannot, or must not, be fitted to."""


@dataclass
class ModelParameters:
    """Parameters of elavo_lna in model/lna.va, in SI units. The defaults are the typical fit."""

    input_resistance: float = 45.06
    input_inductance: float = 61.34e-12
    input_capacitance: float = 79.17e-15
    input_pad_capacitance: float = 1e-18
    input_shunt_inductance: float = 643e-12
    input_shunt_resistance: float = 30.0
    input_transconductance: float = 76.45e-3
    tank_inductance: float = TANK_INDUCTANCE
    tank_capacitance: float = 52.44e-15
    interstage_resistance: float = 124.6
    interstage_inductance: float = 81.81e-12
    interstage_capacitance: float = 46.35e-15
    output_transconductance: float = OUTPUT_TRANSCONDUCTANCE
    output_current_limit: float = 21.00e-3
    output_resistance: float = 47.67
    output_inductance: float = 86.8e-12
    output_capacitance: float = 76.86e-15
    output_series_inductance: float = 294.2e-12
    output_series_capacitance: float = 31.41e-15
    output_pad_capacitance: float = 34.64e-15
    noise_voltage_correlated: float = 0.5117e-9
    noise_voltage_uncorrelated: float = 0.4667e-9
    noise_current_uncorrelated: float = 6.223e-12
    noise_conductance: float = -10.14e-3
    noise_capacitance: float = 36.09e-15

    def as_dict(self):
        return asdict(self)

    def card(self, name="lna_fit"):
        """One ngspice line that defines the model under name."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.10g}" for field in fields(self))
        return f".model {name} elavo_lna {values}"


INPUT_FIELDS = (
    "input_resistance",
    "input_inductance",
    "input_capacitance",
    "input_pad_capacitance",
    "input_shunt_inductance",
    "input_shunt_resistance",
)
GAIN_FIELDS = (
    "input_transconductance",
    "tank_capacitance",
    "interstage_resistance",
    "interstage_inductance",
    "interstage_capacitance",
)
OUTPUT_FIELDS = (
    "output_resistance",
    "output_inductance",
    "output_capacitance",
    "output_series_inductance",
    "output_series_capacitance",
    "output_pad_capacitance",
)

NOISE_FIELDS = (
    "noise_voltage_correlated",
    "noise_voltage_uncorrelated",
    "noise_current_uncorrelated",
    "noise_conductance",
    "noise_capacitance",
)

# The noise fit works in the source's own noise at z0: voltages in
# sqrt(4 k T0 z0), the current in sqrt(4 k T0 / z0), the conductance in 1 / z0
# and the capacitance as its susceptance at 60 GHz in 1 / z0.
NOISE_FIT_BOUNDS = ((1e-3, 0.0, 0.0, -20.0, 0.0), (10.0, 10.0, 10.0, 20.0, 20.0))
BOUND_MARGIN = 1e-6

# Either uncorrelated source may vanish, because the other still keeps the
# noise apart from the correlated voltage. Both at zero is a fully
# correlated source that the model cannot hold.
UNCORRELATED = ("noise_voltage_uncorrelated", "noise_current_uncorrelated")

# Noise fit weights, the error in each figure that counts as one unit of the residual
NF_WEIGHT_DB = 0.03
FMIN_WEIGHT_DB = 0.05
RN_WEIGHT = 0.05
GAMMA_WEIGHT = 0.03

# Bounds keep every element physical and the least-squares steps away from
# the flat directions where a coil or capacitor becomes a short or an open.
BOUNDS = {
    "input_resistance": (1.0, 500.0),
    "input_inductance": (1e-12, 2e-9),
    "input_capacitance": (1e-15, 2e-12),
    "input_pad_capacitance": (1e-18, 500e-15),
    "input_shunt_inductance": (50e-12, 5e-9),
    # S11 of the transistors barely sets the shunt loss, so it usually ends on a
    # bound. Its bounds keep the arm a coil, with a Q within a factor of about 3
    # of 15 at the 380 pH start.
    "input_shunt_resistance": (3.0, 30.0),
    "input_transconductance": (1e-4, 10.0),
    "tank_capacitance": (1e-15, 2e-12),
    "interstage_resistance": (0.1, 1e4),
    "interstage_inductance": (0.1e-12, 5e-9),
    "interstage_capacitance": (1e-15, 5e-12),
    "output_resistance": (5.0, 1e5),
    "output_inductance": (1e-12, 2e-9),
    "output_capacitance": (1e-15, 2e-12),
    "output_series_inductance": (0.1e-12, 5e-9),
    "output_series_capacitance": (1e-15, 5e-12),
    "output_pad_capacitance": (1e-18, 500e-15),
}


def _parallel(*admittances):
    return 1.0 / sum(admittances)


def _omega(frequency_hz):
    return 2.0 * math.pi * np.asarray(frequency_hz, dtype=float)


def _input_arm(p, omega):
    return p.input_resistance + 1j * omega * p.input_inductance + 1.0 / (1j * omega * p.input_capacitance)


def _input_shunt(p, omega):
    """Admittance from rfin to ground of the pad and the shunt arm."""
    return 1j * omega * p.input_pad_capacitance + 1.0 / (p.input_shunt_resistance + 1j * omega * p.input_shunt_inductance)


def input_impedance(p, frequency_hz):
    omega = _omega(frequency_hz)
    return _parallel(1.0 / _input_arm(p, omega), _input_shunt(p, omega))


def output_impedance(p, frequency_hz):
    omega = _omega(frequency_hz)
    tank = _parallel(1.0 / p.output_resistance, 1.0 / (1j * omega * p.output_inductance), 1j * omega * p.output_capacitance)
    arm = 1j * omega * p.output_series_inductance + 1.0 / (1j * omega * p.output_series_capacitance)
    return _parallel(1.0 / (tank + arm), 1j * omega * p.output_pad_capacitance)


def base_voltage(p, frequency_hz, z0=50.0):
    """Stage 2 control voltage per volt of source EMF behind z0."""
    omega = _omega(frequency_hz)

    # Divide the EMF onto the input capacitor
    impedance = input_impedance(p, frequency_hz)
    gate = impedance / (impedance + z0) / (_input_arm(p, omega) * 1j * omega * p.input_capacitance)

    # Drive the tank, which feeds the interstage arm
    tank = 1.0 / (1j * omega * p.tank_inductance) + 1j * omega * p.tank_capacitance
    arm = 1.0 / (p.interstage_resistance + 1j * omega * p.interstage_inductance + 1.0 / (1j * omega * p.interstage_capacitance))
    tank_voltage = -p.input_transconductance * gate / (tank + arm)
    return tank_voltage * arm / (1j * omega * p.interstage_capacitance)


def output_transfer(p, frequency_hz, z0=50.0):
    """Voltage at rfout, loaded by z0, per ampere pushed into the collector node."""
    omega = _omega(frequency_hz)
    tank = _parallel(1.0 / p.output_resistance, 1.0 / (1j * omega * p.output_inductance), 1j * omega * p.output_capacitance)
    arm = 1j * omega * p.output_series_inductance + 1.0 / (1j * omega * p.output_series_capacitance)
    load = _parallel(1.0 / z0, 1j * omega * p.output_pad_capacitance)
    return _parallel(1.0 / tank, 1.0 / (arm + load)) * load / (arm + load)


def reflection(impedance, z0=50.0):
    return (impedance - z0) / (impedance + z0)


def model_s(parameters, frequency_hz, z0=50.0):
    """Small-signal S-parameters of the model, s[k, 1, 0] = S21. The model has no reverse path."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = np.zeros((frequency_hz.size, 2, 2), dtype=complex)
    s[:, 0, 0] = reflection(input_impedance(parameters, frequency_hz), z0)
    s[:, 1, 1] = reflection(output_impedance(parameters, frequency_hz), z0)

    # The second stage sinks current from the collector, so the injection is negative
    collector = -parameters.output_transconductance * base_voltage(parameters, frequency_hz, z0)
    s[:, 1, 0] = 2.0 * collector * output_transfer(parameters, frequency_hz, z0)
    return s


def _source_densities(p, frequency_hz):
    """Densities of the loop voltage e and the gate current i, as <e e*>, <i i*> and <i e*>."""
    omega = _omega(frequency_hz)
    shared = p.noise_voltage_correlated ** 2
    admittance = p.noise_conductance + 1j * omega * p.noise_capacitance
    voltage = np.full(omega.shape, shared + p.noise_voltage_uncorrelated ** 2)
    current = p.noise_current_uncorrelated ** 2 + np.abs(admittance) ** 2 * shared
    return voltage, current, admittance * shared


def noise_correlation(parameters, frequency_hz=CENTRE_HZ):
    """Correlation coefficient <i e*> / sqrt(<i i*> <e e*>) of the gate current and the loop voltage."""
    voltage, current, cross = _source_densities(parameters, frequency_hz)
    return cross / np.sqrt(voltage * current)


def input_noise(parameters, frequency_hz):
    """Chain noise sources at rfin, as <en en*>, <in in*> and <in en*>.

    The loop voltage e and the gate current i, which flows from the gate to
    vss, reach rfin through the series loop and the shunt arm:
    en = e + Zloop i and in = Yshunt e + (1 + Yshunt Zloop) i.
    """
    p = parameters
    omega = _omega(frequency_hz)
    loop = p.input_resistance + 1j * omega * p.input_inductance
    shunt = _input_shunt(p, omega)
    voltage, current, cross = _source_densities(p, frequency_hz)

    # Carry the 2 x 2 density matrix through the chain transform
    matrix = np.array([[np.ones_like(loop), loop], [shunt, 1.0 + shunt * loop]])
    density = np.array([[voltage, np.conj(cross)], [cross, current]])
    chain = np.einsum("ikn,kln,jln->ijn", matrix, density, np.conj(matrix))
    return chain[0, 0].real, chain[1, 1].real, chain[1, 0]


def model_noise_parameters(parameters, frequency_hz, z0=50.0):
    """Fmin, Rn and gamma_opt of the model at rfin, with a 290 K source, referred to z0."""
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    voltage, current, cross = input_noise(parameters, frequency)
    reference = 4.0 * BOLTZMANN * T0
    resistance = voltage / reference
    correlation = cross / voltage
    uncorrelated = (current - np.abs(correlation) ** 2 * voltage) / reference

    # Rounding can take the uncorrelated conductance below zero when the correlation is complete
    conductance = np.sqrt(np.maximum(uncorrelated / resistance + correlation.real ** 2, 0.0))
    optimum = conductance - 1j * correlation.imag
    fmin = 1.0 + 2.0 * resistance * (correlation.real + conductance)
    gamma = (1.0 - z0 * optimum) / (1.0 + z0 * optimum)
    return NoiseParameters(frequency, 10.0 * np.log10(fmin), resistance, gamma, z0)


def model_nf_db(parameters, frequency_hz, source_impedance=50.0):
    """Noise figure (dB) of the model from a source at 290 K, of any impedance, into a noiseless load."""
    source = complex(source_impedance)
    if not source.real > 0:
        raise FitError(f"source impedance {source_impedance} ohm has no positive real part")
    voltage, current, cross = input_noise(parameters, frequency_hz)
    total = voltage + 2.0 * (source * cross).real + abs(source) ** 2 * current
    return 10.0 * np.log10(1.0 + total / (4.0 * BOLTZMANN * T0 * source.real))


def _tanh_fundamental(drive):
    """Fundamental of tanh(drive sin t) divided by drive, the describing function."""
    angle = np.linspace(0.0, math.pi, 4001)
    values = np.tanh(drive * np.sin(angle)) * np.sin(angle)
    return 2.0 / math.pi * np.trapezoid(values, angle) / drive


def compression_drive():
    """Peak of gm V / I_limit at which the fundamental of the tanh has fallen 1 dB."""
    target = 10.0 ** (-COMPRESSION_DROP_DB / 20.0)
    return brentq(lambda drive: _tanh_fundamental(drive) - target, 1e-3, 10.0, xtol=1e-12)


def compression_limit(parameters, ip1db_dbm, frequency_hz=CENTRE_HZ, z0=50.0):
    """Output current limit (A) that puts the model's input 1 dB point at ip1db_dbm.

    The power is the available power of a z0 source and the load is z0. Only
    the output current is limited, and everything ahead of it is linear, so
    the peak linear output current at the 1 dB point is the limit times the
    tanh's 1 dB drive.

    The drop is taken against the true small-signal gain. A stepped sweep
    that takes its small-signal gain from steps near -36 dBm reads a point
    about 0.1 dB higher, because the tanh already compresses there by about
    0.01 dB.
    """
    if not math.isfinite(ip1db_dbm):
        raise FitError(f"input 1 dB compression {ip1db_dbm} dBm is not a finite number")
    emf = math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (ip1db_dbm / 10.0))
    per_volt = abs(parameters.output_transconductance * base_voltage(parameters, frequency_hz, z0))
    return per_volt * emf / compression_drive()


def model_ip1db_dbm(parameters, frequency_hz=CENTRE_HZ, z0=50.0):
    """Available input power (dBm) at the model's own 1 dB compression point."""
    per_volt = abs(parameters.output_transconductance * base_voltage(parameters, frequency_hz, z0))
    emf = compression_drive() * parameters.output_current_limit / per_volt
    return 10.0 * math.log10(emf ** 2 / (8.0 * z0) / 1e-3)


def _select(frequency, low, high):
    return (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))


def _check_grid(frequency, what):
    if frequency.ndim != 1 or frequency.size == 0:
        raise FitError(f"{what} frequencies must be a non-empty 1-D array")
    if not np.all(np.isfinite(frequency)):
        raise FitError(f"{what} frequencies hold a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise FitError(f"{what} frequencies do not rise strictly")
    low, high = BAND_HZ
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise FitError(
            f"{what} data run from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz "
            f"and do not cover the band {low / 1e9:g} to {high / 1e9:g} GHz"
        )


def check_inputs(frequency_hz, s, nf_frequency_hz, nf_db, ip1db_dbm, z0):
    """Return the inputs as arrays, or raise FitError on data that cannot be fitted."""
    frequency = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(s)
    nf_frequency = np.asarray(nf_frequency_hz, dtype=float)
    nf = np.asarray(nf_db, dtype=float)
    if not (math.isfinite(z0) and z0 > 0):
        raise FitError(f"reference impedance {z0} must be a positive number")
    if not math.isfinite(ip1db_dbm):
        raise FitError(f"input 1 dB compression {ip1db_dbm} dBm is not a finite number")

    # Check the S-parameters
    _check_grid(frequency, "S-parameter")
    if s.shape != (frequency.size, 2, 2):
        raise FitError(f"S-parameters have shape {s.shape}, expected ({frequency.size}, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise FitError("S-parameters hold a value that is not finite")
    band = _select(frequency, *BAND_HZ)
    if np.count_nonzero(band) < MIN_BAND_POINTS:
        raise FitError(f"{np.count_nonzero(band)} S-parameter points in the band, at least {MIN_BAND_POINTS} needed")
    if not np.any(np.abs(frequency - CENTRE_HZ) <= TOLERANCE * CENTRE_HZ):
        raise FitError(f"S-parameters have no point at exactly {CENTRE_HZ / 1e9:g} GHz")

    # Check the noise figure
    if nf_frequency.shape != nf.shape:
        raise FitError(f"noise figure has {nf.size} values for {nf_frequency.size} frequencies")
    _check_grid(nf_frequency, "noise figure")
    if not np.all(np.isfinite(nf)) or np.any(nf <= 0):
        raise FitError("noise figure holds a value that is not a finite positive number of dB")
    if np.count_nonzero(_select(nf_frequency, *BAND_HZ)) < MIN_NOISE_POINTS:
        raise FitError(f"fewer than {MIN_NOISE_POINTS} noise figure points in the band")
    return frequency, s.astype(complex), nf_frequency, nf


def check_noise_parameters(noise, z0):
    """Return the band points of the noise parameters, or raise FitError when they cannot be fitted."""
    if not isinstance(noise, NoiseParameters):
        raise FitError(f"noise parameters must be NoiseParameters, not {type(noise).__name__}")
    if abs(noise.z0 - z0) > TOLERANCE * z0:
        raise FitError(f"noise parameters are referred to {noise.z0:g} ohm, the fit to {z0:g} ohm")
    _check_grid(noise.frequency_hz, "noise parameter")
    if np.any(noise.rn_ohm <= 0):
        raise FitError("noise parameters hold a noise resistance that is not positive")
    band = _select(noise.frequency_hz, *BAND_HZ)
    if np.count_nonzero(band) < MIN_NOISE_POINTS:
        raise FitError(f"fewer than {MIN_NOISE_POINTS} noise parameter points in the band")
    return noise.select(band)


def check_direction(frequency, s):
    """Raise FitError when the data do not look like an amplifier driven from port 1."""
    band = _select(frequency, *BAND_HZ)
    forward = np.abs(s[band, 1, 0])
    reverse = np.abs(s[band, 0, 1])
    if np.any(reverse >= forward):
        worst = frequency[band][int(np.argmax(reverse - forward))]
        raise FitError(f"|S12| reaches |S21| at {worst / 1e9:g} GHz; the ports look swapped")
    centre = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    gain_db = 20.0 * math.log10(abs(s[centre, 1, 0]))
    if gain_db < 0.0:
        raise FitError(f"S21 at {CENTRE_HZ / 1e9:g} GHz is {gain_db:.2f} dB; an amplifier has gain there")


def _least_squares(residual, names, starts):
    """Best of a fixed list of start points, fitted in the logarithm of each value."""
    lower = np.log([BOUNDS[name][0] for name in names])
    upper = np.log([BOUNDS[name][1] for name in names])
    best = None
    for start in starts:
        guess = np.clip(np.log(start), lower + 1e-9, upper - 1e-9)
        result = least_squares(residual, guess, bounds=(lower, upper), method="trf", x_scale=1.0, max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    return dict(zip(names, np.exp(best.x)))


def _stack(values):
    return np.concatenate([values.real, values.imag])


def _resonant(frequency_hz, inductance):
    return 1.0 / ((2.0 * math.pi * frequency_hz) ** 2 * inductance)


def fit_input(frequency, s11, z0):
    def residual(x):
        trial = ModelParameters(**dict(zip(INPUT_FIELDS, np.exp(x))))
        return _stack(reflection(input_impedance(trial, frequency), z0) - s11)

    starts = [
        (z0, inductance, _resonant(resonance, inductance), 10e-15, SHUNT_INDUCTANCE, SHUNT_RESISTANCE)
        for resonance in (55e9, 65e9, 75e9)
        for inductance in (100e-12, 300e-12)
    ]
    return _least_squares(residual, INPUT_FIELDS, starts)


def fit_output(frequency, s22, z0):
    def residual(x):
        trial = ModelParameters(**dict(zip(OUTPUT_FIELDS, np.exp(x))))
        return _stack(reflection(output_impedance(trial, frequency), z0) - s22)

    # A series arm of next to no inductance and one of a few hundred pH fit
    # different outputs, and either start can end in the other's poor minimum.
    starts = [
        (resistance, inductance, _resonant(resonance, inductance), series, arm, 10e-15)
        for resonance in (55e9, 65e9)
        for inductance in (60e-12, 200e-12)
        for resistance, series, arm in ((60.0, 45e-15, 20e-12), (300.0, 80e-15, 20e-12), (60.0, 300e-12, 25e-15))
    ]
    return _least_squares(residual, OUTPUT_FIELDS, starts)


def fit_gain(parameters, frequency, s21, z0):
    """Fit the interstage to S21 in the band.

    A least-squares fit of log(model / data), which weighs dB and phase
    alike, finds the basin from a fixed list of starts. A second fit from
    there minimises the sum of the eighth powers of each point's dB and phase
    errors over their tolerances, which comes close to the worst error, the
    figure that the tolerances judge. A least-squares fit alone spends its
    freedom on the mean and leaves the band edges at their worst.
    """

    def trial(x):
        return ModelParameters(**{**parameters.as_dict(), **dict(zip(GAIN_FIELDS, np.exp(x)))})

    def residual(x):
        return _stack(np.log(model_s(trial(x), frequency, z0)[:, 1, 0] / s21))

    starts = [
        (0.05, _resonant(first, TANK_INDUCTANCE), arm, inductance, _resonant(second, inductance))
        for arm in (10.0, 100.0)
        for inductance in (60e-12, 200e-12)
        for first, second in ((55e9, 65e9), (65e9, 55e9))
    ]
    start = _least_squares(residual, GAIN_FIELDS, starts)

    # Each error in units of its tolerance, squared inside least_squares to the eighth power
    gain_unit = GAIN_TOLERANCE_DB * math.log(10.0) / 20.0
    phase_unit = math.radians(PHASE_TOLERANCE_DEG)

    def worst_case(x):
        ratio = np.log(model_s(trial(x), frequency, z0)[:, 1, 0] / s21)
        errors = np.concatenate([ratio.real / gain_unit, ratio.imag / phase_unit])
        return np.sign(errors) * errors ** 4

    return _least_squares(worst_case, GAIN_FIELDS, [tuple(start[name] for name in GAIN_FIELDS)])


def _noise_values(x, z0):
    """Model noise parameters from the fit's own variables, see NOISE_FIT_BOUNDS."""
    voltage_unit = math.sqrt(4.0 * BOLTZMANN * T0 * z0)
    return {
        "noise_voltage_correlated": x[0] * voltage_unit,
        "noise_voltage_uncorrelated": x[1] * voltage_unit,
        "noise_current_uncorrelated": x[2] * voltage_unit / z0,
        "noise_conductance": x[3] / z0,
        "noise_capacitance": x[4] / (2.0 * math.pi * CENTRE_HZ * z0),
    }


def _check_noise_bounds(x, z0):
    """Raise FitError when a fitted noise value sits on a bound of its range."""
    lower, upper = NOISE_FIT_BOUNDS
    vanished = [
        name for index, name in enumerate(NOISE_FIELDS)
        if name in UNCORRELATED and x[index] <= lower[index] + BOUND_MARGIN * (upper[index] - lower[index])
    ]
    for index, name in enumerate(NOISE_FIELDS):
        margin = BOUND_MARGIN * (upper[index] - lower[index])
        if lower[index] + margin < x[index] < upper[index] - margin:
            continue
        if vanished == [name]:
            continue
        bound = np.array(x, dtype=float)
        bound[index] = lower[index] if x[index] <= lower[index] + margin else upper[index]
        raise FitError(
            f"noise fit ended on a bound: {name} = {_noise_values(x, z0)[name]:.4g}, "
            f"the bound is {_noise_values(bound, z0)[name]:.4g}"
        )


def fit_noise(parameters, frequency, nf_db, z0, noise):
    """Fit the loop noise voltages, the gate noise current and the admittance that correlates them.

    The noise figure at z0 and the transistors' Fmin, Rn and gamma_opt are
    fitted at each of their points, which fixes the noise at every source
    impedance. The noise figure alone would leave the split between the
    sources free.
    """
    frequency = np.asarray(frequency, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)

    def residual(x):
        trial = replace(parameters, **_noise_values(x, z0))
        model = model_noise_parameters(trial, noise.frequency_hz, noise.z0)
        error = model.gamma_opt - noise.gamma_opt
        parts = [
            (model_nf_db(trial, frequency, z0) - nf_db) / NF_WEIGHT_DB,
            (model.fmin_db - noise.fmin_db) / FMIN_WEIGHT_DB,
            np.log(model.rn_ohm / noise.rn_ohm) / RN_WEIGHT,
            error.real / GAMMA_WEIGHT,
            error.imag / GAMMA_WEIGHT,
        ]
        return np.concatenate(parts)

    # Start from the white level of the noise figure, split in several ways
    level = math.sqrt(float(np.mean(10.0 ** (nf_db / 10.0) - 1.0)))
    starts = [
        (level * shared, level * own, level * current, conductance, susceptance)
        for shared, own, current in ((1.0, 0.5, 0.5), (0.5, 1.0, 0.5), (0.7, 0.3, 1.0))
        for conductance in (-1.0, 0.0, 1.0)
        for susceptance in (0.2, 1.0)
    ]
    lower, upper = NOISE_FIT_BOUNDS
    best = None
    for start in starts:
        guess = np.clip(start, np.add(lower, 1e-3), np.subtract(upper, 1e-3))
        result = least_squares(residual, guess, bounds=(lower, upper), method="trf", max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    _check_noise_bounds(best.x, z0)
    return _noise_values(best.x, z0)


def nf_error_db(parameters, noise, source_impedance):
    """Largest |NF of the model - NF of the transistors| (dB) over the points of noise, for one source."""
    model = model_nf_db(parameters, noise.frequency_hz, source_impedance)
    return float(np.max(np.abs(model - noise.nf_db(source_impedance))))


def _gain_errors(model, data):
    ratio = model / data
    return float(np.max(np.abs(20.0 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def _check_match(what, model, data):
    error = float(np.max(np.abs(model - data)))
    if error > MATCH_TOLERANCE:
        raise FitError(f"{what} misses the data by up to {error:.3f}, more than {MATCH_TOLERANCE}")


def fit(frequency_hz, s, nf_frequency_hz, nf_db, ip1db_dbm, noise, z0=50.0):
    """Fit elavo_lna to an amplifier's S-parameters, noise and input 1 dB point.

    S11 and S22 are fitted as complex values from 50 to 70 GHz (or over the
    part of it that the data hold), S21 in magnitude and phase over the band
    57 to 64 GHz, and the noise to the noise figure at z0 and to the
    amplifier's noise parameters (NoiseParameters, 290 K) at their points in
    the band. The
    current limit then places the 1 dB point at 60 GHz. Raises FitError on
    bad input, as soon as one step misses its tolerance, and when a noise
    value ends on a bound of its range.
    """
    frequency, s, nf_frequency, nf = check_inputs(frequency_hz, s, nf_frequency_hz, nf_db, ip1db_dbm, z0)
    noise = check_noise_parameters(noise, z0)
    check_direction(frequency, s)
    window = _select(frequency, *MATCH_WINDOW_HZ)
    band = _select(frequency, *BAND_HZ)
    values = ModelParameters().as_dict()

    # Fit the input match
    values.update(fit_input(frequency[window], s[window, 0, 0], z0))
    model = model_s(ModelParameters(**values), frequency[window], z0)
    _check_match("S11", model[:, 0, 0], s[window, 0, 0])

    # Fit the output match
    values.update(fit_output(frequency[window], s[window, 1, 1], z0))
    model = model_s(ModelParameters(**values), frequency[window], z0)
    _check_match("S22", model[:, 1, 1], s[window, 1, 1])

    # Fit the gain with the transconductance sign that the two stages set
    values.update(fit_gain(ModelParameters(**values), frequency[band], s[band, 1, 0], z0))
    model = model_s(ModelParameters(**values), frequency[band], z0)
    gain_error, phase_error = _gain_errors(model[:, 1, 0], s[band, 1, 0])
    if phase_error > PHASE_TOLERANCE_DEG:
        raise FitError(
            f"S21 phase misses the data by up to {phase_error:.1f} degrees in the band, more than "
            f"{PHASE_TOLERANCE_DEG:g}; two common-emitter stages do not invert, so a negated S21 gives this"
        )
    if gain_error > GAIN_TOLERANCE_DB:
        raise FitError(f"|S21| misses the data by up to {gain_error:.2f} dB in the band, more than {GAIN_TOLERANCE_DB:g} dB")

    # Fit the noise sources
    nf_band = _select(nf_frequency, *BAND_HZ)
    values.update(fit_noise(ModelParameters(**values), nf_frequency[nf_band], nf[nf_band], z0, noise))
    nf_error = float(np.max(np.abs(model_nf_db(ModelParameters(**values), nf_frequency[nf_band], z0) - nf[nf_band])))
    if nf_error > NF_TOLERANCE_DB:
        raise FitError(f"noise figure misses the data by up to {nf_error:.2f} dB, more than {NF_TOLERANCE_DB:g} dB")

    # Place the 1 dB point
    parameters = ModelParameters(**values)
    parameters.output_current_limit = compression_limit(parameters, ip1db_dbm, CENTRE_HZ, z0)
    return parameters
