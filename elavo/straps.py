"""Strap resistance and inductance"""

import argparse
import ast
import math
import os
import re
from collections import namedtuple

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run

TOOL = "elavo.straps"
HEADER = ("strap", "layer", "width_um", "length_um", "vias", "current")
PIN_HEADER = ("pin", "layer", "x1_um", "y1_um", "x2_um", "y2_um")
REQUIRED = (
    "b1", "e1", "b3", "e3", "in1", "c2", "vc1", "vss1", "in3", "c4", "vc2", "vss2",
    "esd", "rq", "vcas1", "vcas2", "vsub", "cc", "shunt",
)

# Paths that ride in each coil model of cells/lna.sp. The supply taps (vc1,
# vc2), the ground straps (vss1, vss2), Rq's return, the cascode bases and
# the substrate feed ride in no coil and are held by rows instead. Strap cc
# joins Cc's bottom plate to c2 across the low-gain shunt's DC block, in
# series with Lb2, and strap shunt is the shunt's own loop to vss1.
COILS = {
    "lb1": ("in1", "b1"),
    "le1": ("e1",),
    "lc1": ("c2",),
    "lb2": ("in3", "cc", "b3"),
    "le2": ("e3",),
    "lc2": ("c4",),
    "lesd": ("esd",),
}

# Suffix of each coil's rstrap_ and lstrap_ parameters in cells/lna.sp
COIL_PARAMETERS = {"lb1": "b1", "le1": "e1", "lc1": "c2", "lb2": "b3", "le2": "e3", "lc2": "c4", "lesd": "esd"}

# The two pins between which each coil closes outside the core
COIL_PINS = {
    "lesd": ("rfin", "vss1"),
    "lb1": ("in1", "b1"),
    "le1": ("e1", "vss1"),
    "lc1": ("c2", "vc1"),
    "lb2": ("in3", "b3"),
    "le2": ("e3", "vss2"),
    "lc2": ("c4", "vc2"),
}

# Coefficients count from 300 K (SG13G2 Process Specification, Attachment A, A.af)
REFERENCE_C = 27.0

Metal = namedtuple("Metal", "sheet_ohm tc1_per_k thickness_um")
Via = namedtuple("Via", "ohm lower upper")
Segment = namedtuple("Segment", "strap layer width_um length_um vias current line")
Current = namedtuple("Current", "text tree names")

# Resistance corners as the kit names them, each an index into the
# (minimum, target, maximum) columns of the process specification. The kit's
# Magic extraction rules take the same maximum values at high resistance.
CORNERS = {"bcs": 0, "typ": 1, "wcs": 2}

# Metal stack of the SG13G2 Process Specification (Rev. 1.2): sheet
# resistance from section 2.13 (RSMET1 to RSMET5, RSTM1, RSTM2), first-order
# temperature coefficient from section 2.13 (TC1RSMET1 to TC1RSTM2) and layer
# thickness from section 2.16 (TMET1 to TMET5, TTM1, TTM2)
METALS = {
    "Metal1": Metal((0.085, 0.110, 0.135), 3400e-6, 0.42),
    "Metal2": Metal((0.073, 0.088, 0.103), 3500e-6, 0.49),
    "Metal3": Metal((0.073, 0.088, 0.103), 3500e-6, 0.49),
    "Metal4": Metal((0.073, 0.088, 0.103), 3500e-6, 0.49),
    "Metal5": Metal((0.073, 0.088, 0.103), 3500e-6, 0.49),
    "TopMetal1": Metal((0.015, 0.018, 0.021), 3700e-6, 2.0),
    "TopMetal2": Metal((0.0075, 0.011, 0.0145), 3800e-6, 3.0),
}

# Resistance of one cut, from section 2.14 of the same specification
# (RCM1NSD, RVIA1 to RVIA4, RTV1, RTV2). Cont takes the value on Activ, which
# is higher than the one on GatPoly.
VIAS = {
    "Cont": Via((8.0, 17.0, 22.0), None, "Metal1"),
    "Via1": Via((5.0, 9.0, 20.0), "Metal1", "Metal2"),
    "Via2": Via((5.0, 9.0, 20.0), "Metal2", "Metal3"),
    "Via3": Via((5.0, 9.0, 20.0), "Metal3", "Metal4"),
    "Via4": Via((5.0, 9.0, 20.0), "Metal4", "Metal5"),
    "TopVia1": Via((1.0, 2.2, 4.0), "Metal5", "TopMetal1"),
    "TopVia2": Via((0.5, 1.1, 2.2), "TopMetal1", "TopMetal2"),
}

# Pins of the core whose straps the table may name
PINS = (
    "in1", "b1", "e1", "c2", "vc1", "in3", "b3", "e3", "c4", "vc2", "vss1", "vss2", "vsub", "vcc", "ibias1", "ibias2",
)

# Parts that a current expression may hold: probe names, numbers and arithmetic
EXPRESSION_NODES = (
    ast.Expression, ast.BinOp, ast.UnaryOp, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.UAdd, ast.USub,
    ast.Name, ast.Load, ast.Constant,
)
Pin = namedtuple("Pin", "name layer x1 y1 x2 y2 line")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{where}: {what} must be positive, not {text}")
    return value


def _parse_vias(text, layer, where):
    if text == "-":
        return ()
    vias = []
    for item in text.split(","):
        name, colon, count = item.strip().partition(":")
        if not colon:
            raise MeasurementError(f"{where}: via entry '{item}' is not LAYER:COUNT")
        if name not in VIAS:
            raise MeasurementError(f"{where}: unknown via layer '{name}' (known: {', '.join(VIAS)})")
        if not count.isdigit() or int(count) == 0:
            raise MeasurementError(f"{where}: via count '{count}' of {name} is not a positive integer")
        vias.append((name, int(count)))

    # Check that the arrays form one stack that touches the segment
    reached = {layer}
    pending = [name for name, _ in vias]
    while pending:
        joined = [name for name in pending if {VIAS[name].lower, VIAS[name].upper} & reached]
        if not joined:
            raise MeasurementError(f"{where}: vias {', '.join(pending)} do not connect to {layer}")
        for name in joined:
            pending.remove(name)
            reached |= {VIAS[name].lower, VIAS[name].upper}
    return tuple(vias)


def parse_current(text, where):
    """Return the DC current of a segment as an expression of probe names, or None for '-'."""
    if text == "-":
        return None
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise MeasurementError(f"{where}: current '{text}' is not an expression") from None
    names = set()
    for node in ast.walk(tree):
        if not isinstance(node, EXPRESSION_NODES):
            raise MeasurementError(f"{where}: current '{text}' holds more than probe names, numbers and + - * /")
        if isinstance(node, ast.Constant) and (isinstance(node.value, bool) or not isinstance(node.value, (int, float))):
            raise MeasurementError(f"{where}: current '{text}' holds a constant that is not a number")
        if isinstance(node, ast.Name):
            names.add(node.id)
    if not names:
        raise MeasurementError(f"{where}: current '{text}' names no probe")
    return Current(text, tree, frozenset(names))


def _table_lines(path, header):
    """Lines of a tab-separated table whose first line must be header."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text table ({error.reason})") from None
    if not lines or tuple(lines[0].split("\t")) != header:
        raise MeasurementError(f"{path}:1: header must be {' '.join(header)}, separated by tabs")
    return lines


def read_table(path):
    """Return the segments of a strap table in file order."""
    lines = _table_lines(path, HEADER)

    # Parse the rows
    segments = []
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        where = f"{path}:{number}"
        fields = text.split("\t")
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{where}: {len(fields)} tab-separated fields, expected {len(HEADER)}")
        strap, layer, width, length, vias, current = (field.strip() for field in fields)
        if not NAME.match(strap):
            raise MeasurementError(f"{where}: strap name '{strap}' is not a plain identifier")
        if layer not in METALS:
            raise MeasurementError(f"{where}: unknown layer '{layer}' (known: {', '.join(METALS)})")
        segments.append(
            Segment(
                strap,
                layer,
                _number(width, "width", where),
                _number(length, "length", where),
                _parse_vias(vias, layer, where),
                parse_current(current, where),
                number,
            )
        )
    if not segments:
        raise MeasurementError(f"{path}: no strap rows")
    return segments


def scale(tc1, temperature_c):
    factor = 1.0 + tc1 * (temperature_c - REFERENCE_C)
    if factor <= 0:
        raise MeasurementError(f"temperature {temperature_c:g} C is outside the range of a linear coefficient")
    return factor


def segment_resistance(segment, temperature_c=REFERENCE_C, corner="typ"):
    column = CORNERS[corner]
    metal = METALS[segment.layer]
    squares = segment.length_um / segment.width_um
    ohm = metal.sheet_ohm[column] * squares * scale(metal.tc1_per_k, temperature_c)

    # Scale each via with the metal above it
    # The specification gives no temperature coefficient for contacts and
    # vias. Taking the metal's keeps the hot corners from reading low.
    for name, count in segment.vias:
        via = VIAS[name]
        ohm += via.ohm[column] / count * scale(METALS[via.upper].tc1_per_k, temperature_c)
    return ohm


def bar_inductance(length_um, width_um, thickness_um):
    """Partial self-inductance in henry of a rectangular bar (Rosa, Grover)."""
    length = length_um * 1e-6
    girth = (width_um + thickness_um) * 1e-6
    return 2e-7 * length * (math.log(2 * length / girth) + 0.5 + 0.2235 * girth / length)


def segment_inductance(segment):
    return bar_inductance(segment.length_um, segment.width_um, METALS[segment.layer].thickness_um)


def strap_totals(segments, temperature_c=REFERENCE_C, corner="typ"):
    """Return {strap: (ohm, henry)} summed along each strap, required straps first."""
    totals = {}
    for segment in segments:
        ohm, henry = totals.get(segment.strap, (0.0, 0.0))
        ohm += segment_resistance(segment, temperature_c, corner)
        totals[segment.strap] = (ohm, henry + segment_inductance(segment))
    missing = [name for name in REQUIRED if name not in totals]
    if missing:
        raise MeasurementError(f"no rows for strap {', '.join(missing)}")
    order = list(REQUIRED) + [name for name in totals if name not in REQUIRED]
    return {name: totals[name] for name in order}


def coil_straps(totals):
    """Return {coil: (ohm, henry)}, the sum of the paths that ride in each coil."""
    return {
        coil: tuple(sum(totals[name][index] for name in names) for index in (0, 1))
        for coil, names in COILS.items()
    }


def read_pins(path):
    """Return the pins of a pin table and the cell's boundary box."""
    lines = _table_lines(path, PIN_HEADER)

    # Parse the rows; the row of layer 'boundary' is the cell's outline
    pins, boundary = [], None
    for number, text in enumerate(lines[1:], start=2):
        if not text.strip():
            continue
        where = f"{path}:{number}"
        fields = [field.strip() for field in text.split("\t")]
        if len(fields) != len(PIN_HEADER):
            raise MeasurementError(f"{where}: {len(fields)} tab-separated fields, expected {len(PIN_HEADER)}")
        name, layer = fields[:2]
        try:
            x1, y1, x2, y2 = (float(field) for field in fields[2:])
        except ValueError:
            raise MeasurementError(f"{where}: coordinates {' '.join(fields[2:])} are not numbers") from None
        if not all(math.isfinite(value) for value in (x1, y1, x2, y2)) or x2 <= x1 or y2 <= y1:
            raise MeasurementError(f"{where}: box {x1:g} {y1:g} {x2:g} {y2:g} is empty or not finite")
        if layer == "boundary":
            if boundary is not None:
                raise MeasurementError(f"{where}: a second boundary row")
            boundary = (x1, y1, x2, y2)
        else:
            pins.append(Pin(name, layer, x1, y1, x2, y2, number))
    if boundary is None:
        raise MeasurementError(f"{path}: no boundary row")
    if not pins:
        raise MeasurementError(f"{path}: no pin rows")
    return pins, boundary


def edges(pin, boundary, tolerance=1e-3):
    """Return the sides of the boundary ('left', 'bottom', 'right', 'top') that a pin touches."""
    x1, y1, x2, y2 = boundary
    touched = {
        "left": abs(pin.x1 - x1) < tolerance,
        "bottom": abs(pin.y1 - y1) < tolerance,
        "right": abs(pin.x2 - x2) < tolerance,
        "top": abs(pin.y2 - y2) < tolerance,
    }
    return {side for side, touches in touched.items() if touches}


def gap(first, second):
    """Edge-to-edge distance between two pin boxes in um (0 where they meet)."""
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0.0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0.0)
    return math.hypot(dx, dy)


def coil_gaps(pins, boundary):
    """Return {coil: (gap_um, first, second)}, the closest pair of each coil's pins on one edge."""
    by_name = {}
    for pin in pins:
        by_name.setdefault(pin.name, []).append(pin)
    result = {}
    for coil, (one, other) in COIL_PINS.items():
        missing = [name for name in (one, other) if name not in by_name]
        if missing:
            raise MeasurementError(f"coil {coil}: no pin {', '.join(missing)} in the pin table")
        pairs = [
            (gap(first, second), first, second)
            for first in by_name[one]
            for second in by_name[other]
            if edges(first, boundary) & edges(second, boundary)
        ]
        if not pairs:
            raise MeasurementError(f"coil {coil}: pins {one} and {other} share no edge of the cell")
        result[coil] = min(pairs, key=lambda pair: pair[0])
    return result


def temperature_from_environment():
    text = os.environ.get("SIGNOFF_TEMP", "").strip()
    if not text:
        return REFERENCE_C
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"SIGNOFF_TEMP '{text}' is not a finite number")
    return value


def corner_from_environment():
    text = os.environ.get("SIGNOFF_RES", "").strip()
    if not text:
        return "typ"
    if text not in CORNERS:
        raise MeasurementError(f"SIGNOFF_RES '{text}' is not one of {', '.join(CORNERS)}")
    return text


def subcircuit_ports(path, cell):
    """Return the ports of .subckt cell in a SPICE netlist."""
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise MeasurementError(f"{path}: no .subckt {cell}")


def check_pins(segments, netlist, cell):
    ports = subcircuit_ports(netlist, cell)
    named = {segment.strap for segment in segments}
    absent = [name for name in PINS if name in named and name not in ports]
    if absent:
        raise MeasurementError(f"{netlist}: {cell} has no port {', '.join(absent)}, which the table names")
    return ports


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m elavo.straps", description="Series R and L of the drawn straps from their widths, lengths and vias"
    )
    parser.add_argument("table", help="tab-separated strap table written by the layout script")
    parser.add_argument("--netlist", help="netlist whose cell must have the pins that the table names")
    parser.add_argument("--cell", default="lna_core", help="cell of the netlist (default lna_core)")
    parser.add_argument("--pins", help="tab-separated pin table written by the layout script")
    arguments = parser.parse_args(argv)

    # Read the table
    temperature = temperature_from_environment()
    corner = corner_from_environment()
    progress(TOOL, f"reading {arguments.table}")
    segments = read_table(arguments.table)
    progress(TOOL, f"{len(segments)} segments, {corner} metal and vias at {temperature:g} C")

    # Check the pins against the netlist
    if arguments.netlist:
        ports = check_pins(segments, arguments.netlist, arguments.cell)
        progress(TOOL, f"{arguments.cell} in {arguments.netlist} has ports {' '.join(ports)}")

    # Sum each strap
    totals = strap_totals(segments, temperature, corner)
    figures = {}
    for name, (ohm, henry) in totals.items():
        count = sum(1 for segment in segments if segment.strap == name)
        progress(TOOL, f"{name}: {ohm:.4g} ohm, {henry * 1e12:.4g} pH over {count} segment{'' if count == 1 else 's'}")
        figures[f"strap_{name}_ohm"] = ohm
        figures[f"strap_{name}_ph"] = henry * 1e12
    for coil, (ohm, henry) in coil_straps(totals).items():
        progress(TOOL, f"coil {coil} carries {ohm:.4g} ohm and {henry * 1e12:.4g} pH of drawn paths")

    # Measure the gap between each coil's pins
    if arguments.pins:
        progress(TOOL, f"reading {arguments.pins}")
        pins, boundary = read_pins(arguments.pins)
        gaps = coil_gaps(pins, boundary)
        for coil, (distance, first, second) in gaps.items():
            progress(TOOL, f"coil {coil}: pins {first.name} and {second.name} are {distance:.3g} um apart")
        figures["coil_gap_max_um"] = max(distance for distance, _, _ in gaps.values())
    print_figures(figures)


if __name__ == "__main__":
    run(TOOL, main)
