"""Arguments shared by the bench commands (leesa bias, leesa latch)."""

from __future__ import annotations

import argparse

from . import kit as kitmod
from .sizes import Sizes
from .sizes import load as load_sizes
from .spec import Corner, load_spec


def add(parser: argparse.ArgumentParser, work: str) -> None:
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--table", default="signoff/leesa.limits.toml", help="the corners to run")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--corners", default="", help="comma-separated; every corner of the table if empty")
    parser.add_argument("--work", default=work)


def load(args: argparse.Namespace) -> tuple[kitmod.Kit, Sizes, list[Corner]]:
    """The kit, the sizes and the table's corners to run; KitError, SpecError or SizesError."""
    kit = kitmod.load_kit(args.kit)
    spec = load_spec(args.table)
    sizes = load_sizes(args.sizes)
    corners = [spec.corner(c) for c in args.corners.split(",")] if args.corners else list(spec.corners)
    return kit, sizes, corners
