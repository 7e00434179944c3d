"""Supply headroom of the read stack and the equalized level of C and D at every corner.

The front-end study's operating point in the equalization state gives each device's drops and
its model's saturation voltage. A miss at a corner listed as todo:headroom:CORNER in
signoff/pending is a known one.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import frontend
from . import kit as kitmod
from . import ngspice
from .sizes import Sizes, SizesError
from .sizes import load as load_sizes
from .spec import Corner, SpecError, load_spec

DECKS = Path(__file__).resolve().parent.parent / "benches" / "headroom"
LEVEL_SPARE_V = 0.100          # C and D above the detector's trip
READER_I_UA = 1.0              # the detector's series device is taken at 1 uA
CROSS_CHECK_TOLERANCE = 0.01   # device alone against the operating point, relative
CROSS_CHECK_FLOOR_A = 1e-9     # and absolute, for a device that carries nothing (the equalizer)
PENDING = Path("signoff/pending")

# Sizes groups of the margins' devices
GROUPS = {"switch": ("leesa_colsel", "switch"), "load": ("leesa_colsel", "load"),
          "m1": ("leesa_colsel", "m1"), "m3": ("leesa_colsel", "m3"), "sink": ("leesa_csa", "sink"),
          "input": ("leesa_csa", "input"), "upper": ("leesa_csa", "small"), "eq": ("leesa_csa", "eq")}


@dataclass(frozen=True)
class CornerResult:
    corner: Corner
    margins: dict[str, float]     # volts, met at 0 or more
    supply_ua: float
    level_v: float                # the equalized level of C
    reader_vgs_v: float
    dl_v: float = float("nan")     # the data-line level that leesa_bias sets
    bias_ua: float = float("nan")  # leesa_bias's share of the supply
    vdl_v: float = float("nan")    # leesa_bias's data-line level
    vref_v: float = float("nan")   # and the reference switches' level
    op: dict[str, float] = field(default_factory=dict, repr=False)

    @property
    def misses(self) -> list[str]:
        return [name for name, v in self.margins.items() if v < 0]


def measure_reader(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path) -> float:
    device = sizes.device("leesa_scdc", "series")
    return ngspice.run_deck(
        DECKS / "reader_vgs.sp", work / corner.name / "reader_vgs", kit, corner.process, corner.temp,
        {"vdd": corner.vdd, "iread": f"{READER_I_UA}u", "w": f"{device.w}u", "l": f"{device.l}u",
         "ng": device.ng},
        ["reader_vgs_v"])["reader_vgs_v"]


def measure_corner(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path) -> CornerResult:
    bench = frontend.Bench(frontend.FORMS[frontend.PRODUCT], corner, kit, sizes, work)
    op = frontend.operating_point(bench)
    margins = frontend.margins(bench.form, corner.vdd, op)
    reader = measure_reader(sizes, corner, kit, work)
    level = op["op.c_v"]
    margins["level"] = level - reader - LEVEL_SPARE_V
    return CornerResult(corner, margins, op["op.supply_ua"], level, reader, op["op.dl_v"], op["op.bias_ua"],
                        op["op.vdl_v"], op["op.vref_v"], op)


def cross_check(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path,
                op: dict[str, float] | None = None) -> list[tuple[str, float, float]]:
    """Each device of CORNER's operating point OP (run here if not given) alone at its own
    terminal voltages: (name, current probed in the front end, current alone). A probe on the
    wrong device or with the wrong sense shows as a current far off."""
    form = frontend.FORMS[frontend.PRODUCT]
    if op is None:
        op = frontend.operating_point(frontend.Bench(form, corner, kit, sizes, work / "xcheck"))
    rows = []
    for name in form.devices:
        device = sizes.device(*GROUPS[name])
        params = {"polarity": 1 if device.model == "nmos" else -1, "w": f"{device.w}u", "l": f"{device.l}u",
                  "ng": device.ng, **{quantity: op[f"dev.{name}.{quantity}"] for quantity in ("vds", "vgs", "vsb")}}
        alone = ngspice.run_deck(DECKS / "device_op.sp", work / "xcheck" / corner.name / name, kit,
                                 corner.process, corner.temp, params, ["device_ids_a"])["device_ids_a"]
        rows.append((name, abs(op[f"dev.{name}.ids"]), alone))
    return rows


def known_misses(pending: Path) -> set[str]:
    """The corners listed as todo:headroom:CORNER."""
    out = set()
    for line in pending.read_text().splitlines():
        parts = line.split()
        if parts and parts[0].startswith("todo:headroom:"):
            out.add(parts[0].split(":", 2)[2])
    return out


def judge(results: list[CornerResult], known: set[str]) -> list[str]:
    """What fails: a miss at a corner not listed, or a listed corner that no longer misses."""
    bad = []
    for result in results:
        name = result.corner.name
        if result.misses and name not in known:
            bad.append(f"{name}: {', '.join(result.misses)} below 0 and not on the pending list")
        if not result.misses and name in known:
            bad.append(f"{name}: every margin met; remove todo:headroom:{name}")
    return bad


def worst(results: list[CornerResult], name: str) -> CornerResult:
    if not results:
        raise ValueError("no corner results")
    return min(results, key=lambda result: result.margins[name])


def report(results: list[CornerResult]) -> str:
    lines = []
    for result in results:
        c = result.corner.name
        lines += [f"headroom.{c}.{name}_margin_mv = {1000 * v:.1f}" for name, v in result.margins.items()]
        lines += [f"headroom.{c}.supply_ua = {result.supply_ua:.2f}",
                  f"headroom.{c}.bias_ua = {result.bias_ua:.2f}",
                  f"headroom.{c}.dl_mv = {1000 * result.dl_v:.1f}",
                  f"headroom.{c}.vdl_mv = {1000 * result.vdl_v:.1f}",
                  f"headroom.{c}.vref_mv = {1000 * result.vref_v:.1f}",
                  f"headroom.{c}.level_mv = {1000 * result.level_v:.1f}",
                  f"headroom.{c}.reader_vgs_mv = {1000 * result.reader_vgs_v:.1f}"]
    for name in results[0].margins:
        least = worst(results, name)
        lines.append(f"headroom.worst.{name}_margin_mv = {1000 * least.margins[name]:.1f}")
        lines.append(f"headroom: least {name} margin at {least.corner.name}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leesa headroom", description=__doc__.split("\n\n")[0])
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--table", default="signoff/leesa.limits.toml")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--corner", action="append", help="one corner of the table (default: all)")
    parser.add_argument("--pending", default=str(PENDING), help="the list of known misses")
    parser.add_argument("--work", default="build/headroom", help="run folders, one a run")
    args = parser.parse_args(argv)

    with ngspice.Tally() as tally:
        return _run(args, tally)


def _run(args: argparse.Namespace, tally: ngspice.Tally) -> int:
    work = Path(args.work)
    try:
        kit = kitmod.load_kit(args.kit)
        spec = load_spec(args.table)
        sizes = load_sizes(args.sizes)
        corners = [spec.corner(name) for name in args.corner] if args.corner else list(spec.corners)
        known = known_misses(Path(args.pending))
        check_corner = spec.corner("tt")
        results = ngspice.pool_map(lambda c: measure_corner(sizes, c, kit, work), corners)
        at_tt = [result.op for result in results if result.corner.name == check_corner.name]
        rows = cross_check(sizes, check_corner, kit, work, at_tt[0] if at_tt else None)
    except (kitmod.KitError, SpecError, SizesError, ngspice.NgspiceError, OSError) as e:
        print(f"headroom: FAIL: {e}", file=sys.stderr)
        return 1

    # Cross-check of the probes
    failed = False
    for name, probed, alone in rows:
        print(f"headroom.xcheck.{check_corner.name}.{name}_probed_ua = {probed * 1e6:.3f}")
        print(f"headroom.xcheck.{check_corner.name}.{name}_alone_ua = {alone * 1e6:.3f}")
        if abs(probed - alone) > CROSS_CHECK_TOLERANCE * alone + CROSS_CHECK_FLOOR_A:
            failed = True
            print(f"headroom: FAIL: {name} carries {probed * 1e6:.3f} uA in the front end and "
                  f"{alone * 1e6:.3f} uA alone", file=sys.stderr)

    # Margins against the pending list
    print(report(results))
    for line in judge(results, known):
        failed = True
        print(f"headroom: FAIL at {line}", file=sys.stderr)
    for result in results:
        if result.misses and result.corner.name in known:
            print(f"headroom: known miss at {result.corner.name}: {', '.join(result.misses)}")
    print(f"headroom.cpu_s = {tally.cpu_s:.2f}")
    print(f"headroom.runs = {tally.count}")
    if not failed:
        print(f"headroom: PASS: every margin met or a known miss at all {len(results)} corners")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
