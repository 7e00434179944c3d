"""Layout generator of leesa_csa: three rows of matched pairs."""

from __future__ import annotations

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import netlist
from ..sizes import Device, Sizes
from . import pcells
from .match import DUMMY, finger, fingers, mismatch, pair_row
from .pcells import (ACT_SPACE, NW_ENC, PSD_ENC_Y, PSD_TIE, TIE_H, TIE_NW, VIA, LayoutError, Placed, Shape,
                     col_centre, insert, label, mos_shape, rect, round_up, via1, via2)
from .route import BAR_GAP, BAR_H, M1_SPACE, M2_PITCH, M2_W, VIA_M1, Vias, column, column_to_track, gate_bar

CELL = "leesa_csa"

# Rows from the bottom: model, side of the gate contacts, and the devices
# from left to right, a pair as a tuple of its two names.
ROWS = (
    ("nmos", "below", (("MSL", "MSR"), ("MIL", "MIR"))),
    ("nmos", "above", ("MKN", "MCT", ("MXL", "MXR"), ("MCL", "MCR"))),
    ("pmos", "below", ("MKP", "MRL", "MRC", "MRD", "MRR", ("MPL", "MPR"), ("MLL", "MLR"), "MDP")),
)
RAIL = {"nmos": "VSS", "pmos": "VDD"}
DEVICES = {inst.name: inst for inst in netlist.CSA_DEVICES}
PAIRS = tuple(b for _, _, blocks in ROWS for b in blocks if isinstance(b, tuple))
FINGERED = tuple(DEVICES[first].group for first, _ in PAIRS)   # groups drawn one PCell per finger

# Kit rules and drawing choices of this cell, nm. pcells and route hold the shared ones.
PAD_REACH = BAR_GAP + BAR_H // 2     # Activ edge to the centre of the gate contacts
GATE_REACH = BAR_GAP + BAR_H         # Activ edge to the far side of the gate bar
TIE_GAP = PSD_ENC_Y + PSD_TIE        # Activ to a tie across the pSD edge (pSD.i or pSD.j, with pSD.c1 or pSD.d1)
M2_SPACE = M2_PITCH - M2_W           # Mn.b
M2_AREA_LEN = 720                    # Mn.d: 0.144 um2 at 0.2 um wide
M3_PITCH = M2_PITCH                  # Metal3 risers, width and space as Metal2
EXT = VIA // 2 + 50                  # track end beyond its last via (Mn.c1)
GRID = 5


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: one at each end of every pair."""
    return [finger(sizes.device(CELL, DEVICES[first].group)) for first, _ in PAIRS for _ in range(2)]


@dataclass
class Unit:
    """One PCell of a row: a device, a finger of a pair, or a dummy."""
    name: str
    dev: Device
    shape: Shape
    nets: list[str]          # net of each contact column
    gate: str
    pair: tuple[str, str] | None = None
    x0: int = 0
    placed: Placed | None = None

    def col_x(self, k: int) -> int:
        return self.x0 + col_centre(self.shape, k)

    def gate_x(self) -> int:
        l, r = self.shape.gates[len(self.shape.gates) // 2]
        return self.x0 + (l + r) // 2


@dataclass
class Row:
    model: str
    up: bool                 # gate contacts above the Activ
    units: list[Unit]
    height: int = 0          # tallest Activ
    edge: int = 0            # y of the Activ edges on the gate side
    levels: dict[str, dict[str, int]] = field(default_factory=lambda: {"sd": {}, "gate": {}})
    counts: dict[str, int] = field(default_factory=lambda: {"sd": 0, "gate": 0})

    @property
    def rail(self) -> str:
        return RAIL[self.model]

    def level_y(self, side: str, k: int) -> int:
        """The centre of track k of SIDE: sd tracks from the gate-side edge into
        the Activ and beyond, gate tracks from the gate contacts outwards."""
        sign = 1 if self.up else -1
        if side == "sd":
            return self.edge - sign * (VIA_M1 + k * M2_PITCH)
        return self.edge + sign * (PAD_REACH + k * M2_PITCH)

    def gate_extent(self) -> int:
        return max(GATE_REACH, PAD_REACH + (self.counts["gate"] - 1) * M2_PITCH + VIA_M1)

    def rail_extent(self) -> int:
        tracks = (self.counts["sd"] - 1) * M2_PITCH + 2 * VIA_M1 if self.counts["sd"] else 0
        return max(self.height, tracks)


def _units(ly: db.Layout, sizes: Sizes, model: str, blocks) -> list[Unit]:
    shapes: dict[tuple[str, bool], Shape] = {}

    def shape(group: str, split: bool) -> tuple[Device, Shape]:
        d = sizes.device(CELL, group)
        d = finger(d) if split else d
        if (group, split) not in shapes:
            shapes[(group, split)] = mos_shape(ly, CELL, group, d, model)
        return d, shapes[(group, split)]

    units = []
    for block in blocks:
        if isinstance(block, tuple):
            group = DEVICES[block[0]].group
            d, s = shape(group, True)
            for name in pair_row(*block, sizes.device(CELL, group).ng):
                if name == DUMMY:
                    units.append(Unit(DUMMY, d, s, [RAIL[model]] * 2, RAIL[model], block))
                else:
                    inst = DEVICES[name]
                    units.append(Unit(name, d, s, [inst.s, inst.d], inst.g, block))
        else:
            inst = DEVICES[block]
            d, s = shape(inst.group, False)
            nets = [inst.s if k % 2 == 0 else inst.d for k in range(len(s.cols))]
            units.append(Unit(block, d, s, nets, inst.g))
    return units


@dataclass
class Segment:
    """One net's Metal2 track on one side of a row."""
    net: str
    xs: list[int]
    level: int = 0

    def span(self) -> tuple[int, int]:
        lo, hi = min(self.xs) - EXT, max(self.xs) + EXT
        if hi - lo < M2_AREA_LEN:
            grow = (M2_AREA_LEN - (hi - lo) + 2 * GRID - 1) // (2 * GRID) * GRID
            lo, hi = lo - grow, hi + grow
        return lo, hi


def _assign_levels(segments: list[Segment]) -> int:
    """Tracks for SEGMENTS, fewest first: the first free track from the left."""
    ends: list[int] = []
    for seg in sorted(segments, key=lambda s: (s.span()[0], s.net)):
        lo, hi = seg.span()
        for k, end in enumerate(ends):
            if end + M2_SPACE <= lo:
                seg.level, ends[k] = k, hi
                break
        else:
            seg.level = len(ends)
            ends.append(hi)
    return len(ends)


def _riser_x(groups: list[list[int]], taken: list[int], lo: int, hi: int) -> int:
    """The x of a riser that joins GROUPS of pins with the shortest tracks,
    M3_PITCH clear of the risers TAKEN."""
    centre = sorted(x for g in groups for x in g)[len(sum(groups, [])) // 2]

    def cost(x: int) -> tuple[int, int]:
        return sum(max(0, min(g) - x, x - max(g)) for g in groups), abs(x - centre)

    free = [x for x in range(lo, hi + 1, GRID) if all(abs(x - t) >= M3_PITCH for t in taken)]
    if not free:
        raise LayoutError(f"{CELL}: no room for another Metal3 riser")
    return min(free, key=cost)


def _tie_gate(ly: db.Layout, top: db.Cell, row: Row, p: Placed, outer: int) -> None:
    """A dummy's gate contact joined on Metal1 to its column OUTER."""
    (pad,) = gate_bar(ly, top, p.gates, _bar(row), [_mid_gate(p.gates)])
    column(ly, top, p, outer, pad.top if row.up else pad.bottom)
    l, r = p.cols[outer]
    rect(ly, top, "Metal1", min(l, pad.left), pad.bottom, max(r, pad.right), pad.top)


def _bar(row: Row) -> int:
    return row.edge + BAR_GAP if row.up else row.edge - GATE_REACH


def _mid_gate(gates: list[tuple[int, int]]) -> int:
    l, r = gates[len(gates) // 2]
    return (l + r) // 2


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_csa for SIZES, as a KLayout Layout."""
    ly = pcells.new_layout()
    top = ly.create_cell(CELL)
    rows = [Row(model, side == "above", _units(ly, sizes, model, blocks)) for model, side, blocks in ROWS]

    # Columns: every row centred on x = 0, its PCells Act.b apart. The
    # kit's pmos PCell draws its own NWell, NW.c beyond its Activ.
    half = 0
    for row in rows:
        width = sum(u.shape.width for u in row.units) + ACT_SPACE * (len(row.units) - 1)
        x = -(width // 2) // GRID * GRID
        for u in row.units:
            u.x0 = x
            x += u.shape.width + ACT_SPACE
        row.height = max(u.shape.height for u in row.units)
        half = max(half, round_up(width // 2 + (NW_ENC if row.model == "pmos" else ACT_SPACE), 2 * GRID))

    # Pins of each net on either side of each row.
    pins: dict[str, dict[tuple[int, str], list[int]]] = {}
    for i, row in enumerate(rows):
        for u in row.units:
            if u.name == DUMMY:
                continue
            for k, net in enumerate(u.nets):
                if net != row.rail:
                    pins.setdefault(net, {}).setdefault((i, "sd"), []).append(u.col_x(k))
            pins.setdefault(u.gate, {}).setdefault((i, "gate"), []).append(u.gate_x())

    # Metal3 risers join the tracks of a net that meets more than one side
    # of a row, or meets a rail away from it.
    risers: dict[str, int] = {}
    for net in sorted(pins, key=lambda n: (-len(pins[n]), n)):
        if len(pins[net]) > 1 or net in RAIL.values():
            risers[net] = _riser_x(list(pins[net].values()), list(risers.values()),
                                   -half + M3_PITCH, half - M3_PITCH)

    segments: dict[tuple[int, str], list[Segment]] = {}
    for net, groups in pins.items():
        for where, xs in groups.items():
            segments.setdefault(where, []).append(Segment(net, xs + ([risers[net]] if net in risers else [])))
    for i, row in enumerate(rows):
        for side in ("sd", "gate"):
            row.counts[side] = _assign_levels(segments.get((i, side), []))
            row.counts["gate"] = max(row.counts["gate"], 1)
            for seg in segments.get((i, side), []):
                row.levels[side][seg.net] = seg.level

    # Rows and rails, y: the VSS rail between the NMOS rows, the VDD rail on top.
    n1, n2, p1 = rows
    n1.edge = n1.gate_extent()
    vss_y = max(n1.edge + n1.rail_extent() + M1_SPACE, n1.edge + n1.height + TIE_GAP)
    n2.edge = max(vss_y + TIE_H + M1_SPACE + n2.rail_extent(), vss_y + TIE_H + TIE_GAP + n2.height)
    p1.edge = n2.edge + n2.gate_extent() + M1_SPACE + p1.gate_extent()
    vdd_y = max(p1.edge + p1.rail_extent() + M1_SPACE, p1.edge + p1.height + TIE_GAP)
    ytop = vdd_y + TIE_H + TIE_NW

    # Rails.
    pcells.substrate_tie(ly, top, -half + ACT_SPACE, half - ACT_SPACE, vss_y)
    rect(ly, top, "pSD", -half, vss_y - PSD_TIE, half, vss_y + TIE_H + PSD_TIE)
    vss = rect(ly, top, "Metal1", -half, vss_y, half, vss_y + TIE_H)
    pcells.well_tie(ly, top, -half + TIE_NW, half - TIE_NW, vdd_y)
    vdd = rect(ly, top, "Metal1", -half, vdd_y, half, vdd_y + TIE_H)
    rail_box = {"VSS": vss, "VDD": vdd}

    vias = Vias(ly, top)
    for i, row in enumerate(rows):
        rail = rail_box[row.rail]
        rail_y = rail.bottom + M1_SPACE // 2 if rail.bottom > row.edge else rail.top - M1_SPACE // 2
        for u in row.units:
            y0 = row.edge - u.shape.height if row.up else row.edge
            cols, gates = insert(top, u.shape, u.x0, y0, False, u.name)
            u.placed = Placed(u.name, u.dev, cols, gates, u.x0, u.x0 + u.shape.width, y0, y0 + u.shape.height)

        # The deepest track of each pair, so that both devices carry the same Metal1.
        deep: dict[tuple[str, str], dict[str, int]] = {}
        for u in row.units:
            if u.pair and u.name != DUMMY:
                far = deep.setdefault(u.pair, {"sd": 0, "gate": 0})
                far["sd"] = max([far["sd"]] + [row.levels["sd"][n] for n in u.nets if n != row.rail])
                far["gate"] = max(far["gate"], row.levels["gate"][u.gate])

        for u in row.units:
            p = u.placed
            if u.name == DUMMY:
                for k in range(len(p.cols)):
                    column(ly, top, p, k, rail_y)
                _tie_gate(ly, top, row, p, 0 if p.x0 < min(w.x0 for w in row.units if w.pair == u.pair
                                                           and w.name != DUMMY) else len(p.cols) - 1)
                continue
            for k, net in enumerate(u.nets):
                if net == row.rail:
                    column(ly, top, p, k, rail_y)
                    continue
                column_to_track(vias, net, p, k, row.level_y("sd", row.levels["sd"][net]))
                if u.pair:
                    y = row.level_y("sd", deep[u.pair]["sd"])
                    column(ly, top, p, k, y - VIA_M1 if row.up else y + VIA_M1)
            (pad,) = gate_bar(ly, top, p.gates, _bar(row), [_mid_gate(p.gates)])
            level = deep[u.pair]["gate"] if u.pair else row.levels["gate"][u.gate]
            y = row.level_y("gate", level)
            reach = y + VIA_M1 if row.up else y - VIA_M1
            rect(ly, top, "Metal1", pad.left, min(pad.bottom, reach), pad.right, max(pad.top, reach))
            vias.add(u.gate, pad.center().x, row.level_y("gate", row.levels["gate"][u.gate]))

    # Tracks.
    drawn: dict[str, db.Box] = {}
    for (i, side), segs in segments.items():
        for seg in segs:
            lo, hi = seg.span()
            y = rows[i].level_y(side, seg.level)
            box = rect(ly, top, "Metal2", lo, y - M2_W // 2, hi, y + M2_W // 2)
            drawn.setdefault(seg.net, box)

    # Risers, with a Via2 on each track of their net and a stack of vias on a rail.
    for net, x in risers.items():
        ys = [rows[i].level_y(side, rows[i].levels[side][net]) for (i, side) in pins[net]]
        for y in ys:
            via2(ly, top, x, y)
        if net in rail_box:
            y = rail_box[net].center().y
            via1(ly, top, x, y)
            rect(ly, top, "Metal2", x - M2_AREA_LEN // 2, y - M2_W // 2, x + M2_AREA_LEN // 2, y + M2_W // 2)
            via2(ly, top, x, y)
            ys.append(y)
        rect(ly, top, "Metal3", x - M2_W // 2, min(ys) - EXT, x + M2_W // 2, max(ys) + EXT)

    # Ports: the signals on one of their tracks, the supplies on their rails.
    for net in netlist.CSA_PORTS:
        if net in rail_box:
            b = rail_box[net]
            label(ly, top, "Metal1", net, db.Box(b.left, b.bottom, b.left + M2_W, b.top))
        elif net in drawn:
            b = drawn[net]
            label(ly, top, "Metal2", net, db.Box(b.left, b.bottom, b.left + M2_W, b.top))
        else:
            raise LayoutError(f"{CELL}: the port {net} has no track")

    # The n-well over the PMOS row and the VDD tie, and one pSD over the row.
    rect(ly, top, "NWell", -half, p1.edge - NW_ENC, half, ytop)
    rect(ly, top, "pSD", -half, p1.edge - PSD_ENC_Y, half, p1.edge + p1.height + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(-half, 0, half, ytop))

    placed = fingers(ly)
    for first, second in PAIRS:
        faults = mismatch(placed, first, second)
        if faults:
            raise LayoutError(f"{CELL}: " + "; ".join(faults))
    return ly


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
