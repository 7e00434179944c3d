"""Layout generator of leesa_rslatch, the clock-controlled RS latch."""

from __future__ import annotations

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import netlist
from ..sizes import CELLS, Device, Sizes
from . import match, pcells
from .match import DUMMY, Finger, finger, fingers
from .pcells import (ACT_SPACE, EDGE_GRID, GRID, NW_ENC, PSD_ENC_Y, PSD_NGATE, PSD_TIE, TIE_H, TIE_NW, LayoutError,
                     Placed, insert, rect, round_up)
from .route import (BAR_GAP, BAR_H, M1_LENGTH, M1_SPACE, M2_PITCH, M2_SPACE, PAD_Y, RISER_PITCH, VIA_M1, Vias,
                    area_track, column, column_to_track, end_label, gate_bar, gate_centre, pad_to_track, riser,
                    tie_dummy, track_span)

CELL = "leesa_rslatch"
INSTANCES = {instance.name: instance for instance in netlist.RSLATCH_DEVICES}
PAIRS = (("MIA", "MIB"), ("MEA", "MEB"), ("MN1", "MN2"), ("MP1", "MP2"))
FINGERED = ("input", "enable", "latch_n", "latch_p")   # groups drawn one PCell per finger
# The two halves of the latch: each device and net of one half and its image in the other
PARTNER = {a: b for first, second in PAIRS + (("Q", "QB"), ("NA", "NB"), ("C", "D"))
           for a, b in ((first, second), (second, first))}
ABOVE = {"MN1": "MP1", "MN2": "MP2", "MON": "MOP"}   # the PMOS over each NMOS of the middle
ROWS = {"n": ([("MIA", "MIB"), ("MEA", "MEB"), ("MN1", "MN2")], ["MON"]),   # the pairs of each row,
        "p": ([("MP1", "MP2")], ["MOP"])}                                # outermost first, and its middle
PORTS = ("C", "D", "EN")      # labelled on their Metal2 gate tracks
ROW_PORTS = ("DOUT",)         # labelled on the Metal2 track of the NMOS row

# Drawing choices of this cell, nm
GATE_PITCH = 480     # gate tracks of the channel: a pad's Metal1 ends M1.b clear of the next level's via


@dataclass
class Entry:
    name: str
    device: Device
    shape: pcells.Shape
    x: int
    pad_x: int = 0


def _nest(pairs: list[tuple[str, str]], centre: list[str], sizes: Sizes) -> list[str]:
    """One row of PAIRS, outermost first, around CENTRE: each pair's fingers in their order,
    split in halves about the centre, so that the row is its own mirror image."""
    left: list[str] = []
    right: list[str] = []
    for first, second in pairs:
        ng = sizes.device(CELL, INSTANCES[first].group).ng
        names = [first if c == "A" else second for c in match.order(ng)]
        left += names[:len(names) // 2]
        right = names[len(names) // 2:] + right
    return left + centre + right


def _dummy_group(sizes: Sizes, key: str) -> str | None:
    """The group whose finger closes row KEY at both ends, or None. A row needs end dummies only
    where its outermost pair has more than one finger each: one finger of each device stands at
    either end of the row, mirror images, but with more some fingers would stand at an end and
    others inside."""
    group = INSTANCES[ROWS[key][0][0][0]].group
    return group if sizes.device(CELL, group).ng > 1 else None


def rows(sizes: Sizes) -> dict[str, list[str]]:
    """The NMOS row (bottom) and the PMOS row (top), left to right."""
    out = {}
    for key, (pairs, centre) in ROWS.items():
        names = _nest(pairs, centre, sizes)
        out[key] = [DUMMY] + names + [DUMMY] if _dummy_group(sizes, key) else names
    return out


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: two to a row whose outermost pair has several fingers."""
    return [finger(sizes.device(CELL, group)) for key in ROWS
            for group in [_dummy_group(sizes, key)] if group for _ in range(2)]


def _model(name: str) -> str:
    return CELLS[CELL][INSTANCES[name].group]


def asymmetry(placed: list[Finger]) -> list[str]:
    """What keeps the rows of PLACED from being their own mirror images: every PCell's image about
    its row's centre must be a PCell of the same size that holds the device itself or its partner
    of the other half. Empty when both rows are symmetric."""
    faults = []
    for model in ("nmos", "pmos"):
        named = [f for f in placed if f.name != DUMMY and _model(f.name) == model]
        if not named:
            faults.append(f"the {model} row is empty")
            continue
        row = [f for f in placed if any(f.y0 < g.y1 and g.y0 < f.y1 for g in named)]
        axis2 = min(f.x0 for f in row) + max(f.x1 for f in row)
        at = {(f.x0, f.x1, f.y0, f.y1): f.name for f in row}
        for f in row:
            image = at.get((axis2 - f.x1, axis2 - f.x0, f.y0, f.y1))
            if image not in (f.name, PARTNER.get(f.name, f.name)):   # a dummy's image is a dummy
                faults.append(f"{f.name} at x = {f.x0} nm has no image of its half in the {model} row")
    return faults


def mismatch(placed: list[Finger], first: str, second: str) -> list[str]:
    """What keeps the pair FIRST, SECOND of PLACED from being drawn matched: one orientation,
    equal finger counts in one row, a common centroid or alternating fingers, and the same gaps
    to the neighbours, on the same sides or on mirrored ones. asymmetry() checks the rest of the
    surroundings: each row is its own mirror image. Empty when matched."""
    row, faults = match.row_pair(placed, first, second)
    if not row:
        return faults
    gaps = set()
    for f in row:
        left, right = match.neighbours(placed, f)
        sides = (None if left is None else f.x0 - left.x1, None if right is None else right.x0 - f.x1)
        gaps.add(min(sides, sides[::-1], key=str))   # a finger and its mirror image alike
    if len(gaps) != 1:
        faults.append(f"the fingers of {first} and {second} have different gaps to their neighbours: "
                      f"{sorted(gaps, key=str)}")
    return faults



def _symmetric(xs: dict[str, list[int]], axis2: int) -> dict[str, list[int]]:
    """XS with each net of a half joined by the mirror image of its partner's, so that the tracks
    of the two halves span mirror images."""
    out = {}
    for net, where in xs.items():
        other = PARTNER.get(net)
        out[net] = sorted(set(where) | ({axis2 - x for x in xs[other]} if other in xs else set()))
    return out


def _pack(spans: dict[str, tuple[int, int]], order: list[str]) -> list[list[str]]:
    """Levels of the nets of SPANS, first fit in ORDER, Mn.b apart. A net and its partner share a
    level where both fit."""
    levels: list[list[str]] = []

    def fits(level: list[str], net: str) -> bool:
        x0, x1 = spans[net]
        return all(x0 >= spans[n][1] + M2_SPACE or x1 + M2_SPACE <= spans[n][0] for n in level)

    done: set[str] = set()
    for net in order:
        if net in done:
            continue
        group = [net] + [PARTNER[net]] if PARTNER.get(net) in spans else [net]
        if len(group) == 2 and not fits([group[0]], group[1]):
            group = [net]
        for level in levels:
            if all(fits(level, n) for n in group):
                level += group
                break
        else:
            levels.append(list(group))
        done |= set(group)
    return levels


def _order(nets, risers) -> list[str]:
    """Nets with risers first, then the other nets of a half, then the rest, each by name."""
    return sorted(nets, key=lambda n: (n not in risers, n not in PARTNER, n))


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_rslatch for SIZES, as a KLayout Layout."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    vias = Vias(layout, top)
    shape = match.shape_cache(layout, CELL, sizes)

    def entry(name: str, key: str) -> Entry:
        if name == DUMMY:
            device, pcell = shape(_dummy_group(sizes, key), True)
        else:
            group = INSTANCES[name].group
            device, pcell = shape(group, group in FINGERED)
        return Entry(name, device, pcell, 0)

    # Rows in x
    # The NMOS row is centred on x = 0. Where the middle of both rows holds the same sequence (MN1,
    # MON, MN2 under MP1, MOP, MP2), each PMOS sits in its NMOS's slot with its gate contact at the
    # NMOS's, so that the gates of one net join on a straight Metal1 line.
    names = rows(sizes)
    n_row = [entry(name, "n") for name in names["n"]]
    p_row = [entry(name, "p") for name in names["p"]]
    p_core = [e for e in p_row if e.name != DUMMY]
    aligned = [ABOVE[e.name] for e in n_row if e.name in ABOVE] == [e.name for e in p_core]
    above = iter(p_core)
    partner = {i: next(above) for i, e in enumerate(n_row) if e.name in ABOVE} if aligned else {}

    def lay(row: list[Entry], slot_w: list[int], x_start: int) -> tuple[int, list[int]]:
        """Place ROW in slots of SLOT_W from X_START, each PCell in the middle of its slot and the
        right half as the mirror image of the left. Returns the row's axis, doubled, and the slots."""
        slots, x = [], x_start
        for w in slot_w:
            slots.append(x)
            x += w + ACT_SPACE
        axis2 = x_start + x - ACT_SPACE
        for i, e in enumerate(row):
            j = len(row) - 1 - i
            if i <= j:
                e.x = slots[i] + (slot_w[i] - e.shape.width) // 2 // GRID * GRID
            else:
                e.x = axis2 - row[j].x - e.shape.width
        return axis2, slots

    n_slots = [max(e.shape.width, partner[i].shape.width) if i in partner else e.shape.width
               for i, e in enumerate(n_row)]
    n_total = sum(n_slots) + ACT_SPACE * (len(n_slots) - 1)
    axis2, slots = lay(n_row, n_slots, -round_up(n_total // 2, GRID))

    def contacts(row: list[Entry]) -> None:
        """Each gate contact of ROW on the grid over its middle gate, the right half's at the mirror
        images of the left half's."""
        for i, e in enumerate(row):
            j = len(row) - 1 - i
            if i <= j:
                e.pad_x = (e.x + gate_centre(e.shape.gates)) // GRID * GRID
            else:
                e.pad_x = axis2 - row[j].pad_x

    contacts(n_row)
    if aligned:
        for i, e in partner.items():
            e.x = slots[i] + (n_slots[i] - e.shape.width) // 2 // GRID * GRID
            e.pad_x = n_row[i].pad_x
        if p_row[0].name == DUMMY:         # the end dummies Act.b beyond the outer fingers
            p_row[0].x = p_row[1].x - ACT_SPACE - p_row[0].shape.width
        for i, e in enumerate(p_row):      # the right half mirrors the left exactly
            j = len(p_row) - 1 - i
            if i > j:
                e.x = axis2 - p_row[j].x - e.shape.width
        for i, e in enumerate(p_row):
            if e.name == DUMMY:
                e.pad_x = (e.x + gate_centre(e.shape.gates)) // GRID * GRID if i == 0 else axis2 - p_row[0].pad_x
    else:
        # The PMOS row on its own, centred on the NMOS row's axis
        p_slots = [e.shape.width for e in p_row]
        p_total = sum(p_slots) + ACT_SPACE * (len(p_slots) - 1)
        if (axis2 - p_total) % (2 * GRID) or lay(p_row, p_slots, (axis2 - p_total) // 2)[0] != axis2:
            raise LayoutError(f"{CELL}: the PMOS row cannot be centred on the NMOS row on the {GRID} nm grid")
        contacts(p_row)

    x_left = min(e.x for e in n_row + p_row) - NW_ENC
    x_right = max(e.x + e.shape.width for e in n_row + p_row) + NW_ENC
    x_left, x_right = -round_up(-x_left, EDGE_GRID), round_up(x_right, EDGE_GRID)

    # Where each net meets Metal2: the diffusion tracks of each row and the gate tracks of the channel
    def columns_of(e: Entry) -> list[int]:
        return [e.x + (l + r) // 2 for l, r in e.shape.columns]

    rails = {"n": "VSS", "p": "VDD"}
    diffusion: dict[str, dict[str, list[int]]] = {"n": {}, "p": {}}
    for key, row in (("n", n_row), ("p", p_row)):
        for e in row:
            if e.name == DUMMY:
                continue
            instance = INSTANCES[e.name]
            for k, x in enumerate(columns_of(e)):
                net = instance.s if k % 2 == 0 else instance.d
                if net != rails[key]:
                    diffusion[key].setdefault(net, []).append(x)
    gates: dict[str, list[int]] = {}
    sides: dict[str, set[str]] = {}
    for key, row in (("n", n_row), ("p", p_row)):
        for e in row:
            if e.name == DUMMY:
                continue
            net = INSTANCES[e.name].g
            gates.setdefault(net, []).append(e.pad_x)
            sides.setdefault(net, set()).add(key)

    # Metal3 risers of the nets that meet Metal2 in more than one band
    # A net of one half rises in a gap between two NMOS PCells, nearest its columns, and its
    # partner at the mirror image; any other net over the middle of its columns.
    meets = {net: sum(net in where for where in (diffusion["n"], gates, diffusion["p"]))
             for net in set(diffusion["n"]) | set(gates) | set(diffusion["p"])}
    rising = sorted((net for net, count in meets.items() if count > 1), key=lambda n: (n in PARTNER, n))
    ordered = sorted(n_row, key=lambda e: e.x)
    gaps = [(p.x + p.shape.width + q.x) // 2 // GRID * GRID for p, q in zip(ordered, ordered[1:])]
    risers: dict[str, int] = {}
    for net in rising:
        if net in risers:
            continue
        xs = diffusion["n"].get(net, []) + diffusion["p"].get(net, [])
        target = sum(xs) // len(xs) if xs else sum(gates[net]) // len(gates[net])
        if net not in PARTNER:
            risers[net] = target // GRID * GRID
            continue
        free = [x for x in gaps if abs(2 * x - axis2) >= RISER_PITCH
                and all(abs(x - other) >= RISER_PITCH and abs(axis2 - x - other) >= RISER_PITCH
                        for other in risers.values())]
        if not free:
            raise LayoutError(f"{CELL}: no gap between the NMOS PCells takes the risers of {net} and "
                              f"{PARTNER[net]}")
        x = min(free, key=lambda x: (abs(x - target), x))
        risers[net], risers[PARTNER[net]] = x, axis2 - x

    def with_risers(xs: dict[str, list[int]]) -> dict[str, list[int]]:
        return _symmetric({net: where + ([risers[net]] if net in risers else []) for net, where in xs.items()},
                          axis2)

    # Track levels: the diffusion tracks of each row from its gate side
    row_xs = {key: with_risers(diffusion[key]) for key in ("n", "p")}
    row_levels = {}
    for key in ("n", "p"):
        spans = {net: track_span(xs) for net, xs in row_xs[key].items()}
        row_levels[key] = {net: k for k, level in enumerate(_pack(spans, _order(spans, risers)))
                           for net in level}

    # Gate tracks of the channel, from the NMOS pads up, in three bands. The two halves' nets that
    # both rows read (Q and QB) straddle the nets of neither half (EN), so that each couples to
    # them alike: Q and the NMOS row's nets of a half (C, D), then EN, then QB and any net of the
    # PMOS row alone.
    gate_xs = with_risers(gates)
    spans = {net: track_span(xs) for net, xs in gate_xs.items()}

    def band(net: str) -> int:
        other = PARTNER.get(net)
        if sides[net] == {"p"}:
            return 2
        if other in spans and sides[net] == sides[other] == {"n", "p"}:
            return 0 if net < other else 2
        return 0 if other in spans and sides[net] == {"n"} else 1

    bands = [{net for net in spans if band(net) == k} for k in range(3)]
    packed: list[list[str]] = []
    for nets in bands:
        packed += _pack({net: spans[net] for net in nets}, _order(nets, risers))
    if len(packed) < 2:
        packed.append([])
    channel_levels = {net: k for k, level in enumerate(packed) for net in level}

    def reach(key: str) -> int:
        return max(2 * VIA_M1 + max(row_levels[key].values(), default=0) * M2_PITCH, M1_LENGTH)

    h_n = max(e.shape.height for e in n_row)
    h_p = max(e.shape.height for e in p_row)

    # Rows in y, bottom to top
    # The NMOS row hangs from its gate edge y_n over the VSS rail, with its gates above; the PMOS
    # row stands on its gate edge y_p under the VDD rail, with its gates below. The channel between
    # them holds the gate tracks, the NMOS pads on its lowest level and the PMOS pads on its highest.
    vss_y = PSD_TIE
    y_n = round_up(max(vss_y + TIE_H + PSD_TIE + PSD_NGATE + h_n, vss_y + TIE_H + M1_SPACE + reach("n")), GRID)
    channel_y = {net: y_n + PAD_Y + k * GATE_PITCH for net, k in channel_levels.items()}
    y_p = y_n + 2 * PAD_Y + (len(packed) - 1) * GATE_PITCH
    vdd_y = round_up(max(y_p + h_p + PSD_ENC_Y + PSD_TIE, y_p + reach("p") + M1_SPACE), GRID)
    y_top = vdd_y + TIE_H + TIE_NW
    level_y = {"n": {net: y_n - VIA_M1 - k * M2_PITCH for net, k in row_levels["n"].items()},
               "p": {net: y_p + VIA_M1 + k * M2_PITCH for net, k in row_levels["p"].items()}}

    # Rails and ties
    pcells.substrate_tie(layout, top, x_left + ACT_SPACE, x_right - ACT_SPACE, vss_y)
    rect(layout, top, "pSD", x_left, vss_y - PSD_TIE, x_right, vss_y + TIE_H + PSD_TIE)
    vss = rect(layout, top, "Metal1", x_left, vss_y, x_right, vss_y + TIE_H)
    pcells.well_tie(layout, top, x_left + TIE_NW, x_right - TIE_NW, vdd_y)
    vdd = rect(layout, top, "Metal1", x_left, vdd_y, x_right, vdd_y + TIE_H)
    to_rail = {"n": vss.top - M1_SPACE // 2, "p": vdd.bottom + M1_SPACE // 2}

    # Devices, their columns and their gate pads
    strips: list[tuple[str, db.Box]] = []
    for key, row, edge, up in (("n", n_row, y_n, -1), ("p", p_row, y_p, 1)):
        for i, e in enumerate(row):
            y0 = edge if up > 0 else edge - e.shape.height
            columns, gate_x = insert(top, e.shape, e.x, y0, False, e.name)
            p = Placed(e.name, e.device, columns, gate_x, e.x, e.x + e.shape.width, y0, y0 + e.shape.height)
            # A PCell narrower than its contacts ends its gates nearer the Activ; they run on to the
            # bar, which keeps its pad M1.b clear of the columns.
            poly = db.Region(e.shape.cell.begin_shapes_rec(pcells.layer(layout, "GatPoly"))).bbox()
            bar_y = p.y1 + BAR_GAP if up < 0 else p.y0 - BAR_GAP - BAR_H
            for l, r in p.gates:
                if up < 0 and y0 + poly.top < bar_y:
                    rect(layout, top, "GatPoly", l, y0 + poly.top, r, bar_y)
                elif up > 0 and y0 + poly.bottom > bar_y + BAR_H:
                    rect(layout, top, "GatPoly", l, bar_y + BAR_H, r, y0 + poly.bottom)
            (pad,) = gate_bar(layout, top, p.gates, bar_y, [e.pad_x])

            # Dummies tied to the rail, gate to the outer column
            if e.name == DUMMY:
                outer = 0 if i < len(row) // 2 else len(p.columns) - 1
                tie_dummy(layout, top, p, outer, pad, to_rail[key], up)
                l, r = p.columns[outer]
                strips.append((rails[key], db.Box(min(l, pad.left), min(pad.bottom, p.y1), max(r, pad.right),
                                                  max(pad.top, p.y0))))
                continue

            instance = INSTANCES[e.name]
            for k in range(len(p.columns)):
                net = instance.s if k % 2 == 0 else instance.d
                if net == rails[key]:
                    column(layout, top, p, k, to_rail[key])
                    continue
                y = level_y[key][net]
                column_to_track(vias, net, p, k, y)
                # A short column grows away from the gates, clear of the rail, to M1.d.
                low, high = min(p.y0, y - VIA_M1), max(p.y1, y + VIA_M1)
                if high - low < M1_LENGTH:
                    column(layout, top, p, k, high - M1_LENGTH if up < 0 else low + M1_LENGTH)

            y = channel_y[instance.g]
            strips.append((instance.g, db.Box(pad.left, min(pad.bottom, y - VIA_M1), pad.right,
                                              max(pad.top, y + VIA_M1))))
            pad_to_track(vias, instance.g, pad, y)

    # The gate lines of two nets may not come closer than M1.b.
    for i, (net, box) in enumerate(strips):
        for other, box2 in strips[i + 1:]:
            if net != other and box.enlarged(M1_SPACE - 1, M1_SPACE - 1).overlaps(box2):
                raise LayoutError(f"{CELL}: the gate lines of {net} and {other} meet in the channel")

    # Risers
    track_xs: dict[tuple[str, int], list[int]] = {}
    for key in ("n", "p"):
        for net, xs in row_xs[key].items():
            track_xs[net, level_y[key][net]] = xs
    for net, xs in gate_xs.items():
        track_xs[net, channel_y[net]] = xs
    for net, x in risers.items():
        riser(layout, top, x, [y for (n, y) in track_xs if n == net])

    # Metal2 tracks and ports
    boxes = {(net, y): area_track(layout, top, y, xs) for (net, y), xs in sorted(track_xs.items())}
    for net in PORTS:
        end_label(layout, top, "Metal2", net, boxes[net, channel_y[net]])
    for net in ROW_PORTS:
        end_label(layout, top, "Metal2", net, boxes[net, level_y["n"][net]])
    end_label(layout, top, "Metal1", "VSS", vss)
    end_label(layout, top, "Metal1", "VDD", vdd)

    # Well and pSD of the PMOS row
    rect(layout, top, "NWell", x_left, y_p - NW_ENC, x_right, y_top)
    rect(layout, top, "pSD", x_left, y_p - PSD_ENC_Y, x_right, y_p + h_p + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(x_left, 0, x_right, y_top))

    placed = fingers(layout)
    faults = asymmetry(placed) + [fault for pair in PAIRS for fault in mismatch(placed, *pair)]
    if faults:
        raise LayoutError(f"{CELL}: " + "; ".join(faults))
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
