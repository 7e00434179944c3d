"""Layout generator of leesa_colsel, one bitline pair's conveyor column selector."""

from __future__ import annotations

import sys

import klayout.db as db

from .. import netlist
from ..sizes import Device, Sizes
from . import match, pcells
from .match import DUMMY, finger, order, pair_row
from .pcells import (ACT_SPACE, CNT_ENC, CONT, GRID, M1_END, MN_END, NW_ENC, NW_GAP, PSD_ENC_Y, PSD_TIE, SUB_NW, TIE_H,
                     TIE_NW, VIA, LayoutError, Placed, Shape, column_centre, insert, layer, mos_shape, rect, round_up)
from .route import (BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, M2_SPACE, M2_W, PAD_H, PAD_W, VIA_M1, VIA_M1_X, Vias,
                    bar_above, column, column_to_track, end_label, gate_bar, track, gate_centre)

CELL = "leesa_colsel"
FINGERED = ("switch", "load", "m1", "m3")   # groups drawn one PCell per finger
PAIRS = (("MSL", "MSR"), ("MLL", "MLR"), ("M1", "M2"), ("M3", "M4"))
# Source and drain of the switches and loads
SERIES = {instance.name: (instance.s, instance.d) for instance in netlist.COLSEL_DEVICES
          if instance.group in ("switch", "load")}

# Kit rules and drawing choices of this cell, nm
M1_WIDE_SPACE = 220  # M1.e: space to a Metal1 line wider than 0.3 um over a run of 1 um
POLY_ACT = 70        # Gat.d: GatPoly space to Activ
PLACE_GRID = 10      # the cell's half width is a multiple of it


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: one at each end of the lower row's
    pairs, and one on either side of every finger of M3 and M4."""
    lower = [finger(sizes.device(CELL, g)) for g in ("switch", "load", "m1") for _ in range(2)]
    return lower + [finger(sizes.device(CELL, "m3"))] * (2 * 2 * sizes.device(CELL, "m3").ng)


def _place(top: db.Cell, name: str, device: Device, shape: Shape, x0: int, y0: int) -> Placed:
    """Place SHAPE unmirrored with its Activ from (x0, y0)."""
    columns, gates = insert(top, shape, x0, y0, False, name)
    return Placed(name, device, columns, gates, x0, x0 + shape.width, y0, y0 + shape.height)


def _floor(x: int) -> int:
    return x // GRID * GRID


def _tie_gate(layout: db.Layout, top: db.Cell, p: Placed, outer: int) -> None:
    """A dummy's gate contact above its Activ, joined on Metal1 to its column OUTER."""
    (pad,) = gate_bar(layout, top, p.gates, bar_above(p), [gate_centre(p.gates)])
    column(layout, top, p, outer, pad.top)
    l, r = p.columns[outer]
    rect(layout, top, "Metal1", min(l, pad.left), pad.bottom, max(r, pad.right), pad.top)


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_colsel for SIZES, as a KLayout Layout."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    devices = {g: sizes.device(CELL, g) for g in ("switch", "load", "m1", "m3", "m5")}
    shapes = {g: mos_shape(layout, CELL, g, device, "pmos") for g, device in devices.items()
              if g not in FINGERED}
    fingers_of = {g: finger(devices[g]) for g in FINGERED}
    for g in FINGERED:
        shapes[g] = mos_shape(layout, CELL, g, fingers_of[g], "pmos")
    vias = Vias(layout, top)

    # Upper row in x
    # Every finger of M3 and M4 sits between two dummies in a well of its own, NW.b1 from the next.
    units = order(devices["m3"].ng)
    pitch3 = shapes["m3"].width + ACT_SPACE
    unit_w = 3 * shapes["m3"].width + 2 * ACT_SPACE
    unit_pitch = round_up(unit_w + 2 * NW_ENC + NW_GAP, 2 * GRID)
    centres = [(2 * i - len(units) + 1) * unit_pitch // 2 for i in range(len(units))]
    half_unit = round_up(unit_w, 2 * GRID) // 2
    gaps = [(p + q) // 2 for p, q in zip(centres, centres[1:])]

    # Lower row in x
    # The switches lie beyond the loads, so that NL and NR end where BL and BLB begin and can
    # share their tracks.
    lower = ([("M5", "m5")]
             + [(name, "switch") for name in pair_row("MSL", "MSR", devices["switch"].ng)]
             + [(name, "load") for name in pair_row("MLL", "MLR", devices["load"].ng)]
             + [(name, "m1") for name in pair_row("M1", "M2", devices["m1"].ng)])
    width = sum(shapes[g].width for _, g in lower) + ACT_SPACE * (len(lower) - 1)
    lower_x = [_floor(-width // 2)]
    for _, g in lower[:-1]:
        lower_x.append(lower_x[-1] + shapes[g].width + ACT_SPACE)

    # A and B climb lines beyond the row
    left = lower_x[0] + column_centre(shapes[lower[0][1]], 0)
    right = lower_x[-1] + column_centre(shapes[lower[-1][1]], len(shapes[lower[-1][1]].columns) - 1)
    x_node = round_up(max(-left, right) + 2 * VIA_M1_X + M1_SPACE, GRID)

    # Half the cell width, so that the upper row's wells keep NW.b1 / 2 from the sides
    half = round_up(max(len(units) * unit_pitch // 2, x_node + VIA_M1_X + M1_SPACE), PLACE_GRID)

    # Lower row in y, Activ tops level
    tie_y0 = TIE_NW
    yb0 = tie_y0 + TIE_H + PSD_TIE + PSD_ENC_Y
    yb1 = yb0 + max(shapes[g].height for g in ("switch", "load", "m1", "m5"))

    # Tracks of the row and the channel
    # They are spread over the room they have to keep their coupling low, and EQ runs between A
    # and B in the channel so that it couples to both alike.
    pins: dict[str, list[int]] = {"A": [-x_node, x_node], "B": [-x_node, x_node]}
    for (name, g), x in zip(lower, lower_x):
        if name in SERIES:
            for k, net in enumerate(SERIES[name]):
                pins.setdefault(net, []).append(x + column_centre(shapes[g], k))
        elif name in ("M1", "M2"):
            pins.setdefault("BL" if name == "M1" else "BLB", []).append(x + column_centre(shapes[g], 0))
    pins.pop("VDD")
    levels = [["B"], ["BLB"], ["BL"], ["A"]]

    def apart(p: str, q: str) -> bool:
        return (min(pins[q]) - max(pins[p]) >= 2 * (VIA // 2 + MN_END) + M2_SPACE
                or min(pins[p]) - max(pins[q]) >= 2 * (VIA // 2 + MN_END) + M2_SPACE)

    for net in ("NL", "NR"):
        free = [level for level in reversed(levels) if all(apart(net, other) for other in level)]
        if free:
            free[0].append(net)
        else:
            levels.append([net])
    shortest = min(shapes[g].height for g in ("switch", "load", "m1", "m5"))
    band_pitch = max(M2_PITCH, _floor((shortest - 2 * VIA_M1) // (len(levels) - 1)))
    band = {net: k for k, level in enumerate(levels) for net in level}
    yb1 = max(yb1, tie_y0 + TIE_H + M1_SPACE + 2 * VIA_M1 + (len(levels) - 1) * band_pitch)
    yb0 = yb1 - max(shapes[g].height for g in ("switch", "load", "m1", "m5"))
    band = {net: yb1 - VIA_M1 - k * band_pitch for net, k in band.items()}
    vdd_well_top = yb1 + NW_ENC
    y_pad = yb1 + BAR_GAP + BAR_H // 2
    tie_low = vdd_well_top + NW_GAP + TIE_NW + (TIE_H - CONT) // 2
    channel_nets = ("A", "EQ", "B", "VBL", "CSB")
    channel_pitch = max(M2_PITCH, _floor((tie_low - M1_SPACE - VIA_M1 - y_pad) // (len(channel_nets) - 1)))
    channel = {net: y_pad + k * channel_pitch for k, net in enumerate(channel_nets)}

    # VDD rail
    pcells.well_tie(layout, top, -half + TIE_NW, half - TIE_NW, tie_y0)
    rail = rect(layout, top, "Metal1", -half, tie_y0, half, tie_y0 + TIE_H)

    placed_lower = [_place(top, name, devices[g] if g == "m5" else fingers_of[g], shapes[g], x,
                           yb1 - shapes[g].height)
                    for (name, g), x in zip(lower, lower_x)]
    m5 = placed_lower[lower.index(("M5", "m5"))]
    row = [p for p, (_, g) in zip(placed_lower, lower) if g == "m1"]

    # Conveyor
    # Every finger's gate pad climbs to track B of the channel, so that M1 and M2 carry the same
    # Metal1 and each crosses the other node's track once.
    gate_top = channel["B"] + VIA_M1
    for p in row:
        if p.name == DUMMY:
            continue
        source, drain, gate = ("BL", "A", "B") if p.name == "M1" else ("BLB", "B", "A")
        column_to_track(vias, source, p, 0, band[source])
        column_to_track(vias, drain, p, 1, band[drain])
        (pad,) = gate_bar(layout, top, p.gates, bar_above(p), [gate_centre(p.gates)])
        rect(layout, top, "Metal1", pad.left, pad.bottom, pad.right, gate_top)
        vias.add(gate, pad.center().x, channel[gate])

    # Dummies tied to VDD, which netgen drops because gate, source and drain share a net
    for i, (p, (_, g)) in enumerate(zip(placed_lower, lower)):
        if p.name != DUMMY:
            continue
        for k in (0, 1):
            column(layout, top, p, k, rail.top - M1_SPACE // 2)
        pair_follows = i + 1 < len(lower) and lower[i + 1][1] == g and placed_lower[i + 1].name != DUMMY
        _tie_gate(layout, top, p, 0 if pair_follows else 1)

    # Switches and loads
    # Every column of a pair runs as deep as the pair's deepest track.
    switch_pads = []
    load_pads = []
    for g, names in (("switch", ("MSL", "MSR")), ("load", ("MLL", "MLR"))):
        deepest = min(band[net] for name in names for net in SERIES[name] if net in band)
        for p in placed_lower:
            if p.name not in names:
                continue
            for k, net in enumerate(SERIES[p.name]):
                if net == "VDD":
                    column(layout, top, p, k, rail.top - M1_SPACE // 2)
                else:
                    column_to_track(vias, net, p, k, band[net])
                    column(layout, top, p, k, deepest - VIA_M1)
            (pad,) = gate_bar(layout, top, p.gates, bar_above(p), [gate_centre(p.gates)])
            if g == "switch":
                rect(layout, top, "Metal1", pad.left, pad.bottom, pad.right, channel["CSB"] + VIA_M1)
                vias.add("CSB", pad.center().x, channel["CSB"])
                switch_pads.append(pad.center().x)
            else:
                rect(layout, top, "Metal1", pad.left, pad.bottom, pad.right, channel["VBL"] + VIA_M1)
                vias.add("VBL", pad.center().x, channel["VBL"])
                load_pads.append(pad.center().x)

    # Equalizer
    for k in range(len(m5.columns)):
        column_to_track(vias, "A" if k % 2 == 0 else "B", m5, k, band["A" if k % 2 == 0 else "B"])
    (pad,) = gate_bar(layout, top, m5.gates, bar_above(m5), [gate_centre(m5.gates)])
    rect(layout, top, "Metal1", pad.left, pad.bottom, pad.right, channel["EQ"] + VIA_M1)
    vias.add("EQ", pad.center().x, channel["EQ"])

    # A and B up to the channel
    for net, x in (("A", -x_node), ("B", x_node)):
        rect(layout, top, "Metal1", x - VIA_M1_X, band["A"] - VIA_M1, x + VIA_M1_X, gate_top)
        vias.add(net, x, band[net])
        vias.add(net, x, channel[net])

    # Upper row in y
    well_u0 = vdd_well_top + NW_GAP
    tie_u0 = well_u0 + TIE_NW
    tie_m1 = (tie_u0 + (TIE_H - CONT) // 2, tie_u0 + (TIE_H + CONT) // 2)
    if channel[channel_nets[-1]] + VIA_M1 + M1_SPACE > tie_m1[0]:
        raise LayoutError("the channel between the wells has no room for its tracks")
    yu0 = max(tie_u0 + TIE_H + PSD_TIE + PSD_ENC_Y, tie_u0 + TIE_H + POLY_ACT + BAR_GAP, tie_m1[1] + M1_SPACE)
    yu1 = yu0 + shapes["m3"].height
    y_dl = _floor((yu0 + yu1 - M2_PITCH) // 2)
    data = {"DL": y_dl, "DLB": y_dl + M2_PITCH}
    y_csb = yu1 + BAR_GAP + BAR_H // 2

    # CSB up a gap between the wells
    climbs = [-x_node, x_node] + load_pads
    climbs += [(p.gates[0][0] + p.gates[-1][1]) // 2 for p in row if p.name != DUMMY]
    clear_x = PAD_W // 2 + VIA_M1_X + M1_SPACE
    centre = sum(switch_pads) // len(switch_pads)
    open_gaps = [g for g in gaps if all(abs(g - x) >= clear_x for x in climbs)]
    if not open_gaps:
        raise LayoutError("no gap between the wells lets CSB climb to the upper row")
    gap = min(open_gaps, key=lambda g: (abs(g - centre), g))
    track(layout, top, channel["CSB"], switch_pads + [gap])
    vias.add("CSB", gap, channel["CSB"])
    rect(layout, top, "Metal1", gap - VIA_M1_X, channel["CSB"] - VIA_M1, gap + VIA_M1_X, y_csb + VIA_M1)
    vias.add("CSB", gap, y_csb)
    switch_csb_x = [gap]

    # Well ties down to track A
    # Each stub lies as near its unit's centre as the lower row's Metal1 allows, the two halves
    # searched as mirror images, and every stub has the same length.
    drawn = db.Region(top.begin_shapes_rec(layer(layout, "Metal1")))
    reach = half_unit - VIA_M1_X - CNT_ENC - M1_END

    def clear(x: int) -> bool:
        stub = db.Box(x - VIA_M1_X, channel["A"] - VIA_M1, x + VIA_M1_X, well_u0)
        return drawn.interacting(db.Region(stub.enlarged(M1_WIDE_SPACE, M1_SPACE))).is_empty()

    offsets = sorted(range(-reach, reach + 1, GRID), key=lambda o: (abs(o), o))
    stub_x = []
    for c in centres:
        x = next((c + o if c > 0 else c - o for o in offsets if clear(c + o if c > 0 else c - o)), None)
        if x is None:
            raise LayoutError("no place in a well of M3 or M4 lets its tie fall to the channel")
        stub_x.append(x)

    node_x: dict[str, list[int]] = {"A": [], "B": []}
    for c, unit, x in zip(centres, units, stub_x):
        node, data_net, name = ("A", "DL", "M3") if unit == "A" else ("B", "DLB", "M4")
        x0 = c - half_unit
        parts = [_place(top, who, fingers_of["m3"], shapes["m3"], x0 + i * pitch3, yu0)
                 for i, who in enumerate((DUMMY, name, DUMMY))]
        tie = pcells.well_tie(layout, top, x0, x0 + unit_w, tie_u0)
        rect(layout, top, "NWell", x0 - NW_ENC, well_u0, x0 + unit_w + NW_ENC, yu1 + NW_ENC)

        # Dummies tied to the well's node
        for p, outer in ((parts[0], 0), (parts[2], 1)):
            for k in (0, 1):
                column(layout, top, p, k, tie.bottom)
            _tie_gate(layout, top, p, outer)

        # Switch finger
        switch = parts[1]
        column(layout, top, switch, 0, tie.bottom)
        column_to_track(vias, data_net, switch, 1, data[data_net])
        (pad,) = gate_bar(layout, top, switch.gates, bar_above(switch), [gate_centre(switch.gates)])
        vias.add("CSB", pad.center().x, y_csb)
        switch_csb_x.append(pad.center().x)

        rect(layout, top, "Metal1", x - VIA_M1_X, channel["A"] - VIA_M1, x + VIA_M1_X, tie.top)
        vias.add(node, x, channel[node])
        node_x[node].append(x)

    # VSS rail
    sub_y0 = max(yu1 + NW_ENC + SUB_NW, y_csb + BAR_H // 2 + POLY_ACT, y_csb + PAD_H // 2 + M1_SPACE)
    pcells.substrate_tie(layout, top, -half + ACT_SPACE, half - ACT_SPACE, sub_y0)
    rect(layout, top, "pSD", -half, sub_y0 - PSD_TIE, half, sub_y0 + TIE_H + PSD_TIE)
    vss = rect(layout, top, "Metal1", -half, sub_y0, half, sub_y0 + TIE_H)
    ytop = sub_y0 + TIE_H + PSD_TIE

    # Tracks and ports, each pair of equal span
    overhang = VIA // 2 + MN_END
    for net in ("A", "B"):
        rect(layout, top, "Metal2", -x_node - overhang, band[net] - M2_W // 2, x_node + overhang,
             band[net] + M2_W // 2)
    for net in ("BL", "BLB"):
        box = track(layout, top, band[net], vias.xs(net, band[net]))
        end_label(layout, top, "Metal2", net, box)
    for net in ("NL", "NR"):
        track(layout, top, band[net], vias.xs(net, band[net]))
    box = track(layout, top, channel["VBL"], load_pads)
    end_label(layout, top, "Metal2", "VBL", box)
    reach_x = max(abs(x) for x in node_x["A"] + node_x["B"] + [x_node])
    for net in ("A", "B"):
        box = rect(layout, top, "Metal2", -reach_x - overhang, channel[net] - M2_W // 2, reach_x + overhang,
                   channel[net] + M2_W // 2)
        end_label(layout, top, "Metal2", net, box)
    box = track(layout, top, y_csb, switch_csb_x)
    end_label(layout, top, "Metal2", "CSB", box)
    for name, y in (("EQ", channel["EQ"]), ("DL", data["DL"]), ("DLB", data["DLB"])):
        box = rect(layout, top, "Metal2", -half, y - M2_W // 2, half, y + M2_W // 2)
        end_label(layout, top, "Metal2", name, box)
    end_label(layout, top, "Metal1", "VDD", rail)
    end_label(layout, top, "Metal1", "VSS", vss)

    # VDD well and pSD
    # The pSD reaches the cell's sides, where it merges with a neighbour's (pSD.b: a gap would
    # be 0.26 um).
    rect(layout, top, "NWell", -half, 0, half, vdd_well_top)
    rect(layout, top, "pSD", -half, yb0 - PSD_ENC_Y, half, yb1 + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(-half, 0, half, ytop))

    match.require_matched(layout, CELL, PAIRS)
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
