"""Drawn paths that the coils close, one cell a corner"""

import argparse
from pathlib import Path

from elavo.cli import progress, run, strap_table_arguments
from elavo.paths import corners
from elavo.straps import COILS, coil_straps, read_table, strap_totals

TOOL = "elavo.strap_cells"
CELL = "lna_straps"

# The core pin at which each coil's drawn path starts. The path runs from
# there to the coil's end, which is the core's pin in the drawn metal, so in
# the top cell each coil closes between its end and its other pin.
STARTS = {"lesd": "rfin", "lb1": "in1", "le1": "e1", "lc1": "c2", "lb2": "in3", "le2": "e3", "lc2": "c4"}

WHAT = {
    "lesd": "rfin's and vss1's routes in the core, in series with Lesd",
    "lb1": "the in1 and b1 routes, in series with Lb1",
    "le1": "Q1's emitter bar to its pin, in series with Le1",
    "lc1": "Q2's collectors to the c2 pin, in series with Lc1",
    "lb2": "the in3 route, Cc's bottom plate and the b3 route, in series with Lb2",
    "le2": "Q3's emitter bar to its pin, in series with Le2",
    "lc2": "Q4's collectors to the c4 pin, in series with Lc2",
}


def ports():
    """Ports of the strap cell: each coil's core pin, then its end."""
    return [name for coil in COILS for name in (STARTS[coil], f"{coil}_end")]


def cell_lines(segments, name, res, temperature):
    """Return the lines of the strap cell at one corner."""
    values = coil_straps(strap_totals(segments, temperature, res))
    lines = [
        f"* {CELL} at {name}: the drawn paths that each coil closes, at {res} metal and vias and {temperature:g} C",
        f"* Written by python -m {TOOL} from the strap table of the drawn core (make strap_cells); do not edit.",
        "* The extraction of the core gives capacitance only, so each path is a",
        "* series resistance and inductance from the core's pin to the coil's end.",
        f".subckt {CELL} {' '.join(ports())}",
    ]
    for coil, (ohm, henry) in values.items():
        lines.append(f"* {WHAT[coil]}")
        lines.append(f"r_{coil} {STARTS[coil]} s_{coil} {ohm:.4g}")
        lines.append(f"l_{coil} s_{coil} {coil}_end {henry * 1e12:.4g}p")
    lines.append(f".ends {CELL}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python -m {TOOL}", description="Write the strap cell of the top cell at each corner"
    )
    strap_table_arguments(parser, "cells/straps", "CORNER.sp")
    arguments = parser.parse_args(argv)

    progress(TOOL, f"reading {arguments.table}")
    segments = read_table(arguments.table)
    folder = Path(arguments.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name, res, temperature in corners(arguments.limits):
        target = folder / f"{name}.sp"
        target.write_text("\n".join(cell_lines(segments, name, res, temperature)) + "\n", encoding="utf-8")
        progress(TOOL, f"wrote {target} ({res} metal and vias at {temperature:g} C)")


if __name__ == "__main__":
    run(TOOL, main)
