"""Layout generator of leesa_colsel, one bitline pair's conveyor column selector.

The cell is drawn in bands from the bottom up. The VDD rail lies under the
lower row, which holds MLL, M5, the conveyor and MLR in the VDD well. Above
it the channel of p-substrate (NW.b1) carries the tracks A, EQ and B, and
then come the upper row of M3 and M4 and the VSS rail over a substrate tie.
No PCell is mirrored. M1, M2, M3 and M4 are drawn one PCell of ng = 1 per
finger with the source on the left, and the conveyor reads D M1 M2 M2 M1 D,
where D is a dummy on VDD. Each finger of M3 and M4 has a well of its own,
tied to its source, between two dummies on that node, and the wells run
A B B A. doc/layout.md gives the reasons.

Run: python3 -m leesa.layout.colsel --sizes design/sizes.toml --out build/gds
"""

from __future__ import annotations

import sys
from dataclasses import dataclass

import klayout.db as db

from ..sizes import Device, Sizes
from . import pcells
from .pcells import (ACT_SPACE, CNT_ENC, CONT, DEVICE, M1_END, MN_END, NW_ENC, PSD_ENC_Y, PSD_TIE, SUB_NW, TIE_H,
                     TIE_NW, VIA, LayoutError, Placed, Shape, col_centre, insert, label, layer, mos_shape, rect,
                     round_up)
from .route import (BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, M2_W, PAD_H, PAD_W, VIA_M1, VIA_M1_X, Vias, bar_above,
                    column, column_to_track, gate_bar, track)

CELL = "leesa_colsel"
DUMMY = "dummy"
FINGERED = ("m1", "m3")   # groups drawn one PCell per finger

# Kit rules and drawing choices of this cell, nm. pcells and route hold the shared ones.
M1_WIDE_SPACE = 220  # M1.e: space to a Metal1 line wider than 0.3 um over a run of 1 um
NW_GAP = 1800        # NW.b1: p-well between n-wells of different nets
POLY_ACT = 70        # Gat.d: GatPoly space to Activ
PLACE_GRID = 10      # the cell's half width is a multiple of it
GRID = 5             # manufacturing grid


def finger(d: Device) -> Device:
    """One finger of D as a device of its own."""
    return Device(d.model, round(d.w / d.ng, 4), d.l, 1)


def order(ng: int) -> str:
    """Finger order of a pair of NG fingers each: A B B A repeated for even
    NG (common centroid), A B alternating for odd NG."""
    return "ABBA" * (ng // 2) if ng % 2 == 0 else "AB" * ng


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: one at each end of the conveyor's row,
    and one on either side of every finger of M3 and M4."""
    m1, m3 = (finger(sizes.device(CELL, g)) for g in FINGERED)
    return [m1] * 2 + [m3] * (2 * 2 * sizes.device(CELL, "m3").ng)


@dataclass
class Finger:
    """A placed PCell as the matching check sees it, in cell nm."""
    name: str
    x0: int
    x1: int
    y0: int
    y1: int
    rot: int
    mirror: bool


def fingers(ly: db.Layout) -> list[Finger]:
    """The named PCell instances of the top cell of LY."""
    out = []
    for inst in ly.top_cell().each_inst():
        name = inst.property(DEVICE)
        if name is None:
            continue
        b = inst.bbox_per_layer(layer(ly, "Activ"))
        out.append(Finger(name, b.left, b.right, b.bottom, b.top, inst.trans.rot, inst.trans.is_mirror()))
    return out


def mismatch(placed: list[Finger], first: str, second: str) -> list[str]:
    """What keeps the pair FIRST, SECOND of PLACED from being drawn matched:
    one orientation, equal finger counts, a common centroid or alternating
    fingers, the same gaps to the neighbours on either side, and a dummy
    beyond each end. Empty when matched."""
    pair = [f for f in placed if f.name in (first, second)]
    a = [f for f in pair if f.name == first]
    b = [f for f in pair if f.name == second]
    faults = []
    if not a or len(a) != len(b):
        return [f"{first} and {second} have {len(a)} and {len(b)} fingers"]
    if len({(f.rot, f.mirror) for f in pair}) != 1:
        faults.append(f"the fingers of {first} and {second} are not all in one orientation")

    row = sorted(pair, key=lambda f: (f.x0, f.y0))
    names = [f.name for f in row]
    alternate = all(p != q for p, q in zip(names, names[1:])) and len({f.y0 for f in row}) == 1
    centre_a = sum(f.x0 + f.x1 for f in a)
    centre_b = sum(f.x0 + f.x1 for f in b)
    if centre_a != centre_b and not alternate:
        faults.append(f"{first} and {second} neither alternate nor share a centroid "
                      f"({(centre_a - centre_b) / (2 * len(a))} nm apart)")

    def neighbours(f: Finger) -> tuple[Finger | None, Finger | None]:
        level = [g for g in placed if g is not f and g.y0 < f.y1 and f.y0 < g.y1]
        left = max((g for g in level if g.x1 <= f.x0), key=lambda g: g.x1, default=None)
        right = min((g for g in level if g.x0 >= f.x1), key=lambda g: g.x0, default=None)
        return left, right

    gaps = set()
    for f in pair:
        left, right = neighbours(f)
        gaps.add((None if left is None else f.x0 - left.x1, None if right is None else right.x0 - f.x1))
    if len(gaps) != 1:
        faults.append(f"the fingers of {first} and {second} have different gaps to their neighbours: "
                      f"{sorted(gaps, key=str)}")
    left, _ = neighbours(row[0])
    _, right = neighbours(row[-1])
    if left is None or left.name != DUMMY or right is None or right.name != DUMMY:
        faults.append(f"the row of {first} and {second} does not end in a dummy on both sides")
    return faults


def _place(top: db.Cell, name: str, d: Device, shape: Shape, x0: int, y0: int) -> Placed:
    """Place SHAPE unmirrored with its Activ from (x0, y0)."""
    cols, gates = insert(top, shape, x0, y0, False, name)
    return Placed(name, d, cols, gates, x0, x0 + shape.width, y0, y0 + shape.height)


def _floor(x: int) -> int:
    return x // GRID * GRID


def _gate_centre(gates: list[tuple[int, int]]) -> int:
    """The x centre of the middle gate of GATES."""
    l, r = gates[len(gates) // 2]
    return (l + r) // 2


def _tie_gate(ly: db.Layout, top: db.Cell, p: Placed, outer: int) -> None:
    """A dummy's gate contact above its Activ, joined on Metal1 to its column OUTER."""
    (pad,) = gate_bar(ly, top, p.gates, bar_above(p), [_gate_centre(p.gates)])
    column(ly, top, p, outer, pad.top)
    l, r = p.cols[outer]
    rect(ly, top, "Metal1", min(l, pad.left), pad.bottom, max(r, pad.right), pad.top)


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_colsel for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    d = {g: sizes.device(CELL, g) for g in ("load", "m1", "m3", "m5")}
    s = {g: mos_shape(ly, CELL, g, dev, "pmos") for g, dev in d.items() if g not in FINGERED}
    f = {g: finger(d[g]) for g in FINGERED}
    for g in FINGERED:
        s[g] = mos_shape(ly, CELL, g, f[g], "pmos")
    vias = Vias(ly, top)

    # Upper row, x: 2 ng units of a finger between two dummies, each unit
    # in its own well, NW.b1 apart, centred on x = 0.
    units = order(d["m3"].ng)
    pitch3 = s["m3"].width + ACT_SPACE
    unit_w = 3 * s["m3"].width + 2 * ACT_SPACE
    unit_pitch = round_up(unit_w + 2 * NW_ENC + NW_GAP, 2 * GRID)
    centres = [(2 * i - len(units) + 1) * unit_pitch // 2 for i in range(len(units))]
    half_unit = round_up(unit_w, 2 * GRID) // 2
    gaps = [(p + q) // 2 for p, q in zip(centres, centres[1:])]

    # Lower row, x: the conveyor's fingers and dummies centred on x = 0,
    # MLL and MLR outside them with their gate contacts under the nearest
    # gaps between wells, where CSB climbs to the upper row. Where no gap
    # lies beyond the conveyor, the loads sit next to it and CSB reaches
    # the middle gap on a piece of track. M5 sits between MLL and the
    # conveyor where there is room, else outside MLL.
    conveyor = [DUMMY] + ["M1" if c == "A" else "M2" for c in order(d["m1"].ng)] + [DUMMY]
    pitch = s["m1"].width + ACT_SPACE
    x_conv = _floor(-(len(conveyor) * pitch - ACT_SPACE) // 2)
    gate_x = _gate_centre(s["load"].gates)
    x_mlr = x_conv + len(conveyor) * pitch
    x_mll = -x_mlr - s["load"].width
    outside = [g for g in gaps if g - gate_x >= x_mlr]
    piece = not outside
    if outside:
        x_mlr = min(outside) - gate_x
        x_mll = -min(outside) - gate_x
    x_m5 = x_conv - ACT_SPACE - s["m5"].width
    if x_m5 < x_mll + s["load"].width + ACT_SPACE:
        x_m5 = x_mll - ACT_SPACE - s["m5"].width
    # A and B climb from the row's tracks to the channel's on Metal1 lines
    # at -x_node and +x_node, beyond the row.
    left = min(x_m5 + col_centre(s["m5"], 0), x_mll + col_centre(s["load"], 0))
    right = x_mlr + col_centre(s["load"], len(s["load"].cols) - 1)
    x_node = round_up(max(-left, right) + 2 * VIA_M1_X + M1_SPACE, GRID)

    # Cell width: the upper row's wells keep NW.b1 / 2 from the sides.
    half = round_up(max(len(units) * unit_pitch // 2, x_node + VIA_M1_X + M1_SPACE), PLACE_GRID)

    # Lower row, y: the VDD well from y = 0, the Activ tops level at yb1.
    tie_y0 = TIE_NW
    yb0 = tie_y0 + TIE_H + PSD_TIE + PSD_ENC_Y
    yb1 = yb0 + max(s[g].height for g in ("load", "m1", "m5"))
    vdd_well_top = yb1 + NW_ENC
    y_pad = yb1 + BAR_GAP + BAR_H // 2

    # Tracks of the row and of the channel, spread over the room they have
    # to keep their coupling low. The row's tracks lie over the shortest
    # Activ of the row; the channel's below the ties of the upper row.
    # EQ runs between A and B in the channel, so that it couples to both alike.
    shortest = min(s[g].height for g in ("load", "m1", "m5"))
    band_pitch = max(M2_PITCH, _floor((shortest - 2 * VIA_M1) // 3))
    band = {net: yb1 - VIA_M1 - k * band_pitch for k, net in enumerate(("B", "BLB", "BL", "A"))}
    tie_low = vdd_well_top + NW_GAP + TIE_NW + (TIE_H - CONT) // 2
    chan_nets = ("A", "EQ", "B", "CSB") if piece else ("A", "EQ", "B")
    chan_pitch = max(M2_PITCH, _floor((tie_low - M1_SPACE - VIA_M1 - y_pad) // (len(chan_nets) - 1)))
    chan = {net: y_pad + k * chan_pitch for k, net in enumerate(chan_nets)}

    # The VDD rail.
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, tie_y0)
    rail = rect(ly, top, "Metal1", -half, tie_y0, half, tie_y0 + TIE_H)

    m5 = _place(top, "M5", d["m5"], s["m5"], x_m5, yb1 - s["m5"].height)
    mll = _place(top, "MLL", d["load"], s["load"], x_mll, yb1 - s["load"].height)
    mlr = _place(top, "MLR", d["load"], s["load"], x_mlr, yb1 - s["load"].height)
    row = [_place(top, name, f["m1"], s["m1"], x_conv + i * pitch, yb1 - s["m1"].height)
           for i, name in enumerate(conveyor)]

    # Conveyor: source to BL or BLB, drain to A or B over the row; the gate
    # contact on a pad above, whose Metal1 climbs to track B of the channel.
    # Every finger's pad climbs that far, so that M1 and M2 carry the same
    # Metal1 and each crosses the other node's track once.
    gate_top = chan["B"] + VIA_M1
    for p in row:
        if p.name == DUMMY:
            continue
        source, drain, gate = ("BL", "A", "B") if p.name == "M1" else ("BLB", "B", "A")
        column_to_track(vias, source, p, 0, band[source])
        column_to_track(vias, drain, p, 1, band[drain])
        (pad,) = gate_bar(ly, top, p.gates, bar_above(p), [_gate_centre(p.gates)])
        rect(ly, top, "Metal1", pad.left, pad.bottom, pad.right, gate_top)
        vias.add(gate, pad.center().x, chan[gate])

    # Dummies: both columns on VDD, the gate pad joined to the outer column.
    # netgen drops a device whose gate, source and drain share a net.
    for p, outer in ((row[0], 0), (row[-1], 1)):
        for k in (0, 1):
            column(ly, top, p, k, rail.top - M1_SPACE // 2)
        _tie_gate(ly, top, p, outer)

    # Loads: even columns on VDD, odd ones on the bitline; the gate contact
    # climbs to track CSB of the channel.
    load_pads = []
    for p, bl in ((mll, "BL"), (mlr, "BLB")):
        for k in p.even():
            column(ly, top, p, k, rail.top - M1_SPACE // 2)
        for k in p.odd():
            column_to_track(vias, bl, p, k, band[bl])
        (pad,) = gate_bar(ly, top, p.gates, bar_above(p), [_gate_centre(p.gates)])
        load_pads.append(pad.center().x)

    # Equalizer: even columns on A, odd ones on B; the gate on track EQ.
    for k in range(len(m5.cols)):
        column_to_track(vias, "A" if k % 2 == 0 else "B", m5, k, band["A" if k % 2 == 0 else "B"])
    (pad,) = gate_bar(ly, top, m5.gates, bar_above(m5), [_gate_centre(m5.gates)])
    rect(ly, top, "Metal1", pad.left, pad.bottom, pad.right, chan["EQ"] + VIA_M1)
    vias.add("EQ", pad.center().x, chan["EQ"])

    # A and B up to the channel, both lines the same height.
    for net, x in (("A", -x_node), ("B", x_node)):
        rect(ly, top, "Metal1", x - VIA_M1_X, band["A"] - VIA_M1, x + VIA_M1_X, gate_top)
        vias.add(net, x, band[net])
        vias.add(net, x, chan[net])

    # Upper row, y.
    well_u0 = vdd_well_top + NW_GAP
    tie_u0 = well_u0 + TIE_NW
    tie_m1 = (tie_u0 + (TIE_H - CONT) // 2, tie_u0 + (TIE_H + CONT) // 2)
    if chan[chan_nets[-1]] + VIA_M1 + M1_SPACE > tie_m1[0]:
        raise LayoutError("the channel between the wells has no room for its tracks")
    yu0 = max(tie_u0 + TIE_H + PSD_TIE + PSD_ENC_Y, tie_u0 + TIE_H + POLY_ACT + BAR_GAP, tie_m1[1] + M1_SPACE)
    yu1 = yu0 + s["m3"].height
    y_dl = _floor((yu0 + yu1 - M2_PITCH) // 2)
    data = {"DL": y_dl, "DLB": y_dl + M2_PITCH}
    y_csb = yu1 + BAR_GAP + BAR_H // 2

    # CSB up a gap between wells from each load, or from the piece of
    # track that joins the loads under the middle gap.
    switch_csb_x = []
    for x in load_pads:
        gap = x if x in gaps else min(gaps, key=abs)
        if gap != x:
            rect(ly, top, "Metal1", x - PAD_W // 2, y_pad, x + PAD_W // 2, chan["CSB"] + VIA_M1)
            track(ly, top, chan["CSB"], [x, gap])
            vias.add("CSB", x, chan["CSB"])
            vias.add("CSB", gap, chan["CSB"])
            rect(ly, top, "Metal1", gap - VIA_M1_X, chan["CSB"] - VIA_M1, gap + VIA_M1_X, y_csb + VIA_M1)
        else:
            rect(ly, top, "Metal1", x - PAD_W // 2, y_pad, x + PAD_W // 2, y_csb + VIA_M1)
        vias.add("CSB", gap, y_csb)
        switch_csb_x.append(gap)

    # The tie's Metal1 of each unit falls to track A of the channel, at one
    # offset from the unit's centre in the right half and its mirror image
    # in the left half, clear of the lower row's Metal1.
    drawn = db.Region(top.begin_shapes_rec(layer(ly, "Metal1")))
    reach = half_unit - VIA_M1_X - CNT_ENC - M1_END

    def clear(offset: int) -> bool:
        for c in centres:
            x = c + offset if c > 0 else c - offset
            stub = db.Box(x - VIA_M1_X, chan["A"] - VIA_M1, x + VIA_M1_X, well_u0)
            if not drawn.interacting(db.Region(stub.enlarged(M1_WIDE_SPACE, M1_SPACE))).is_empty():
                return False
        return True

    offsets = sorted(range(-reach, reach + 1, GRID), key=lambda o: (abs(o), o))
    offset = next((o for o in offsets if clear(o)), None)
    if offset is None:
        raise LayoutError("no place in the wells of M3 and M4 lets their ties fall to the channel")

    node_x: dict[str, list[int]] = {"A": [], "B": []}
    for c, unit in zip(centres, units):
        node, data_net, name = ("A", "DL", "M3") if unit == "A" else ("B", "DLB", "M4")
        x0 = c - half_unit
        parts = [_place(top, who, f["m3"], s["m3"], x0 + i * pitch3, yu0)
                 for i, who in enumerate((DUMMY, name, DUMMY))]
        tie = pcells.well_tie(ly, top, x0, x0 + unit_w, tie_u0)
        rect(ly, top, "NWell", x0 - NW_ENC, well_u0, x0 + unit_w + NW_ENC, yu1 + NW_ENC)

        # Dummies on the well's node, the gate joined to the outer column.
        for p, outer in ((parts[0], 0), (parts[2], 1)):
            for k in (0, 1):
                column(ly, top, p, k, tie.bottom)
            _tie_gate(ly, top, p, outer)

        # The finger: source down to the tie, drain to its data line, gate
        # on track CSB.
        sw = parts[1]
        column(ly, top, sw, 0, tie.bottom)
        column_to_track(vias, data_net, sw, 1, data[data_net])
        (pad,) = gate_bar(ly, top, sw.gates, bar_above(sw), [_gate_centre(sw.gates)])
        vias.add("CSB", pad.center().x, y_csb)
        switch_csb_x.append(pad.center().x)

        x = c + offset if c > 0 else c - offset
        rect(ly, top, "Metal1", x - VIA_M1_X, chan["A"] - VIA_M1, x + VIA_M1_X, tie.top)
        vias.add(node, x, chan[node])
        node_x[node].append(x)

    # VSS rail above the upper row; its pSD reaches the sides.
    sub_y0 = max(yu1 + NW_ENC + SUB_NW, y_csb + BAR_H // 2 + POLY_ACT, y_csb + PAD_H // 2 + M1_SPACE)
    pcells.substrate_tie(ly, top, -half + ACT_SPACE, half - ACT_SPACE, sub_y0)
    rect(ly, top, "pSD", -half, sub_y0 - PSD_TIE, half, sub_y0 + TIE_H + PSD_TIE)
    vss = rect(ly, top, "Metal1", -half, sub_y0, half, sub_y0 + TIE_H)
    ytop = sub_y0 + TIE_H + PSD_TIE

    # Tracks. A and B, BL and BLB, and each node's pair span the same x.
    ext = VIA // 2 + MN_END
    for net in ("A", "B"):
        rect(ly, top, "Metal2", -x_node - ext, band[net] - M2_W // 2, x_node + ext, band[net] + M2_W // 2)
    for net in ("BL", "BLB"):
        t = track(ly, top, band[net], vias.xs(net, band[net]))
        label(ly, top, "Metal2", net, db.Box(t.left, t.bottom, t.left + M2_W, t.top))
    reach_x = max(abs(x) for x in node_x["A"] + node_x["B"] + [x_node])
    for net in ("A", "B"):
        t = rect(ly, top, "Metal2", -reach_x - ext, chan[net] - M2_W // 2, reach_x + ext, chan[net] + M2_W // 2)
        label(ly, top, "Metal2", net, db.Box(t.left, t.bottom, t.left + M2_W, t.top))
    t = track(ly, top, y_csb, switch_csb_x)
    label(ly, top, "Metal2", "CSB", db.Box(t.left, t.bottom, t.left + M2_W, t.top))
    for name, y in (("EQ", chan["EQ"]), ("DL", data["DL"]), ("DLB", data["DLB"])):
        t = rect(ly, top, "Metal2", -half, y - M2_W // 2, half, y + M2_W // 2)
        label(ly, top, "Metal2", name, db.Box(t.left, t.bottom, t.left + M2_W, t.top))
    label(ly, top, "Metal1", "VDD", db.Box(rail.left, rail.bottom, rail.left + M2_W, rail.top))
    label(ly, top, "Metal1", "VSS", db.Box(vss.left, vss.bottom, vss.left + M2_W, vss.top))

    # The VDD well over the rail and the lower row, and one pSD over the
    # row. The pSD reaches the cell's sides, where it merges with a
    # neighbour's (pSD.b: a gap would be 0.26 um).
    rect(ly, top, "NWell", -half, 0, half, vdd_well_top)
    rect(ly, top, "pSD", -half, yb0 - PSD_ENC_Y, half, yb1 + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(-half, 0, half, ytop))

    placed = fingers(ly)
    for first, second in (("M1", "M2"), ("M3", "M4")):
        faults = mismatch(placed, first, second)
        if faults:
            raise LayoutError(f"{CELL}: " + "; ".join(faults))
    return ly


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
