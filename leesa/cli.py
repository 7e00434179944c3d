"""The `leesa` command line, one subcommand a step of the flow."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kit as kitmod
from . import netlist
from .sizes import SizesError
from .sizes import load as load_sizes

VIEW_CELLS = ("leesa_colsel", "leesa_csa", "leesa_bias", "leesa_rslatch", "leesa_scdc")

USAGE = """The `leesa` command: one subcommand a step of the flow.

    leesa views [--sizes FILE] [--build DIR]   netlists to DIR/cells, layouts to DIR/gds
    leesa headroom [--sizes FILE] ...          the read stack's supply headroom at every corner
    leesa decision [--sizes FILE] ...          the first decision of leesa_colsel and leesa_csa at tt
    leesa frontend [--offset] ...              the front-end study: three forms at every corner
    leesa gmid [--corner C] [--device D] ...   gm/ID tables of both devices at every corner
    leesa bias [--mc N] [--hold] ...           the bias cell's start-up, currents and Monte Carlo
    leesa latch [--table FILE] ...             the RS latch, the detector and the timing cell

A bad sizes file, table or kit gives a clear error and exit 1, and views then writes nothing.
"""


def views(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="leesa views", description="Netlists and layouts from the sizes file.")
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--build", default="build", help="writes BUILD/cells/*.spice and BUILD/gds/*.gds")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    args = parser.parse_args(argv)

    try:
        sizes = load_sizes(args.sizes)
        kit = kitmod.load_kit(args.kit)
        if not (kit.klayout_python / "sg13g2_pycell_lib").is_dir():
            raise kitmod.KitError(f"kit {kit.name}: missing the PCell library {kit.klayout_python}/sg13g2_pycell_lib")
    except (SizesError, kitmod.KitError) as e:
        print(f"leesa views: {e}", file=sys.stderr)
        return 1

    # Import klayout only once the sizes and the kit are good
    from .layout import bias, colsel, csa, rslatch, scdc
    from .layout.pcells import LayoutError, write_gds
    generators = {"leesa_colsel": colsel, "leesa_csa": csa, "leesa_bias": bias, "leesa_rslatch": rslatch,
                  "leesa_scdc": scdc}
    layouts = {}
    for cell in VIEW_CELLS:
        try:
            layouts[cell] = generators[cell].draw(sizes)
        except (LayoutError, SizesError) as e:
            print(f"leesa views: {cell}: {e}", file=sys.stderr)
            return 1

    build = Path(args.build)
    for cell in VIEW_CELLS:
        spice = netlist.write(cell, sizes, build / "cells", args.sizes)
        gds = write_gds(layouts[cell], cell, build / "gds")
        print(f"leesa views: {cell}: {spice} {gds}")
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if argv else 2

    command, rest = argv[0], argv[1:]
    if command == "views":
        return views(rest)
    if command == "headroom":
        from . import headroom
        return headroom.main(rest)
    if command == "gmid":
        from . import gmid
        return gmid.main(rest)
    if command == "decision":
        from . import decision
        return decision.main(rest)
    if command == "frontend":
        from . import frontend
        return frontend.main(rest)
    if command == "bias":
        from . import bias
        return bias.main(rest)
    if command == "latch":
        from . import latch
        return latch.main(rest)
    print(f"leesa: unknown command {command!r}; see leesa --help", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
