"""The first decision: reads through leesa_colsel and leesa_csa at tt."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import frontend
from . import kit as kitmod
from . import ngspice
from .sizes import Sizes, SizesError
from .sizes import load as load_sizes
from .spec import Corner, SpecError, load_spec

# Bench load and cell current
CAPACITANCE_PF = 4.0
CELL_UA = 10.0


def run(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path) -> dict[str, float]:
    bench = frontend.Bench(frontend.FORMS[frontend.PRODUCT], corner, kit, sizes, work)
    op = frontend.operating_point(bench)
    return frontend.reads(bench, op["op.vbp_v"], op["op.bl_v"], CAPACITANCE_PF, CELL_UA)


def judge(corner: Corner, read: int, cd_v: float) -> str | None:
    """None if read READ went the right way and far enough; CD_V is C - D in the sense of that read."""
    if cd_v < corner.vdd / 2:
        return f"read {read} must leave the right side high by more than VDD/2; it is {cd_v:.3f} V"
    return None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leesa decision", description=__doc__.split("\n\n")[0])
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--table", default="signoff/leesa.limits.toml")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", default="build/decision")
    args = parser.parse_args(argv)

    try:
        kit = kitmod.load_kit(args.kit)
        corner = load_spec(args.table).corner(args.corner)
        sizes = load_sizes(args.sizes)
        result = run(sizes, corner, kit, Path(args.work))
    except (kitmod.KitError, SpecError, SizesError, ngspice.NgspiceError) as e:
        print(f"decision: FAIL: {e}", file=sys.stderr)
        return 1

    # Reads 1 and 2 follow a read of the opposite value and read 3 repeats read 2's, so a
    # decision that only follows the last read fails.
    failed = False
    for k in (1, 2, 3):
        if k < 3:
            print(f"decision.{corner.name}.read{k}.delay_ns = {result[f'read{k}.delay_ns']:.3f}")
        print(f"decision.{corner.name}.read{k}.cd_v = {result[f'read{k}.cd_decided_v']:.3f}")
        bad = judge(corner, k, result[f"read{k}.cd_decided_v"])
        if bad:
            failed = True
            print(f"decision: FAIL: {bad}", file=sys.stderr)
    print(f"decision.{corner.name}.cpu_s = {result[ngspice.CPU_KEY]:.2f}")
    if not failed:
        print(f"decision: PASS: the three reads went the right way at {corner.name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
