"""Plot of the drawn core"""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TOOL = "plot_core"
PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def progress(message):
    print(f"{TOOL}: {message}", file=sys.stderr, flush=True)


def fail(message):
    progress(f"error: {message}")
    sys.exit(1)


def bar_length(span_um):
    """Round length (1, 2 or 5 times a power of ten) near a fifth of the span."""
    target = span_um / 5
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in (1, 2, 5) if step * decade <= target)


def main():
    parser = argparse.ArgumentParser(description="Draw a cell of a GDS file into a PNG with the kit's layer colours")
    parser.add_argument("gds", nargs="?", default="build/layout/lna_core.gds", help="input GDS")
    parser.add_argument("--cell", default="lna_core", help="cell to draw")
    parser.add_argument("--output", default="doc/lna_core.png", help="PNG to write")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels")
    arguments = parser.parse_args()

    # Find the kit's layer properties
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    properties = Path(root) / PROPERTIES
    if not properties.is_file():
        fail(f"layer properties not found at {properties}")
    if not Path(arguments.gds).is_file():
        fail(f"{arguments.gds} does not exist (make layout writes the core)")

    # Load the layout
    progress(f"reading {arguments.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        fail(f"{arguments.gds} has no cell {arguments.cell}")
    view.cellview(index).cell = cell
    view.load_layer_props(str(properties))
    view.max_hier()

    # Place a scale bar below the cell
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {arguments.cell} is empty")
    length = bar_length(box.width())
    gap = 0.06 * max(box.width(), box.height())
    start = db.DPoint(box.left, box.bottom - gap)
    ruler = lay.Annotation()
    ruler.p1 = start
    ruler.p2 = start + db.DVector(length, 0)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)
    progress(f"cell {arguments.cell} is {box.width():.2f} um by {box.height():.2f} um, scale bar {length:g} um")

    # Write the image
    frame = db.DBox(box.left - gap, box.bottom - 2.5 * gap, box.right + gap, box.top + gap)
    height = max(1, round(arguments.width * frame.height() / frame.width()))
    view.zoom_box(frame)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(arguments.output, arguments.width, height, 0, 0, 0, frame, False)
    progress(f"wrote {arguments.output} ({arguments.width} by {height} pixels)")


if __name__ == "__main__":
    main()
