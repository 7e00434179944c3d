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

import sys

import klayout.db as db

from ..sizes import Device, Sizes
from . import pcells
from .pcells import (ACT_SPACE, CONT, NW_ENC, PSD_ENC_Y, PSD_TIE, TIE_H, TIE_NW, LayoutError, Placed, Shape,
                     col_centre, insert, label, mos_shape, rect, round_up)
from .route import (BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, M2_W, PAD_H, PAD_W, VIA_M1, VIA_M1_X, Vias,
                    bar_above, column, column_to_track, gate_bar, pad_to_track, track)

CELL = "leesa_colsel"

# Kit rules and drawing choices of this cell, nm. pcells and route hold the shared ones.
M1_WIDE_SPACE = 220  # M1.e: space to a Metal1 line wider than 0.3 um over a run of 1 um
NW_GAP = 1800        # NW.b1: p-well between n-wells of different nets
POLY_ACT = 70        # Gat.d: GatPoly space to Activ
PLACE_GRID = 10      # the devices' centres and the cell's half width are multiples of it


def _place(top: db.Cell, name: str, d: Device, shape: Shape, xc: int, y0: int, mirror: bool) -> Placed:
    """Place SHAPE with its Activ centred on xc and its bottom at y0.

    A mirrored device has its column c0 on the right, so that c0 is the
    outer column in both halves of the cell.
    """
    half = shape.width // 2
    cols, gates = insert(top, shape, xc + half if mirror else xc - half, y0, mirror)
    return Placed(name, d, cols, gates, xc - half, xc - half + shape.width, y0, y0 + shape.height)


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_colsel for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    d = {g: sizes.device(CELL, g) for g in ("load", "m1", "m3", "m5")}
    s = {g: mos_shape(ly, CELL, g, dev, "pmos") for g, dev in d.items()}

    # Horizontal placement: the lower row holds MLL M1 M5 M2 MLR with Act.b
    # between them; the upper row holds M3 and M4 in wells NW.b1 apart.
    x_m1 = round_up(s["m5"].width // 2 + ACT_SPACE + s["m1"].width // 2, PLACE_GRID)
    x_load = round_up(x_m1 + s["m1"].width // 2 + ACT_SPACE + s["load"].width // 2, PLACE_GRID)
    x_m3 = round_up(NW_GAP // 2 + NW_ENC + s["m3"].width // 2, PLACE_GRID)
    # M3's odd columns run down past the gate pad of M1 (over M1's c0, the
    # other node) to their vias on track A, level with that pad: move M3
    # outwards until they clear it.
    x_pad = x_m1 + s["m1"].width // 2 - col_centre(s["m1"], 0)
    odd = [s["m3"].width // 2 - col_centre(s["m3"], k) for k in range(1, len(s["m3"].cols), 2)]
    clear = PAD_W // 2 + M1_SPACE + VIA_M1_X
    while any(abs(x_m3 + o - x_pad) < clear for o in odd):
        x_m3 += PLACE_GRID
    # The loads' gate contacts sit over their outer columns and run up past
    # M3 and M4 on Metal1 (PAD_W wide, so M1.e applies).
    x_load = max(x_load, round_up(x_m3 + s["m3"].width // 2 + M1_WIDE_SPACE + PAD_W // 2
                                  - s["load"].width // 2 + col_centre(s["load"], 0), PLACE_GRID))
    half = max(x_load + s["load"].width // 2 + NW_ENC,
               x_m3 + s["m3"].width // 2 + NW_ENC + NW_GAP // 2)
    half = round_up(half, PLACE_GRID)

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
            column_to_track(vias, bl, ld, k, y_bl)
        for k in m1_bl:
            column_to_track(vias, bl, m1, k, y_bl)
        strap = track(ly, top, y_bl, [ld.centre(k) for k in ld_bl] + [m1.centre(k) for k in m1_bl])
        label(ly, top, "Metal2", bl, db.Box(strap.left, strap.bottom, strap.left + M2_W, strap.top))

        # The load's other columns run down to the VDD rail; its gate bar
        # lies on top, its contact over the outer column.
        for k in range(len(ld.cols)):
            if k not in ld_bl:
                column(ly, top, ld, k, rail.top - M1_SPACE // 2)
        outer = min(range(len(ld.cols)), key=lambda k: -side * ld.centre(k))
        (load_pads[side],) = gate_bar(ly, top, ld.gates, bar_above(ld), [ld.centre(outer)])

        # Conveyor: odd columns (its drain) run up to the own track; the
        # gate contact sits over c0 and runs to the other half's track.
        for k in range(1, len(m1.cols), 2):
            column_to_track(vias, node, m1, k, level[node, side])
            via_x[node, side].append(m1.centre(k))
        (pad,) = gate_bar(ly, top, m1.gates, bar_above(m1), [m1.centre(0)])
        pad_to_track(vias, other, pad, level[other, side])
        via_x[other, side].append(pad.center().x)

        # Select switch in its own well: odd columns (its source) run down
        # through the well tie under the device to the own track; even
        # columns (the data line) meet their track over the top of the
        # device; the gate bar lies on top, its contact over the odd column
        # nearest the middle of the device.
        pcells.well_tie(ly, top, m3.x0, m3.x1, tie_c0)
        odd = range(1, len(m3.cols), 2)
        for k in odd:
            column_to_track(vias, node, m3, k, level[node, side])
            via_x[node, side].append(m3.centre(k))
        for k in range(0, len(m3.cols), 2):
            column_to_track(vias, dl, m3, k, y_data[side])
        mid = min(odd, key=lambda k: abs(m3.centre(k) - side * x_m3))
        (pad,) = gate_bar(ly, top, m3.gates, bar_above(m3), [m3.centre(mid)], y_csb)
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
        column_to_track(vias, node, m5, k, level[node, side])
        via_x[node, side].append(m5.centre(k))
    k_eq = min(range(0, len(m5.cols), 2), key=lambda k: (abs(m5.centre(k)), m5.centre(k)))
    (eq_pad,) = gate_bar(ly, top, m5.gates, bar_above(m5), [m5.centre(k_eq)], y_eq)
    vias.add("EQ", eq_pad.center().x, y_eq)

    # Tracks A and B, each across both halves.
    for node, side in (("A", -1), ("B", 1)):
        t = track(ly, top, level[node, side], via_x[node, -1] + via_x[node, 1])
        label(ly, top, "Metal2", node, db.Box(t.left, t.bottom, t.left + M2_W, t.top))

    # CSB: the loads' gate pads run up on Metal1 at the outer sides to the
    # CSB track above M3 and M4, which also meets their gate pads.
    for side, pad in load_pads.items():
        pad_to_track(vias, "CSB", pad, y_csb)
        csb_x.append(pad.center().x)
    t = track(ly, top, y_csb, csb_x)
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
    pcells.check_outline(top, db.Box(-half, 0, half, ytop))
    return ly


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
