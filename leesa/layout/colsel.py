"""Layout generator of leesa_colsel, one bitline pair's conveyor column selector.

The cell holds seven PMOS of the SG13_dev pmos PCell in three n-wells:
- MLL and MLR (group load): bitline loads, VDD to BL and BLB, gate CSB.
- M1 and M2 (group m1): the cross-coupled conveyor, sources on BL and BLB.
- M5 (group m5): equalizer across A and B, gate EQ.
- M3 and M4 (group m3): column select switches, A to DL and B to DLB, gate
  CSB. M3 sits in an n-well tied to A and M4 in one tied to B, as the
  schematic ties each body to its source.
MLL, MLR, M1, M2 and M5 share the n-well tied to VDD.

Floorplan, bottom to top. The cell is mirror-symmetric about its vertical
centre line: the left half holds MLL, M1 and M3 on node A, the right half
MLR, M2 and M4 on node B, and M5 sits on the centre line.
- VDD rail: a well tie under a Metal1 rail across the full width.
- Lower row: MLL, M1, M5, M2, MLR side by side in the VDD well, M1 and M2
  mirrored. The loads' VDD columns run down to the rail. A Metal2 strap over
  each half joins the load's drain columns and the conveyor's source columns
  (BL, BLB).
- Channel: the 1.8 um of p-well between the VDD well and the wells of M3 and
  M4 (NW.b1). It holds the gate contacts of the lower row and the Metal2
  tracks A, EQ and B, in this order from below and equally spaced, so that
  EQ couples to A and B alike.
- Upper row: M3 and M4, each in its own well, the wells 1.8 um apart. A well
  tie under M3 joins its well to A, one under M4 joins its well to B. The
  Metal2 tracks DL and DLB run over the upper ends of M3 and M4, and the
  Metal2 track CSB over their gate contacts above them, far from A and B.
- VDD, EQ, DL and DLB run across the full width, so that cells placed side
  by side join them; so do the VDD well and the pSD of the lower row. The
  wells of M3 and M4 keep 0.9 um from the cell's sides, half of NW.b1.
- CSB reaches the loads' gates on Metal1 at the cell's outer sides.

Every drain or source column of a device runs on Metal1 to its own Metal2
track and meets it with a Via1; the tracks join the fingers. Each device's
gates are joined by a GatPoly bar beyond the end of its Activ, with one
contact over a column that does not leave on that side.

The sizes file gives each device's model, total width w, length l and
fingers ng (groups load, m1, m3 and m5 of leesa_colsel). The heights of the
rows follow the finger widths; the places of the columns follow w, l and ng
through the PCells themselves.

Run: python3 -m leesa.layout.colsel --sizes design/sizes.toml --out build/gds
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..sizes import Device, Sizes, SizesError, load
from . import pcells
from .pcells import LayoutError, CONT, MN_END, TIE_H, TIE_NW, VIA, label, rect, via1

CELL = "leesa_colsel"

# Kit rules and drawing choices, nm.
M1_SPACE = 180       # M1.b
M1_WIDE_SPACE = 220  # M1.e: space to a Metal1 line wider than 0.3 um over a run of 1 um
M2_W = 200           # Mn.a
M2_PITCH = 410       # Mn.a + Mn.b
ACT_SPACE = 210      # Act.b
BAR_GAP = 180        # the PCell's GatPoly end cap (Gat.c); the gate bar starts there
BAR_H = 300          # gate bar: Cont plus GatPoly enclosure on both sides (Cnt.a, Cnt.d)
PAD_W = 310          # Metal1 pad on a gate contact: 0.093 um2 meets M1.d (0.09 um2)
PAD_H = 300
NW_ENC = 310         # NW.c: NWell enclosure of P+Activ
NW_GAP = 1800        # NW.b1: p-well between n-wells of different nets
PSD_ENC_Y = 300      # pSD.i: pSD enclosure of a PFET gate
PSD_TIE = 30         # pSD.d1: pSD space to N+Activ in NWell
POLY_ACT = 70        # Gat.d: GatPoly space to Activ
VIA_M1 = VIA // 2 + 50   # half height of the Metal1 around a Via1 on a column
VIA_M1_X = VIA // 2 + 10  # half width of that Metal1
VIA1_PITCH = 410     # V1.a + V1.b, with the Metal1 around each via (M1.b)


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


@dataclass
class Shape:
    """One PCell variant's geometry in its own nm, Activ from (0, 0)."""
    cell: db.Cell
    width: int
    height: int
    cols: list[tuple[int, int]]
    gates: list[tuple[int, int]]


def _shape(ly: db.Layout, group: str, d: Device) -> Shape:
    if d.model != "pmos":
        raise SizesError(f"[{CELL}.{group}] must be pmos, not {d.model}")
    cell = pcells.mos_cell(ly, d)
    act = db.Region(cell.begin_shapes_rec(pcells.layer(ly, "Activ"))).bbox()
    if act.left != 0 or act.bottom != 0:
        raise LayoutError(f"the pmos PCell put its Activ at {act}, not at the origin")
    cols = sorted({(b.left, b.right) for b in pcells.shapes_of(ly, cell, "Metal1")})
    gates = sorted({(b.left, b.right) for b in pcells.shapes_of(ly, cell, "GatPoly")})
    conts = pcells.shapes_of(ly, cell, "Cont")
    if len(cols) != d.ng + 1 or len(gates) != d.ng or len({c.left for c in conts}) != d.ng + 1:
        raise LayoutError(f"[{CELL}.{group}]: the pmos PCell with ng={d.ng} drew {len(cols)} "
                           f"contact columns and {len(gates)} gates; a finger without contacts breaks the layout")
    return Shape(cell, act.width(), act.height(), cols, gates)


def _col_centre(shape: Shape, k: int) -> int:
    return (shape.cols[k][0] + shape.cols[k][1]) // 2


def _place(top: db.Cell, name: str, d: Device, shape: Shape, xc: int, y0: int, mirror: bool) -> Placed:
    """Place SHAPE with its Activ centred on xc and its bottom at y0.

    A mirrored device has its column c0 on the right, so that c0 is the
    outer column in both halves of the cell.
    """
    half = shape.width // 2
    if mirror:
        dx = xc + half
        top.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(db.Trans.M90, dx, y0)))
        cols = [(dx - r, dx - l) for l, r in shape.cols]
        gates = [(dx - r, dx - l) for l, r in shape.gates]
    else:
        dx = xc - half
        top.insert(db.CellInstArray(shape.cell.cell_index(), db.Trans(dx, y0)))
        cols = [(dx + l, dx + r) for l, r in shape.cols]
        gates = [(dx + l, dx + r) for l, r in shape.gates]
    return Placed(name, d, cols, gates, xc - half, xc - half + shape.width, y0, y0 + shape.height)


def _gate_bar(ly: db.Layout, top: db.Cell, p: Placed, on_top: bool, x: int, y: int | None = None) -> db.Box:
    """A GatPoly bar that joins every finger of P just beyond its Activ, with
    one contact at x. The contact sits on the bar, or at y further out on a
    GatPoly strip from the bar. Returns the Metal1 pad on the contact."""
    b0 = p.y1 + BAR_GAP if on_top else p.y0 - BAR_GAP - BAR_H
    left = min(min(g[0] for g in p.gates), x - BAR_H // 2)
    right = max(max(g[1] for g in p.gates), x + BAR_H // 2)
    rect(ly, top, "GatPoly", left, b0, right, b0 + BAR_H)
    yc = b0 + BAR_H // 2 if y is None else y
    if on_top and yc > b0 + BAR_H // 2:
        rect(ly, top, "GatPoly", x - BAR_H // 2, b0, x + BAR_H // 2, yc + BAR_H // 2)
    elif not on_top and yc < b0 + BAR_H // 2:
        rect(ly, top, "GatPoly", x - BAR_H // 2, yc - BAR_H // 2, x + BAR_H // 2, b0 + BAR_H)
    pcells.poly_contact(ly, top, x, yc)
    return rect(ly, top, "Metal1", x - PAD_W // 2, yc - PAD_H // 2, x + PAD_W // 2, yc + PAD_H // 2)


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


def _column_to_track(vias: Vias, net: str, p: Placed, k: int, y: int) -> None:
    """Join column k of P to the Metal2 track of NET centred at y with a Via1,
    running the column on Metal1 to the via where the track lies beyond
    the Activ."""
    if y + VIA_M1 > p.y1:
        _column(vias.ly, vias.top, p, k, y + VIA_M1)
    elif y - VIA_M1 < p.y0:
        _column(vias.ly, vias.top, p, k, y - VIA_M1)
    vias.add(net, p.centre(k), y)


def _track(ly: db.Layout, top: db.Cell, y: int, xs: list[int]) -> db.Box:
    """A Metal2 track centred at y, long enough for vias at every x of xs."""
    ext = VIA // 2 + MN_END
    return rect(ly, top, "Metal2", min(xs) - ext, y - M2_W // 2, max(xs) + ext, y + M2_W // 2)


def _pad_to_track(vias: Vias, net: str, pad: db.Box, y: int) -> None:
    """Run a gate pad on Metal1 to the Metal2 track of NET centred at y, with a Via1."""
    if y + VIA_M1 > pad.top:
        rect(vias.ly, vias.top, "Metal1", pad.left, pad.bottom, pad.right, y + VIA_M1)
    elif y - VIA_M1 < pad.bottom:
        rect(vias.ly, vias.top, "Metal1", pad.left, y - VIA_M1, pad.right, pad.top)
    vias.add(net, pad.center().x, y)


def _round_up(x: int, grid: int = 10) -> int:
    return -(-x // grid) * grid


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_colsel for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    d = {g: sizes.device(CELL, g) for g in ("load", "m1", "m3", "m5")}
    s = {g: _shape(ly, g, dev) for g, dev in d.items()}

    # Horizontal placement: the lower row holds MLL M1 M5 M2 MLR with Act.b
    # between them; the upper row holds M3 and M4 in wells NW.b1 apart.
    x_m1 = _round_up(s["m5"].width // 2 + ACT_SPACE + s["m1"].width // 2)
    x_load = _round_up(x_m1 + s["m1"].width // 2 + ACT_SPACE + s["load"].width // 2)
    x_m3 = _round_up(NW_GAP // 2 + NW_ENC + s["m3"].width // 2)
    # M3's odd columns run down past the gate pad of M1 (over M1's c0, the
    # other node) to their vias on track A, level with that pad: move M3
    # outwards until they clear it.
    x_pad = x_m1 + s["m1"].width // 2 - _col_centre(s["m1"], 0)
    odd = [s["m3"].width // 2 - _col_centre(s["m3"], k) for k in range(1, len(s["m3"].cols), 2)]
    clear = PAD_W // 2 + M1_SPACE + VIA_M1_X
    while any(abs(x_m3 + o - x_pad) < clear for o in odd):
        x_m3 += 10
    # The loads' gate contacts sit over their outer columns and run up past
    # M3 and M4 on Metal1 (PAD_W wide, so M1.e applies).
    x_load = max(x_load, _round_up(x_m3 + s["m3"].width // 2 + M1_WIDE_SPACE + PAD_W // 2
                                   - s["load"].width // 2 + _col_centre(s["load"], 0)))
    half = max(x_load + s["load"].width // 2 + NW_ENC,
               x_m3 + s["m3"].width // 2 + NW_ENC + NW_GAP // 2)
    half = _round_up(half)

    # Vertical placement, from the bottom of the VDD well at y = 0.
    tie_y0 = TIE_NW
    yb0 = tie_y0 + TIE_H + PSD_TIE + PSD_ENC_Y        # lower row: Activ bottom and top
    yb1 = yb0 + max(s["load"].height, s["m1"].height, s["m5"].height)
    y_l1 = yb1 + BAR_GAP + BAR_H // 2                  # track A at the gate pads of the lower row
    y_eq = y_l1 + VIA_M1 + M1_SPACE + PAD_H // 2       # track EQ, with M5's gate contact on it
    y_l2 = y_eq + (y_eq - y_l1)                        # track B, as far above EQ as A is below
    vdd_well_top = yb1 + NW_ENC
    well_c0 = vdd_well_top + NW_GAP                    # bottom of the wells of M3 and M4
    tie_c0 = well_c0 + TIE_NW                          # their well ties, under them
    tie_m1 = (tie_c0 + (TIE_H - CONT) // 2, tie_c0 + (TIE_H + CONT) // 2)
    if y_l2 + VIA_M1 + M1_SPACE > tie_m1[0]:
        raise LayoutError("the channel between the wells has no room for the tracks A, EQ and B")
    yc0 = max(tie_c0 + TIE_H + PSD_TIE + PSD_ENC_Y,    # upper row: Activ bottom and top
              tie_c0 + TIE_H + POLY_ACT + BAR_GAP,
              tie_m1[1] + M1_SPACE)
    yc1 = yc0 + s["m3"].height
    y_dlb = max(yc1 - VIA_M1, yc0 + VIA_M1 + M2_PITCH)  # tracks DL and DLB over the top of M3 and M4
    y_dl = y_dlb - M2_PITCH
    y_csb = max(yc1 + BAR_GAP + BAR_H // 2,            # track CSB at the gate pads of M3 and M4
                y_dlb + M2_PITCH)
    ytop = max(yc1 + NW_ENC, y_csb + PAD_H // 2)

    # The VDD rail.
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, tie_y0)
    rail = rect(ly, top, "Metal1", -half, tie_y0, half, tie_y0 + TIE_H)

    # Devices. Side -1 is the left half (node A), +1 the right half (node B).
    names = {-1: ("MLL", "M1", "M3", "A", "BL", "DL"), 1: ("MLR", "M2", "M4", "B", "BLB", "DLB")}
    # The track of each node; via_x keeps the places of its vias in each half.
    level = {("A", -1): y_l1, ("A", 1): y_l1, ("B", -1): y_l2, ("B", 1): y_l2}
    y_data = {-1: y_dl, 1: y_dlb}
    via_x: dict[tuple[str, int], list[int]] = {key: [] for key in level}
    csb_x: list[int] = []
    vias = Vias(ly, top)
    m5 = _place(top, "M5", d["m5"], s["m5"], 0, yb1 - s["m5"].height, False)
    load_pads = {}
    for side, (n_load, n_m1, n_m3, node, bl, dl) in names.items():
        mirror = side > 0
        other = "B" if side < 0 else "A"
        ld = _place(top, n_load, d["load"], s["load"], side * x_load, yb0, mirror)
        m1 = _place(top, n_m1, d["m1"], s["m1"], side * x_m1, yb1 - s["m1"].height, mirror)
        m3 = _place(top, n_m3, d["m3"], s["m3"], side * x_m3, yc0, mirror)

        # Bitline: the load's innermost column and those of its parity, and
        # the conveyor's even columns (c0 is its outer one), on a Metal2 strap.
        inner = max(range(len(ld.cols)), key=lambda k: -side * ld.centre(k))
        ld_bl = [k for k in range(len(ld.cols)) if k % 2 == inner % 2]
        m1_bl = [k for k in range(len(m1.cols)) if k % 2 == 0]
        lo, hi = max(ld.y0, m1.y0), min(ld.y1, m1.y1)
        if hi - lo < 2 * VIA_M1:
            raise LayoutError(f"{n_load} and {n_m1} overlap by {hi - lo} nm in height; the bitline strap needs {2 * VIA_M1}")
        y_bl = (lo + hi) // 2
        for k in ld_bl:
            _column_to_track(vias, bl, ld, k, y_bl)
        for k in m1_bl:
            _column_to_track(vias, bl, m1, k, y_bl)
        strap = _track(ly, top, y_bl, [ld.centre(k) for k in ld_bl] + [m1.centre(k) for k in m1_bl])
        label(ly, top, "Metal2", bl, db.Box(strap.left, strap.bottom, strap.left + M2_W, strap.top))

        # The load's other columns run down to the VDD rail; its gate bar
        # lies on top, its contact over the outer column.
        for k in range(len(ld.cols)):
            if k not in ld_bl:
                _column(ly, top, ld, k, rail.top - M1_SPACE // 2)
        outer = min(range(len(ld.cols)), key=lambda k: -side * ld.centre(k))
        load_pads[side] = _gate_bar(ly, top, ld, True, ld.centre(outer))

        # Conveyor: odd columns (its drain) run up to the own track; the
        # gate contact sits over c0 and runs to the other half's track.
        for k in range(1, len(m1.cols), 2):
            _column_to_track(vias, node, m1, k, level[node, side])
            via_x[node, side].append(m1.centre(k))
        pad = _gate_bar(ly, top, m1, True, m1.centre(0))
        _pad_to_track(vias, other, pad, level[other, side])
        via_x[other, side].append(pad.center().x)

        # Select switch in its own well: odd columns (its source) run down
        # through the well tie under the device to the own track; even
        # columns (the data line) meet their track over the top of the
        # device; the gate bar lies on top, its contact over the odd column
        # nearest the middle of the device.
        pcells.well_tie(ly, top, m3.x0, m3.x1, tie_c0)
        odd = range(1, len(m3.cols), 2)
        for k in odd:
            _column_to_track(vias, node, m3, k, level[node, side])
            via_x[node, side].append(m3.centre(k))
        for k in range(0, len(m3.cols), 2):
            _column_to_track(vias, dl, m3, k, y_data[side])
        mid = min(odd, key=lambda k: abs(m3.centre(k) - side * x_m3))
        pad = _gate_bar(ly, top, m3, True, m3.centre(mid), y_csb)
        vias.add("CSB", pad.center().x, y_csb)
        csb_x.append(pad.center().x)
        rect(ly, top, "NWell", m3.x0 - NW_ENC, well_c0, m3.x1 + NW_ENC, yc1 + NW_ENC)

    # Equalizer: even columns on A, odd columns on B, up to their tracks.
    # The gate contact sits on the EQ track, above the A column nearest the
    # centre line, on a GatPoly strip from the gate bar: the A columns end
    # on track A below it, and the B columns pass it on their way to track B.
    for k in range(len(m5.cols)):
        node = "A" if k % 2 == 0 else "B"
        side = -1 if node == "A" else 1
        _column_to_track(vias, node, m5, k, level[node, side])
        via_x[node, side].append(m5.centre(k))
    k_eq = min(range(0, len(m5.cols), 2), key=lambda k: (abs(m5.centre(k)), m5.centre(k)))
    eq_pad = _gate_bar(ly, top, m5, True, m5.centre(k_eq), y_eq)
    vias.add("EQ", eq_pad.center().x, y_eq)

    # Tracks A and B, each across both halves.
    for node, side in (("A", -1), ("B", 1)):
        t = _track(ly, top, level[node, side], via_x[node, -1] + via_x[node, 1])
        label(ly, top, "Metal2", node, db.Box(t.left, t.bottom, t.left + M2_W, t.top))

    # CSB: the loads' gate pads run up on Metal1 at the outer sides to the
    # CSB track above M3 and M4, which also meets their gate pads.
    for side, pad in load_pads.items():
        _pad_to_track(vias, "CSB", pad, y_csb)
        csb_x.append(pad.center().x)
    t = _track(ly, top, y_csb, csb_x)
    label(ly, top, "Metal2", "CSB", db.Box(t.left, t.bottom, t.left + M2_W, t.top))

    # Full-width tracks EQ, DL and DLB, and the rail VDD.
    for name, y in (("EQ", y_eq), ("DL", y_dl), ("DLB", y_dlb)):
        t = rect(ly, top, "Metal2", -half, y - M2_W // 2, half, y + M2_W // 2)
        label(ly, top, "Metal2", name, db.Box(t.left, t.bottom, t.left + M2_W, t.top))
    label(ly, top, "Metal1", "VDD", db.Box(rail.left, rail.bottom, rail.left + M2_W, rail.top))

    # The VDD well over the rail and the lower row, and one pSD over the lower row.
    rect(ly, top, "NWell", -half, 0, half, vdd_well_top)
    # The pSD reaches the cell's sides, where it merges with a neighbour's
    # (pSD.b: a gap would be 0.26 um).
    rect(ly, top, "pSD", -half, yb0 - PSD_ENC_Y, half, yb1 + PSD_ENC_Y)
    if top.bbox() != db.Box(-half, 0, half, ytop):
        raise LayoutError(f"leesa_colsel spans {top.bbox()}, not its outline {db.Box(-half, 0, half, ytop)}")
    return ly


def write(sizes: Sizes, out_dir: Path) -> Path:
    """Write OUT_DIR/leesa_colsel.gds with top cell leesa_colsel."""
    return write_layout(draw(sizes), out_dir)


def write_layout(ly: db.Layout, out_dir: Path) -> Path:
    """Write a drawn layout to OUT_DIR/leesa_colsel.gds."""
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.gds"
    ly.write(str(path))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m leesa.layout.colsel",
                                 description="Writes the layout of leesa_colsel from the sizes file.")
    ap.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="sizes file (default design/sizes.toml)")
    ap.add_argument("--out", type=Path, default=Path("build/gds"), help="output folder (default build/gds)")
    args = ap.parse_args(argv)
    try:
        sizes = load(args.sizes)
        path = write(sizes, args.out)
    except SizesError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    ly = db.Layout()
    ly.read(str(path))
    b = ly.top_cell().dbbox()
    print(f"{path}: {b.width():.3f} um x {b.height():.3f} um = {b.area():.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
