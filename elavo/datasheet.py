"""Datasheet from a sign-off run"""

import argparse
import csv
import itertools
import json
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from elavo import MeasurementError
from elavo.cli import progress, run
from elavo.columns import read_rows
from elavo.noise import band_curve, read_noise_plot
from elavo.sp import check_coverage as check_span
from elavo.stability import mu, rollett_k
from elavo.touchstone import read_s2p

TOOL = "elavo.datasheet"
BAND_HZ = (57e9, 64e9)
SWEEP_HZ = (1e9, 120e9)
TOLERANCE = 1e-6
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCES = {
    "sp": "extracted layout",
    "noise": "extracted layout",
    "p1db": "extracted layout",
    "power": "extracted layout",
    "strap": "drawn layout widths",
    "ties": "drawn layout GDS",
    "model": "model",
}
UNIT_SUFFIXES = {
    "db": "dB",
    "dbm": "dBm",
    "ma": "mA",
    "mw": "mW",
    "mv": "mV",
    "v": "V",
    "ohm": "ohm",
    "ph": "pH",
    "hz": "Hz",
}
PRINTED_ABOUT = {
    "power.stage1_ma": "stage 1 current, through Le1",
    "power.stage2_ma": "stage 2 current, through Le2",
    "model.s21_error_db": "S21 of the model minus S21 of the transistors at 60 GHz",
    "model.s11_error_db": "S11 of the model minus S11 of the transistors at 60 GHz",
    "model.s22_error_db": "S22 of the model minus S22 of the transistors at 60 GHz",
    "model.nf_error_db": "noise figure of the model minus that of the transistors at 60 GHz",
    "model.ip1db_error_db": "input 1 dB compression of the model minus that of the transistors",
    "model.gain_ripple_db": "gain ripple of the model from 57 to 64 GHz",
    "model.iip3_dbm": "input third-order intercept of the model at 60 GHz",
}
STRAP_FIGURE = re.compile(r"^strap\.strap_(\w+)_(ohm|ph)$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
SAMPLE = re.compile(r"^sample (\d+)$")
DIMENSIONS = re.compile(r"design dimensions are ([0-9.]+) \S*m \* ([0-9.]+) \S*m")
COLOURS = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown")

# stage currents and references of the design, and the specification's budget
REFERENCE_MA = {"ibias1": 0.375, "ibias2": 0.7}
BUDGET_MA = {"stage 1": 3.0, "stage 2": 4.0, "bias": 0.5}

INTRODUCTION = """\
elavo is a low-noise amplifier for 57 to 64 GHz in IHP SG13G2, made for the
receive front end of a short-range multi-gigabit radio. It takes the signal
from a 50 ohm source and drives a 50 ohm mixer input through two npn13G2
cascode stages. The first stage is inductively degenerated and matched for
noise and power at once, and the second stage sets the gain, the output match
and the compression. Each stage copies its current from its own reference pin
through an npn mirror whose emitter ballast replicates the DC resistance of
the stage's emitter coil and strap.

The seven coils are lumped models with a Q of 15 at 60 GHz and are placed
outside the drawn core, each between two pins side by side on its bottom
edge. The core holds only kit devices (npn13G2, cap_cmim and rppd). Each
stage closes its RF loops on its own ground pin (vss1, vss2), and every
substrate tie is on a third pin (vsub), one metal net that two caps beside
the stages return to vss1 inside the core. A shunt coil from rfin to vss1
gives the input pad a discharge path and is part of the input match."""

PINS = (
    ("rfin", "RF input from a 50 ohm source", "DC path to vss1 through Lesd, 9.7 ohm; Cin blocks DC toward Q1"),
    ("rfout", "RF output into a 50 ohm mixer input", "DC blocked by Cout toward the mixer"),
    ("ibias1", "stage 1 reference current, sourced from the supply", "0.375 mA (stage 1 runs at 3 mA)"),
    ("ibias2", "stage 2 reference current, sourced from the supply", "0.7 mA (stage 2 runs at 8.3 mA)"),
    ("vcc", "supply", "2.0 V plus or minus 5%"),
    ("vss1", "stage 1 ground", "0.1 to 10 pH of its own"),
    ("vss2", "stage 2 ground", "0.1 to 10 pH of its own"),
    ("vsub", "substrate ground", "0.1 to 10 pH of its own, up to 30 ohm"),
)

GROUND_ALLOWANCE = """\
You must connect the three ground pins to the ground of the RF ports and of
the bias sources through 0.1 to 2 pH shared, with 0.1 to 10 pH on each pin,
or tie the pins together with up to 2 pH on each pin and 3 pH shared. The
substrate contact may add up to 30 ohm in series with vsub. The results
below are at 5 pH on each pin and 1 pH shared. The rows named ground_range
hold the ends of the range, and the rows named ground_tie the tied pins,
each with 0 and 30 ohm in the substrate feed."""

CURRENT_REASON = """\
Stage 2 runs at 8.3 mA instead of the 4 mA of the specification's budget,
because at 4 mA it cannot meet the output match (S22), the gain at the slow
corner and the input compression limit of {ip1db_limit} together, and the
gain at slow must also hold over the whole ground range. The two
references draw {references} mA, {excess} mA more than the bias budget. The
supply power stays within its limit of {power_limit}."""

LOGIC = """\
elavo has no logic, so it has no logic testbench, reset test or digital flow.
A switched low-gain step would need them and is left for later work."""


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: list = None
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)
    values: list = field(default_factory=list)
    pending: str = ""


@dataclass
class Value:
    corner: str
    condition: str
    sample: int
    value: float
    unit: str
    line: int


@dataclass
class Spec:
    corners: list
    vdd: dict
    rows: list


@dataclass
class Run:
    folder: Path
    spec: Spec
    report: dict
    printed: dict
    model_ran: bool
    model_pending: list


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: configuration not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: not valid TOML ({error})") from None


def _number(path, name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{path}: [[spec]] {name} has {key} = {value!r}, expected a number")
    return float(value)


def load_spec(root, config):
    """Corners and [[spec]] rows of a configuration and the files it includes."""
    path = root / config
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    documents = [(root / item, read_toml(root / item)) for item in includes] + [(path, data)]

    corners, vdd, rows = [], {}, []
    for source, document in documents:
        for corner in document.get("corner", []):
            if "name" not in corner or "vdd" not in corner:
                raise MeasurementError(f"{source}: a [[corner]] has no name or no vdd")
            corners.append(corner["name"])
            vdd[corner["name"]] = _number(source, corner["name"], "vdd", corner["vdd"])
        for entry in document.get("spec", []):
            name = entry.get("name")
            figure = entry.get("figure", "")
            if not name or figure.count(".") != 1:
                raise MeasurementError(f"{source}: [[spec]] {name!r} has figure {figure!r}, expected BENCH.NAME")
            bench = figure.split(".")[0]
            if bench not in SOURCES:
                raise MeasurementError(f"{source}: [[spec]] {name} names bench '{bench}', which the datasheet does not know")
            row = Row(
                name=name,
                bench=bench,
                figure=figure,
                unit=entry.get("unit", ""),
                about=entry.get("about", name),
                corners=entry.get("corners"),
                stretch=bool(entry.get("stretch", False)),
                samples=int(entry.get("samples", 0)),
                at=entry.get("at", {}),
            )
            if "min" in entry:
                row.minimum = _number(source, name, "min", entry["min"])
            if "max" in entry:
                row.maximum = _number(source, name, "max", entry["max"])
            if row.minimum is None and row.maximum is None:
                raise MeasurementError(f"{source}: [[spec]] {name} has neither min nor max")
            rows.append(row)

    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] in the configuration or its includes")
    names = [row.name for row in rows]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: [[spec]] rows repeat: {', '.join(repeated)}")
    for row in rows:
        unknown = [corner for corner in row.corners or [] if corner not in corners]
        if unknown:
            raise MeasurementError(f"{path}: [[spec]] {row.name} names unknown corners {unknown}")
    return Spec(corners=corners, vdd=vdd, rows=rows)


def _conditions(at):
    """Every combination of an at table, each as a sorted tuple of 'name=value'."""
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return {tuple(f"{name}={value}" for name, value in zip(names, combination)) for combination in itertools.product(*choices)}


def parse_where(path, number, text, corners):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise MeasurementError(f"{path}:{number}: where '{text}' does not start with a corner of {corners}")
    rest = " ".join(tokens[1:])
    match = SAMPLE.match(rest)
    if match:
        return tokens[0], "", int(match.group(1))
    pairs = tokens[1:]
    if any(pair.count("=") != 1 for pair in pairs):
        raise MeasurementError(f"{path}:{number}: where '{text}' is neither a sample nor name=value conditions")
    return tokens[0], " ".join(sorted(pairs)), 0


def read_values(path, spec):
    """Attach every line of values.csv to its row; fails on any line it cannot place."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: values.csv not found, so the run left no figures to report")
    rows = {row.name: row for row in spec.rows}
    seen = set()
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        found = ",".join(lines[0]) if lines else "an empty file"
        raise MeasurementError(f"{path}:1: header is '{found}', expected '{','.join(VALUES_HEADER)}'")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        if name not in rows:
            raise MeasurementError(f"{path}:{number}: row '{name}' is not a [[spec]] row of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value '{text}' of row {name} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value of row {name} is not finite")
        row = rows[name]
        if unit != row.unit:
            raise MeasurementError(f"{path}:{number}: row {name} is in '{unit}', the configuration says '{row.unit}'")
        if (name, where) in seen:
            raise MeasurementError(f"{path}:{number}: row {name} at '{where}' appears twice")
        seen.add((name, where))
        corner, condition, sample = parse_where(path, number, where, spec.corners)
        row.values.append(Value(corner, condition, sample, value, unit, number))


def check_coverage(path, row, corners):
    """Fail unless a measured row has a value at each corner, condition and sample it names."""
    expected_corners = row.corners or corners
    conditions = {" ".join(item) for item in _conditions(row.at)} if row.at else {""}
    samples = set(range(1, row.samples + 1)) if row.samples else {0}
    expected = {(corner, condition, sample) for corner in expected_corners for condition in conditions for sample in samples}
    found = {(value.corner, value.condition, value.sample) for value in row.values}
    missing = sorted(expected - found)
    extra = sorted(found - expected)
    if missing:
        corner, condition, sample = missing[0]
        where = " ".join(part for part in (corner, condition, f"sample {sample}" if sample else "") if part)
        raise MeasurementError(f"{path}: row {row.name} has no value at {where} ({len(missing)} missing)")
    if extra:
        line = next(value.line for value in row.values if (value.corner, value.condition, value.sample) == extra[0])
        raise MeasurementError(f"{path}:{line}: row {row.name} has a value where the configuration expects none")


def read_report(folder):
    path = folder / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(report, dict):
        raise MeasurementError(f"{path}: expected a JSON object")
    return report


def pending_reasons(report):
    """Rows that the run lists as open items, with their reasons."""
    if report is None:
        return {}
    items = report.get("checks", {}).get("spec", {}).get("items", [])
    return {item["name"]: item["pending"] for item in items if isinstance(item, dict) and item.get("pending")}


def read_printed(folder):
    """Figures printed as 'name = number' in the logs of one run folder."""
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise MeasurementError(f"{folder}: no log in the run folder")
    figures = {}
    for log in logs:
        for raw in log.read_text(encoding="utf-8", errors="replace").splitlines():
            match = FIGURE_LINE.match(raw.strip())
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if name in figures and figures[name] != value:
                raise MeasurementError(f"{folder}: figure {name} is printed twice, as {figures[name]:g} and {value:g}")
            figures[name] = value
    if not figures:
        raise MeasurementError(f"{folder}: the logs print no figure as 'name = number'")
    return figures


def load_run(folder, spec):
    """Read values.csv, the report and every bench's printed figures of a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    values = folder / "spec" / "values.csv"
    read_values(values, spec)
    report = read_report(folder)
    pending = pending_reasons(report)

    # Place every row or its open item
    for row in spec.rows:
        if row.values:
            check_coverage(values, row, spec.corners)
        elif row.name in pending:
            row.pending = pending[row.name]
        else:
            raise MeasurementError(f"{values}: row {row.name} of the configuration has no value, and the run lists no open item for it")

    # Collect the printed figures of each bench at each plain corner
    printed = {}
    model_ran = (folder / "spec" / "model").is_dir()
    benches = [bench for bench in SOURCES if any(row.bench == bench for row in spec.rows)]
    if model_ran and "model" not in benches:
        benches.append("model")
    for bench in benches:
        corners = []
        for row in spec.rows:
            if row.bench == bench:
                corners += [value.corner for value in row.values if not value.condition and not value.sample]
        if bench == "model" and model_ran:
            corners = list(spec.corners)
        for corner in dict.fromkeys(corners):
            run_folder = folder / "spec" / bench / corner
            if not run_folder.is_dir():
                raise MeasurementError(f"{run_folder}: run folder of bench {bench} at {corner} not found")
            printed.setdefault(bench, {})[corner] = read_printed(run_folder)

    # Tell a model that has not run from one that should have
    model_rows = [row for row in spec.rows if row.bench == "model"]
    model_pending = [row for row in model_rows if row.pending]
    if not model_ran:
        if any(row.values for row in model_rows):
            raise MeasurementError(f"{folder / 'spec' / 'model'}: values.csv holds model figures, but the model bench's folder is missing")
        if not model_pending:
            raise MeasurementError(
                f"{folder / 'spec' / 'model'}: not found, and no model row is an open item; "
                "the compression and two-tone plots need the model bench"
            )
    return Run(folder=folder, spec=spec, report=report, printed=printed, model_ran=model_ran, model_pending=model_pending)


def read_columns(path, names, rising=True):
    """Columns of a text file with a '#' header that names them in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line for line in path.read_text(encoding="utf-8", errors="replace").splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasurementError(f"{path}:1: expected a header line starting with '#'")
    header = lines[0][1:].replace(",", " ").split()
    positions = [header.index(name) if name in header else -1 for name in names]
    if -1 in positions or positions != sorted(positions):
        raise MeasurementError(f"{path}:1: header '{lines[0]}' does not name the columns {' '.join(names)} in order")
    numbered = [(number, line) for number, line in enumerate(lines[1:], start=2) if not line.startswith("#")]
    data = read_rows(path, numbered, len(names))
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the first column does not rise")
    return data


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    parameters = {}
    for number, line in enumerate(path.read_text(encoding="utf-8", errors="replace").splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, equals, value = text.partition("=")
        if not equals or not name.strip() or not value.strip() or " " in name.strip():
            raise MeasurementError(f"{path}:{number}: expected 'name = value', found '{text}'")
        if name.strip() in parameters:
            raise MeasurementError(f"{path}:{number}: parameter {name.strip()} appears twice")
        parameters[name.strip()] = value.strip()
    if not parameters:
        raise MeasurementError(f"{path}: no parameters")
    return parameters


def read_compression_table(path):
    """Steps of a p1db_table.txt: available power, output power and gain."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: compression table not found")
    lines = path.read_text(encoding="utf-8", errors="replace").splitlines()
    summary = None
    start = None
    for index, line in enumerate(lines):
        match = re.match(r"small-signal gain ([-0-9.]+) dB, input 1 dB compression ([-0-9.]+) dBm", line.strip())
        if match:
            summary = float(match.group(1)), float(match.group(2))
        if line.split()[:3] == ["step", "Pavail", "dBm"]:
            start = index + 1
            break
    if summary is None or start is None:
        raise MeasurementError(f"{path}: no summary line or no step table")
    rows = []
    for number, line in enumerate(lines[start:], start=start + 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            rows.append([float(item) for item in fields[1:4]])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 3:
        raise MeasurementError(f"{path}: fewer than three steps")
    return np.array(rows), summary


def load_curves(run_data):
    """Every curve that the plots need, read before anything is drawn."""
    folder = run_data.folder / "spec"
    corners = run_data.spec.corners
    curves = {"sp": {}, "noise": {}, "model_sp": {}, "model_nf": {}, "parameters": {}}
    for corner in corners:
        progress(TOOL, f"reading the sp and noise runs at {corner}")
        network = read_s2p(folder / "sp" / corner / "lna.s2p")
        check_span(network, *SWEEP_HZ, "sweep")
        curves["sp"][corner] = network
        raw = folder / "noise" / corner / "noise.raw"
        if not raw.is_file():
            raise MeasurementError(f"{raw}: raw file not found")
        plot = read_noise_plot(raw)
        curve = np.array(band_curve(raw, 50.0, plot))
        if curve[0, 0] > BAND_HZ[0] * (1 + TOLERANCE) or curve[-1, 0] < BAND_HZ[1] * (1 - TOLERANCE):
            raise MeasurementError(f"{raw}: noise points do not span {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
        curves["noise"][corner] = curve

    table = folder / "p1db" / "typical" / "p1db_table.txt"
    curves["p1db"], curves["p1db_summary"] = read_compression_table(table)

    if run_data.model_ran:
        for corner in corners:
            progress(TOOL, f"reading the model run at {corner}")
            model = folder / "model" / corner
            network = read_s2p(model / "model.s2p")
            check_span(network, *SWEEP_HZ, "sweep")
            curves["model_sp"][corner] = network
            curves["model_nf"][corner] = read_columns(model / "model_nf.txt", ["frequency_hz", "nf_model_db", "nf_transistor_db"])
            curves["parameters"][corner] = read_parameters(model / "model_parameters.txt")
            if corner == "typical":
                curves["model_compression"] = read_columns(model / "model_compression.txt", ["pavail_dbm", "pout_dbm", "gain_db"])
                curves["two_tone"] = read_columns(model / "model_two_tone.txt", ["frequency_hz", "pout_dbm"])
        names = [set(parameters) for parameters in curves["parameters"].values()]
        if any(item != names[0] for item in names):
            raise MeasurementError(f"{folder / 'model'}: model_parameters.txt names differ between corners")
    return curves


def read_core(run_folder, report_path, size, root):
    """Area, width and height of the drawn core from the core's run, or from --core-size."""
    area = width = height = None
    origin = []
    report_path = Path(report_path)
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text(encoding="utf-8"))
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise MeasurementError(f"{report_path}: not readable JSON ({error})") from None
        figures = report.get("figures", {})
        area = figures.get("lna_core.area_um2")
        width = figures.get("lna_core.width_um")
        height = figures.get("lna_core.height_um")
        if area is not None:
            origin.append(f"the figure lna_core.area_um2 in {display(report_path, root)}")

        # Refuse an area of another layout than the run's
        ours = (read_report(run_folder) or {}).get("inputs", {}).get("build/layout/lna_core.gds")
        theirs = report.get("inputs", {}).get("build/layout/lna_core.gds")
        if area is not None and ours and theirs and ours != theirs:
            raise MeasurementError(f"{report_path}: the core's run read another lna_core.gds than {run_folder}")

        # Read the width and height that the kit's DRC prints
        if width is None:
            for log in sorted((report_path.parent / "drc").glob("*.log")):
                match = DIMENSIONS.search(log.read_text(encoding="utf-8", errors="replace"))
                if match:
                    width, height = float(match.group(1)), float(match.group(2))
                    origin.append(f"the kit's DRC log {display(log, root)}")
                    break

    if size:
        match = re.fullmatch(r"([0-9.]+)x([0-9.]+)", size)
        if not match:
            raise MeasurementError(f"--core-size '{size}' is not WIDTHxHEIGHT in um")
        given = float(match.group(1)), float(match.group(2))
        if width is not None and (abs(width - given[0]) > 0.05 or abs(height - given[1]) > 0.05):
            raise MeasurementError(f"--core-size {size} differs from {width:g} by {height:g} um of {origin[-1]}")
        width, height = given
        origin.append(f"the argument --core-size {size}")
        if area is None:
            area = width * height

    if area is None or width is None:
        raise MeasurementError(
            f"no area or no width and height of the drawn core: {report_path} lacks them; "
            "run signoff/elavo_core.toml or give --core-size WIDTHxHEIGHT"
        )
    if abs(width * height - area) > 0.05 * (width + height) + 0.01:
        raise MeasurementError(f"{width:g} by {height:g} um does not give the area {area:g} um2")
    return float(area), float(width), float(height), origin


def git_commit(root):
    try:
        completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown", False
    if completed.returncode != 0 or not completed.stdout.strip():
        return "unknown", False
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, timeout=30)
    return completed.stdout.strip(), bool(status.stdout.strip())


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def reading(value):
    """Four significant digits, trailing zeros kept."""
    text = f"{value:#.4g}"
    if "e" not in text:
        text = text.rstrip(".")
    return text


def cell(text):
    return str(text).replace("|", "\\|")


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}{unit}"
    return f"at most {number(row.maximum)}{unit}"


def meets(row, value):
    return (row.minimum is None or value >= row.minimum) and (row.maximum is None or value <= row.maximum)


def run_text(row):
    parts = [f"signoff run, bench {row.bench}"]
    if row.corners:
        parts.append(("corner " if len(row.corners) == 1 else "corners ") + ", ".join(row.corners))
    else:
        parts.append("every corner")
    if row.at:
        parts.append(" and ".join(" ".join(item) for item in sorted(_conditions(row.at))))
    if row.samples:
        parts.append(f"mismatch samples 1 to {row.samples}")
    return ", ".join(parts)


def corner_cells(row, corners):
    cells = []
    for corner in corners:
        values = [value.value for value in row.values if value.corner == corner]
        if row.pending:
            cells.append("not measured")
        elif not values:
            cells.append("n/a")
        elif len(values) == 1:
            text = reading(values[0])
            cells.append(text if meets(row, values[0]) else f"{text} (unmet)")
        else:
            text = f"{reading(min(values))} to {reading(max(values))}"
            if row.samples:
                text += f" over {row.samples} samples"
            unmet = sum(not meets(row, value) for value in values)
            cells.append(text if not unmet else f"{text} ({unmet} unmet)")
    return cells


def status_text(row):
    if row.pending:
        text = f"not measured, open item: {row.pending}"
    else:
        failing = list(dict.fromkeys(value.corner for value in row.values if not meets(row, value.value)))
        text = "met" if not failing else "unmet at " + ", ".join(failing)
    return f"{text} (stretch goal)" if row.stretch else text


def printed_about(figure):
    match = STRAP_FIGURE.match(figure)
    if match:
        kind = "resistance" if match.group(2) == "ohm" else "inductance"
        return f"series {kind} of the {match.group(1)} strap"
    return PRINTED_ABOUT.get(figure, "")


def printed_unit(name):
    suffix = name.rsplit("_", 1)[-1].lower()
    return UNIT_SUFFIXES.get(suffix, "") if "_" in name else ""


def results_table(run_data):
    corners = run_data.spec.corners
    header = ["row", "what", "limit", *corners, "source", "run", "status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in run_data.spec.rows:
        cells = [row.name, cell(row.about), limit_text(row), *corner_cells(row, corners), SOURCES[row.bench], run_text(row), cell(status_text(row))]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def printed_table(run_data):
    """Figures that the benches print and no row judges."""
    corners = run_data.spec.corners
    judged = {row.figure for row in run_data.spec.rows}
    header = ["figure", "what", "limit", *corners, "source", "run"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    count = 0
    for bench, by_corner in run_data.printed.items():
        names = list(dict.fromkeys(name for figures in by_corner.values() for name in figures))
        for name in names:
            if f"{bench}.{name}" in judged:
                continue
            unit = printed_unit(name)
            cells = [f"{bench}.{name}" + (f" ({unit})" if unit else ""), cell(printed_about(f"{bench}.{name}")), "none"]
            for corner in corners:
                value = by_corner.get(corner, {}).get(name)
                cells.append("n/a" if value is None else reading(value))
            ran = [corner for corner in corners if corner in by_corner]
            where = "every corner" if len(ran) == len(corners) else ("corner " if len(ran) == 1 else "corners ") + ", ".join(ran)
            cells += [SOURCES[bench], f"signoff run, bench {bench}, {where}"]
            lines.append("| " + " | ".join(cells) + " |")
            count += 1
    return lines, count


def find_row(spec, figure):
    rows = [row for row in spec.rows if row.figure == figure]
    if not rows:
        raise MeasurementError(f"no [[spec]] row judges {figure}, which the current budget quotes")
    return rows[0]


def current_budget(run_data):
    typical = run_data.printed.get("power", {}).get("typical")
    if typical is None:
        raise MeasurementError("the power bench has no run at typical, which the current budget needs")
    missing = [name for name in ("stage1_ma", "stage2_ma", "power_mw") if name not in typical]
    if missing:
        raise MeasurementError(f"{run_data.folder / 'spec' / 'power' / 'typical'}: the logs print no {', '.join(missing)}")
    if "typical" not in run_data.spec.vdd:
        raise MeasurementError("the configuration has no corner named typical")
    vdd = run_data.spec.vdd["typical"]
    references = sum(REFERENCE_MA.values())
    total = typical["power_mw"] / vdd
    remainder = total - typical["stage1_ma"] - typical["stage2_ma"] - references
    budget_total = sum(BUDGET_MA.values())
    lines = [
        "| branch | specification's budget | design at typical |",
        "|---|---|---|",
        f"| stage 1 | {number(BUDGET_MA['stage 1'])} mA | {typical['stage1_ma']:.2f} mA |",
        f"| stage 2 | {number(BUDGET_MA['stage 2'])} mA | {typical['stage2_ma']:.2f} mA |",
        f"| bias references (ibias1 and ibias2) | {number(BUDGET_MA['bias'])} mA | {references:.3f} mA |",
        f"| cascode base divider and other bias paths | | {remainder:.2f} mA |",
        f"| total from the supply | {number(budget_total)} mA | {total:.2f} mA |",
        f"| supply power at {number(vdd)} V | | {typical['power_mw']:.2f} mW |",
    ]
    ip1db = find_row(run_data.spec, "p1db.ip1db_dbm")
    power = find_row(run_data.spec, "power.power_mw")
    reason = CURRENT_REASON.format(
        ip1db_limit=f"{number(ip1db.minimum)} {ip1db.unit}",
        references=number(references),
        excess=number(references - BUDGET_MA["bias"]),
        power_limit=f"{number(power.maximum)} {power.unit}",
    )
    return lines, reason


def _figure(rows, columns, size):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(rows, columns, figsize=size, squeeze=False)
    return pyplot, figure, axes.ravel()


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    pyplot.close(figure)
    progress(TOOL, f"wrote {path} ({path.stat().st_size // 1024} kB)")


def _shade_band(axis):
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.92", zorder=0)


def plot_sparameters(curves, corners, run_label, path):
    pyplot, figure, axes = _figure(1, 3, (12, 3.6))
    for axis, (name, index) in zip(axes, (("S21", (1, 0)), ("S11", (0, 0)), ("S22", (1, 1)))):
        _shade_band(axis)
        for colour, corner in zip(COLOURS, corners):
            network = curves["sp"][corner]
            axis.plot(network.frequency / 1e9, 20 * np.log10(np.abs(network.s[:, index[0], index[1]])), color=colour, label=f"{corner}, extracted")
            model = curves["model_sp"].get(corner)
            if model is not None:
                axis.plot(model.frequency / 1e9, 20 * np.log10(np.abs(model.s[:, index[0], index[1]])), color=colour, linestyle="--", label=f"{corner}, model")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"|{name}| (dB)")
        axis.set_title(name)
        axis.grid(True, linewidth=0.4)
    axes[0].legend(fontsize=7)
    figure.suptitle(run_label, fontsize=8)
    _save(pyplot, figure, path)


def plot_noise(curves, corners, run_label, path):
    columns = 2 if curves["model_nf"] else 1
    pyplot, figure, axes = _figure(1, columns, (5.5 * columns, 3.6))
    for colour, corner in zip(COLOURS, corners):
        curve = curves["noise"][corner]
        axes[0].plot(curve[:, 0] / 1e9, curve[:, 1], color=colour, marker=".", label=corner)
    axes[0].set_title("noise figure, extracted layout")
    if columns == 2:
        for colour, corner in zip(COLOURS, corners):
            data = curves["model_nf"][corner]
            axes[1].plot(data[:, 0] / 1e9, data[:, 2], color=colour, label=f"{corner}, transistors, extracted")
            axes[1].plot(data[:, 0] / 1e9, data[:, 1], color=colour, linestyle="--", label=f"{corner}, model")
        axes[1].set_title("noise figure, model against transistors")
    for axis in axes:
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("noise figure (dB)")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    figure.suptitle(run_label, fontsize=8)
    _save(pyplot, figure, path)


def plot_stability(curves, corners, run_label, path):
    pyplot, figure, axes = _figure(1, 2, (11, 3.6))
    for colour, corner in zip(COLOURS, corners):
        network = curves["sp"][corner]
        axes[0].semilogy(network.frequency / 1e9, rollett_k(network.s), color=colour, label=corner)
        axes[1].plot(network.frequency / 1e9, mu(network.s), color=colour, label=corner)
    for axis, name in zip(axes, ("Rollett K", "mu")):
        axis.axhline(1.0, color="black", linewidth=0.8)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(name)
        axis.set_title(f"{name}, extracted layout")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    figure.suptitle(run_label, fontsize=8)
    _save(pyplot, figure, path)


def plot_compression(curves, limit, run_label, path):
    pyplot, figure, axes = _figure(1, 2, (11, 3.6))
    steps = curves["p1db"]
    gain, point = curves["p1db_summary"]
    model = curves.get("model_compression")
    axes[0].plot(steps[:, 0], steps[:, 1], "o", markersize=3, label="transistor steps, extracted")
    axes[1].plot(steps[:, 0], steps[:, 2], "o", markersize=3, label="transistor steps, extracted")
    if model is not None:
        axes[0].plot(model[:, 0], model[:, 1], "--", label="model")
        axes[1].plot(model[:, 0], model[:, 2], "--", label="model")
    axes[1].axhline(gain - 1.0, color="0.5", linewidth=0.8, label="1 dB below small-signal gain")
    for axis in axes:
        axis.axvline(point, color="tab:green", linewidth=0.8, label=f"IP1dB {point:.2f} dBm")
        axis.axvline(limit, color="tab:red", linewidth=0.8, linestyle=":", label=f"limit {number(limit)} dBm")
        axis.set_xlabel("available input power (dBm)")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("output power (dBm)")
    axes[1].set_ylabel("gain (dB)")
    axes[0].set_title("compression at 60 GHz, typical")
    axes[1].set_title("gain at 60 GHz, typical")
    figure.suptitle(run_label, fontsize=8)
    _save(pyplot, figure, path)


def plot_two_tone(curves, run_label, path):
    pyplot, figure, axes = _figure(1, 2, (10, 3.6))
    data = curves["two_tone"]
    floor = float(np.min(data[:, 1])) - 10.0

    # Draw the whole record, then the tones and their third-order products
    near = np.abs(data[:, 0] - 60e9) <= 0.3e9
    for axis, rows, title in (
        (axes[0], np.ones(len(data), dtype=bool), "whole record"),
        (axes[1], near, "59.7 to 60.3 GHz"),
    ):
        axis.vlines(data[rows, 0] / 1e9, floor, data[rows, 1], linewidth=1.0)
        axis.plot(data[rows, 0] / 1e9, data[rows, 1], "o", markersize=3)
        axis.set_ylim(bottom=floor)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("output power (dBm)")
        axis.set_title(f"two tones at typical, model, {title}")
        axis.grid(True, linewidth=0.4)
    figure.suptitle(run_label, fontsize=8)
    _save(pyplot, figure, path)


def link(target, output):
    return Path(os.path.relpath(Path(target).resolve(), Path(output).resolve().parent)).as_posix()


def display(path, root):
    path = Path(path).resolve()
    try:
        return path.relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def write_datasheet(arguments):
    root = Path(arguments.root)
    folder = Path(arguments.run)
    output = Path(arguments.output)
    plots = Path(arguments.plots)
    layout = root / arguments.layout_plot
    core_report = Path(arguments.core_report) if arguments.core_report else folder.parent / "elavo_core" / "report.json"

    # Read everything before writing anything
    progress(TOOL, f"reading {root / arguments.config}")
    spec = load_spec(root, arguments.config)
    progress(TOOL, f"{len(spec.rows)} rows at corners {', '.join(spec.corners)}")
    progress(TOOL, f"reading the run in {folder}")
    run_data = load_run(folder, spec)
    curves = load_curves(run_data)
    area, width, height, origin = read_core(folder, core_report, arguments.core_size, root)
    progress(TOOL, f"drawn core {width:g} by {height:g} um, {area:g} um2, from {' and '.join(origin)}")
    budget, reason = current_budget(run_data)
    ip1db = find_row(spec, "p1db.ip1db_dbm")
    if not layout.is_file():
        raise MeasurementError(f"{layout}: layout plot not found; make plot draws it")
    commit, dirty = git_commit(root)

    # Draw the plots
    plots.mkdir(parents=True, exist_ok=True)
    run_name = display(folder, root)
    label = f"signoff run {run_name}"
    files = {
        "sparameters": plots / "datasheet_sparameters.png",
        "noise": plots / "datasheet_noise_figure.png",
        "stability": plots / "datasheet_stability.png",
        "compression": plots / "datasheet_compression.png",
    }
    plot_sparameters(curves, spec.corners, f"{label}, benches sp and model" if run_data.model_ran else f"{label}, bench sp", files["sparameters"])
    plot_noise(curves, spec.corners, f"{label}, benches noise and model" if run_data.model_ran else f"{label}, bench noise", files["noise"])
    plot_stability(curves, spec.corners, f"{label}, bench sp", files["stability"])
    plot_compression(curves, ip1db.minimum, f"{label}, benches p1db and model" if run_data.model_ran else f"{label}, bench p1db", files["compression"])
    if run_data.model_ran:
        files["two_tone"] = plots / "datasheet_two_tone.png"
        plot_two_tone(curves, f"{label}, bench model", files["two_tone"])

    # Compose the heading
    report = run_data.report
    if report is None:
        verdict = "The run left no report.json, so no verdict is recorded."
    else:
        stamp = datetime.fromtimestamp((folder / "report.json").stat().st_mtime, tz=timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        verdict = f"Its verdict is SIGNOFF {report.get('verdict', 'unknown')}, and its report.json was written at {stamp}."
    if commit == "unknown":
        tree = "an unknown commit, because git could not read the tree"
    else:
        tree = f"commit {commit}" + (", with uncommitted changes in the tree" if dirty else "")
    lines = [
        "<!-- Generated by elavo/datasheet.py (make datasheet). Do not edit; rerun the generator. -->",
        "",
        "# elavo datasheet",
        "",
        f"This datasheet is generated by `make datasheet` (elavo/datasheet.py) from the sign-off run in "
        f"{run_name}, with the project at {tree}. {verdict}",
        "",
        INTRODUCTION,
        "",
        "## Pins",
        "",
        "| pin | function | bias or allowance |",
        "|---|---|---|",
    ]
    lines += [f"| {pin} | {function} | {bias} |" for pin, function, bias in PINS]
    lines += ["", GROUND_ALLOWANCE, ""]

    # Compose the results
    lines += [
        "## Results",
        "",
        "Every row of the specification is listed with its limit and its value at each corner. "
        "The benches sp, noise, p1db and power simulate the Magic-extracted core (capacitance only) "
        "with the seven coil models, the strap rows are computed from the drawn widths, lengths and via counts, "
        "and the rows of the model bench are figures of the behavioural model, not of the transistors. "
        "Mismatch rows give the range over their samples. A value outside its limit is marked unmet.",
        "",
    ]
    lines += results_table(run_data)
    extra, count = printed_table(run_data)
    lines += ["", "The benches also print the following figures, which no row judges.", ""]
    lines += extra if count else ["No bench prints a figure that no row judges."]
    if not run_data.model_ran:
        reasons = "; ".join(f"{row.name}: {row.pending}" for row in run_data.model_pending)
        lines += ["", f"The model bench has not run, so no model figure is given. The run lists it as open ({reasons})."]

    # Compose the core and the current budget
    lines += [
        "",
        "## Drawn core",
        "",
        f"The drawn core measures {width:.1f} um by {height:.1f} um ({area:,.0f} um2), as read from {' and '.join(origin)}. "
        "The seven coils are placed outside it.",
        "",
        f"![drawn core]({link(layout, output)})",
        "",
        "## Current budget",
        "",
        f"The currents below are printed by the power bench (extracted layout, signoff run {run_name}, corner typical). "
        "The references are the bench currents of ibias1 and ibias2, and the total is the supply power divided by vcc.",
        "",
    ]
    lines += budget
    lines += ["", reason, ""]

    # Compose the plots
    lines += [
        "## Plots",
        "",
        f"Every plot comes from the sign-off run in {run_name}."
        + (" Solid lines are the extracted layout, and dashed lines are the model." if run_data.model_ran else " Every curve is the extracted layout."),
        "",
        f"![S-parameters]({link(files['sparameters'], output)})",
        "",
        "S21, S11 and S22 from 1 to 120 GHz at each corner, extracted layout (bench sp)"
        + (", with the model dashed (bench model). " if run_data.model_ran else ". ")
        + "The shaded band is 57 to 64 GHz.",
        "",
        f"![noise figure]({link(files['noise'], output)})",
        "",
        "Noise figure from 57 to 64 GHz at each corner, extracted layout (bench noise), source at 290 K"
        + (", and the model against the transistors (bench model)." if run_data.model_ran else "."),
        "",
        f"![stability]({link(files['stability'], output)})",
        "",
        "Rollett K and mu from 1 to 120 GHz at each corner, extracted layout (bench sp). Both must stay above 1.",
        "",
        f"![compression]({link(files['compression'], output)})",
        "",
        "Output power and gain against available input power at 60 GHz and typical, "
        "from the transient steps of the extracted layout (bench p1db)"
        + (" and the model's curve (bench model)." if run_data.model_ran else "."),
        "",
    ]
    if run_data.model_ran:
        lines += [
            f"![two-tone spectrum]({link(files['two_tone'], output)})",
            "",
            "Output spectrum of the model for two tones near 60 GHz, 100 MHz apart, at typical (bench model).",
            "",
        ]
    else:
        lines += [
            "The compression plot has no model curve and the two-tone spectrum is not drawn, "
            "because the model bench has not run.",
            "",
        ]

    # Compose the model parameters
    if run_data.model_ran:
        parameters = curves["parameters"]
        names = list(parameters[spec.corners[0]])
        lines += [
            "## Behavioural model",
            "",
            f"The model bench fits these parameters of the Verilog-A model at each corner (signoff run {run_name}, bench model).",
            "",
            "| parameter | " + " | ".join(spec.corners) + " |",
            "|---|" + "---|" * len(spec.corners),
        ]
        lines += [f"| {name} | " + " | ".join(cell(parameters[corner][name]) for corner in spec.corners) + " |" for name in names]
        lines += [""]

    lines += ["## Logic", "", LOGIC, ""]

    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_name(output.name + ".part")
    temporary.write_text("\n".join(lines), encoding="utf-8")
    temporary.replace(output)
    progress(TOOL, f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.datasheet", description="Write the datasheet from a sign-off run")
    parser.add_argument("run", help="run folder that signoff run leaves, for example build/signoff/elavo")
    parser.add_argument("--output", required=True, help="datasheet file to write")
    parser.add_argument("--plots", required=True, help="folder for the PNG plots")
    parser.add_argument("--root", default=".", help="project root, which holds the configuration")
    parser.add_argument("--config", default="signoff/elavo.toml", help="configuration, relative to the root")
    parser.add_argument("--core-report", help="report.json of the core's run (default: elavo_core beside the run folder)")
    parser.add_argument("--core-size", help="width and height of the drawn core in um, as WIDTHxHEIGHT")
    parser.add_argument("--layout-plot", default="doc/lna_core.png", help="layout plot, relative to the root")
    write_datasheet(parser.parse_args(argv))


if __name__ == "__main__":
    run(TOOL, main)
