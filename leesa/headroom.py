"""Supply headroom of the read stack (design review, finding "headroom").

The read current passes in series through the bitline load, the conveyor's
M1, the selected switch M3 and the amplifier's NMOS input. In one DC solution
the drops always add up to VDD, so each device is measured on its own at the
read current I_read ([bias] i_read_ua of the sizes file) and corner, each in
its own ngspice run:

- V_sat of the load: the least source-drain drop at which it carries I_read
  (gate at 0 V, source and n-well at VDD);
- V_SG of M1 as a diode (at balance its gate B equals its drain A), source at
  VDD - V_sat;
- V_SD of M3 with its gate at 0 V and its source at VDD - V_sat - V_SG(M1);
- V_GS of the NMOS input diode.

margin = VDD - (V_sat + V_SG + V_SD + V_GS) must be at least MARGIN_MIN_V at
every corner of the table.

A DC run of leesa_colsel driving leesa_csa in the equalization state (CLOCK
high) with the cell current [bias] i_cell_ua drawn from BL prints BL - BLB,
the conveyor's virtual short, and the equalized level of C and D. The
detector reads C and D with PMOS series devices ([leesa_scdc.series]), which
conduct while their gate lies below VDD - V_SG(1 uA). The level margin,
VDD - V_SG(1 uA) - max(V(C), V(D)), must also be at least MARGIN_MIN_V.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import netlist, ngspice
from .sizes import Device, Sizes, SizesError
from .sizes import load as load_sizes
from .spec import Corner, SpecError, load_spec

MARGIN_MIN_V = 0.100       # architecture, section 3: 100 mV to spare at every corner
XCHECK_TOL_V = 0.005       # device-by-device drops against the stack's own DC solution
DECKS = Path(__file__).resolve().parent.parent / "benches" / "headroom"
READER_I_UA = 1.0          # the detector's series device is taken at 1 uA
DC_NODES = ("dc_bl_v", "dc_blb_v", "dc_a_v", "dc_b_v", "dc_dl_v", "dc_dlb_v", "dc_c_v", "dc_d_v",
            "dc_bl_blb_mv", "dc_colsel_ua", "dc_csa_ua")


@dataclass(frozen=True)
class Drops:
    load_vsat_v: float
    m1_vsg_v: float
    m3_vsd_v: float
    input_vgs_v: float

    @property
    def stack_v(self) -> float:
        return self.load_vsat_v + self.m1_vsg_v + self.m3_vsd_v + self.input_vgs_v


@dataclass(frozen=True)
class CornerResult:
    corner: Corner
    drops: Drops
    bl_blb_mv: float
    ceq_v: float          # the higher of V(C) and V(D) in the equalization state
    reader_vsg_v: float   # V_SG of the detector's series PMOS at 1 uA

    @property
    def margin_v(self) -> float:
        """Supply headroom of the read stack."""
        return self.corner.vdd - self.drops.stack_v

    @property
    def level_margin_v(self) -> float:
        """How far the equalized level of C and D lies inside the readers' conducting range."""
        return self.corner.vdd - self.reader_vsg_v - self.ceq_v

    @property
    def ok(self) -> bool:
        return self.margin_v >= MARGIN_MIN_V and self.level_margin_v >= MARGIN_MIN_V


def _dev(d: Device) -> dict[str, str | int]:
    return {"w": f"{d.w}u", "l": f"{d.l}u", "ng": d.ng}


def measure_drops(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path, i_ua: float) -> Drops:
    """The four device drops at I_UA, each from its own ngspice run."""
    base = {"vdd": corner.vdd, "ibias": f"{i_ua}u"}

    def run(deck: str, params: dict, name: str) -> float:
        return ngspice.run_deck(DECKS / deck, work / corner.name / deck.removesuffix(".sp"), kit,
                                corner.process, corner.temp, params, [name])[name]

    load = sizes.device("leesa_colsel", "load")
    m1 = sizes.device("leesa_colsel", "m1")
    m3 = sizes.device("leesa_colsel", "m3")
    inp = sizes.device("leesa_csa", "input")
    vsat = run("load_vsat.sp", {**base, **_dev(load)}, "load_vsat_v")
    vsg = run("pmos_diode.sp", {**base, **_dev(m1), "vsrc": corner.vdd - vsat}, "m1_vsg_v")
    vsd = run("switch_vsd.sp", {**base, **_dev(m3), "vsrc": corner.vdd - vsat - vsg}, "m3_vsd_v")
    vgs = run("nmos_diode.sp", {**base, **_dev(inp)}, "input_vgs_v")
    return Drops(vsat, vsg, vsd, vgs)


def measure_dc(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path, icell_ua: float) -> dict[str, float]:
    """Node voltages of leesa_colsel driving leesa_csa (CLOCK high), ICELL_UA drawn from BL."""
    cells = netlist.subckt("leesa_colsel", sizes) + netlist.subckt("leesa_csa", sizes)
    return ngspice.run_deck(
        DECKS / "read_dc.sp", work / corner.name / f"read_dc_{icell_ua:g}ua", kit,
        corner.process, corner.temp, {"vdd": corner.vdd, "icell": f"{icell_ua}u"},
        DC_NODES, extra={"cells.inc": cells})


def measure_reader(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path) -> float:
    """V_SG of the detector's series PMOS at READER_I_UA."""
    d = sizes.device("leesa_scdc", "series")
    return ngspice.run_deck(
        DECKS / "reader_vsg.sp", work / corner.name / "reader_vsg", kit, corner.process, corner.temp,
        {"vdd": corner.vdd, "iread": f"{READER_I_UA}u", **_dev(d)}, ["reader_vsg_v"])["reader_vsg_v"]


def measure_corner(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path) -> CornerResult:
    drops = measure_drops(sizes, corner, kit, work, sizes.bias["i_read_ua"])
    dc = measure_dc(sizes, corner, kit, work, sizes.bias["i_cell_ua"])
    vsg = measure_reader(sizes, corner, kit, work)
    return CornerResult(corner, drops, dc["dc_bl_blb_mv"], max(dc["dc_c_v"], dc["dc_d_v"]), vsg)


def cross_check(sizes: Sizes, corner: Corner, kit: kitmod.Kit, work: Path
                ) -> tuple[dict[str, float], list[tuple[str, float, float]]]:
    """Each device drop against the same drop in the stack's own DC solution.

    With no cell current the stack is balanced (A = B, so M1 is a diode). The
    side current is half of leesa_colsel's supply current; at that current each
    device run must give the drop that the stack shows across that device.
    Returns the supply currents of leesa_colsel and leesa_csa in uA, and the rows
    (name, device run, stack).
    """
    dc = measure_dc(sizes, corner, kit, work / "xcheck", 0.0)
    i_side = dc["dc_colsel_ua"] / 2
    d = measure_drops(sizes, corner, kit, work / "xcheck", i_side)
    return {"colsel": dc["dc_colsel_ua"], "csa": dc["dc_csa_ua"]}, [("load_vsat", d.load_vsat_v, corner.vdd - dc["dc_bl_v"]),
            ("m1_vsg", d.m1_vsg_v, dc["dc_bl_v"] - dc["dc_a_v"]),
            ("m3_vsd", d.m3_vsd_v, dc["dc_a_v"] - dc["dc_dl_v"]),
            ("input_vgs", d.input_vgs_v, dc["dc_dl_v"])]


def check(sizes: Sizes, corners: list[Corner], kit: kitmod.Kit, work: Path
          ) -> list[CornerResult | ngspice.NgspiceError]:
    """Each corner's result, or the error that stopped that corner."""
    def one(c: Corner) -> CornerResult | ngspice.NgspiceError:
        try:
            return measure_corner(sizes, c, kit, work)
        except ngspice.NgspiceError as e:
            return e
    return ngspice.pool_map(one, corners)


def worst(results: list[CornerResult], margin=lambda r: r.margin_v) -> CornerResult:
    """The corner with the least MARGIN (default: the stack's headroom)."""
    if not results:
        raise ValueError("no corner results")
    return min(results, key=margin)


def report(results: list[CornerResult]) -> str:
    lines = []
    for r in results:
        c, d = r.corner.name, r.drops
        lines += [f"headroom.{c}.load_vsat_mv = {1000 * d.load_vsat_v:.1f}",
                  f"headroom.{c}.m1_vsg_mv = {1000 * d.m1_vsg_v:.1f}",
                  f"headroom.{c}.m3_vsd_mv = {1000 * d.m3_vsd_v:.1f}",
                  f"headroom.{c}.input_vgs_mv = {1000 * d.input_vgs_v:.1f}",
                  f"headroom.{c}.margin_mv = {1000 * r.margin_v:.1f}",
                  f"headroom.{c}.bl_blb_mv = {r.bl_blb_mv:.2f}",
                  f"headroom.{c}.ceq_mv = {1000 * r.ceq_v:.1f}",
                  f"headroom.{c}.reader_vsg_mv = {1000 * r.reader_vsg_v:.1f}",
                  f"headroom.{c}.level_margin_mv = {1000 * r.level_margin_v:.1f}"]
    w = worst(results)
    lines.append(f"headroom.worst_margin_mv = {1000 * w.margin_v:.1f}")
    lines.append(f"headroom: least stack margin at {w.corner.name}")
    w = worst(results, lambda r: r.level_margin_v)
    lines.append(f"headroom.worst_level_margin_mv = {1000 * w.level_margin_v:.1f}")
    lines.append(f"headroom: least level margin at {w.corner.name}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="leesa headroom", description=__doc__.split("\n\n")[0])
    ap.add_argument("--sizes", default="design/sizes.toml")
    ap.add_argument("--table", default="signoff/leesa.limits.toml")
    ap.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ap.add_argument("--corner", action="append", help="one corner of the table (default: all)")
    ap.add_argument("--work", default="build/headroom", help="run folders, one a run")
    a = ap.parse_args(argv)
    with ngspice.Tally() as tally:
        return _run(a, tally)


def _run(a: argparse.Namespace, tally: ngspice.Tally) -> int:
    try:
        kit = kitmod.load_kit(a.kit)
        spec = load_spec(a.table)
        sizes = load_sizes(a.sizes)
        corners = [spec.corner(n) for n in a.corner] if a.corner else list(spec.corners)
        xcorner = spec.corner("tt")
        supply, xc = cross_check(sizes, xcorner, kit, Path(a.work))
    except (kitmod.KitError, SpecError, SizesError, ngspice.NgspiceError) as e:
        print(f"headroom: FAIL: {e}", file=sys.stderr)
        return 1
    failed = False
    print(f"headroom.xcheck.{xcorner.name}.colsel_supply_ua = {supply['colsel']:.1f}")
    print(f"headroom.xcheck.{xcorner.name}.csa_supply_ua = {supply['csa']:.1f}")
    for name, dev, stack in xc:
        print(f"headroom.xcheck.{xcorner.name}.{name}_device_mv = {1000 * dev:.1f}")
        print(f"headroom.xcheck.{xcorner.name}.{name}_stack_mv = {1000 * stack:.1f}")
        if abs(dev - stack) > XCHECK_TOL_V:
            failed = True
            print(f"headroom: FAIL: {name} of the device run and of the stack differ by more than "
                  f"{1000 * XCHECK_TOL_V:.0f} mV", file=sys.stderr)
    results = check(sizes, corners, kit, Path(a.work))
    errors = [(c, r) for c, r in zip(corners, results) if isinstance(r, Exception)]
    good = [r for r in results if isinstance(r, CornerResult)]
    for c, e in errors:
        failed = True
        print(f"headroom: FAIL at {c.name}: {e}", file=sys.stderr)
    if good:
        print(report(good))
    for r in good:
        if r.margin_v < MARGIN_MIN_V:
            failed = True
            print(f"headroom: FAIL at {r.corner.name}: margin {1000 * r.margin_v:.1f} mV "
                  f"< {1000 * MARGIN_MIN_V:.0f} mV", file=sys.stderr)
        if r.level_margin_v < MARGIN_MIN_V:
            failed = True
            print(f"headroom: FAIL at {r.corner.name}: level margin {1000 * r.level_margin_v:.1f} mV "
                  f"< {1000 * MARGIN_MIN_V:.0f} mV", file=sys.stderr)
    print(f"headroom.cpu_s = {tally.cpu_s:.2f}")
    print(f"headroom.runs = {tally.count}")
    if not failed:
        print(f"headroom: PASS: both margins >= {1000 * MARGIN_MIN_V:.0f} mV at all {len(good)} corners")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
