"""Layout generator of leesa_csa, the folded split-load current sense amplifier."""

from __future__ import annotations

import sys

import klayout.db as db

from .. import netlist
from ..sizes import Device, Sizes
from . import match, pcells
from .match import DUMMY, Finger, finger, fingers
from .pcells import (ACT_SPACE, EDGE_GRID, GRID, NW_ENC, PSD_ENC_Y, PSD_NGATE, PSD_TIE, TIE_H, TIE_NW, LayoutError,
                     Placed, insert, rect, round_up)
from .route import (BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, VIA_M1, Vias, area_track, bar_above, bar_below, column,
                    column_to_track, end_label, gate_bar, pad_to_track, gate_centre, riser, tie_dummy)

CELL = "leesa_csa"
PAIRS = (("MIL", "MIR"), ("MSL", "MSR"), ("MGL", "MGR"), ("MLL", "MLR"), ("MJL", "MJR"), ("MXL", "MXR"))
FINGERED = ("input", "sink", "large_sink", "small", "large")   # groups drawn one PCell per finger

# Drawing choices of this cell, nm
GATE_PITCH = 470     # gate tracks between the rows: a pad's Metal1 may end below the next track's via

INSTANCES = {instance.name: instance for instance in netlist.CSA_DEVICES}


def order(first: str, second: str, ng: int) -> list[str]:
    """The fingers of the pair FIRST, SECOND in their order."""
    return [first if c == "A" else second for c in match.order(ng)]


def nested(outer: tuple[str, str], inner: tuple[str, str], sizes: Sizes, centre: list[str]) -> list[str]:
    """A row of two pairs: the inner pair's fingers around CENTRE, the outer
    pair's split half to either side, so each pair stays symmetric."""
    a = order(*outer, sizes.device(CELL, INSTANCES[outer[0]].group).ng)
    b = order(*inner, sizes.device(CELL, INSTANCES[inner[0]].group).ng)
    return a[:len(a) // 2] + b[:len(b) // 2] + centre + b[len(b) // 2:] + a[len(a) // 2:]


def rows(sizes: Sizes) -> dict[str, tuple[list[str], list[str], list[str], str]]:
    """Rows, bottom to top. Each is the left extras, the core between two dummies and the right
    extras, in x order, and the group that its dummies copy."""
    return {
        "sinks": ([], nested(("MGL", "MGR"), ("MSL", "MSR"), sizes, []), [], "large_sink"),
        "input": (["MKN", "MHL"], order("MIL", "MIR", sizes.device(CELL, "input").ng), ["MHR"], "input"),
        "loads": (["MKP", "MTL"], nested(("MJL", "MJR"), ("MLL", "MLR"), sizes, ["MXL", "MEQ", "MER", "MXR"]),
                  ["MTR"], "large"),
    }


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: two to each row."""
    return [finger(sizes.device(CELL, row[3])) for row in rows(sizes).values() for _ in range(2)]


def mismatch(placed: list[Finger], first: str, second: str) -> list[str]:
    """What keeps the pair FIRST, SECOND of PLACED from being drawn matched:
    one orientation, equal finger counts, a common centroid or alternating
    fingers in one row, the same gaps to the neighbours on either side, and
    a dummy at each end of the row, beyond any fingers of the other pairs
    nested around it. Empty when matched."""
    row, faults = match.row_pair(placed, first, second)
    if not row:
        return faults
    faults += match.gap_faults(placed, row, first, second)
    faults += match.end_faults(placed, row, {n for p in PAIRS for n in p}, f"{first} and {second}")
    return faults


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_csa for SIZES, as a KLayout Layout."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    vias = Vias(layout, top)
    shape = match.shape_cache(layout, CELL, sizes)

    # Each row in x, the core centred on x = 0
    def lay_out(row: tuple[list[str], list[str], list[str], str]) -> list[tuple[str, Device, object, int]]:
        left, core, right, dummy_group = row
        core = [DUMMY] + core + [DUMMY]

        def entry(name):
            if name == DUMMY:
                return shape(dummy_group, True)
            group = INSTANCES[name].group
            return shape(group, group in FINGERED)

        width = sum(entry(name)[1].width for name in core) + ACT_SPACE * (len(core) - 1)
        out, x = [], -width // 2
        for name in core:
            device, pcell = entry(name)
            out.append((name, device, pcell, x))
            x += pcell.width + ACT_SPACE

        x = out[0][3]
        for name in reversed(left):
            device, pcell = entry(name)
            x -= ACT_SPACE + pcell.width
            out.insert(0, (name, device, pcell, x))

        x = out[-1][3] + out[-1][2].width
        for name in right:
            device, pcell = entry(name)
            out.append((name, device, pcell, x + ACT_SPACE))
            x += ACT_SPACE + pcell.width
        return out

    placement = {key: lay_out(row) for key, row in rows(sizes).items()}
    height = {key: max(pcell.height for _, _, pcell, _ in entries) for key, entries in placement.items()}
    x_left = min(x for entries in placement.values() for _, _, _, x in entries) - NW_ENC
    x_right = max(x + pcell.width for entries in placement.values() for _, _, pcell, x in entries) + NW_ENC
    x_left, x_right = -round_up(-x_left, EDGE_GRID), round_up(x_right, EDGE_GRID)

    # Track levels from each row's gate side
    levels = {
        "sinks": {"DL": 0, "DLB": 0, "NGL": 1, "NGR": 1},
        "input": {"DL": 0, "NGL": 0, "NGR": 0, "CLKB": 0, "DLB": 1, "C": 2, "D": 3},
        "loads": {"C": 0, "D": 1, "NPL": 2, "NPR": 2, "CLKB": 2},
    }
    mirrored = {"sinks": [("DL", "DLB")], "input": [("DL", "DLB"), ("C", "D")], "loads": [("C", "D")]}
    reach = {key: VIA_M1 + max(level.values()) * M2_PITCH + VIA_M1 for key, level in levels.items()}

    # Rows in y, bottom to top
    # The input row hangs below the gate tracks that it shares with the load row.
    y_sinks = BAR_GAP + BAR_H      # the sinks' gate pads end at y = 0
    sub_y0 = round_up(max(y_sinks + height["sinks"] + PSD_NGATE + PSD_TIE,
                          y_sinks + reach["sinks"] + M1_SPACE), GRID)
    y_input = round_up(max(sub_y0 + TIE_H + PSD_TIE + PSD_NGATE + height["input"],
                           sub_y0 + TIE_H + M1_SPACE + reach["input"]), GRID)
    gate_y0 = y_input + BAR_GAP + BAR_H // 2
    gate_nets = ("C", "D", "CLKB", "CLOCK", "EQ", "VBP")
    gate_level = {net: gate_y0 + k * GATE_PITCH for k, net in enumerate(gate_nets)}
    # The cross pair of the load row reaches C and D on tracks of their own above the others, so
    # its gate straps never pass a via of the input row's C and D tracks.
    upper_level = {net: gate_y0 + (len(gate_nets) + k) * GATE_PITCH for k, net in enumerate(("D", "C"))}
    y_loads = upper_level["C"] + BAR_H // 2 + BAR_GAP
    vdd_y0 = round_up(max(y_loads + height["loads"] + PSD_ENC_Y + PSD_TIE,
                          y_loads + reach["loads"] + M1_SPACE), GRID)
    y_top = vdd_y0 + TIE_H + TIE_NW
    well_y0 = y_loads - NW_ENC

    # Rails
    pcells.substrate_tie(layout, top, x_left + ACT_SPACE, x_right - ACT_SPACE, sub_y0)
    rect(layout, top, "pSD", x_left, sub_y0 - PSD_TIE, x_right, sub_y0 + TIE_H + PSD_TIE)
    vss = rect(layout, top, "Metal1", x_left, sub_y0, x_right, sub_y0 + TIE_H)
    pcells.well_tie(layout, top, x_left + TIE_NW, x_right - TIE_NW, vdd_y0)
    vdd = rect(layout, top, "Metal1", x_left, vdd_y0, x_right, vdd_y0 + TIE_H)

    # Row frames: gate edge y, +1 if the Activ lies above it, rail net, and the rail edge y that
    # the rail-side columns run to
    frames = {
        "sinks": (y_sinks, 1, "VSS", vss.top - M1_SPACE // 2),
        "input": (y_input, -1, "VSS", vss.bottom + M1_SPACE // 2),
        "loads": (y_loads, 1, "VDD", vdd.top - M1_SPACE // 2),
    }
    level_y = {key: {net: frames[key][0] + frames[key][1] * (VIA_M1 + k * M2_PITCH) for net, k in level.items()}
               for key, level in levels.items()}
    gate_y = {"sinks": {"VBN": y_sinks - BAR_GAP - BAR_H // 2}, "input": gate_level,
              "loads": {**gate_level, **upper_level}}

    placed: dict[str, list[Placed]] = {}
    for key, entries in placement.items():
        y_edge, up, rail, rail_y = frames[key]
        for i, (name, device, pcell, x) in enumerate(entries):
            y0 = y_edge if up > 0 else y_edge - pcell.height
            columns, gates = insert(top, pcell, x, y0, False, name)
            p = Placed(name, device, columns, gates, x, x + pcell.width, y0, y0 + pcell.height)
            placed.setdefault(name, []).append(p)
            (pad,) = gate_bar(layout, top, p.gates, bar_below(p) if up > 0 else bar_above(p), [gate_centre(p.gates)])

            # Dummies tied to the rail
            if name == DUMMY:
                outer = 0 if i < len(entries) // 2 else len(p.columns) - 1
                tie_dummy(layout, top, p, outer, pad, rail_y, up)
                continue

            instance = INSTANCES[name]
            for k in range(len(p.columns)):
                net = instance.s if k % 2 == 0 else instance.d
                if net == rail:
                    column(layout, top, p, k, rail_y)
                else:
                    column_to_track(vias, net, p, k, level_y[key][net])
            pad_to_track(vias, instance.g, pad, gate_y[key][instance.g])

    def column_x(name: str, k: int) -> int:
        return placed[name][0].centre(k)

    # Metal3 risers between the rows
    x_node = -M2_PITCH
    x_data = x_node - 2 * M2_PITCH
    risers = [
        ("DL", x_data, [level_y["sinks"]["DL"], level_y["input"]["DL"]]),
        ("DLB", -x_data, [level_y["sinks"]["DLB"], level_y["input"]["DLB"]]),
        ("NGL", column_x("MHL", 1), [level_y["sinks"]["NGL"], level_y["input"]["NGL"]]),
        ("NGR", column_x("MHR", 1), [level_y["sinks"]["NGR"], level_y["input"]["NGR"]]),
        ("C", x_node, [level_y["input"]["C"], gate_level["C"], upper_level["C"], level_y["loads"]["C"]]),
        ("D", -x_node, [level_y["input"]["D"], gate_level["D"], upper_level["D"], level_y["loads"]["D"]]),
        ("CLKB", column_x("MKN", 1), [level_y["input"]["CLKB"], gate_level["CLKB"]]),
        ("CLKB", column_x("MKP", 1), [gate_level["CLKB"], level_y["loads"]["CLKB"]]),
    ]
    spans: dict[tuple[str, int], list[int]] = {k: list(v) for k, v in vias.on.items()}
    for net, x, ys in risers:
        riser(layout, top, x, ys)
        for y in ys:
            spans.setdefault((net, y), []).append(x)

    # Metal2 tracks, each pair mirrored
    for key, pairs in mirrored.items():
        for first, second in pairs:
            y1, y2 = level_y[key][first], level_y[key][second]
            xs = spans[first, y1] + [-x for x in spans[second, y2]]
            spans[first, y1], spans[second, y2] = xs, [-x for x in xs]
    for level in (gate_level, upper_level):
        y1, y2 = level["C"], level["D"]
        xs = spans["C", y1] + [-x for x in spans["D", y2]]
        spans["C", y1], spans["D", y2] = xs, [-x for x in xs]
    boxes = {(net, y): area_track(layout, top, y, xs) for (net, y), xs in spans.items()}

    # Ports
    def port(net: str, y: int) -> None:
        end_label(layout, top, "Metal2", net, boxes[net, y])

    port("DL", level_y["sinks"]["DL"])
    port("DLB", level_y["sinks"]["DLB"])
    port("VBN", gate_y["sinks"]["VBN"])
    for net in ("C", "D", "CLOCK", "EQ", "VBP"):
        port(net, gate_level[net])
    end_label(layout, top, "Metal1", "VSS", vss)
    end_label(layout, top, "Metal1", "VDD", vdd)

    # Load well and pSD
    rect(layout, top, "NWell", x_left, well_y0, x_right, y_top)
    rect(layout, top, "pSD", x_left, y_loads - PSD_ENC_Y, x_right, y_loads + height["loads"] + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(x_left, 0, x_right, y_top))

    match.require_matched(layout, CELL, PAIRS, mismatch)
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
