"""Drawn paths in the extracted core"""

import argparse
import re
import tomllib
from collections import namedtuple
from pathlib import Path

from elavo import MeasurementError
from elavo.cli import progress, run, strap_table_arguments
from elavo.straps import CORNERS, read_table, strap_totals

TOOL = "elavo.paths"
CELL = "lna_core"

# Magic's extraction gives capacitance only and one node a net, so a path
# that rides in no coil is cut into the core's netlist here. A cut of a pin's
# net leaves the pin on the port and moves every element of the core behind
# the path. A cut inside a net moves the named terminals behind the path and
# leaves the rest of the net where it was. The cascode base paths run from
# the bases through the cap to the pin, so the ground strap that the stage's
# other returns share is taken off them and cut on its own.
Cut = namedtuple("Cut", "strap net node terminals less pin")

Element = namedtuple("Element", "name model nodes rest")


def _every(element, net):
    return [index for index, node in enumerate(element.nodes) if node == net]


def _every_but(model, size):
    def select(element, net):
        if element.model == model and size in element.rest:
            return []
        return _every(element, net)
    return select


def _terminal(index, *names):
    def select(element, net):
        return [index] if element.name.lower() in names and element.nodes[index] == net else []
    return select


def _model_beside(model, neighbour):
    def select(element, net):
        if element.model != model or neighbour not in element.nodes:
            return []
        return _every(element, net)
    return select


DUMPS = ("xstage2_xsteer_xdumpa", "xstage2_xsteer_xdumpb")

CUTS = (
    Cut("vss1", "vss1", "vss1_core", _every, (), True),
    Cut("vss2", "vss2", "vss2_core", _every, (), True),
    Cut("vc1", "vc1", "vc1_core", _every, (), True),
    Cut("vc2", "vc2", "vc2_core", _every, (), True),
    # stage 1's substrate cap sits on the pin's own tie row
    Cut("vsub", "vsub", "vsub_core", _every_but("cap_cmim", "w=41u"), (), True),
    Cut("vcas1", "vcas1", "vcas1_bases", _terminal(1, "xstage1_xq2a", "xstage1_xq2b"), ("vss1",), False),
    Cut("vcas2", "vcas2", "vcas2_bases", _terminal(1, "xstage2_xq4a", "xstage2_xq4b"), ("vss2",), False),
    Cut("rq", "vc2", "rq_return", _model_beside("rppd", "c4"), (), False),
    Cut("shunt", "vss1", "shunt_source", _model_beside("sg13_lv_nmos", "xstep_drain"), (), False),
    Cut("dump_b", "dump_b", "dump_bases", _terminal(1, *DUMPS), (), False),
    Cut("dumpa", "xstage2_n3a", "dumpa_emitter", _terminal(2, DUMPS[0]), (), False),
    Cut("dumpb", "xstage2_n3b", "dumpb_emitter", _terminal(2, DUMPS[1]), (), False),
    Cut("dump_vc2", "vc2", "dump_collectors", _terminal(0, *DUMPS), (), False),
)

# Terminal count of each device model of the core; the rest of a line is its parameters
TERMINALS = {"npn13g2": 4, "cap_cmim": 2, "rppd": 3, "sg13_lv_nmos": 4}


def read_core(path):
    """Return the header line and the elements of the core's subcircuit."""
    text = Path(path).read_text(encoding="utf-8", errors="replace")
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise MeasurementError(f"{path}: {len(starts)} subcircuits named {CELL}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise MeasurementError(f"{path}: {CELL} has no .ends")
    elements = []
    for number in range(start + 1, ends[0]):
        words = lines[number].split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0]
        kind = name[0].upper()
        if kind in "CR":
            elements.append(Element(name, "", words[1:3], words[3:]))
        elif kind == "X":
            model = next((word.lower() for word in words[1:] if word.lower() in TERMINALS), None)
            if model is None:
                raise MeasurementError(f"{path}:{number + 1}: device {name} has no known model")
            count = TERMINALS[model]
            if len(words) < count + 2 or words[count + 1].lower() != model:
                raise MeasurementError(f"{path}:{number + 1}: {name} has not {count} terminals before {model}")
            elements.append(Element(name, model, words[1:count + 1], words[count + 2:]))
        else:
            raise MeasurementError(f"{path}:{number + 1}: element {name} is not a device, capacitor or resistor")
    return lines[start], elements


def path_values(segments, corner, temperature):
    """Return {strap: (ohm, henry)} of every cut at one corner."""
    totals = strap_totals(segments, temperature, corner)
    values = {}
    for cut in CUTS:
        missing = [name for name in (cut.strap, *cut.less) if name not in totals]
        if missing:
            raise MeasurementError(f"the strap table has no rows for strap {', '.join(missing)}")
        ohm, henry = totals[cut.strap]
        for shared in cut.less:
            ohm -= totals[shared][0]
            henry -= totals[shared][1]
        if ohm <= 0 or henry <= 0:
            raise MeasurementError(f"strap {cut.strap} less {', '.join(cut.less)} leaves no path")
        values[cut.strap] = (ohm, henry)
    return values


def cut_core(header, elements, values):
    """Return the core's lines with every path cut in."""
    ports = header.split()[2:]
    names = {}
    added = []
    for cut in CUTS:
        net = names.get(cut.net, cut.net)
        moved = 0
        for position, element in enumerate(elements):
            indices = cut.terminals(element, net)
            if not indices:
                continue
            nodes = list(element.nodes)
            for index in indices:
                nodes[index] = cut.node
            elements[position] = element._replace(nodes=nodes)
            moved += len(indices)
        if moved == 0:
            raise MeasurementError(f"path {cut.strap}: no terminal of net {net} to move")
        if cut.pin:
            if cut.net not in ports:
                raise MeasurementError(f"path {cut.strap}: {cut.net} is not a port of {CELL}")
            names[cut.net] = cut.node
        ohm, henry = values[cut.strap]
        added.append(f"Rpath_{cut.strap} {cut.node} path_{cut.strap} {ohm:.5g}")
        added.append(f"Lpath_{cut.strap} path_{cut.strap} {net} {henry:.5g}")
        progress(TOOL, f"{cut.strap}: {moved} terminals moved to {cut.node}, {ohm:.4g} ohm and {henry * 1e12:.4g} pH to {net}")

    lines = [header]
    for element in elements:
        if not element.model:
            lines.append(" ".join([element.name, *element.nodes, *element.rest]))
        else:
            lines.append(" ".join([element.name, *element.nodes, element.model, *element.rest]))
    return lines, added


def corners(limits):
    """Return (name, resistance corner, temperature) of every corner of a limits file."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    for corner in data.get("corner", []):
        res = corner.get("res", "typ")
        if res not in CORNERS:
            raise MeasurementError(f"{limits}: corner {corner['name']} has res '{res}', not one of {', '.join(CORNERS)}")
        found.append((corner["name"], res, float(corner["temp"])))
    if not found:
        raise MeasurementError(f"{limits}: no corners")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m elavo.paths", description="Cut the drawn paths that ride in no coil into the extracted core"
    )
    parser.add_argument("extracted", help="netlist of the core from signoff extract")
    strap_table_arguments(parser, "build/paths", "CORNER/lna_core.spice")
    arguments = parser.parse_args(argv)

    progress(TOOL, f"reading {arguments.table} and {arguments.extracted}")
    segments = read_table(arguments.table)
    for name, res, temperature in corners(arguments.limits):
        header, elements = read_core(arguments.extracted)
        progress(TOOL, f"{name}: {res} metal and vias at {temperature:g} C")
        lines, added = cut_core(header, elements, path_values(segments, res, temperature))
        folder = Path(arguments.output) / name
        folder.mkdir(parents=True, exist_ok=True)
        target = folder / f"{CELL}.spice"
        text = [
            f"* {CELL} extracted by Magic (capacitance only), with its drawn paths at {name}",
            "* written by python -m elavo.paths; do not edit",
            *lines,
            "* drawn paths that ride in no coil",
            *added,
            f".ends {CELL}",
        ]
        target.write_text("\n".join(text) + "\n", encoding="utf-8")
        progress(TOOL, f"wrote {target}")


if __name__ == "__main__":
    run(TOOL, main)
