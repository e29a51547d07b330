"""Substrate ties on the vsub net"""

import argparse
import os

from elavo import MeasurementError
from elavo.cli import print_figures, progress, run
from elavo.straps import subcircuit_ports

TOOL = "elavo.ties"

# SG13G2 GDS layers (number, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NSD = (7, 0)
NWELL = (31, 0)
TRANS = (26, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_DATATYPES = (25, 2, 0)


def load(path, cell):
    try:
        import klayout.db as db
    except ImportError:
        raise MeasurementError("the klayout module is missing; run this with $PYTHON_EXE") from None
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise MeasurementError(f"{path}: missing or empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError(f"{path}: not readable as GDS ({error})") from None
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise MeasurementError(f"{path}: no cell {cell}")
    top.flatten(True)
    return db, layout, top


def label_points(layout, top, text):
    """Return (metal index, point) of every label reading text on a metal layer."""
    found = []
    for index, (number, _) in enumerate(METALS):
        for datatype in TEXT_DATATYPES:
            info = layout.find_layer(number, datatype)
            if info is None:
                continue
            for shape in top.shapes(info).each():
                if shape.is_text() and shape.text.string == text:
                    found.append((index, shape.text.trans.disp))
    return found


def tie_report(path, cell="lna_core", label="vsub"):
    """Return (ties, off) where off lists the ties that are not on the metal net of the label."""
    db, layout, top = load(path, cell)
    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(key, name):
        index = layout.find_layer(*key)
        if index is None:
            index = layout.layer(*key)
        return netlister.make_polygon_layer(index, name)

    def flat(key):
        index = layout.find_layer(*key)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    # Define tie diffusion and tie contacts
    diffusion = (flat(ACTIV) & flat(PSD)) - flat(TRANS) - flat(NSD) - flat(NWELL)
    tie_contacts = flat(CONT) & diffusion

    # Connect the metal stack through its vias
    metals = [polygons(key, f"metal{number}") for number, key in enumerate(METALS, start=1)]
    vias = [polygons(key, f"via{number}") for number, key in enumerate(VIAS, start=1)]
    for metal in metals:
        netlister.connect(metal)
    for lower, via, upper in zip(metals, vias, metals[1:]):
        netlister.connect(via)
        netlister.connect(lower, via)
        netlister.connect(via, upper)
    netlister.extract_netlist()

    # Find the net of the label
    points = label_points(layout, top, label)
    if not points:
        raise MeasurementError(f"{path}: no label {label} on a metal layer of {top.name}")
    nets = set()
    for index, point in points:
        net = netlister.probe_net(metals[index], point)
        if net is None:
            raise MeasurementError(f"{path}: label {label} at {point} sits on no metal")
        nets.add(net.cluster_id)

    # Each Metal1 island over tie contacts is one tie
    metal1 = flat(METALS[0]).merged()
    ties, off = [], []
    for island in metal1.interacting(tie_contacts).each():
        inside = tie_contacts.interacting(db.Region(island))
        centre = next(inside.each()).bbox().center()
        ties.append(island)
        net = netlister.probe_net(metals[0], centre)
        if net is None or net.cluster_id not in nets:
            off.append(island.bbox())
    if not ties:
        raise MeasurementError(f"{path}: no substrate ties in {top.name}")
    return ties, off, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m elavo.ties", description="Count the substrate ties that metal does not join to the vsub label"
    )
    parser.add_argument("gds", help="drawn layout")
    parser.add_argument("--cell", default="lna_core", help="cell to check (default lna_core)")
    parser.add_argument("--label", default="vsub", help="label of the substrate net (default vsub)")
    parser.add_argument("--netlist", help="netlist whose cell must have the label as a port")
    arguments = parser.parse_args(argv)

    # Check that the label is a port of the cell
    if arguments.netlist:
        ports = subcircuit_ports(arguments.netlist, arguments.cell)
        if arguments.label.lower() not in ports:
            raise MeasurementError(f"{arguments.netlist}: {arguments.cell} has no port {arguments.label}")
        progress(TOOL, f"{arguments.cell} in {arguments.netlist} has the port {arguments.label}")

    progress(TOOL, f"reading {arguments.gds}, cell {arguments.cell}")
    ties, off, dbu = tie_report(arguments.gds, arguments.cell, arguments.label)
    progress(TOOL, f"{len(ties)} ties, {len(off)} of them off the {arguments.label} net")
    for box in off:
        progress(TOOL, f"tie off {arguments.label} at ({box.left * dbu:g}, {box.bottom * dbu:g}) to ({box.right * dbu:g}, {box.top * dbu:g}) um")
    print_figures({"ties": len(ties), "ties_off_vsub": len(off)})


if __name__ == "__main__":
    run(TOOL, main)
