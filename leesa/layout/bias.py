"""Layout generator of leesa_bias, the bias cell of the read path."""

from __future__ import annotations

import sys
from dataclasses import dataclass
from functools import cache

import klayout.db as db

from .. import netlist
from ..sizes import Device, Sizes
from . import match, pcells
from .match import DUMMY, Finger, finger, fingers
from .pcells import (ACT_SPACE, EDGE_GRID, GRID, NW_ENC, NW_GAP, PSD_ENC_Y, PSD_NGATE, PSD_TIE, TIE_H, TIE_NW,
                     LayoutError, Placed, insert, rect, round_up, via1)
from .route import (BAR_H, M1_LENGTH, M1_SPACE, M2_PITCH, M2_W, PAD_Y, RISER_PITCH, VIA_M1, Vias, area_track, column,
                    column_to_track, end_label, gate_bar, pad_to_track, gate_centre, riser, tie_dummy, track_span)

CELL = "leesa_bias"
INSTANCES = {instance.name: instance for instance in netlist.BIAS_DEVICES}
FINGERED = ("mirror", "core", "core_wide", "copy_bn", "copy_dl", "tail", "sense", "sense_ref",
            "cm_diode", "cm_ref_diode", "cm_out")   # groups drawn one PCell per finger

# Matched groups. A side is one device or several joined by "+". The sides of a group share one
# centroid, or, for two sides with one finger count, alternate.
GROUPS = (("MP1", "MP2"), ("MP2", "MPN", "MPT", "MP1+MPV"), ("MN1", "MN2"), ("MCA1", "MCA2"),
          ("MCB1", "MCB2"), ("MCA1+MCA2", "MCB1+MCB2"), ("MNA", "MNO", "MNB"))
MATCHED = {name for group in GROUPS for side in group for name in side.split("+")}
PORTS = {"DL", "DLB", "VBL", "VBN", "VBP", "VDL"}   # labelled on Metal2 gate tracks
ROW_PORTS = {"VREF"}                                # labelled on a Metal2 row track
GAP = "gap"   # NW.b1 between the wells of a row

# Drawing choices of this cell, nm
GATE_PITCH = 480     # gate tracks between two rows: a pad's Metal1 ends M1.b clear of the other row's


@dataclass
class Row:
    key: str
    up: int             # +1 where the Activ lies above the gate edge
    names: list[str]    # left to right
    dummy: str          # group whose finger the dummies copy
    rail: str           # rail on the side away from the gates
    channel: str        # gate tracks on the gate side


@dataclass
class Entry:
    name: str
    device: Device
    shape: pcells.Shape
    x: int


def _arrangements(left: dict[str, int], out: list[str]):
    if not any(left.values()):
        yield tuple(out)
        return
    for name in sorted(left):
        if left[name]:
            left[name] -= 1
            out.append(name)
            yield from _arrangements(left, out)
            out.pop()
            left[name] += 1


@cache
def centroid_order(counts: tuple[tuple[str, int], ...]) -> tuple[str, ...]:
    """Fingers of the devices of COUNTS in one row, every device with one
    centroid, with the fewest dummies among them. Of the orders that do
    it, the one whose centroid lies nearest the row's centre and whose
    neighbours repeat least."""
    total = sum(n for _, n in counts)
    for extra in range(0, 7):
        slots = total + extra
        pool = dict(counts) | ({DUMMY: extra} if extra else {})
        best = None
        for row in _arrangements(pool, []):
            sums = {name: 0 for name, _ in counts}
            for i, name in enumerate(row):
                if name != DUMMY:
                    sums[name] += i
            ref_name, ref_n = counts[0]
            if any(sums[name] * ref_n != sums[ref_name] * n for name, n in counts):
                continue
            off_centre = abs(2 * sums[ref_name] - ref_n * (slots - 1))
            repeats = sum(p == q for p, q in zip(row, row[1:]))
            score = (off_centre, repeats, row[0] == DUMMY or row[-1] == DUMMY, row)
            best = score if best is None or score < best else best
        if best is not None:
            return best[-1]
    raise LayoutError(f"{CELL}: no row of {dict(counts)} shares one centroid")


def rows(sizes: Sizes) -> list[Row]:
    """The rows, bottom to top."""
    def ng(group):
        return sizes.device(CELL, group).ng

    def split(first, second, count):
        return [first if c == "A" else second for c in match.order(count)]

    cm = list(centroid_order((("MNA", ng("cm_diode")), ("MNO", ng("cm_out")), ("MNB", ng("cm_ref_diode")))))
    core = list(centroid_order((("MN1", ng("core")), ("MN2", ng("core_wide")))))

    # Copies of PG around the mirror, each split in halves
    copies = [("MPN", ng("copy_bn")), ("MPT", ng("tail"))]
    left = [name for name, n in copies for _ in range(n // 2)]
    right = [name for name, n in reversed(copies) for _ in range(n - n // 2)]
    mirror = left + split("MP1", "MP2", ng("mirror")) + ["MPV"] * ng("copy_dl") + right

    reference = split("MCB1", "MCB2", ng("sense_ref"))
    half = len(reference) // 2
    sense = reference[:half] + split("MCA1", "MCA2", ng("sense")) + reference[half:]

    return [
        Row("cm", -1, [DUMMY] + cm + [DUMMY], "cm_diode", "vss0", "low"),
        Row("small", 1, ["MBN", "MNL", "MSK", "MVB", "MR2", "MR1", "MFS", "MFO"], "core", "vss1", "low"),
        Row("core", -1, ["MSS", DUMMY] + core + [DUMMY, "MVT"], "core", "vss1", "mid"),
        Row("mirror", 1, [DUMMY] + mirror + [DUMMY, "MBL", "MBP", "MSU1"], "mirror", "vdd", "mid"),
        Row("sense", 1, [DUMMY] + sense + [DUMMY, GAP, "MSU2"], "sense", "top", "high"),
    ]


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds."""
    return [finger(sizes.device(CELL, row.dummy)) for row in rows(sizes) for name in row.names if name == DUMMY]


def mismatch(placed: list[Finger], group: tuple[str, ...]) -> list[str]:
    """What keeps GROUP of PLACED from being drawn matched: one orientation,
    one row, one finger size, one centroid or alternating fingers, the same
    gaps to the neighbours on either side, and a dummy at each end of the
    row beyond any other matched fingers. Empty when matched."""
    title = " and ".join(group)
    sides = [[f for f in placed if f.name in side.split("+")] for side in group]
    if any(not side for side in sides):
        return [f"{title}: a side has no fingers"]
    members = [f for side in sides for f in side]
    faults = []
    if len({(f.rot, f.mirror) for f in members}) != 1:
        faults.append(f"the fingers of {title} are not all in one orientation")
    if len({(f.y0, f.y1) for f in members}) != 1:
        faults.append(f"the fingers of {title} are not in one row")
    if len({f.x1 - f.x0 for f in members}) != 1:
        faults.append(f"the fingers of {title} differ in size")

    sums = [sum(f.x0 + f.x1 for f in side) for side in sides]
    shared = all(s * len(sides[0]) == sums[0] * len(side) for s, side in zip(sums, sides))
    row = sorted(members, key=lambda f: f.x0)
    which = [next(i for i, side in enumerate(sides) if f in side) for f in row]
    alternate = (len(sides) == 2 and len(sides[0]) == len(sides[1])
                 and all(p != q for p, q in zip(which, which[1:])))
    if not shared and not alternate:
        faults.append(f"{title} neither alternate nor share a centroid")

    faults += match.gap_faults(placed, members, group[0], group[-1])
    faults += match.end_faults(placed, row, set(MATCHED), title)
    return faults


def require_matched(layout: db.Layout) -> None:
    """Raise LayoutError naming every fault of the matched groups of LAYOUT."""
    placed = fingers(layout)
    faults = [fault for group in GROUPS for fault in mismatch(placed, group)]
    if faults:
        raise LayoutError(f"{CELL}: " + "; ".join(faults))


def _levels(spans: dict[str, tuple[int, int]]) -> list[list[str]]:
    """Pack the nets of SPANS onto levels, first fit from the left, Mn.b apart."""
    levels: list[list[str]] = []
    ends: list[int] = []
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        x0, x1 = spans[net]
        for k, end in enumerate(ends):
            if x0 >= end + M2_PITCH - M2_W:
                levels[k].append(net)
                ends[k] = x1
                break
        else:
            levels.append([net])
            ends.append(x1)
    return levels



def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_bias for SIZES, as a KLayout Layout."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    vias = Vias(layout, top)
    shape = match.shape_cache(layout, CELL, sizes)

    # Rows in x, each centred on x = 0
    layout_rows = rows(sizes)
    entries: dict[str, list[Entry]] = {}
    wells: dict[str, list[int]] = {}
    for row in layout_rows:
        out, x, breaks = [], 0, []
        for name in row.names:
            if name == GAP:
                x += 2 * NW_ENC + NW_GAP + 2 * EDGE_GRID - ACT_SPACE
                breaks.append(len(out))
                continue
            if name == DUMMY:
                device, pcell = shape(row.dummy, True)
            else:
                group = INSTANCES[name].group
                device, pcell = shape(group, group in FINGERED)
            out.append(Entry(name, device, pcell, x))
            x += pcell.width + ACT_SPACE
        shift = -((x - ACT_SPACE) // 2) // GRID * GRID
        for entry in out:
            entry.x += shift
        entries[row.key] = out
        wells[row.key] = breaks

    x_left = min(e.x for row in entries.values() for e in row) - NW_ENC
    x_right = max(e.x + e.shape.width for row in entries.values() for e in row) + NW_ENC
    x_left, x_right = -round_up(-x_left, EDGE_GRID), round_up(x_right, EDGE_GRID)

    # Rail pieces: net and x range
    sense = entries["sense"]
    (split,) = wells["sense"]
    # The well edges keep the ties' contacts on grid.
    t_right = round_up(sense[split - 1].x + sense[split - 1].shape.width + NW_ENC, EDGE_GRID)
    ext_left = t_right + NW_GAP
    rails = {"vss0": [("VSS", x_left, x_right)], "vss1": [("VSS", x_left, x_right)],
             "vdd": [("VDD", x_left, x_right)], "top": [("T", x_left, t_right), ("VDD", ext_left, x_right)]}

    def rail_net(row: Row, x: int) -> str:
        return next(net for net, x0, x1 in rails[row.rail] if x0 <= x <= x1)

    # Where each net meets Metal2: diffusion tracks of a row, gate tracks of a channel, rails
    def columns_of(entry: Entry) -> list[int]:
        return [entry.x + (l + r) // 2 for l, r in entry.shape.columns]

    def gate_x(entry: Entry) -> int:
        l, r = entry.shape.gates[len(entry.shape.gates) // 2]
        return entry.x + (l + r) // 2

    diffusion: dict[tuple[str, str], list[int]] = {}
    gates: dict[tuple[str, str], list[int]] = {}
    sides: dict[str, dict[str, set[str]]] = {}
    for row in layout_rows:
        side = "upper" if row.up > 0 else "lower"
        for entry in entries[row.key]:
            if entry.name == DUMMY:
                continue
            instance = INSTANCES[entry.name]
            for k, x in enumerate(columns_of(entry)):
                net = instance.s if k % 2 == 0 else instance.d
                if net != rail_net(row, x):
                    diffusion.setdefault((row.key, net), []).append(x)
            gates.setdefault((row.channel, instance.g), []).append(gate_x(entry))
            sides.setdefault(row.channel, {}).setdefault(instance.g, set()).add(side)

    anchors: dict[str, list[tuple[str, str]]] = {}
    for (key, net) in diffusion:
        anchors.setdefault(net, []).append(("row", key))
    for (key, net) in gates:
        anchors.setdefault(net, []).append(("channel", key))
    for key, pieces in rails.items():
        for net, _, _ in pieces:
            anchors.setdefault(net, []).append(("rail", key))

    # Metal3 risers, one x each
    margin = RISER_PITCH
    risers: dict[str, int] = {}
    used: set[int] = set()
    todo = sorted((net for net, where in anchors.items() if len(where) > 1),
                  key=lambda net: (not any(kind == "rail" for kind, _ in anchors[net]), net))
    for net in todo:
        lo, hi = x_left + margin, x_right - margin
        xs = []
        for kind, key in anchors[net]:
            if kind == "rail":
                piece = next(p for p in rails[key] if p[0] == net)
                lo, hi = max(lo, piece[1] + margin), min(hi, piece[2] - margin)
            else:
                xs += (diffusion if kind == "row" else gates)[key, net]
        target = sum(xs) // len(xs) if xs else (lo + hi) // 2
        slots = range(-(-lo // RISER_PITCH), hi // RISER_PITCH + 1)
        free = [k for k in slots if k not in used]
        if not free:
            raise LayoutError(f"{CELL}: no room for the riser of {net}")
        k = min(free, key=lambda k: (abs(k * RISER_PITCH - target), k))
        used.add(k)
        risers[net] = k * RISER_PITCH

    def with_riser(net: str, xs: list[int]) -> list[int]:
        return xs + [risers[net]] if net in risers else xs

    # Track levels
    row_levels = {}
    for row in layout_rows:
        spans = {net: track_span(with_riser(net, xs)) for (key, net), xs in diffusion.items() if key == row.key}
        row_levels[row.key] = {net: k for k, level in enumerate(_levels(spans)) for net in level}

    # Gate tracks of a channel: the lower row's nets, the nets of both rows, the upper row's nets
    # The lower row's pads sit on the bottom level and the upper row's on the top one, so each of
    # those levels holds only its own row's nets.
    channel_levels = {}
    for channel, nets in sides.items():
        spans = {net: track_span(with_riser(net, xs)) for (key, net), xs in gates.items() if key == channel}
        packed = []
        for part in ({"lower"}, {"lower", "upper"}, {"upper"}):
            packed += _levels({net: span for net, span in spans.items() if nets[net] == part})
        facing = {"upper" if row.up > 0 else "lower" for row in layout_rows if row.channel == channel}
        if "lower" in facing and any(nets[net] != {"lower"} for net in packed[0]):
            packed.insert(0, [])
        if "upper" in facing and any(nets[net] != {"upper"} for net in packed[-1]):
            packed.append([])
        while len(facing) == 2 and len(packed) < 3:
            packed.insert(1, [])
        channel_levels[channel] = ({net: k for k, level in enumerate(packed) for net in level}, len(packed))

    def reach(key: str) -> int:
        return 2 * VIA_M1 + (max(row_levels[key].values(), default=0)) * M2_PITCH

    height = {key: max(e.shape.height for e in row) for key, row in entries.items()}

    # Rows in y, bottom to top
    # Rows a and c have their gates on top, over the rails vss0 and vss1. Rows b, d and e have them
    # below, under the rails vss1, vdd and top.
    a, b, c, d, e = (row.key for row in layout_rows)
    vss0_y = PSD_TIE
    a_edge = round_up(max(vss0_y + TIE_H + PSD_TIE + PSD_NGATE + height[a],
                          vss0_y + TIE_H + M1_SPACE + reach(a)), GRID)
    low_n = channel_levels["low"][1]
    b_edge = a_edge + 2 * PAD_Y + (low_n - 1) * GATE_PITCH
    vss1_y = round_up(max(b_edge + height[b] + PSD_NGATE + PSD_TIE, b_edge + reach(b) + M1_SPACE), GRID)
    c_edge = round_up(max(vss1_y + TIE_H + PSD_TIE + PSD_NGATE + height[c],
                          vss1_y + TIE_H + M1_SPACE + reach(c)), GRID)
    mid_n = channel_levels["mid"][1]
    d_edge = c_edge + 2 * PAD_Y + (mid_n - 1) * GATE_PITCH
    vdd_y = round_up(max(d_edge + height[d] + PSD_ENC_Y + PSD_TIE, d_edge + reach(d) + M1_SPACE), GRID)
    vdd_well_top = vdd_y + TIE_H + TIE_NW
    high_n = channel_levels["high"][1]
    e_edge = round_up(max(vdd_well_top + NW_GAP + NW_ENC,
                          vdd_y + TIE_H + M1_SPACE + VIA_M1 + (high_n - 1) * M2_PITCH + PAD_Y), GRID)
    top_y = round_up(max(e_edge + height[e] + PSD_ENC_Y + PSD_TIE, e_edge + reach(e) + M1_SPACE), GRID)
    y_top = top_y + TIE_H + TIE_NW

    edges = {a: a_edge, b: b_edge, c: c_edge, d: d_edge, e: e_edge}
    rail_y = {"vss0": vss0_y, "vss1": vss1_y, "vdd": vdd_y, "top": top_y}
    level_y = {row.key: {net: edges[row.key] + row.up * (VIA_M1 + k * M2_PITCH)
                         for net, k in row_levels[row.key].items()} for row in layout_rows}
    channel_y = {
        "low": {net: a_edge + PAD_Y + k * GATE_PITCH for net, k in channel_levels["low"][0].items()},
        "mid": {net: c_edge + PAD_Y + k * GATE_PITCH for net, k in channel_levels["mid"][0].items()},
        "high": {net: e_edge - PAD_Y - (high_n - 1 - k) * M2_PITCH
                 for net, k in channel_levels["high"][0].items()},
    }

    # Rails and ties
    rail_boxes: dict[str, list[tuple[str, db.Box]]] = {}
    for key in ("vss0", "vss1"):
        y = rail_y[key]
        pcells.substrate_tie(layout, top, x_left + ACT_SPACE, x_right - ACT_SPACE, y)
        rect(layout, top, "pSD", x_left, y - PSD_TIE, x_right, y + TIE_H + PSD_TIE)
        rail_boxes[key] = [("VSS", rect(layout, top, "Metal1", x_left, y, x_right, y + TIE_H))]
    rail_boxes["vdd"] = []
    rail_boxes["top"] = []
    for key in ("vdd", "top"):
        y = rail_y[key]
        for net, x0, x1 in rails[key]:
            pcells.well_tie(layout, top, x0 + TIE_NW, x1 - TIE_NW, y)
            rail_boxes[key].append((net, rect(layout, top, "Metal1", x0, y, x1, y + TIE_H)))

    # Devices
    for row in layout_rows:
        edge, up = edges[row.key], row.up
        for i, entry in enumerate(entries[row.key]):
            y0 = edge if up > 0 else edge - entry.shape.height
            columns, gate_xs = insert(top, entry.shape, entry.x, y0, False, entry.name)
            p = Placed(entry.name, entry.device, columns, gate_xs, entry.x, entry.x + entry.shape.width, y0,
                       y0 + entry.shape.height)
            # A PCell narrower than its contacts ends its gates nearer the Activ than BAR_GAP.
            poly = db.Region(entry.shape.cell.begin_shapes_rec(pcells.layer(layout, "GatPoly"))).bbox()
            bar_y = y0 + poly.bottom - BAR_H if up > 0 else y0 + poly.top
            (pad,) = gate_bar(layout, top, p.gates, bar_y, [gate_centre(p.gates)])
            box = next(b for _, b in rail_boxes[row.rail] if b.left <= p.x0 and p.x1 <= b.right)
            to_rail = box.bottom + M1_SPACE // 2 if up > 0 else box.top - M1_SPACE // 2

            # Dummies tied to the rail
            if entry.name == DUMMY:
                outer = 0 if i < len(entries[row.key]) // 2 else len(p.columns) - 1
                tie_dummy(layout, top, p, outer, pad, to_rail, up)
                continue

            instance = INSTANCES[entry.name]
            for k in range(len(p.columns)):
                net = instance.s if k % 2 == 0 else instance.d
                if net == rail_net(row, p.centre(k)):
                    column(layout, top, p, k, to_rail)
                else:
                    y = level_y[row.key][net]
                    column_to_track(vias, net, p, k, y)
                    # A short column that holds only a via grows toward the gates, clear of the rail, to
                    # the Metal1 area rule (M1.d).
                    low, high = min(p.y0, y - VIA_M1), max(p.y1, y + VIA_M1)
                    if high - low < M1_LENGTH:
                        column(layout, top, p, k, high - M1_LENGTH if up > 0 else low + M1_LENGTH)
            pad_to_track(vias, instance.g, pad, channel_y[row.channel][instance.g])

    # Risers, with a Via1 and a Metal2 stub on each rail that they join
    spans: dict[tuple[str, int], list[int]] = {k: list(v) for k, v in vias.on.items()}
    for net, x in risers.items():
        ys = []
        for kind, key in anchors[net]:
            if kind == "rail":
                y = next(b for n, b in rail_boxes[key] if n == net).center().y
                via1(layout, top, x, y)
                area_track(layout, top, y, [x])
            else:
                y = level_y[key][net] if kind == "row" else channel_y[key][net]
                spans.setdefault((net, y), []).append(x)
            ys.append(y)
        riser(layout, top, x, ys)

    # Metal2 tracks and ports
    boxes = {(net, y): area_track(layout, top, y, xs) for (net, y), xs in sorted(spans.items())}
    for net in sorted(PORTS):
        # A port on several gate channels is labelled on the lowest.
        y = min(ys[net] for ys in channel_y.values() if net in ys)
        end_label(layout, top, "Metal2", net, boxes[net, y])
    for net in sorted(ROW_PORTS):
        y = min(levels[net] for levels in level_y.values() if net in levels)
        end_label(layout, top, "Metal2", net, boxes[net, y])
    for key, net in (("vss0", "VSS"), ("vdd", "VDD")):
        end_label(layout, top, "Metal1", net, next(b for n, b in rail_boxes[key] if n == net))

    # Wells and pSD
    # The VDD well reaches up beside the sense pair's well, NW.b1 from it, to hold the start-up pull-ups.
    rect(layout, top, "NWell", x_left, d_edge - NW_ENC, x_right, vdd_well_top)
    rect(layout, top, "NWell", ext_left, vdd_well_top, x_right, y_top)
    rect(layout, top, "NWell", x_left, e_edge - NW_ENC, t_right, y_top)
    for key in (d, e):
        rect(layout, top, "pSD", x_left, edges[key] - PSD_ENC_Y, x_right, edges[key] + height[key] + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(x_left, 0, x_right, y_top))

    require_matched(layout)
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
