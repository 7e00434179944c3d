"""Wiring helpers of the layout generators: gate bars, Metal1 columns, Metal2 tracks and Via1s."""

from __future__ import annotations

import klayout.db as db

from . import pcells
from .pcells import GRID, MN_END, VIA, Placed, label, rect, round_up, via1, via2

# Kit rules and drawing choices, nm
M1_SPACE = 180       # M1.b
M1_LENGTH = 600      # a column of Cont width (0.16 um) this long meets M1.d (0.09 um2)
M2_W = 200           # Mn.a
M2_PITCH = 410       # Mn.a + Mn.b
M2_SPACE = M2_PITCH - M2_W   # Mn.b
BAR_GAP = 180        # the PCell's GatPoly end cap (Gat.c); the gate bar starts there
BAR_H = 300          # gate bar: Cont plus GatPoly enclosure on both sides (Cnt.a, Cnt.d)
PAD_W = 310          # Metal1 pad on a gate contact: 0.093 um2 meets M1.d (0.09 um2)
PAD_H = 300
PAD_Y = BAR_GAP + BAR_H // 2   # gate edge of the Activ to the centre of its gate pad
VIA_M1 = VIA // 2 + 50   # half height of the Metal1 around a Via1 on a column
VIA_M1_X = VIA // 2 + 10  # half width of that Metal1
VIA1_PITCH = 410     # V1.a + V1.b, with the Metal1 around each via (M1.b)
RISER_PITCH = M2_PITCH
M2_AREA = 144_000    # Mn.d: Metal2 and Metal3 area, nm2


def gate_bar(layout: db.Layout, top: db.Cell, gates: list[tuple[int, int]], y_bottom: int,
             xs: list[int], y: int | None = None) -> list[db.Box]:
    """A GatPoly bar BAR_H high from y_bottom that joins the gate fingers GATES,
    with one contact at each x of XS. The contacts sit on the bar, or at y
    on GatPoly strips from the bar. Returns the Metal1 pads on the contacts."""
    left = min(min(g[0] for g in gates), min(xs) - BAR_H // 2)
    right = max(max(g[1] for g in gates), max(xs) + BAR_H // 2)
    rect(layout, top, "GatPoly", left, y_bottom, right, y_bottom + BAR_H)
    y_contact = y_bottom + BAR_H // 2 if y is None else y
    pads = []
    for x in xs:
        if y_contact != y_bottom + BAR_H // 2:
            rect(layout, top, "GatPoly", x - BAR_H // 2, min(y_bottom, y_contact - BAR_H // 2),
                 x + BAR_H // 2, max(y_bottom + BAR_H, y_contact + BAR_H // 2))
        pcells.poly_contact(layout, top, x, y_contact)
        pads.append(rect(layout, top, "Metal1", x - PAD_W // 2, y_contact - PAD_H // 2,
                         x + PAD_W // 2, y_contact + PAD_H // 2))
    return pads


def bar_above(p: Placed) -> int:
    """Bottom of the gate bar above P's Activ."""
    return p.y1 + BAR_GAP


def bar_below(p: Placed) -> int:
    """Bottom of the gate bar below P's Activ."""
    return p.y0 - BAR_GAP - BAR_H


def column(layout: db.Layout, top: db.Cell, p: Placed, k: int, y: int) -> None:
    """Extend column k of P on Metal1 from its Activ to y."""
    l, r = p.columns[k]
    rect(layout, top, "Metal1", l, min(y, p.y0), r, max(y, p.y1))


class Vias:
    """The Via1s on each net's Metal2 track. A via that would come closer
    than V1.b to one already on the same net's track is left out, and its
    Metal1 joins the one already there."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout, self.top = layout, top
        self.on: dict[tuple[str, int], list[int]] = {}

    def add(self, net: str, x: int, y: int) -> None:
        xs = self.on.setdefault((net, y), [])
        near = [x_old for x_old in xs if abs(x_old - x) < VIA1_PITCH]
        if near:
            x_old = near[0]
            rect(self.layout, self.top, "Metal1", min(x, x_old) - VIA_M1_X, y - VIA_M1,
                 max(x, x_old) + VIA_M1_X, y + VIA_M1)
            return
        xs.append(x)
        via1(self.layout, self.top, x, y, m1_horizontal=False, m2_horizontal=True)

    def xs(self, net: str, y: int) -> list[int]:
        return self.on.get((net, y), [])


def column_to_track(vias: Vias, net: str, p: Placed, k: int, y: int) -> None:
    """Join column k of P to the Metal2 track of NET centred at y with a Via1,
    running the column on Metal1 to the via where the track lies beyond
    the Activ."""
    if y + VIA_M1 > p.y1:
        column(vias.layout, vias.top, p, k, y + VIA_M1)
    elif y - VIA_M1 < p.y0:
        column(vias.layout, vias.top, p, k, y - VIA_M1)
    vias.add(net, p.centre(k), y)


def pad_to_track(vias: Vias, net: str, pad: db.Box, y: int) -> None:
    """Run a gate pad on Metal1 to the Metal2 track of NET centred at y, with a Via1."""
    if y + VIA_M1 > pad.top:
        rect(vias.layout, vias.top, "Metal1", pad.left, pad.bottom, pad.right, y + VIA_M1)
    elif y - VIA_M1 < pad.bottom:
        rect(vias.layout, vias.top, "Metal1", pad.left, y - VIA_M1, pad.right, pad.top)
    vias.add(net, pad.center().x, y)


def track(layout: db.Layout, top: db.Cell, y: int, xs: list[int]) -> db.Box:
    """A Metal2 track centred at y, long enough for vias at every x of xs."""
    overhang = VIA // 2 + MN_END
    return rect(layout, top, "Metal2", min(xs) - overhang, y - M2_W // 2, max(xs) + overhang, y + M2_W // 2)


def track_span(xs: list[int]) -> tuple[int, int]:
    """The Metal2 of a track with vias at XS, lengthened to the area rule (M2.d)."""
    overhang = VIA // 2 + MN_END
    x0, x1 = min(xs) - overhang, max(xs) + overhang
    short = M2_AREA // M2_W - (x1 - x0)
    if short > 0:
        grow = round_up(short, 2 * GRID) // 2
        x0, x1 = x0 - grow, x1 + grow
    return x0, x1


def area_track(layout: db.Layout, top: db.Cell, y: int, xs: list[int]) -> db.Box:
    """A Metal2 track centred at y over vias at every x of XS, lengthened to the area rule (M2.d)."""
    x0, x1 = track_span(xs)
    return rect(layout, top, "Metal2", x0, y - M2_W // 2, x1, y + M2_W // 2)


def riser(layout: db.Layout, top: db.Cell, x: int, ys: list[int]) -> None:
    """A Metal3 riser at x with a Via2 to the Metal2 track at every y of YS."""
    for y in ys:
        via2(layout, top, x, y, m2_horizontal=True, m3_horizontal=False)
    reach = VIA // 2 + MN_END
    rect(layout, top, "Metal3", x - M2_W // 2, min(ys) - reach, x + M2_W // 2, max(ys) + reach)


def end_label(layout: db.Layout, top: db.Cell, metal: str, net: str, box: db.Box) -> None:
    """Label NET on METAL over the left end of BOX, one M2_W wide."""
    label(layout, top, metal, net, db.Box(box.left, box.bottom, box.left + M2_W, box.top))


def gate_centre(gates: list[tuple[int, int]]) -> int:
    """The x centre of the middle gate of GATES."""
    l, r = gates[len(gates) // 2]
    return (l + r) // 2


def tie_dummy(layout: db.Layout, top: db.Cell, p: Placed, outer: int, pad: db.Box, rail_y: int, up: int) -> None:
    """Every column of the dummy P to the rail at RAIL_Y, and its gate PAD to its OUTER column."""
    for k in range(len(p.columns)):
        column(layout, top, p, k, rail_y)
    column(layout, top, p, outer, pad.bottom if up > 0 else pad.top)
    l, r = p.columns[outer]
    rect(layout, top, "Metal1", min(l, pad.left), pad.bottom, max(r, pad.right), pad.top)
