"""Layout generator of leesa_csa, the split-load current sense amplifier.

The amplifier turns the currents I1 and I2 that the column selector drives
into the data lines DL and DLB into a full-swing difference on its latch
nodes C and D. It holds eleven transistors of the SG13_dev PCells:
- MIL and MIR (group input, nmos): diodes that end DL and DLB.
- MML and MMR (group mirror, nmos): mirrors of MIL and MIR that sink copies
  of I1 and I2 from C and D.
- MXL and MXR (group cross, nmos): the cross-coupled pair on C and D.
- MEQ (group eq, nmos): equalizer across C and D, gate CLOCK.
- M7 and M8 (group small, pmos): small loads, VDD to C and D, gate VSS.
- M6 and M9 (group large, pmos): large loads, VDD to C and D, gate CLOCK.

The mirror's direction: the data lines end in NMOS diodes, and NMOS mirrors
sink copies of their currents I1 and I2 from C and D. A PMOS mirror would
add a second mirror stage, its mismatch and its current. With NMOS sinks,
the loads hang from VDD and the cross-coupled pair is NMOS: it pulls the
losing node to VSS while the large loads pull the winning node to VDD, so
the latch swings over the whole supply. During equalization (CLOCK high)
the small loads starve the mirrors, so C and D sit near VSS and the latch
branch draws only what the small loads pass; the detector reads that level
with PMOS series devices.

Floorplan, bottom to top. The cell is mirror-symmetric about its vertical
centre line in its devices: the left half holds those of DL and C, the
right half those of DLB and D, and MEQ sits on the centre line.
- VSS rail: a substrate tie (p+ Activ in a pSD strip) under a Metal1 rail
  across the full width.
- NMOS row, outer to inner in each half: MIL, MML, MXL, then MEQ in the
  middle. MIL and MML have the same orientation; the right half is the
  mirror image of the left. The devices are aligned at the top of their
  Activ; their even columns (sources) run down to the VSS rail.
- Channel: the gate bars of the NMOS row with their contacts, the Metal2
  track C level with those contacts, the Metal2 track D one pitch above,
  then the gate bars of the PMOS row with their contacts.
- PMOS row in one n-well, outer to inner in each half: M7 and M6, and
  their mirror images M8 and M9. The devices are aligned at the bottom of
  their Activ; their even columns (sources) run up to the VDD rail and
  their odd columns (drains) down to track C or D.
- VDD rail: an n-well tie under a Metal1 rail across the full width.
- The rails, the n-well and both pSD strips reach the cell's sides, so
  that cells placed side by side join them. The width is rounded up to a
  multiple of 9.12 um, the width of leesa_colsel.

Connections:
- MIL's drain columns meet a Metal1 strap on its gate contacts: the diode.
  One GatPoly bar joins the gates of MIL and MML, so MML mirrors MIL.
  MIR and MMR are their mirror image.
- M6's drain column lies straight above MXL's, and M7's above MML's
  outermost one: one Metal1 line joins each pair to track C. M9, M8, MXR
  and MMR likewise on track D.
- MXL's gate contact sits over its outer source column and climbs on
  Metal1 to track D; MXR's sits on track C.
- CLOCK runs on GatPoly: one bar at the level of the PMOS gate bars joins
  the gates of M6 and M9, with a contact over the outer column of each,
  and MEQ's gate rises to it on a GatPoly strip between MEQ's columns.
  CLOCK has no Metal2 track, which would run beside track D alone.
- MEQ's even columns meet track C, its odd columns track D.
- The gate contacts of M7 and M8 sit over the outer source columns of MIL
  and MIR, and those columns run up on Metal1 to them: the gates on VSS.

Every drain or source column of a device runs on Metal1 to its rail, to
its Metal2 track, which it meets with a Via1, or, for MIL and MIR, to the
strap on their gate contacts. Each device's gates are
joined by a GatPoly bar beyond the end of its Activ: above the Activ in
the NMOS row, below it in the PMOS row.

The sizes file gives each device's model, total width w, length l and
fingers ng (groups input, mirror, cross, eq, small and large of leesa_csa).
The heights of the rows follow the finger widths; the places of the
columns follow w, l and ng through the PCells themselves.

Run: python3 -m leesa.layout.csa --sizes design/sizes.toml --out build/gds
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..sizes import Device, Sizes, SizesError, load
from . import pcells
from .pcells import LayoutError, MN_END, TIE_H, TIE_NW, VIA, label, rect, via1

CELL = "leesa_csa"

# The model each device group must have.
GROUPS = {"input": "nmos", "mirror": "nmos", "cross": "nmos", "eq": "nmos",
          "small": "pmos", "large": "pmos"}

# Kit rules and drawing choices, nm.
M1_SPACE = 180       # M1.b
M2_W = 200           # Mn.a
M2_PITCH = 410       # Mn.a + Mn.b
ACT_SPACE = 210      # Act.b
BAR_GAP = 180        # the PCell's GatPoly end cap (Gat.c); the gate bar starts there
BAR_H = 300          # gate bar: Cont plus GatPoly enclosure on both sides (Cnt.a, Cnt.d)
PAD_W = 310          # Metal1 pad on a gate contact: 0.093 um2 meets M1.d (0.09 um2)
PAD_H = 300
NW_ENC = 310         # NW.c: NWell enclosure of P+Activ
PSD_ENC_Y = 300      # pSD.i: pSD enclosure of a PFET gate
PSD_TIE = 30         # pSD.c1: pSD enclosure of P+Activ in PWell; pSD.d1: pSD space to N+Activ in NWell
PSD_NGATE = 300      # pSD.j: pSD space to an NFET gate
VIA_M1 = VIA // 2 + 50   # half height of the Metal1 around a Via1 on a column
VIA_M1_X = VIA // 2 + 10  # half width of that Metal1
VIA1_PITCH = 410     # V1.a + V1.b, with the Metal1 around each via (M1.b)
COLSEL_W = 9120      # width of leesa_colsel; the width is a multiple of it
GRID = 5             # manufacturing grid


@dataclass
class Placed:
    """A transistor placed in the cell: its columns and gates in cell nm."""
    name: str
    dev: Device
    cols: list[tuple[int, int]]   # x ranges of source/drain Metal1 columns, c0 first
    gates: list[tuple[int, int]]  # x ranges of the gate fingers
    x0: int                       # Activ left, right, bottom, top
    x1: int
    y0: int
    y1: int

    def centre(self, k: int) -> int:
        return (self.cols[k][0] + self.cols[k][1]) // 2

    def even(self) -> list[int]:
        return list(range(0, len(self.cols), 2))

    def odd(self) -> list[int]:
        return list(range(1, len(self.cols), 2))


@dataclass
class Shape:
    """One PCell variant's geometry in its own nm, Activ from (0, 0)."""
    cell: db.Cell
    width: int
    height: int
    cols: list[tuple[int, int]]
    gates: list[tuple[int, int]]


def _shape(ly: db.Layout, group: str, d: Device) -> Shape:
    if d.model != GROUPS[group]:
        raise SizesError(f"[{CELL}.{group}] must be {GROUPS[group]}, not {d.model}")
    cell = pcells.mos_cell(ly, d)
    act = db.Region(cell.begin_shapes_rec(pcells.layer(ly, "Activ"))).bbox()
    if act.left != 0 or act.bottom != 0:
        raise LayoutError(f"the {d.model} PCell put its Activ at {act}, not at the origin")
    cols = sorted({(b.left, b.right) for b in pcells.shapes_of(ly, cell, "Metal1")})
    gates = sorted({(b.left, b.right) for b in pcells.shapes_of(ly, cell, "GatPoly")})
    conts = pcells.shapes_of(ly, cell, "Cont")
    if len(cols) != d.ng + 1 or len(gates) != d.ng or len({c.left for c in conts}) != d.ng + 1:
        raise LayoutError(f"[{CELL}.{group}]: the {d.model} PCell with ng={d.ng} drew {len(cols)} "
                          f"contact columns and {len(gates)} gates; a finger without contacts breaks the layout")
    return Shape(cell, act.width(), act.height(), cols, gates)


def _place(top: db.Cell, name: str, d: Device, shape: Shape, x0: int, y0: int, mirror: bool) -> Placed:
    """Place SHAPE with its Activ from x0 (the left edge before mirroring)
    and its bottom at y0. A mirrored device is the mirror image about the
    cell's centre line of the same device placed at x0 unmirrored: its
    column c0 is then on the right, so c0 is the outer column in both halves."""
    if mirror:
        dx = -x0
        top.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(db.Trans.M90, dx, y0)))
        cols = [(dx - r, dx - l) for l, r in shape.cols]
        gates = [(dx - r, dx - l) for l, r in shape.gates]
        return Placed(name, d, cols, gates, -x0 - shape.width, -x0, y0, y0 + shape.height)
    top.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(x0, y0)))
    cols = [(x0 + l, x0 + r) for l, r in shape.cols]
    gates = [(x0 + l, x0 + r) for l, r in shape.gates]
    return Placed(name, d, cols, gates, x0, x0 + shape.width, y0, y0 + shape.height)


def _gate_bar(ly: db.Layout, top: db.Cell, gates: list[tuple[int, int]], yb: int, xs: list[int],
              y: int | None = None) -> list[db.Box]:
    """A GatPoly bar BAR_H high from yb that joins the gate fingers GATES,
    with one contact at each x of XS. The contacts sit on the bar, or at y
    on GatPoly strips from the bar. Returns the Metal1 pads on the contacts."""
    left = min(min(g[0] for g in gates), min(xs) - BAR_H // 2)
    right = max(max(g[1] for g in gates), max(xs) + BAR_H // 2)
    rect(ly, top, "GatPoly", left, yb, right, yb + BAR_H)
    yc = yb + BAR_H // 2 if y is None else y
    pads = []
    for x in xs:
        if yc != yb + BAR_H // 2:
            rect(ly, top, "GatPoly", x - BAR_H // 2, min(yb, yc - BAR_H // 2),
                 x + BAR_H // 2, max(yb + BAR_H, yc + BAR_H // 2))
        pcells.poly_contact(ly, top, x, yc)
        pads.append(rect(ly, top, "Metal1", x - PAD_W // 2, yc - PAD_H // 2, x + PAD_W // 2, yc + PAD_H // 2))
    return pads


def _bar_above(p: Placed) -> int:
    """Bottom of the gate bar above P's Activ."""
    return p.y1 + BAR_GAP


def _bar_below(p: Placed) -> int:
    """Bottom of the gate bar below P's Activ."""
    return p.y0 - BAR_GAP - BAR_H


def _column(ly: db.Layout, top: db.Cell, p: Placed, k: int, y: int) -> None:
    """Extend column k of P on Metal1 from its Activ to y."""
    l, r = p.cols[k]
    rect(ly, top, "Metal1", l, min(y, p.y0), r, max(y, p.y1))


class Vias:
    """The Via1s on each net's Metal2 track. A via that would come closer
    than V1.b to one already on the same net's track is left out, and its
    Metal1 joins the one already there."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top
        self.on: dict[tuple[str, int], list[int]] = {}

    def add(self, net: str, x: int, y: int) -> None:
        xs = self.on.setdefault((net, y), [])
        near = [xe for xe in xs if abs(xe - x) < VIA1_PITCH]
        if near:
            xe = near[0]
            rect(self.ly, self.top, "Metal1", min(x, xe) - VIA_M1_X, y - VIA_M1, max(x, xe) + VIA_M1_X, y + VIA_M1)
            return
        xs.append(x)
        via1(self.ly, self.top, x, y, m1_horizontal=False, m2_horizontal=True)

    def xs(self, net: str, y: int) -> list[int]:
        return self.on.get((net, y), [])


def _column_to_track(vias: Vias, net: str, p: Placed, k: int, y: int) -> None:
    """Join column k of P to the Metal2 track of NET centred at y with a Via1,
    running the column on Metal1 to the via where the track lies beyond
    the Activ."""
    if y + VIA_M1 > p.y1:
        _column(vias.ly, vias.top, p, k, y + VIA_M1)
    elif y - VIA_M1 < p.y0:
        _column(vias.ly, vias.top, p, k, y - VIA_M1)
    vias.add(net, p.centre(k), y)


def _pad_to_track(vias: Vias, net: str, pad: db.Box, y: int) -> None:
    """Run a gate pad on Metal1 to the Metal2 track of NET centred at y, with a Via1."""
    if y + VIA_M1 > pad.top:
        rect(vias.ly, vias.top, "Metal1", pad.left, pad.bottom, pad.right, y + VIA_M1)
    elif y - VIA_M1 < pad.bottom:
        rect(vias.ly, vias.top, "Metal1", pad.left, y - VIA_M1, pad.right, pad.top)
    vias.add(net, pad.center().x, y)


def _track(ly: db.Layout, top: db.Cell, y: int, xs: list[int]) -> db.Box:
    """A Metal2 track centred at y, long enough for vias at every x of xs."""
    ext = VIA // 2 + MN_END
    return rect(ly, top, "Metal2", min(xs) - ext, y - M2_W // 2, max(xs) + ext, y + M2_W // 2)


def _round_up(x: int, grid: int = GRID) -> int:
    return -(-x // grid) * grid


def _col_centre(shape: Shape, k: int) -> int:
    return (shape.cols[k][0] + shape.cols[k][1]) // 2


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_csa for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    d = {g: sizes.device(CELL, g) for g in GROUPS}
    s = {g: _shape(ly, g, dev) for g, dev in d.items()}

    # Horizontal placement of the left half, by the left edge of each Activ
    # (the right half is its mirror image). NMOS row: MEQ centred on the
    # centre line, then MXL, MML and MIL outwards, Act.b apart.
    if s["eq"].width % (2 * GRID):
        raise LayoutError(f"MEQ is {s['eq'].width} nm wide; centred, its edges fall off the {GRID} nm grid")
    x_eq = -s["eq"].width // 2
    x_cross = x_eq - ACT_SPACE - s["cross"].width
    x_mirror = x_cross - ACT_SPACE - s["mirror"].width
    x_input = x_mirror - ACT_SPACE - s["input"].width
    # PMOS row: M6's innermost drain column straight above MXL's innermost
    # one, so that one Metal1 line joins both to track C.
    k_cross = max(range(1, len(s["cross"].cols), 2))
    k_large = max(range(1, len(s["large"].cols), 2))
    x_large = x_cross + _col_centre(s["cross"], k_cross) - _col_centre(s["large"], k_large)
    # M7 further out, its innermost drain column straight above MML's
    # outermost one: one Metal1 line joins both to track C as well.
    k_small = max(range(1, len(s["small"].cols), 2))
    x_small = x_mirror + _col_centre(s["mirror"], 1) - _col_centre(s["small"], k_small)
    if x_small + s["small"].width + ACT_SPACE > x_large:
        raise LayoutError(f"M7 ({s['small'].width} nm wide) and M6 overlap in the PMOS row")
    half = max(-x_input + ACT_SPACE // 2, -x_small + NW_ENC)
    half = _round_up(half, COLSEL_W // 2)

    # Vertical placement, from the bottom of the VSS tie's pSD at y = 0.
    sub_y0 = PSD_TIE                                    # substrate tie Activ
    sub_psd = sub_y0 + TIE_H + PSD_TIE                  # top of its pSD
    yn0 = sub_psd + PSD_NGATE                           # lowest NMOS Activ bottom
    nmos_h = max(s[g].height for g in ("input", "mirror", "cross", "eq"))
    yn1 = yn0 + nmos_h                                  # NMOS row: Activ top
    y_pad_n = yn1 + BAR_GAP + BAR_H // 2                # gate contacts of the NMOS row
    y_c = y_pad_n                                       # track C
    y_d = y_c + M2_PITCH                                # track D
    y_clk = y_d + VIA_M1 + M1_SPACE + PAD_H // 2        # PMOS gate contacts, clear of the Metal1 ends at track D
    yp0 = y_clk + BAR_GAP + BAR_H // 2                  # PMOS row: Activ bottom
    yp1 = yp0 + max(s[g].height for g in ("small", "large"))
    well_y0 = yp0 - NW_ENC
    tie_y0 = yp1 + PSD_ENC_Y + PSD_TIE                  # n-well tie, clear of the row's pSD (pSD.d1)
    ytop = tie_y0 + TIE_H + TIE_NW

    # The rails.
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, sub_y0)
    vss = rect(ly, top, "Metal1", -half, sub_y0, half, sub_y0 + TIE_H)
    rect(ly, top, "pSD", -half, 0, half, sub_psd)
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, tie_y0)
    vdd = rect(ly, top, "Metal1", -half, tie_y0, half, tie_y0 + TIE_H)

    vias = Vias(ly, top)
    clock_gates: list[tuple[int, int]] = []   # gate fingers on CLOCK in the PMOS row
    clock_x: list[int] = []                   # x of CLOCK's gate contacts
    dl_box: dict[int, db.Box] = {}
    # Side -1 is the left half (C, DL), +1 the right half (D, DLB).
    for side in (-1, 1):
        mirror = side > 0
        own, other = ("C", "D") if side < 0 else ("D", "C")
        y_own, y_other = (y_c, y_d) if side < 0 else (y_d, y_c)
        n = {-1: ("MIL", "MML", "MXL", "M7", "M6"), 1: ("MIR", "MMR", "MXR", "M8", "M9")}[side]

        def nmos(name: str, g: str, x0: int) -> Placed:
            return _place(top, name, d[g], s[g], x0, yn1 - s[g].height, mirror)

        mi = nmos(n[0], "input", x_input)
        mm = nmos(n[1], "mirror", x_mirror)
        mx = nmos(n[2], "cross", x_cross)
        m7 = _place(top, n[3], d["small"], s["small"], x_small, yp0, mirror)
        m6 = _place(top, n[4], d["large"], s["large"], x_large, yp0, mirror)

        # NMOS sources down to the VSS rail.
        for p in (mi, mm, mx):
            for k in p.even():
                _column(ly, top, p, k, vss.top - M1_SPACE // 2)

        # Input diode and mirror: one gate bar; contacts over the input's
        # drain columns, which a Metal1 strap on the contacts joins.
        yb = _bar_above(mi)
        if _bar_above(mm) != yb:
            raise LayoutError(f"{mi.name} and {mm.name} do not end level; their gate bar needs one height")
        pads = _gate_bar(ly, top, mi.gates + mm.gates, yb, [mi.centre(k) for k in mi.odd()])
        for k in mi.odd():
            _column(ly, top, mi, k, pads[0].bottom)
        strap = rect(ly, top, "Metal1", min(b.left for b in pads), pads[0].bottom,
                     max(b.right for b in pads), pads[0].top)
        dl_box[side] = strap
        for k in mm.odd():
            _column_to_track(vias, own, mm, k, y_own)

        # Cross-coupled device: drains to the own track, the gate contact
        # over the outer source column to the other node's track.
        for k in mx.odd():
            _column_to_track(vias, own, mx, k, y_own)
        (pad,) = _gate_bar(ly, top, mx.gates, _bar_above(mx), [mx.centre(0)])
        _pad_to_track(vias, other, pad, y_other)

        # PMOS loads: sources up to the VDD rail, drains down to the own
        # track, gate bars below the Activ, their contacts at y_clk.
        for p in (m7, m6):
            for k in p.even():
                _column(ly, top, p, k, vdd.bottom + M1_SPACE // 2)
            for k in p.odd():
                _column_to_track(vias, own, p, k, y_own)
        if _bar_below(m6) != _bar_below(m7) or _bar_below(m6) + BAR_H // 2 != y_clk:
            raise LayoutError("the gate bars of the PMOS row are not level with their contacts at y_clk")
        clock_gates += m6.gates
        clock_x.append(m6.centre(0))
        # Small load: its gate contact over the input's outer source column,
        # which runs up on Metal1 to it.
        (pad,) = _gate_bar(ly, top, m7.gates, _bar_below(m7), [mi.centre(0)])
        _column(ly, top, mi, 0, pad.bottom)

    # Equalizer on the centre line: even columns on C, odd ones on D. Its
    # gate bar lies above the Activ, and a GatPoly strip rises from the
    # gate nearest the centre line to the CLOCK bar.
    meq = _place(top, "MEQ", d["eq"], s["eq"], x_eq, yn1 - s["eq"].height, False)
    for k in range(len(meq.cols)):
        if k % 2 == 0:
            _column_to_track(vias, "C", meq, k, y_c)
        else:
            _column_to_track(vias, "D", meq, k, y_d)
    mid = min(meq.gates, key=lambda gate: (abs(gate[0] + gate[1]), gate[0]))
    x_mid = (mid[0] + mid[1]) // 2
    rect(ly, top, "GatPoly", min(g[0] for g in meq.gates), _bar_above(meq),
         max(g[1] for g in meq.gates), _bar_above(meq) + BAR_H)
    rect(ly, top, "GatPoly", x_mid - BAR_H // 2, _bar_above(meq), x_mid + BAR_H // 2, y_clk)

    # CLOCK: one GatPoly bar at the level of the PMOS gate bars joins the
    # gates of M6, M9 and MEQ, with a contact over the outer column of M6
    # and one over that of M9.
    clock_pads = _gate_bar(ly, top, clock_gates, y_clk - BAR_H // 2, clock_x)

    # Tracks C and D.
    for net, y in (("C", y_c), ("D", y_d)):
        t = _track(ly, top, y, vias.xs(net, y))
        label(ly, top, "Metal2", net, db.Box(t.left, t.bottom, t.left + M2_W, t.top))

    # Ports on Metal1: the data lines on the input diodes' straps, the rails.
    for side, net in ((-1, "DL"), (1, "DLB")):
        b = dl_box[side]
        label(ly, top, "Metal1", net, db.Box(b.left, b.bottom, b.left + PAD_W, b.top))
    label(ly, top, "Metal1", "CLOCK", min(clock_pads, key=lambda b: b.left))
    label(ly, top, "Metal1", "VSS", db.Box(vss.left, vss.bottom, vss.left + M2_W, vss.top))
    label(ly, top, "Metal1", "VDD", db.Box(vdd.left, vdd.bottom, vdd.left + M2_W, vdd.top))

    # One n-well over the PMOS row and the VDD tie, and one pSD over the row.
    rect(ly, top, "NWell", -half, well_y0, half, ytop)
    rect(ly, top, "pSD", -half, yp0 - PSD_ENC_Y, half, yp1 + PSD_ENC_Y)
    if top.bbox() != db.Box(-half, 0, half, ytop):
        raise LayoutError(f"{CELL} spans {top.bbox()}, not its outline {db.Box(-half, 0, half, ytop)}")
    return ly


def write(sizes: Sizes, out_dir: Path) -> Path:
    """Write OUT_DIR/leesa_csa.gds with top cell leesa_csa."""
    return write_layout(draw(sizes), out_dir)


def write_layout(ly: db.Layout, out_dir: Path) -> Path:
    """Write a drawn layout to OUT_DIR/leesa_csa.gds."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.gds"
    ly.write(str(path))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m leesa.layout.csa",
                                 description="Writes the layout of leesa_csa from the sizes file.")
    ap.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (default design/sizes.toml)")
    ap.add_argument("--out", type=Path, default=Path("build/gds"), help="output folder (default build/gds)")
    args = ap.parse_args(argv)
    try:
        sizes = load(args.sizes)
        path = write(sizes, args.out)
    except (SizesError, LayoutError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    ly = db.Layout()
    ly.read(str(path))
    b = ly.top_cell().dbbox()
    print(f"{path}: {b.width():.3f} um x {b.height():.3f} um = {b.area():.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
