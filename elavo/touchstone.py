"""Touchstone 2-port reader"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elavo import MeasurementError

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


@dataclass
class TwoPort:
    """S-parameters of a 2-port, s[k, i, j] = S(i+1)(j+1) at frequency[k] in Hz."""

    frequency: np.ndarray
    s: np.ndarray
    z0: float
    source: str

    @property
    def s11(self):
        return self.s[:, 0, 0]

    @property
    def s21(self):
        return self.s[:, 1, 0]

    @property
    def s12(self):
        return self.s[:, 0, 1]

    @property
    def s22(self):
        return self.s[:, 1, 1]


def _parse_option_line(path, number, text):
    tokens = text[1:].split()
    unit, parameter, form, z0 = "ghz", "s", "ma", 50.0
    index = 0
    while index < len(tokens):
        token = tokens[index].lower()
        if token in FREQUENCY_UNITS:
            unit = token
        elif token in ("s", "y", "z", "h", "g"):
            parameter = token
        elif token in FORMATS:
            form = token
        elif token == "r":
            if index + 1 >= len(tokens):
                raise MeasurementError(f"{path}:{number}: option line has R without a value")
            try:
                z0 = float(tokens[index + 1])
            except ValueError:
                raise MeasurementError(
                    f"{path}:{number}: reference impedance '{tokens[index + 1]}' is not a number"
                ) from None
            index += 1
        else:
            raise MeasurementError(f"{path}:{number}: unknown option '{tokens[index]}'")
        index += 1
    if parameter != "s":
        raise MeasurementError(f"{path}:{number}: parameter is {parameter.upper()}, expected S")
    return FREQUENCY_UNITS[unit], form, z0


def _to_complex(form, first, second):
    if form == "ri":
        return first + 1j * second
    if form == "ma":
        magnitude = first
    else:
        magnitude = 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def read_s2p(path, z0=50.0, points=None):
    """Read a 2-port Touchstone file (version 1, as ngspice wrs2p writes it).

    Column order on each data line is f, S11, S21, S12, S22. Fails on any
    line that does not hold exactly nine numbers, on a frequency that does
    not rise, on a reference other than z0, and on a point count other than
    points when points is given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: Touchstone file not found")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None

    option = None
    rows = []
    for number, raw_line in enumerate(text.splitlines(), start=1):
        line = raw_line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise MeasurementError(f"{path}:{number}: second option line")
            if rows:
                raise MeasurementError(f"{path}:{number}: option line after data")
            option = _parse_option_line(path, number, line)
            continue
        if line.startswith("["):
            raise MeasurementError(f"{path}:{number}: Touchstone 2.0 keyword '{line}' is not supported")
        if option is None:
            raise MeasurementError(f"{path}:{number}: data before the option line")
        fields = line.split()
        if len(fields) != 9:
            raise MeasurementError(
                f"{path}:{number}: data line has {len(fields)} numbers, a 2-port line needs 9"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: data line holds a field that is not a number") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: data line holds a value that is not finite")
        rows.append(values)

    if option is None:
        raise MeasurementError(f"{path}: no option line ('# Hz S RI R 50')")
    if not rows:
        raise MeasurementError(f"{path}: no data lines")
    scale, form, reference = option
    if abs(reference - z0) > 1e-9 * z0:
        raise MeasurementError(f"{path}: reference impedance is {reference:g} ohm, expected {z0:g} ohm")

    data = np.array(rows)
    frequency = data[:, 0] * scale
    steps = np.diff(frequency)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(
            f"{path}: frequency does not rise strictly at point {bad + 1} ({frequency[bad]:.6g} Hz)"
        )
    if points is not None and len(frequency) != points:
        raise MeasurementError(f"{path}: {len(frequency)} frequency points, expected {points}")

    # Place the columns: S11, S21, S12, S22
    pairs = [_to_complex(form, data[:, column], data[:, column + 1]) for column in (1, 3, 5, 7)]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = pairs[0]
    s[:, 1, 0] = pairs[1]
    s[:, 0, 1] = pairs[2]
    s[:, 1, 1] = pairs[3]
    return TwoPort(frequency=frequency, s=s, z0=reference, source=str(path))
