"""The first decision: a schematic-level sanity run of leesa_colsel driving leesa_csa.

4 pF on each bitline and data line, a differential bitline current of
+10 uA and then -10 uA (two runs), CLOCK high for 1 ns and then low. A
current drawn from BL lowers the current of DL, so the mirror sinks less from
C: +10 uA must leave C high (V(C) - V(D) > VDD/2) and -10 uA must leave D
high. Each run prints the time from the CLOCK fall to |V(C) - V(D)| = VDD/2.
This is a sanity run, not a row of the specification.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import kit as kitmod
from . import netlist, ngspice
from .sizes import Sizes, SizesError
from .sizes import load as load_sizes
from .spec import Corner, SpecError, load_spec

DECK = Path(__file__).resolve().parent.parent / "benches" / "decision.sp"
IDIFF_UA = (10.0, -10.0)
CONDITIONS = {"cbl": "4p", "cdl": "4p", "tclk": "1n"}


def run(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path, idiff_ua: float) -> dict[str, float]:
    cells = netlist.subckt("leesa_colsel", sizes) + netlist.subckt("leesa_csa", sizes)
    tag = "plus" if idiff_ua > 0 else "minus"
    return ngspice.run_deck(DECK, work / corner.name / tag, kit, corner.process, corner.temp,
                            {"vdd": corner.vdd, "idiff": f"{idiff_ua}u", **CONDITIONS},
                            ["decision_delay_ns", "decision_cd_v"], extra={"cells.inc": cells})


def judge(corner: Corner, idiff_ua: float, cd_v: float) -> str | None:
    """None if the decision went the right way and far enough, else what is wrong."""
    want = 1 if idiff_ua > 0 else -1
    if cd_v * want < corner.vdd / 2:
        side = "C" if want > 0 else "D"
        return (f"{idiff_ua:+g} uA must leave {side} high by more than VDD/2; "
                f"V(C) - V(D) = {cd_v:.3f} V")
    return None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="leesa decision", description=__doc__.split("\n\n")[0])
    ap.add_argument("--sizes", default="design/sizes.toml")
    ap.add_argument("--table", default="signoff/leesa.limits.toml")
    ap.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--work", default="build/decision")
    a = ap.parse_args(argv)
    try:
        kit = kitmod.load_kit(a.kit)
        corner = load_spec(a.table).corner(a.corner)
        sizes = load_sizes(a.sizes)
        results = ngspice.pool_map(lambda i: run(sizes, corner, kit, Path(a.work), i), list(IDIFF_UA))
    except (kitmod.KitError, SpecError, SizesError, ngspice.NgspiceError) as e:
        print(f"decision: FAIL: {e}", file=sys.stderr)
        return 1
    failed = False
    for i, r in zip(IDIFF_UA, results):
        tag = "plus" if i > 0 else "minus"
        print(f"decision.{corner.name}.{tag}.delay_ns = {r['decision_delay_ns']:.3f}")
        print(f"decision.{corner.name}.{tag}.cd_v = {r['decision_cd_v']:.3f}")
        print(f"decision.{corner.name}.{tag}.cpu_s = {r[ngspice.CPU_KEY]:.2f}")
        bad = judge(corner, i, r["decision_cd_v"])
        if bad:
            failed = True
            print(f"decision: FAIL: {bad}", file=sys.stderr)
    if not failed:
        print(f"decision: PASS: C and D separate the right way for both signs at {corner.name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
