"""Command-line plumbing"""

import math
import sys

from elavo import MeasurementError


def progress(tool, message):
    print(f"{tool}: {message}", file=sys.stderr, flush=True)


def strap_table_arguments(parser, output, what):
    """Add the strap table, the limits file whose corners to write and the output folder."""
    parser.add_argument("table", help="tab-separated strap table written by the layout script")
    parser.add_argument("--limits", default="signoff/elavo.limits.toml", help="limits file whose corners to write")
    parser.add_argument("--output", default=output, help=f"folder that takes {what}")


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not a finite number ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def run(tool, main, argv=None):
    """Run main(argv) and turn any failure into a message and a non-zero exit."""
    try:
        main(argv)
    except (MeasurementError, OSError) as error:
        progress(tool, f"error: {error}")
        sys.exit(1)
    sys.exit(0)
