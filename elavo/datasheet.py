"""Datasheet from a sign-off run"""

import argparse
import csv
import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from functools import cache
from pathlib import Path

import numpy as np

from elavo import MeasurementError
from elavo.cards import parse_value
from elavo.cli import progress, run
from elavo.columns import read_rows
from elavo.noise import band_curve, read_noise_plot
from elavo.sp import db20
from elavo.stability import mu, rollett_k
from elavo.touchstone import read_s2p
from elavo.two_tone import LINES, SPECTRUM_FILE, TONE_DBM, level_tag

TOOL = "elavo.datasheet"
GDS = "build/layout/lna_core.gds"
LOGS = ("run.log", "command.log", "post.log")
DRAWN = ("strap", "ties")
RTL = ("logic",)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})$")
COIL_PINS = re.compile(r"coil (\w+): pins (\w+) and (\w+) are ([0-9.]+) um apart")
COIL_LOSS = re.compile(r"^R1\s+\S+\s+\S+\s+\{6\.28\d*\*([0-9.eE+]+)\*l/([0-9.]+) - max\(", re.MULTILINE)
COIL_DC = re.compile(r"^\.param rdc=(\S+)", re.MULTILINE)

# Test conditions in the header of a corner and in the sp bench's deck
CORNER_KEYS = {
    "process": r"cornerMOSlv\.lib mos_(\w+)", "vcc (V)": r"^\.param vdd=(\S+)", "temperature (C)": r"^\.temp (\S+)",
    "resistors": r"cornerRES\.lib res_(\w+)", "capacitors": r"cornerCAP\.lib cap_(\w+)",
    "HBT": r"cornerHBT\.lib hbt_(\w+)", "vddl (V)": r"^\.param vddl=(\S+)",
}
DECK_KEYS = {name: rf"^\.param .*\b{name}=(\S+)" for name in ("ibias1", "ibias2", "lsupply", "lpin", "lshared", "rsub")}
DECK_KEYS.update(rfeed=r"^rfeed \S+ \S+ (\S+)", z0=r"\bz0 (\S+)")
SWEEP_KEYS = {name: rf"^\.param .*\b{name}=(\S+)" for name in ("steps", "pstart")}
DISCHARGE_KEYS = {name: rf"^\.param .*\b{name}=(\S+)" for name in ("vhbm", "lseries", "lesd_dc")}

# Highest supply at which every static Vce stays at or below the model card's
# 1.6 V at every corner, from the power bench swept in vdd (Design notes,
# section Ratings). No row repeats the sweep.
SUPPLY_MAX_V = 2.7

# Figures that the table of other figures must hold where no row or section shows them
NEEDED = {
    "model": "s21_error_db s21_error_50_db s21_error_70_db card_s21_error_db s11_error_db s22_error_db nf_error_db "
    "nf_error_25_db nf_error_100_db ip1db_error_db gain_ripple_db noise_correlation_real noise_correlation_imag",
    "two_tone": " ".join(f"pout_{line}_{level_tag(level)}_dbm" for level in TONE_DBM for line in LINES),
    "power": "vce_max_v rfout_idle_mv",
    "p1db": "ip1db_dbm",
}
TRANSISTOR_FIGURES = {"nfmin_db", "rn_ohm", "gamma_opt_mag", "gamma_opt_deg"}

PARAMETER_UNITS = (
    (r"_resistance$", "ohm"), (r"_inductance$", "H"), (r"_capacitance$", "F"), (r"conductance$", "S"),
    (r"_current_limit$", "A"), (r"^noise_voltage_", "V/sqrt(Hz)"), (r"^noise_current_", "A/sqrt(Hz)"),
)
PREFIXES = ("a", "f", "p", "n", "u", "m", "", "k", "M", "G")


@dataclass
class Row:
    name: str
    status: str
    pending: str = ""
    about: str = ""
    limit: str = ""
    values: dict = field(default_factory=dict)
    bench: str = ""
    figure: str = ""


def read(path):
    return Path(path).read_text(encoding="utf-8", errors="replace")


def as_number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def engineering(value, unit):
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    power = min(max(math.floor(math.log10(abs(value) / 0.9995) / 3), -6), 3)
    return f"{value / 1000.0**power:.3g} {PREFIXES[power + 6]}{unit}"


def reading(value):
    return f"{value:.4g}"


def intercept_error(run, corner):
    """Model minus transistors of the input third-order intercept at a corner (dB)"""
    return run.figure("model", corner, "iip3_dbm") - run.figure("two_tone", corner, "iip3_dbm")


def table(header, rows):
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"

    return "\n".join([line(header), "|" + "---|" * len(header), *map(line, rows)])


def read_figures(paths, every_line=False):
    """Figures printed as 'name = number', among other lines or in files of nothing else"""
    figures = {}
    for path in paths:
        for number, line in enumerate(read(path).splitlines(), start=1):
            match = FIGURE_LINE.match(line.strip())
            if match and figures.setdefault(match[1], float(match[2])) != float(match[2]):
                raise MeasurementError(f"{path}:{number}: {match[1]} is printed again, as {match[2]}")
            if every_line and line.strip() and not match:
                raise MeasurementError(f"{path}:{number}: not a 'name = number' line")
    return figures


def search(text, patterns, where):
    """First group of each pattern in the text"""
    found = {key: re.search(pattern, text, re.MULTILINE) for key, pattern in patterns.items()}
    if not all(found.values()):
        raise MeasurementError(f"{where}: no {', '.join(key for key, match in found.items() if not match)}")
    return {key: match.group(1) for key, match in found.items()}


class Run:
    def __init__(self, folder):
        self.folder, self.spec = Path(folder), Path(folder) / "spec"
        if not self.spec.is_dir():
            raise MeasurementError(f"{self.spec}: run folder not found")
        try:
            self.report = json.loads(read(self.folder / "report.json"))
            self.items, self.notes = (self.report["checks"]["spec"][key] for key in ("items", "notes"))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise MeasurementError(f"{self.folder / 'report.json'}: no readable spec check ({error})") from None
        self.benches = sorted(path.name for path in self.spec.iterdir() if path.is_dir())
        self.shown, self.missing = set(), {}

    def file(self, bench, corner, name):
        path = self.spec / bench / corner / name
        if not path.is_file():
            raise MeasurementError(f"{path}: not found")
        return path

    @cache
    def figures(self, bench, corner):
        folder = self.spec / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: run folder not found, so bench {bench} did not run at {corner}")
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            raise MeasurementError(f"{folder}: no {', '.join(LOGS)}")
        return read_figures(logs)

    def figure(self, bench, corner, name):
        """A figure that the datasheet shows, or NaN with the reason kept for the list of missing figures"""
        try:
            figures = self.figures(bench, corner)
        except MeasurementError as error:
            self.missing[str(error)] = None
            return math.nan
        if name not in figures:
            self.missing[f"{self.spec / bench / corner}: the bench prints no '{name} = number'"] = None
            return math.nan
        self.shown.add((bench, name))
        return figures[name]

    def source(self, bench, figure=""):
        if bench in DRAWN:
            return "drawn layout"
        if bench in RTL:
            return "RTL in Icarus"
        if bench == "model" and figure not in TRANSISTOR_FIGURES:
            return "model"
        heads = {read(path)[:200] for path in self.spec.glob(f"{bench}/*/cells.spice")}
        kinds = {"extracted layout" if "extracted" in head else "schematic" for head in heads}
        if len(kinds) != 1:
            raise MeasurementError(f"{self.spec / bench}: its cells.spice do not tell the schematic from the layout")
        return kinds.pop()


def read_values(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: not found")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}:1: header is not '{','.join(VALUES_HEADER)}'")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        name, where, value = (fields + [""] * 3)[:3]
        found = values.setdefault(name, {})
        if len(fields) != len(VALUES_HEADER) or not where or where in found or not math.isfinite(as_number(value)):
            raise MeasurementError(f"{path}:{number}: '{','.join(fields)}' is not a row, a new corner, a number, "
                                   "a unit and a netlist")
        found[where] = as_number(value)
    return values


def configured_figures(root):
    """Bench and figure of each row, as the configuration files under signoff/ name them"""
    figures = {}
    for path in sorted((Path(root) / "signoff").glob("*.toml")):
        try:
            rows = tomllib.loads(read(path)).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
        for row in rows:
            bench, _, figure = str(row.get("figure", "")).partition(".")
            if "name" in row and figure:
                figures.setdefault(row["name"], (bench, figure))
    return figures


def cornerless_benches(root):
    """Benches that the configuration files under signoff/ run once, with no_corners"""
    benches = set()
    for path in sorted((Path(root) / "signoff").glob("*.toml")):
        try:
            entries = tomllib.loads(read(path)).get("bench", [])
        except tomllib.TOMLDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
        benches |= {entry["name"] for entry in entries if "name" in entry and "no_corners" in entry}
    return benches


def load_rows(run, configured=None):
    """Rows in the run's order, with signoff's words, limits, verdicts and values"""
    rows = []
    for item in run.items:
        status = {"pass": "met", "fail": f"unmet: {item.get('text', '')}"}.get(item.get("status"), item.get("status"))
        rows.append(Row(item["name"], str(status), pending=item.get("pending", "")))
    for note in run.notes:
        stretch = re.match(r"stretch row (\w+), ([^:]+): (.*)", note)
        if stretch:
            name, state, text = stretch.groups()
            rows.append(Row(name, ("met" if state.startswith("met") else f"unmet: {text}") + " (stretch goal)"))

    # Pair the lines of table.md with the rows, which keep the same order, with the stretch rows last
    listing = run.spec / "table.md"
    lines = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
             for line in (read(listing) if listing.is_file() else "").splitlines() if line.startswith("|")]
    entries = sorted((dict(zip(TABLE_HEADER, line)) for line in lines[2:]),
                     key=lambda entry: entry["Status"].endswith("(stretch)"))
    if not lines or lines[0] != TABLE_HEADER or len(entries) != len(rows):
        raise MeasurementError(f"{listing}: not found, not headed {' | '.join(TABLE_HEADER)}, or not one line for "
                               f"each of the report's {len(rows)} rows")

    values = read_values(run.spec / "values.csv")
    for row, entry in zip(rows, entries):
        row.about, row.limit = entry["Row"], f"{entry['Limit']} {entry['Unit']}".strip()
        row.values = values.pop(row.name, {})
        if not row.values and not row.pending:
            raise MeasurementError(f"{run.spec / 'values.csv'}: row {row.name} has no value and is not pending")
        if row.pending:
            row.status = f"{row.status if row.values else 'not measured'}, open item: {row.pending}"
        if row.values:
            ends = zip((entry["Least"], entry["Greatest"]), (min(row.values.values()), max(row.values.values())))
            if not all(math.isclose(as_number(listed), end, rel_tol=1e-3, abs_tol=1e-9) for listed, end in ends):
                raise MeasurementError(f"{listing}: the line of row {row.name} does not hold its values")
            row.bench, row.figure = place(run, row, configured or {})
    if values:
        raise MeasurementError(f"{run.spec / 'values.csv'}: rows {', '.join(values)} are not in the report")
    return rows


def place(run, row, configured):
    """Bench and figure that printed every value of the row"""
    candidates = None
    for where, value in row.values.items():
        folder = where.replace(" ", "_").replace("=", "_")
        found = {(bench, name) for bench in run.benches if (run.spec / bench / folder).is_dir()
                 for name, figure in run.figures(bench, folder).items()
                 if math.isclose(figure, value, rel_tol=1e-5, abs_tol=1e-12)}
        candidates = found if candidates is None else candidates & found

    # Take the configured figure where it printed the values, because figures
    # such as logic.failures share no word with their row.
    if configured.get(row.name) in candidates:
        return configured[row.name]

    # Tell apart benches that print the same number, such as a zero, by the words of the row's name
    if len({bench for bench, _ in candidates}) > 1:
        candidates = {(bench, name) for bench, name in candidates if set(row.name.split("_")) & set(name.split("_"))}
    benches = sorted({bench for bench, _ in candidates})
    if len(benches) != 1:
        raise MeasurementError(f"{run.spec}: the values of row {row.name} are printed by "
                               f"{' and '.join(benches) or 'no bench'}, so its source is unknown")
    return benches[0], " or ".join(sorted(name for _, name in candidates))


def coil_dc_range(root):
    """Lowest and highest share of a coil's 60 GHz loss that it keeps at DC, from the configuration's files"""
    shares = []
    for end in ("low", "high"):
        path = Path(root) / "benches" / "coil_dc" / f"{end}.sp"
        found = COIL_DC.search(read(path))
        if found is None:
            raise MeasurementError(f"{path}: no .param rdc=")
        shares.append(parse_value(found.group(1), path))
    return tuple(shares)


def read_paths(text, folder):
    """{coil: (ohm, henry)} of the drawn paths in the simulated strap cell, following the cells' includes"""
    for target in re.findall(r'^\.include\s+"?([^"\s]+)"?', text, re.MULTILINE | re.IGNORECASE):
        path = Path(target) if Path(target).is_absolute() else folder / target
        if path.is_file():
            text += "\n" + read(path)
    body = re.search(r"^\.subckt lna_straps .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise MeasurementError(f"{folder}: the netlist holds no .subckt lna_straps")
    elements = dict(re.findall(r"^([rl]_\w+)\s+\S+\s+\S+\s+(\S+)\s*$", body.group(0), re.MULTILINE))
    paths = {}
    for name, value in elements.items():
        if name.startswith("r_") and f"l_{name[2:]}" in elements:
            coil = name[2:]
            paths[coil] = (parse_value(value, f"path {name}"), parse_value(elements[f"l_{coil}"], f"path l_{coil}"))
    return paths


def read_coils(run, corner, shares):
    """Coil instances of the simulated lna, with their parameters, drawn paths, loss, DC resistance and pins"""
    folder = run.spec / "sp" / corner
    text = "\n".join(read(folder / name) for name in ("cells.spice", "run.sp") if (folder / name).is_file())
    paths = read_paths(text, folder)
    body, loss = re.search(r"^\.subckt lna (.*?)^\.ends", text, re.MULTILINE | re.DOTALL), COIL_LOSS.search(text)
    if body is None or loss is None:
        raise MeasurementError(f"{folder}: the netlist holds no .subckt lna, or no coil with R1 {{6.283*F*l/Q - max(...) + rstrap}}")
    frequency, quality = float(loss.group(1)), float(loss.group(2))
    defaults = dict(re.findall(r"(\w+)=(\S+)", re.sub(r"\n\+", " ", body.group(1)).splitlines()[0]))
    pins = {coil: (first, second, gap) for coil, first, second, gap in
            COIL_PINS.findall(read(run.file("strap", corner, "command.log")))}
    coils = {}
    for coil, parameters in re.findall(r"^x(\w+)\s+\S+\s+\S+\s+coil\s+(.*(?:\n\+.*)*)$", body.group(1), re.MULTILINE):
        given = dict(re.findall(r"(\w+)=(\S+)", parameters.replace("\n+", " ")))
        values = {key: parse_value(defaults.get(value.strip("{}"), value), f"coil {coil}")
                  for key, value in given.items() if key != "rdc"}
        if coil not in pins or coil not in paths or {"l", "rdc"} - {*values, *given}:
            raise MeasurementError(f"coil {coil}: no l or rdc in the netlist, no drawn path in lna_straps, "
                                   f"or no pins in the strap log")
        values["rstrap"], values["lstrap"] = values.get("rstrap", 0.0) + paths[coil][0], \
            values.get("lstrap", 0.0) + paths[coil][1]
        resistance = 2 * math.pi * frequency * values["l"] / quality
        if given["rdc"] == "{rdc}":
            direct = [share * resistance + values["rstrap"] for share in shares]
        elif "lesd_dc" in given["rdc"]:
            direct = [parse_value(defaults["lesd_dc"], f"coil {coil}") + values["rstrap"]]
        else:
            raise MeasurementError(f"coil {coil}: rdc={given['rdc']} is neither {{rdc}} nor set from lesd_dc")
        coils[coil] = dict(values, resistance=resistance + values["rstrap"], direct=direct, quality=quality,
                           frequency=frequency, pins=pins[coil][:2], gap=pins[coil][2])
    return coils


def read_columns(path, header, width=None):
    """Numbers under the line that names their columns, with or without '#'"""
    lines = [(number, line) for number, line in enumerate(read(path).splitlines(), start=1) if line.strip()]
    start = next((index for index, (_, line) in enumerate(lines) if line.lstrip("#").split() == header.split()), None)
    if start is None:
        raise MeasurementError(f"{path}: no header line '{header}'")
    return read_rows(path, lines[start + 1:], width or len(header.split()))


def parameter_text(name, value):
    unit = next((unit for pattern, unit in PARAMETER_UNITS if re.search(pattern, name)), None)
    if unit is None:
        raise MeasurementError(f"model parameter {name} has no known unit")
    return engineering(value, unit)


def read_curves(run, corners, kinds):
    """Curves of each plot's panels, as x, y, style, colour and label"""
    panels = {}

    def add(panel, x, y, style, colour, label):
        panels.setdefault(panel, []).append((x, y, style, colour, label))

    for index, corner in enumerate(corners):
        progress(TOOL, f"reading the curves at {corner}")
        colour, noise = f"C{index}", run.file("noise", corner, "noise.raw")
        sp, model = read_s2p(run.file("sp", corner, "lna.s2p")), read_s2p(run.file("model", corner, "model.s2p"))
        nf = np.array(band_curve(noise, 50.0, read_noise_plot(noise)))
        model_nf = read_columns(run.file("model", corner, "model_nf.txt"), "frequency_hz nf_model_db nf_transistor_db")
        gain = read_columns(run.file("p1db", corner, "p1db_table.txt"), "step Pavail dBm Pout dBm gain dB drop dB", 5)
        model_gain = read_columns(run.file("model", corner, "model_compression.txt"), "pavail_dbm pout_dbm gain_db")

        # Leave the model out of S12, because it has no reverse path
        for network, style, label in ((sp, "-", kinds["sp"]), (model, "--", "model")):
            for name, i, j in (("S21", 1, 0), ("S11", 0, 0), ("S22", 1, 1), ("S12", 0, 1))[:4 if style == "-" else 3]:
                add(f"|{name}| (dB)", network.frequency / 1e9, db20(network.s[:, i, j]), style, colour,
                    f"{corner}, {label}")
        add("Rollett K", sp.frequency / 1e9, rollett_k(sp.s), "-", colour, corner)
        add("mu", sp.frequency / 1e9, mu(sp.s), "-", colour, corner)
        add("noise figure (dB)", nf[:, 0] / 1e9, nf[:, 1], "-", colour, f"{corner}, {kinds['noise']}")
        add("noise figure (dB)", model_nf[:, 0] / 1e9, model_nf[:, 1], "--", colour, f"{corner}, model")
        add("gain (dB)", gain[:, 1], gain[:, 3], "o", colour, f"{corner}, {kinds['p1db']}")
        add("gain (dB)", model_gain[:, 0], model_gain[:, 2], "--", colour, f"{corner}, model")

    # Keep the spectrum within two and a half tone spacings of the tones
    data = read_columns(run.file("two_tone", corners[0], SPECTRUM_FILE), "frequency_hz pout_dbm")
    low, high = sorted(data[np.argsort(data[:, 1])[-2:], 0])
    near = data[np.abs(data[:, 0] - (low + high) / 2) <= 2.5 * (high - low)]
    add("output power (dBm)", near[:, 0] / 1e9, near[:, 1], "|", "C0", "tones and products")
    return panels


def draw(path, title, panels):
    """One plot of panels side by side, each named by its y axis"""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(panels), figsize=(3.6 * len(panels) + 1.6, 3.6), squeeze=False)
    for axis, (name, curves) in zip(axes.ravel(), panels.items()):
        for x, y, style, colour, label in curves:
            if style == "|":
                axis.vlines(x, y.min() - 10, y, color=colour, linewidth=1.2, label=label)
            else:
                axis.plot(x, y, style, markersize=2, color=colour, label=label)
        if name in ("Rollett K", "mu"):
            axis.axhline(1.0, color="black", linewidth=0.8)
        axis.set(xlabel="available input power (dBm)" if name == "gain (dB)" else "frequency (GHz)", ylabel=name,
                 yscale="log" if name == "Rollett K" else "linear")
        axis.grid(True, linewidth=0.4)
        axis.legend(fontsize=6)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)
    progress(TOOL, f"wrote {path}")


def read_area(path, report):
    try:
        core = json.loads(read(path))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: the core's run left no readable report ({error})") from None
    areas = [value for key, value in core.get("figures", {}).items() if key.endswith("lna_core.area_um2")]
    if len(areas) != 1 or core.get("inputs", {}).get(GDS) != report.get("inputs", {}).get(GDS):
        raise MeasurementError(f"{path}: no figure lna_core.area_um2, or the core's run read another {GDS}")
    return float(areas[0])


def corner_cell(row, corner):
    """Value of a row at a corner, or the range over its ground cases or mismatch samples"""
    found = [value for where, value in row.values.items() if where.split()[0] == corner]
    if not found:
        return "n/a" if row.values else "not measured"
    if len(found) == 1:
        return reading(found[0])
    kind = "samples" if any(" sample " in f" {where} " for where in row.values) else "cases"
    return f"{reading(min(found))} to {reading(max(found))} ({len(found)} {kind})"


def ground_cases(rows, prefix):
    """Ground inductances and substrate feeds of the rows named prefix*, and signoff's verdict on them"""
    chosen = [row for row in rows if row.name.startswith(prefix)]
    pairs = [pair.split("=") for row in chosen for where in row.values for pair in where.split()[1:] if "=" in pair]
    cases = {key: {parse_value(value, f"row {prefix}*") for name, value in pairs if name == key} for key, _ in pairs}
    if not chosen or {"lpin", "lshared"} - set(cases):
        raise MeasurementError(f"the run has no row {prefix}* with lpin and lshared in its conditions")
    text = {key: " to ".join(f"{value * 1e12:g}" for value in sorted({min(cases[key]), max(cases[key])})) + " pH"
            for key in ("lpin", "lshared")}
    text["rsub"] = " and ".join(f"{value:g}" for value in sorted(cases.get("rsub", {0.0}))) + " ohm"
    unmet = [row.name for row in chosen if row.status != "met"]
    verdict = f"{', '.join(unmet)} unmet" if unmet else "every one met"
    names = ", ".join(row.name for row in chosen)
    return text, (f"signoff judged {names} over these cases at every corner, with the three pins moved together, "
                  f"and found {verdict}.")


def write_datasheet(arguments):
    root, output, plots = Path(arguments.root), Path(arguments.output), Path(arguments.plots)
    run = Run(arguments.run)
    folder, top = run.folder.resolve(), root.resolve()
    name = folder.relative_to(top).as_posix() if folder.is_relative_to(top) else str(run.folder)

    # Read the run before writing anything
    progress(TOOL, f"reading the run in {name}")
    configured = configured_figures(root)
    once = cornerless_benches(root)
    rows = load_rows(run, configured)
    corners = list(dict.fromkeys(where.split()[0] for row in rows for where in row.values))
    settings = {}
    for corner in corners:
        headers = {read(path) for path in run.spec.glob(f"*/{corner}/header.spice")}
        settings[corner] = search(headers.pop() if len(headers) == 1 else "", CORNER_KEYS,
                                  f"{run.spec}/*/{corner}/header.spice (one header for every bench)")
    deck_file = run.file("sp", corners[0], "run.sp")
    deck = {key: parse_value(value, deck_file) for key, value in search(read(deck_file), DECK_KEYS, deck_file).items()}
    shares = coil_dc_range(root)
    coils = read_coils(run, corners[0], shares)
    sweep_file = run.file("p1db", corners[0], "run.sp")
    sweep = {key: parse_value(value, sweep_file) for key, value in search(read(sweep_file), SWEEP_KEYS, sweep_file).items()}
    input_max = sweep["pstart"] + sweep["steps"] - 1
    pulses = sorted((run.spec / "discharge").glob(f"{corners[0]}*/run.sp"))
    if not pulses:
        raise MeasurementError(f"{run.spec / 'discharge'}: no run of the discharge bench at {corners[0]}")
    pulse = {key: parse_value(value, pulses[0]) for key, value in search(read(pulses[0]), DISCHARGE_KEYS, pulses[0]).items()}
    area = read_area(arguments.core_report or run.folder.parent / "elavo_core" / "report.json", run.report)
    layout = root / arguments.layout_plot
    if not layout.is_file():
        raise MeasurementError(f"{layout}: layout plot not found; make plot draws it")
    kinds = {bench: run.source(bench) for bench in ("sp", "noise", "p1db", "power", "two_tone")}
    transistors = run.source("model", "nfmin_db")
    curves = read_curves(run, corners, kinds)
    parameters = {corner: read_figures([run.file("model", corner, "model_parameters.txt")], every_line=True)
                  for corner in corners}
    variants = {}
    for text in arguments.variant:
        end, equals, place = text.partition("=")
        if not equals:
            raise MeasurementError(f"--variant {text}: expected END=FOLDER")
        variants[end] = Run(place)
    if set(variants) != {"low", "high"}:
        raise MeasurementError("the datasheet needs the runs at both ends of the coil DC-resistance range "
                               "(--variant low=FOLDER --variant high=FOLDER)")
    span, range_status = ground_cases(rows, "ground_range")
    tie, tie_status = ground_cases(rows, "ground_tie")
    tone = run.figure("two_tone", corners[0], "spectrum_tone_dbm")
    vcc = {corner: float(settings[corner]["vcc (V)"]) for corner in corners}

    def link(path):
        return Path(os.path.relpath(path.resolve(), output.resolve().parent)).as_posix()

    def per_corner(columns):
        """Table of one line a corner, each column a figure (bench, name) or a function of the corner"""
        cells = [[column(corner) if callable(column) else run.figure(column[0], corner, column[1])
                  for column in columns.values()] for corner in corners]
        return table(["corner", *columns], [[corner, *map(reading, line)] for corner, line in zip(corners, cells)])

    # Compose the tables
    judged = [[row.name, row.about, row.limit, *(corner_cell(row, corner) for corner in corners),
               f"{run.source(row.bench, row.figure)}, bench {row.bench} ({row.figure})" if row.bench else "not run",
               row.status] for row in rows]
    noise = per_corner({"NFmin (dB)": ("model", "nfmin_db"), "Rn (ohm)": ("model", "rn_ohm"),
                        "magnitude of Gamma opt": ("model", "gamma_opt_mag"),
                        "angle of Gamma opt (deg)": ("model", "gamma_opt_deg")})
    intercept = per_corner({"IIP3, transistors (dBm)": ("two_tone", "iip3_dbm"),
                            "IM3 slope (dB/dB)": ("two_tone", "im3_slope"), "IIP3, model (dBm)": ("model", "iip3_dbm"),
                            "model minus transistors (dB)": lambda corner: intercept_error(run, corner)})
    coil_table = table(
        ["coil", "pins", "gap (um)", "value", "drawn path carried", "Q", "loss at Q", "DC resistance",
         *(f"DC current, {corner} (mA)" for corner in corners)],
        [[coil, " and ".join(values["pins"]), values["gap"], engineering(values["l"], "H"),
          f"{engineering(values['lstrap'], 'H')} and {values['rstrap']:.3g} ohm",
          f"{values['quality']:g} at {values['frequency'] / 1e9:g} GHz", f"{values['resistance']:.3g} ohm",
          " to ".join(f"{value:.3g}" for value in values["direct"]) + " ohm",
          *(reading(run.figure("power", corner, f"{coil}_dc_ma")) for corner in corners)]
         for coil, values in coils.items()])
    straps = [key[6:-4] for key in run.figures("strap", corners[0]) if re.fullmatch(r"strap_\w+_ohm", key)]
    strap_table = table(
        ["strap", *(f"R, {corner} (ohm)" for corner in corners), *(f"L, {corner} (pH)" for corner in corners)],
        [[strap, *(reading(run.figure("strap", corner, f"strap_{strap}_{unit}")) for unit in ("ohm", "ph")
                   for corner in corners)] for strap in straps])
    supply = per_corner({"stage 1 (mA)": ("power", "stage1_ma"), "stage 2 (mA)": ("power", "stage2_ma"),
                         "supply (mA)": lambda corner: run.figure("power", corner, "power_mw") / vcc[corner],
                         "power (mW)": ("power", "power_mw"), "ibias1 (V)": ("power", "ibias1_v"),
                         "ibias2 (V)": ("power", "ibias2_v")})
    ends = {"low": (variants["low"], shares[0]), "middle": (run, None), "high": (variants["high"], shares[1])}
    ranged = table(
        ["coil DC resistance", "corner", "stage 1 (mA)", "stage 2 (mA)", "power (mW)", "rows unmet", "verdict"],
        [[end if share is None else f"{end} (rdc = {share:g})", corner,
          *(reading(other.figure("power", corner, name)) for name in ("stage1_ma", "stage2_ma", "power_mw")),
          ", ".join(row.name for row in load_rows(other, configured) if row.status.startswith("unmet")) or "none",
          f"SIGNOFF {other.report.get('verdict', 'unknown')}"]
         for end, (other, share) in ends.items() for corner in corners])
    for other in variants.values():
        if other.missing:
            raise MeasurementError(f"{other.folder} lacks figures:\n" + "\n".join(other.missing))
    model = table(["parameter", *corners], [[key, *(parameter_text(key, parameters[corner][key]) for corner in corners)]
                                           for key in parameters[corners[0]]])

    # List the other figures of the benches, which no table above and no row at every corner shows
    run.shown |= {(row.bench, key) for row in rows if set(corners) <= set(row.values)
                  for key in row.figure.split(" or ")}
    others = []
    for bench in dict.fromkeys([row.bench for row in rows if row.bench] + run.benches):
        printed = [key for corner in corners if (run.spec / bench / corner).is_dir()
                   for key in run.figures(bench, corner)]
        for key in dict.fromkeys(NEEDED.get(bench, "").split() + printed):
            if (bench, key) not in run.shown:
                # A bench without corners runs once, in the first corner's folder
                kept = corners[:1] if bench in once else corners
                others.append([key, bench, *(reading(run.figure(bench, corner, key)) if corner in kept else "once"
                                             for corner in corners), run.source(bench, key)])
    if run.missing:
        raise MeasurementError(f"the run lacks {len(run.missing)} figures or folders:\n" + "\n".join(run.missing))

    # Compose the datasheet
    stamp = datetime.fromtimestamp((run.folder / "report.json").stat().st_mtime, tz=timezone.utc)
    gds = run.report.get("inputs", {}).get(GDS, "unknown")
    lpin, lshared = deck["lpin"] * 1e12, deck["lshared"] * 1e12
    bias = f"{deck['ibias1'] * 1e3:g} mA into ibias1 and {deck['ibias2'] * 1e3:g} mA into ibias2"
    esd = next(coil for coil, values in coils.items() if "rfin" in values["pins"])
    esd_path = f"{coils[esd]['pins'][1]} through {esd} (at most {coils[esd]['direct'][0]:.3g} ohm at DC)"
    supplies = f"{min(vcc.values()):g} to {max(vcc.values()):g} V"
    blocks = [
        f"<!-- Generated by elavo/datasheet.py (make datasheet) from the sign-off run in {name}. "
        "Do not edit; rerun the generator. -->",
        "# elavo datasheet",
        "elavo is a low-noise amplifier for 57 to 64 GHz in IHP SG13G2, for the receive front end of a short-range "
        "multi-gigabit radio. Two npn13G2 cascode stages amplify the signal of a 50 ohm source into a 50 ohm mixer "
        "input. The first stage is inductively degenerated and matched for noise and power at once, and the second "
        "stage sets the gain, the output match and the compression. Each stage copies its current from its own "
        "reference pin. The drawn core holds only kit devices (npn13G2, cap_cmim and rppd). The seven coils are placed "
        "outside it between pin pairs on its bottom edge, and the simulations model them as lumped coils. Each stage "
        "returns to its own ground pin (vss1, vss2), and every substrate tie is on a third pin (vsub).",
        f"Every figure here comes from the sign-off run in {name}, whose report was written at "
        f"{stamp:%Y-%m-%d %H:%M} UTC with the verdict SIGNOFF {run.report.get('verdict', 'unknown')}, on the drawn "
        f"core with SHA-256 {gds[:16]}. Each figure names its source: the model, the schematic, the extracted layout "
        "(the core as Magic extracts it, capacitance only, with the seven coil models) or the drawn layout (paths "
        "computed from the drawn widths, lengths and vias).",
        "## Test conditions",
        "Every bench runs at each of these corners.",
        table(["corner", *CORNER_KEYS], [[corner, *settings[corner].values()] for corner in corners]),
        f"The testbenches feed vcc through {deck['rfeed']:g} ohm and {deck['lsupply'] * 1e9:g} nH. Each ground pin "
        f"is joined through {lpin:g} pH and the three through {lshared:g} pH shared, with {deck['rsub']:g} ohm in "
        f"series with vsub's feed. The ports are {deck['z0']:g} ohm. The bias currents, {bias}, are sourced from the "
        "supply.",
        "## Pins",
        table(["pin", "function", "bias or allowance"], [
            ["rfin", "RF input from a 50 ohm source", f"DC path to {esd_path}, Cin blocks DC toward Q1"],
            ["rfout", "RF output into a 50 ohm mixer input", "DC blocked by Cout"],
            ["ibias1", "stage 1 reference current, sourced from the supply", f"{deck['ibias1'] * 1e3:g} mA"],
            ["ibias2", "stage 2 reference current, sourced from the supply", f"{deck['ibias2'] * 1e3:g} mA"],
            ["vcc", "supply", f"{supplies} over the corners"],
            ["vss1", "stage 1 ground", f"{span['lpin']}, the same on all three ground pins"],
            ["vss2", "stage 2 ground", f"{span['lpin']}, the same on all three ground pins"],
            ["vsub", "substrate", f"{span['lpin']}, the same on all three ground pins, {span['rsub']} in series"],
        ]),
        "## Absolute maximum ratings",
        "Stress beyond these ratings may damage the core or leave a device outside the range that its model covers. "
        "Every rating holds at every corner and at both ends of the coils' DC-resistance range.",
        table(["parameter", "rating", "held by"], [
            ["supply vcc", f"{SUPPLY_MAX_V:g} V", "power bench swept in vdd, every static Vce at or below 1.6 V "
             "(extracted layout)"],
            ["RF input power, continuous wave, high gain", f"{input_max:g} dBm available",
             f"row vce_peak, bench p1db ({kinds['p1db']})"],
            ["discharge at rfin, human-body model, unpowered", f"{pulse['vhbm'] / 1e3:g} kV, both polarities",
             f"rows discharge_q1_vbe, discharge_vbe and discharge_cin, bench discharge ({run.source('discharge')}), "
             f"with Lesd at {pulse['lesd_dc']:g} ohm"],
            ["temperature, operating", f"{min(float(s['temperature (C)']) for s in settings.values()):g} to "
             f"{max(float(s['temperature (C)']) for s in settings.values()):g} C", "every row at the corners"],
        ]),
        f"The discharge rating needs Lesd with its pad route to have at most {pulse['lesd_dc']:g} ohm of DC "
        "resistance, to carry 1.3 A for 150 ns, and to be tapped at the pad rather than on the core's rfin pin. The "
        f"bench's pulse network has {engineering(pulse['lseries'], 'H')} in series, which gives a rise of about 9 ns. "
        "A tester whose pulse rises in 2 ns, the fastest that the human-body-model standard allows, takes Q1's "
        "reverse base-emitter voltage past its breakdown (Design notes, section Discharge at rfin).",
        "## Results",
        "These are the specification's rows as signoff judged them in this run. A row run over several ground cases "
        "or mismatch samples gives the range of its values at each corner. The status is signoff's own.",
        table(["row", "what", "limit", *corners, "source", "status"], judged),
        "## Bench figures",
        "The benches also print these figures at every corner. A figure's name ends in its unit, if it has one, and "
        "a two-tone figure's name gives its tone level (m36 for -36 dBm a tone). The model's errors compare the model "
        "with the transistors at the same corner.",
        table(["figure", "bench", *corners, "source"], others),
        "## Noise parameters",
        f"The model bench simulates the transistors ({transistors}) for their noise parameters at 60 GHz.",
        noise,
        "## Intercept",
        f"The input third-order intercept is the two_tone bench's figure on the transistors ({kinds['two_tone']}), "
        "with the model's own intercept (bench model) beside it.",
        intercept,
        "## Coils",
        "Each coil is drawn outside the core between its two pins. Its value is the design value of the simulated "
        f"netlist ({corners[0]} run of bench sp), and the drawn path inside the core that it closes lies in series "
        f"with it in the strap cell lna_straps, given here at {corners[0]}; every bench takes the corner's own cell. The "
        "model's loss at the design frequency is fixed by Q. A real coil keeps only a share of that loss at DC, "
        f"from {shares[0]:g} to {shares[1]:g} in the model, so a coil that carries DC may have any DC resistance in "
        "the range given, drawn path included. The references' ballasts replicate the emitter paths at the middle "
        "of that range, and every row holds at both ends of it (section Coil DC resistance). Lesd must have a low "
        "DC resistance of its own, because it carries a discharge at rfin (section Absolute maximum ratings). Pins "
        f"and gaps come from the strap bench (drawn layout), and DC currents from the power bench ({kinds['power']}).",
        coil_table,
        "The strap bench computes the series resistance and inductance of each drawn path (drawn layout).",
        strap_table,
        "## Coil DC resistance",
        f"The whole configuration is run again with every coil that carries DC at the low end (rdc = {shares[0]:g}) "
        f"and at the high end (rdc = {shares[1]:g}) of its DC-resistance range, in {variants['low'].folder.as_posix()} "
        f"and {variants['high'].folder.as_posix()}. The table gives the stage currents and the power of each run "
        "(bench power, extracted layout), the rows that it did not meet and its verdict.",
        ranged,
        "## Integration",
        f"The three ground pins may each have {span['lpin']}, the same on all three, and they meet the ground of "
        "the RF ports and of "
        f"the bias sources through {span['lshared']} shared, with {span['rsub']} in series with vsub's feed. You may "
        f"instead tie the three pins together, which leaves {tie['lpin']} on each, and join the tie to that ground "
        f"through {tie['lshared']}. At fast, S22 misses its row when vss1 and vss2 have 10 pH and vsub has 0.1 pH. "
        "With the drawn paths that ride in no coil cut in, K at fast falls under 1 over the ground range, also with "
        "0.1 pH on each pin, and S22 misses its row at 30 ohm in vsub's feed (Design notes, section Ground range). "
        f"In this run {range_status} For the tie {tie_status}",
        f"Feed vcc at {supplies}. The table gives the power bench's stage currents and power, the supply current (the "
        f"power over the corner's supply, references included) and the voltage of each reference pin "
        f"({kinds['power']}).",
        supply,
        "The specification's current budget is 3 mA for stage 1, 4 mA for stage 2 and 0.5 mA of bias, about 15 mW at "
        "2.0 V. Stage 2 runs at 8.3 mA instead, because 4 mA cannot meet S22, the gain at the slow corner and the "
        "compression point together, and the integrator's ground range needs a larger Le2. The reference currents "
        "and the cascode divider add about 1.3 mA.",
        f"The bias sources must deliver {bias} with the pins at the voltages above. The testbenches' current sources "
        "are noiseless. A rerun of the noise bench at typical with a white noise current of 40.7 pA/sqrt(Hz) into "
        "ibias1 raised the noise figure at 60 GHz by 0.019 dB, and into ibias2 by 0.005 dB (Design notes, section "
        "Bias source noise). Noise of the sources at low frequencies, which modulates the stage currents, was not run.",
        f"rfin has a DC path to {esd_path}, which discharges the input pad (section Absolute maximum ratings).",
        "Simulate the amplifier with the strap cell of the corner that the kit's models are set to, "
        "cells/straps/CORNER.sp beside cells/lna.sp, because the drawn paths' resistance follows the metal corner "
        "and the temperature.",
        "Metal density was counted on the core alone (Design notes, section Density). It is indicative only, "
        "because the density rules are chip-wide. Metal5 is at 70.5 percent against a 60 percent maximum because of "
        "the MIM bottom plates, and TopMetal1 is at 69.8 percent against its 70 percent maximum. Metal1 to "
        "Metal4 are far below their 35 percent minimum, so the chip's fill must bring them up. Keep fill off c2, c4, "
        "b1, in1 and the coil pins, because fill there moves the tune.",
        "## Behavioural model",
        f"The model bench fits the Verilog-A model to the transistors ({transistors}) at each corner, with these "
        "parameters.",
        model,
        "Load the compiled model with `pre_osdi`, then a corner's card, which defines the model lna_fit, and place it:",
        "    .lib model/lna_cards.lib slow\n    n1 rfin rfout 0 lna_fit",
        "The S21 error of each shipped card against the transistors is card_s21_error_db of the model bench.",
        "## Drawn core",
        f"The drawn core covers {area:,.0f} um2 (figure lna_core.area_um2 of the core's run, drawn layout). The coils "
        "are outside it.",
        f"![drawn core]({link(layout)})",
        "## Plots",
        f"Every plot comes from the sign-off run in {name}.",
    ]

    # Draw the plots
    setup = f"{deck['z0']:g} ohm ports, ground pins {lpin:g} pH each and {lshared:g} pH shared"

    def against_model(bench, style="solid"):
        return f"{kinds[bench]} (bench {bench}, {style}) and model (bench model, dashed)"

    jobs = (
        ("sparameters", "S-parameters at every corner", ("|S21| (dB)", "|S11| (dB)", "|S22| (dB)", "|S12| (dB)"),
         f"S21, S11, S22 and S12 at every corner, {against_model('sp')}."),
        ("noise_figure", "noise figure at every corner, 50 ohm source at 290 K", ("noise figure (dB)",),
         f"Noise figure from 57 to 64 GHz, {against_model('noise')}."),
        ("stability", "stability at every corner", ("Rollett K", "mu"),
         f"Rollett K and mu at every corner, {kinds['sp']} (bench sp)."),
        ("compression", "gain at 60 GHz at every corner", ("gain (dB)",),
         f"Gain against available input power at 60 GHz, {against_model('p1db', 'points')}."),
        ("two_tone", f"two tones of {tone:g} dBm each, {corners[0]}", ("output power (dBm)",),
         f"Output spectrum around the two tones of {tone:g} dBm each at {corners[0]}, {kinds['two_tone']} "
         "(bench two_tone)."),
    )
    plots.mkdir(parents=True, exist_ok=True)
    for key, title, panels, caption in jobs:
        path = plots / f"datasheet_{key}.png"
        draw(path, f"{title}\n{setup}", {panel: curves[panel] for panel in panels})
        blocks += [f"![{key.replace('_', ' ')}]({link(path)})", caption]

    # Write the blocks a blank line apart
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n\n".join(blocks) + "\n", encoding="utf-8")
    progress(TOOL, f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elavo.datasheet",
                                     description="Write the datasheet from a sign-off run")
    parser.add_argument("run", help="run folder of signoff run, for example build/signoff/elavo")
    parser.add_argument("--output", required=True, help="datasheet file to write")
    parser.add_argument("--plots", required=True, help="folder for the PNG plots")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--core-report",
                        help="report.json of the core's run (default: elavo_core beside the run folder)")
    parser.add_argument("--layout-plot", default="doc/lna_core.png", help="layout plot, relative to the root")
    parser.add_argument("--variant", action="append", default=[], metavar="END=FOLDER",
                        help="run folder of the configuration at one end of the coil DC-resistance range")
    write_datasheet(parser.parse_args(argv))


if __name__ == "__main__":
    run(TOOL, main)
