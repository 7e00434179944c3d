"""Layout generator of leesa_scdc, the sense-complete detector and the timing cell."""

from __future__ import annotations

import sys
from dataclasses import dataclass

import klayout.db as db

from .. import netlist
from ..sizes import Device, Sizes
from . import match, pcells
from .pcells import (ACT_SPACE, EDGE_GRID, GRID, MN_END, NW_ENC, PSD_ENC_Y, PSD_NGATE, PSD_TIE, TIE_H, TIE_NW, VIA,
                     LayoutError, Placed, insert, rect, round_up, via1, via2)
from .route import (BAR_GAP, BAR_H, M1_LENGTH, M1_SPACE, M2_AREA, M2_PITCH, M2_SPACE, M2_W, PAD_W, PAD_Y,
                    RISER_PITCH, VIA_M1, VIA_M1_X, Vias, area_track, column, column_to_track, end_label, gate_bar,
                    gate_centre, track_span)

CELL = "leesa_scdc"
INSTANCES = {instance.name: instance for instance in netlist.SCDC_DEVICES}
FINGERED: tuple[str, ...] = ()   # every device is one PCell of its own ng
GATE_PORTS = ("C", "D", "VBL", "CLOCK", "SCDS", "ATD", "WE")   # labelled on their lowest channel track
ROW_PORTS = ("EN", "EQ")                                       # labelled on their lowest row track


@dataclass(frozen=True)
class Row:
    key: str
    model: str
    up: int         # +1 where the Activ lies above the gate edge, -1 below it
    rail: str       # the rail on the side away from the gates
    channel: str    # the gate channel on the gate side


# Bottom to top: the detector's half under the shared VDD rail and the timing half over it
ROWS = (Row("N1", "nmos", -1, "vss0", "a"), Row("P1", "pmos", 1, "vdd", "a"),
        Row("P2", "pmos", -1, "vdd", "b"), Row("N2", "nmos", 1, "vss1", "b"))
ROW = {row.key: row for row in ROWS}
CHANNELS = {"a": ("N1", "P1"), "b": ("P2", "N2")}   # the row below and the row above
PLACES = ("N1", "a", "P1", "P2", "b", "N2")          # where a net meets Metal2, bottom to top
RAILS = {"vss0": "VSS", "vdd": "VDD", "vss1": "VSS"}

# The slots of each half, left to right. A slot is a PMOS chain and an NMOS chain; a name ending
# in "~" is mirrored, with its drain on the left. Neighbours in a chain share their diffusion where
# the column between them is one net and their fingers are equal; otherwise Act.b keeps them
# apart. Each slot starts where both its rows are free, so the gates of its two chains line up;
# in the first slot of the detector's half the PMOS chain's gate contact lies over the middle of
# the NMOS chain instead.
# The detector's half: the two stacks MDB MDA and MDD MDC at the left end, placed as mirror images
# (gates D C C D) but unmirrored, sources left, with MPI's bias gate over their axis, so that only
# C, D, VBL and N run near them. The inverter MSP MSN beside them has its gate one strap from row
# to row. The EQ driver shares its VDD column with EN's NOR, whose NMOS stand under the pull-up's
# switches, on Y and CLOCK, and Y's gate lies at the far end, under the latch.
DETECTOR = (
    (("MPI",), ("MDB", "MDA", "MDD", "MDC")),
    (("MSP",), ("MSN",)),
    (("MPF~",), ()),
    (("MOP", "MEP1", "MEP2"), ("MON",)),
    (("MPC", "MPE"), ("MEN1", "MEN2~")),
    (("MY2~", "MY3~", "MY1"), ("MY5~", "MY6", "MY4")),
)
# The timing half: the delay inverters and the reset pulse's NOR3, the set NAND and SET's
# inverter, the EQ latch, whose cross-coupled gates (MB2 and MB4 on QL, MQ3 and MQ6 on QLB) sit
# side by side between SET and WE, over Y's gate, and the WE inverter at the end.
TIMING = (
    (("MD1P~", "MD2P"), ("MD1N~", "MD2N")),
    (("MD3P",), ("MD3N",)),
    (("MR3~", "MR2~", "MR1~"), ("MR4~", "MR5", "MR6~")),
    (("MS2", "MS1~", "MS5", "MB1", "MB2"), ("MS4", "MS3", "MS6~", "MB3", "MB4~")),
    (("MQ3~", "MQ2~", "MQ1~"), ("MQ6~", "MQ5", "MQ4~")),
    (("MWP",), ("MWN",)),
)
HALVES = ((DETECTOR, "P1", "N1", {0}), (TIMING, "P2", "N2", set()))   # slots, rows, slots centred

# Nets whose tracks and risers have no other net's beside them but those named: the detector's
# node N, and the EQ latch's nodes, beside each other, the latch's own inputs and the gate Y
# that QL drives with SET and WEB.
QUIET = {"N": set(), "QL": {"QLB", "SET", "P", "WE", "WEB", "Y"}, "QLB": {"QL", "SET", "P", "WE"}}
STACK = ("MDB", "MDA", "MDD", "MDC")   # the detector's stacks: no riser of another net over them
STACK_NETS = {"N", "C", "D", "VBL"}
MIRROR = {"MDB": "MDC", "MDA": "MDD", "MDC": "MDB", "MDD": "MDA"}   # each stack device's image
PAIR = ("C", "D")   # the stacks' gate nets, drawn alike; C takes the lower level left of the crossing

# Kit rules and drawing choices of this cell, nm
NW_SPACE_N = 310     # NW.d: NWell space to N+Activ
STRAP_W = 2 * VIA_M1_X   # a gate strap, under 0.3 um so that M1.e never applies
GATE_PITCH = 480     # channel levels: a pad's Metal1 ends M1.b clear of the next level's via
# Straps from the two rows of a channel closer than this reach different levels, the lower row's first.
STRAP_CLEAR = PAD_W // 2 + STRAP_W // 2 + M1_SPACE


@dataclass
class Entry:
    name: str
    mirror: bool
    device: Device
    shape: pcells.Shape
    x: int           # Activ left


def dummies(sizes: Sizes) -> list[Device]:
    """The dummies that draw() adds: none, as the cell holds no matched pair."""
    return []


def _split(name: str) -> tuple[str, bool]:
    return name.rstrip("~"), name.endswith("~")


def _columns(entry: Entry) -> list[tuple[int, str]]:
    """The x centre and net of each column of ENTRY, left to right."""
    instance = INSTANCES[entry.name]
    out = []
    for k, (l, r) in enumerate(entry.shape.columns):
        net = instance.s if k % 2 == 0 else instance.d
        x = entry.x + entry.shape.width - (l + r) // 2 if entry.mirror else entry.x + (l + r) // 2
        out.append((x, net))
    return sorted(out)


def _shares(a: Entry, b: Entry) -> bool:
    """A and B may share their diffusion: the touching columns are one net and the fingers equal."""
    return (a.device.model == b.device.model and a.shape.height == b.shape.height
            and a.device.finger_w == b.device.finger_w and _columns(a)[-1][1] == _columns(b)[0][1])


def place(sizes: Sizes, layout: db.Layout) -> dict[str, list[Entry]]:
    """Each row's PCells in x, left to right, both halves from x = 0."""
    shape = match.shape_cache(layout, CELL, sizes)
    seen = [_split(n)[0] for slots, *_ in HALVES for slot in slots for chain in slot for n in chain]
    if sorted(seen) != sorted(INSTANCES):
        raise LayoutError(f"{CELL}: the slots do not place every device once: {sorted(set(seen) ^ set(INSTANCES))}")

    def chain_entries(chain: tuple[str, ...], model: str) -> list[Entry]:
        out: list[Entry] = []
        for item in chain:
            name, mirror = _split(item)
            device, pcell = shape(INSTANCES[name].group, False)
            if device.model != model:
                raise LayoutError(f"{CELL}: {name} is {device.model}, but its slot is in the {model} row")
            entry = Entry(name, mirror, device, pcell, 0)
            if out:
                prev = out[-1]
                if _shares(prev, entry):
                    entry.x = _columns(prev)[-1][0] - _columns(entry)[0][0]   # the touching columns coincide
                else:
                    entry.x = prev.x + prev.shape.width + ACT_SPACE
            out.append(entry)
        return out

    rows: dict[str, list[Entry]] = {}
    for slots, p_row, n_row, centred in HALVES:
        cursor = {p_row: 0, n_row: 0}
        rows[p_row], rows[n_row] = [], []
        for i, slot in enumerate(slots):
            chains = {key: chain_entries(chain, ROW[key].model)
                      for key, chain in zip((p_row, n_row), slot) if chain}
            widths = {key: es[-1].x + es[-1].shape.width for key, es in chains.items()}
            start = max(cursor[key] for key in chains)
            shifts = {key: start for key in chains}
            if i in centred:
                # The PMOS chain's gate contact over the middle of the NMOS chain
                offset = (widths[n_row] // 2 - gate_x(chains[p_row][0])) // GRID * GRID
                shifts = {p_row: start + max(offset, 0), n_row: start + max(-offset, 0)}
            for key, entries in chains.items():
                shift = shifts[key]
                for e in entries:
                    e.x += shift
                rows[key] += entries
                cursor[key] = shift + widths[key] + ACT_SPACE
    return rows


def stack_faults(row: list[Entry]) -> list[str]:
    """What keeps the stacks at the start of the NMOS row ROW from being drawn as mirror images:
    each PCell unmirrored, with its source on the left, and its Activ the image of its MIRROR's
    about the stacks' axis. Empty when they are."""
    stack = {e.name: e for e in row[:len(STACK)]}
    if sorted(stack) != sorted(STACK):
        return [f"the NMOS row begins with {sorted(stack)}, not the stacks {sorted(STACK)}"]
    axis2 = min(e.x for e in stack.values()) + max(e.x + e.shape.width for e in stack.values())
    faults = [f"{name} is mirrored" for name, e in stack.items() if e.mirror]
    faults += [f"{name} is not the image of {MIRROR[name]}" for name, e in stack.items()
               if e.x + stack[MIRROR[name]].x + e.shape.width != axis2]
    return faults


def _apart(a: tuple[int, int], b: tuple[int, int]) -> bool:
    """Tracks of spans A and B fit on one level, Mn.b apart."""
    return a[0] >= b[1] + M2_PITCH - M2_W or b[0] >= a[1] + M2_PITCH - M2_W


def beside(a: str, b: str) -> bool:
    """A track or riser of A may run beside one of B."""
    return (a not in QUIET or b in QUIET[a]) and (b not in QUIET or a in QUIET[b])


def _fits(net: str, k: int, levels: list[list[str]], spans: dict[str, tuple[int, int]]) -> bool:
    """NET fits on level K: no track of level K in its way, and none on the levels beside it over
    their common span that may not run beside it."""
    if k < len(levels) and not all(_apart(spans[net], spans[m]) for m in levels[k]):
        return False
    for j in (k - 1, k + 1):
        if 0 <= j < len(levels):
            if any(not beside(net, m) and not _apart(spans[net], spans[m]) for m in levels[j]):
                return False
    return True


def row_levels(spans: dict[str, tuple[int, int]]) -> list[list[str]]:
    """The tracks over a row, from its gate edge: the QUIET nets first and then the shortest
    first, each on the lowest level where it fits, so that the long tracks, which pass many
    columns, lie farthest from the gates. A level may stay empty beside a QUIET net."""
    levels: list[list[str]] = []
    for net in sorted(spans, key=lambda n: (n not in QUIET, spans[n][1] - spans[n][0], spans[n][0], n)):
        k = next(k for k in range(len(levels) + 2) if _fits(net, k, levels, spans))
        while len(levels) <= k:
            levels.append([])
        levels[k].append(net)
    return levels


def channel_levels(low: list[tuple[int, str]], high: list[tuple[int, str]],
                   spans: dict[str, tuple[int, int]], fixed: dict[str, int] | None = None) -> list[list[str]]:
    """The tracks of a channel, bottom first. LOW and HIGH are the gate pads (x, net) of the rows
    below and above. Straps from below and from above closer than STRAP_CLEAR may belong to
    different nets only if the lower one's track lies below the upper one's. Each level is packed
    from the left, the lower row's nets first and the upper row's last. FIXED nets keep the level
    given, and a strap from above that comes down within their span lands over all of them."""
    fixed = fixed or {}
    below: dict[str, set[str]] = {net: set() for net in spans}
    for xl, a in low:
        for xh, b in high:
            if a != b and abs(xl - xh) < STRAP_CLEAR:
                below[b].add(a)
    for xh, b in high:
        if b not in fixed and any(spans[net][0] <= xh <= spans[net][1] for net in fixed):
            below[b] |= set(fixed)
    lower, upper = {net for _, net in low}, {net for _, net in high}
    rank = {net: 1 if net in lower and net in upper else 0 if net in lower else 2 for net in spans}
    top = max(fixed.values(), default=-1)
    levels: list[list[str]] = [[net for net in fixed if fixed[net] == k] for k in range(top + 1)]
    done: set[str] = set()
    k = 0
    while len(done) < len(spans):
        ready = [net for net in spans if net not in done and net not in fixed and below[net] <= done]
        if not ready and k >= len(levels):
            raise LayoutError(f"{CELL}: the channel's gate straps cross in a cycle among {sorted(set(spans) - done)}")
        if k == len(levels):
            levels.append([])
        for net in sorted(ready, key=lambda n: (rank[n], n not in QUIET, spans[n][0], n)):
            if _fits(net, k, levels, spans):
                levels[k].append(net)
        if not levels[k] and k > 0 and not levels[k - 1]:
            raise LayoutError(f"{CELL}: no channel level takes any of {sorted(ready)}")
        done |= set(levels[k]) - set(fixed)
        if k >= top:
            done |= set(fixed)
        k += 1
    return levels


@dataclass
class Plan:
    """Where every net runs: risers (x and the places they join), track levels of each row and
    channel, and the gate pads (x, net) of each row."""
    rows: dict[str, list[Entry]]
    pads: dict[str, list[tuple[int, str]]]
    places: dict[str, list[str]]
    risers: dict[str, int]
    row_levels: dict[str, dict[str, int]]
    channel_levels: dict[str, list[list[str]]]
    spans: dict[str, dict[str, tuple[int, int]]]   # each place's Metal2 tracks, x from and to
    x_left: int
    x_right: int
    stack_x: tuple[int, int]   # no riser of another net between
    inner: tuple[int, int]     # the x of the stacks' two inner gate contacts, where C and D cross


def gate_x(e: Entry) -> int:
    """The x of E's gate contact."""
    gates = [(e.x + e.shape.width - r, e.x + e.shape.width - l) if e.mirror else (e.x + l, e.x + r)
             for l, r in e.shape.gates]
    return gate_centre(sorted(gates))


def plan(sizes: Sizes, layout: db.Layout) -> Plan:
    """The placement and the routing plan of leesa_scdc for SIZES."""
    rows = place(sizes, layout)
    x_left = min(e.x for es in rows.values() for e in es) - NW_ENC
    x_right = max(e.x + e.shape.width for es in rows.values() for e in es) + NW_ENC
    x_left, x_right = -round_up(-x_left, EDGE_GRID), round_up(x_right, EDGE_GRID)

    pads = {key: [(gate_x(e), INSTANCES[e.name].g) for e in es] for key, es in rows.items()}
    diffusion: dict[tuple[str, str], list[int]] = {}
    for key, es in rows.items():
        for e in es:
            for x, net in _columns(e):
                if net != RAILS[ROW[key].rail]:
                    xs = diffusion.setdefault((key, net), [])
                    if x not in xs:
                        xs.append(x)
    gates: dict[tuple[str, str], list[int]] = {}
    for key, es in pads.items():
        for x, net in es:
            gates.setdefault((ROW[key].channel, net), []).append(x)
    places: dict[str, list[str]] = {}
    for where in PLACES:
        for (key, net) in list(diffusion) + list(gates):
            if key == where and where not in places.get(net, []):
                places.setdefault(net, []).append(where)
    for net in ROW_PORTS:
        if not any(where in ROW for where in places.get(net, [])):
            raise LayoutError(f"{CELL}: the port {net} meets no diffusion to be labelled on")

    def pins(net: str, where: str) -> list[int]:
        return diffusion[where, net] if where in ROW else gates[where, net]

    # Metal3 risers where a net meets Metal2 in more than one place, one slot each where their
    # spans meet. A riser lies where its net's tracks are shortest, the channels' counted twice,
    # so that the gate tracks, which run past other gates, stay short. No riser of another net
    # passes over the detector stack, nor beside a QUIET net's riser.
    stack = [e for es in rows.values() for e in es if e.name in STACK]
    stack_x = (min(e.x for e in stack) - RISER_PITCH, max(e.x + e.shape.width for e in stack) + RISER_PITCH)
    slots = range(-(-(x_left + RISER_PITCH) // RISER_PITCH), (x_right - RISER_PITCH) // RISER_PITCH + 1)
    taken: list[tuple[int, int, int, str]] = []   # slot, lowest and highest place, net

    def reach(net: str) -> tuple[int, int]:
        ids = [PLACES.index(w) for w in places[net]]
        return min(ids), max(ids)

    def free(net: str, k: int) -> bool:
        lo, hi = reach(net)
        if net not in STACK_NETS and lo <= PLACES.index("a") and stack_x[0] < k * RISER_PITCH < stack_x[1]:
            return False
        for j, a, b, other in taken:
            near = j == k or (abs(j - k) == 1 and not beside(net, other))
            if near and not (hi < a or b < lo):
                return False
        return True

    risers: dict[str, int] = {}
    todo = sorted((net for net, where in places.items() if len(where) > 1),
                  key=lambda net: (net not in QUIET, -len(places[net]), net))
    for net in todo:
        def cost(k: int) -> int:
            total = 0
            for where in places[net]:
                xs = pins(net, where) + [k * RISER_PITCH]
                total += (2 if where in CHANNELS else 1) * (max(xs) - min(xs))
            return total
        options = [k for k in slots if free(net, k)]
        if not options:
            raise LayoutError(f"{CELL}: no room for the riser of {net}")
        k = min(options, key=lambda k: (cost(k), k))
        taken.append((k, *reach(net), net))
        risers[net] = k * RISER_PITCH

    def with_riser(net: str, xs: list[int]) -> list[int]:
        return xs + [risers[net]] if net in risers else xs

    # Row tracks: a net with more than one column in the row, a riser or a label
    spans: dict[str, dict[str, tuple[int, int]]] = {}
    levels_of_rows = {}
    for key in rows:
        spans[key] = {net: track_span(with_riser(net, xs)) for (k, net), xs in diffusion.items()
                      if k == key and (len(xs) > 1 or net in risers or net in ROW_PORTS)}
        levels_of_rows[key] = {net: i for i, level in enumerate(row_levels(spans[key])) for net in level}

    # Channel tracks: every gate net, for its straps or its label
    levels_of_channels = {}
    for channel, (low, high) in CHANNELS.items():
        spans[channel] = {net: track_span(with_riser(net, xs)) for (c, net), xs in gates.items() if c == channel}
        if channel == "a":
            # C and D take one span, C one level over the NMOS gates' contacts and D one under the
            # PMOS gates' (left of the crossing, and the other way round right of it), so that both
            # see the two rows alike. A level more at the top moves D up with it.
            span = (min(spans[channel][net][0] for net in PAIR), max(spans[channel][net][1] for net in PAIR))
            spans[channel].update({net: span for net in PAIR})
            upper = 2
            for _ in range(4):
                levels = channel_levels(pads[low], pads[high], spans[channel], {PAIR[0]: 1, PAIR[1]: upper})
                while len(levels) < upper + 2:
                    levels.append([])
                if len(levels) - 2 == upper:
                    break
                upper = len(levels) - 2
            else:
                raise LayoutError(f"{CELL}: C and D find no levels one in from each side of their channel")
        else:
            levels = channel_levels(pads[low], pads[high], spans[channel])
        while len(levels) < 2:
            levels.append([])
        levels_of_channels[channel] = levels
    faults = stack_faults(rows["N1"])
    if faults:
        raise LayoutError(f"{CELL}: " + "; ".join(faults))
    stack_pads = sorted(x for x, net in pads["N1"] if net in PAIR)
    if (len(stack_pads) != 4 or stack_pads[2] - stack_pads[1] < VIA + 2 * MN_END + M2_SPACE
            or min(stack_pads[1] - stack_pads[0], stack_pads[3] - stack_pads[2]) < STRAP_W + M1_SPACE):
        raise LayoutError(f"{CELL}: the stacks' gate contacts at {stack_pads} leave no room for C and D to cross")
    return Plan(rows, pads, places, risers, levels_of_rows, levels_of_channels, spans, x_left, x_right, stack_x,
                (stack_pads[1], stack_pads[2]))


def draw(sizes: Sizes) -> db.Layout:
    """The layout of leesa_scdc for SIZES, as a KLayout Layout."""
    layout = pcells.new_layout()
    top = layout.create_cell(CELL)
    vias = Vias(layout, top)
    routing = plan(sizes, layout)
    rows, x_left, x_right = routing.rows, routing.x_left, routing.x_right

    def poly_reach(row: Row, e: Entry) -> int:
        """How far the PCell's gates reach beyond its Activ on the gate side: a PCell narrower
        than its contacts ends them nearer than BAR_GAP."""
        poly = db.Region(e.shape.cell.begin_shapes_rec(pcells.layer(layout, "GatPoly"))).bbox()
        return -poly.bottom if row.up > 0 else poly.top - e.shape.height

    def reach(key: str) -> int:
        """How far the tracks of row KEY reach from its gate edge, or a short column's Metal1."""
        n = max(routing.row_levels[key].values(), default=-1) + 1
        return max(2 * VIA_M1 + (n - 1) * M2_PITCH, M1_LENGTH) if n else M1_LENGTH

    height = {key: max(e.shape.height for e in es) for key, es in rows.items()}

    # The bands in y, bottom to top
    edges: dict[str, int] = {}
    channel_y: dict[str, list[int]] = {}

    def channel(key: str, low: str) -> int:
        """Levels of channel KEY over the gate edge of LOW; the gate edge of HIGH."""
        n = len(routing.channel_levels[key])
        ys = [edges[low] + PAD_Y + k * GATE_PITCH for k in range(n)]
        # The wells and the pSD of the PMOS row keep the NMOS row's Activ and gates clear
        high_edge = round_up(max(ys[-1] + PAD_Y, edges[low] + NW_SPACE_N + NW_ENC,
                                 edges[low] + PSD_NGATE + PSD_ENC_Y), GRID)
        ys[-1] = high_edge - PAD_Y
        channel_y[key] = ys
        return high_edge

    vss0_y = PSD_TIE
    edges["N1"] = round_up(max(vss0_y + TIE_H + PSD_TIE + PSD_NGATE + height["N1"],
                               vss0_y + TIE_H + M1_SPACE + reach("N1")), GRID)
    edges["P1"] = channel("a", "N1")
    vdd_y = round_up(max(edges["P1"] + height["P1"] + PSD_ENC_Y + PSD_TIE, edges["P1"] + reach("P1") + M1_SPACE),
                     GRID)
    edges["P2"] = round_up(max(vdd_y + TIE_H + PSD_TIE + PSD_ENC_Y + height["P2"],
                               vdd_y + TIE_H + M1_SPACE + reach("P2")), GRID)
    edges["N2"] = channel("b", "P2")
    vss1_y = round_up(max(edges["N2"] + height["N2"] + PSD_NGATE + PSD_TIE, edges["N2"] + reach("N2") + M1_SPACE),
                      GRID)
    y_top = vss1_y + TIE_H + PSD_TIE

    level_y = {key: {net: edges[key] + ROW[key].up * (VIA_M1 + k * M2_PITCH) for net, k in routing.row_levels[key].items()}
               for key in rows}
    gate_y = {c: {net: channel_y[c][k] for k, level in enumerate(levels) for net in level}
              for c, levels in routing.channel_levels.items()}

    # C and D cross over between the stacks' inner gates: left of the crossing C lies on the lower of
    # their levels and D on the upper, right of it the other way round, so that each has one strap to
    # either level.
    pair_y = sorted(gate_y["a"][net] for net in PAIR)

    def strap_y(net: str, where: str, x: int) -> int:
        if where == "a" and net in PAIR:
            lower = (net == PAIR[0]) == (x <= routing.inner[0])
            return pair_y[0] if lower else pair_y[1]
        return gate_y[where][net]

    def place_y(net: str, where: str) -> int:
        return level_y[where][net] if where in ROW else gate_y[where][net]

    # Rails
    rail_box = {}
    for key, y in (("vss0", vss0_y), ("vss1", vss1_y)):
        pcells.substrate_tie(layout, top, x_left + ACT_SPACE, x_right - ACT_SPACE, y)
        rect(layout, top, "pSD", x_left, y - PSD_TIE, x_right, y + TIE_H + PSD_TIE)
        rail_box[key] = rect(layout, top, "Metal1", x_left, y, x_right, y + TIE_H)
    pcells.well_tie(layout, top, x_left + TIE_NW, x_right - TIE_NW, vdd_y)
    rail_box["vdd"] = rect(layout, top, "Metal1", x_left, vdd_y, x_right, vdd_y + TIE_H)

    # Devices, their columns and their gate pads
    straps: list[tuple[str, db.Box]] = []
    for key, es in rows.items():
        row = ROW[key]
        edge, up = edges[key], row.up
        rail = rail_box[row.rail]
        to_rail = rail.top - M1_SPACE // 2 if up > 0 else rail.bottom + M1_SPACE // 2
        for e in es:
            y0 = edge if up > 0 else edge - e.shape.height
            dx = e.x + e.shape.width if e.mirror else e.x
            columns, gate_xs = insert(top, e.shape, dx, y0, e.mirror, e.name)
            p = Placed(e.name, e.device, columns, gate_xs, e.x, e.x + e.shape.width, y0, y0 + e.shape.height)
            # The bar lies BAR_GAP beyond the Activ, where the pads keep M1.b from the columns;
            # the gates of a PCell narrower than its contacts reach it on GatPoly of their own width.
            poly = poly_reach(row, e)
            bar_y = y0 - BAR_GAP - BAR_H if up > 0 else y0 + e.shape.height + BAR_GAP
            if poly < BAR_GAP:
                for l, r in p.gates:
                    if up > 0:
                        rect(layout, top, "GatPoly", l, y0 - BAR_GAP, r, y0 - poly)
                    else:
                        rect(layout, top, "GatPoly", l, y0 + e.shape.height + poly, r, y0 + e.shape.height + BAR_GAP)
            (pad,) = gate_bar(layout, top, sorted(p.gates), bar_y, [gate_x(e)])

            instance = INSTANCES[e.name]
            for k in range(len(p.columns)):
                net = instance.s if k % 2 == 0 else instance.d
                if net == RAILS[row.rail]:
                    column(layout, top, p, k, to_rail)
                    continue
                low, high = p.y0, p.y1
                if net in level_y[key]:
                    y = level_y[key][net]
                    column_to_track(vias, net, p, k, y)
                    low, high = min(low, y - VIA_M1), max(high, y + VIA_M1)
                # A column that holds no more than a via grows toward the rail to M1.d's area.
                if high - low < M1_LENGTH:
                    column(layout, top, p, k, low + M1_LENGTH if up > 0 else high - M1_LENGTH)

            # The gate's strap to its channel track
            cx = pad.center().x
            y = strap_y(instance.g, row.channel, cx)
            strap = rect(layout, top, "Metal1", cx - STRAP_W // 2, min(pad.center().y, y - VIA_M1),
                         cx + STRAP_W // 2, max(pad.center().y, y + VIA_M1))
            vias.add(instance.g, cx, y)
            straps += [(instance.g, strap), (instance.g, pad)]

    # Straps and pads of one net that come closer than M1.b join
    for i, (net, a) in enumerate(straps):
        for other, b in straps[i + 1:]:
            gap_x = max(a.left, b.left) - min(a.right, b.right)
            lo, hi = max(a.bottom, b.bottom), min(a.top, b.top)
            if net == other and 0 < gap_x < M1_SPACE and hi > lo:
                rect(layout, top, "Metal1", min(a.right, b.right), lo, max(a.left, b.left), hi)

    # Risers, with a Via2 on each track of the net
    reach_m3 = VIA // 2 + MN_END
    drawn: list[tuple[str, db.Box]] = []

    def riser(net: str, x: int, ys: list[int]) -> None:
        y0, y1 = min(ys) - reach_m3, max(ys) + reach_m3
        short = M2_AREA // M2_W - (y1 - y0)
        if short > 0:
            grow = round_up(short, 2 * GRID) // 2
            y0, y1 = y0 - grow, y1 + grow
        box = db.Box(x - M2_W // 2, y0, x + M2_W // 2, y1)
        for other, b in drawn:
            if other != net and box.enlarged(M2_PITCH - M2_W - 1, M2_PITCH - M2_W - 1).overlaps(b):
                raise LayoutError(f"{CELL}: the risers of {net} and {other} meet")
        drawn.append((net, box))
        rect(layout, top, "Metal3", box.left, box.bottom, box.right, box.top)

    for net, x in routing.risers.items():
        ys = []
        for where in routing.places[net]:
            y = place_y(net, where)
            ys.append(y)
            via2(layout, top, x, y, m2_horizontal=True, m3_horizontal=False)
        riser(net, x, ys)

    # VSS's two rails join on a riser in the first and the last slot clear of the stacks that has no
    # other riser beside it, or failing that none of a QUIET net, each with a Via1 and a Metal2 stub
    # on both rails. A VSS riser beside those of SCDS and N put 1.9 fF more on SCDS.
    used = routing.risers
    slots = [x for x in range(-(-(x_left + RISER_PITCH) // RISER_PITCH) * RISER_PITCH, x_right - RISER_PITCH + 1,
                              RISER_PITCH) if not routing.stack_x[0] < x < routing.stack_x[1]]
    ends = [x for x in slots if all(abs(x - u) > RISER_PITCH for u in used.values())]
    ends = ends or [x for x in slots if all(abs(x - u) > RISER_PITCH if net in QUIET else x != u
                                            for net, u in used.items())]
    if not ends:
        raise LayoutError(f"{CELL}: no room for the riser that joins the VSS rails")
    for x in sorted({ends[0], ends[-1]}):
        ys = [rail_box[key].center().y for key in ("vss0", "vss1")]
        for y in ys:
            via1(layout, top, x, y)
            area_track(layout, top, y, [x])
            via2(layout, top, x, y, m2_horizontal=True, m3_horizontal=False)
        riser("VSS", x, ys)

    # Metal2 tracks
    boxes = {}
    for where, nets in routing.spans.items():
        for net, (a, b) in sorted(nets.items()):
            if where == "a" and net in PAIR:
                continue
            y = place_y(net, where)
            boxes[net, y] = rect(layout, top, "Metal2", a, y - M2_W // 2, b, y + M2_W // 2)

    # C and D: each a piece on either level, mirror images of the other's, joined by a Z from the
    # one inner gate contact to the other. The inner gates' net has its Z on Metal1, on its own
    # straps, and the other net its Z on Metal3 over it.
    (x0, x1), (xa, xb) = routing.spans["a"][PAIR[0]], routing.inner
    inner = dict((x, net) for x, net in routing.pads["N1"])[xa]
    y_mid = sum(pair_y) // 2
    overhang = VIA // 2 + MN_END
    for net in PAIR:
        y_left, y_right = strap_y(net, "a", xa), strap_y(net, "a", xb)
        boxes[net, y_left] = rect(layout, top, "Metal2", x0, y_left - M2_W // 2, xa + overhang, y_left + M2_W // 2)
        boxes[net, y_right] = rect(layout, top, "Metal2", xb - overhang, y_right - M2_W // 2, x1, y_right + M2_W // 2)
        metal, half = ("Metal1", STRAP_W // 2) if net == inner else ("Metal3", M2_W // 2)
        for x, y in ((xa, y_left), (xb, y_right)):
            if net != inner:
                via2(layout, top, x, y, m2_horizontal=True, m3_horizontal=False)
            rect(layout, top, metal, x - half, y, x + half, y_mid)
        rect(layout, top, metal, xa - half, y_mid - half, xb + half, y_mid + half)
    crossing = db.Box(xa - M2_W // 2, pair_y[0] - overhang, xb + M2_W // 2, pair_y[1] + overhang)
    if any(crossing.enlarged(M2_SPACE - 1, M2_SPACE - 1).overlaps(b) for _, b in drawn):
        raise LayoutError(f"{CELL}: a riser meets the crossing of {PAIR[0]} and {PAIR[1]}")

    # Ports, each on its lowest track
    def port(net: str, wheres) -> None:
        y = min(place_y(net, w) for w in wheres if net in (level_y[w] if w in ROW else gate_y[w]))
        end_label(layout, top, "Metal2", net, boxes[net, y])

    for net in GATE_PORTS:
        port(net, CHANNELS)
    for net in ROW_PORTS:
        port(net, ROW)
    for key, net in (("vss0", "VSS"), ("vdd", "VDD")):
        end_label(layout, top, "Metal1", net, rail_box[key])

    # The VDD well of both PMOS rows, and their pSD
    rect(layout, top, "NWell", x_left, edges["P1"] - NW_ENC, x_right, edges["P2"] + NW_ENC)
    rect(layout, top, "pSD", x_left, edges["P1"] - PSD_ENC_Y, x_right, edges["P1"] + height["P1"] + PSD_ENC_Y)
    rect(layout, top, "pSD", x_left, edges["P2"] - height["P2"] - PSD_ENC_Y, x_right, edges["P2"] + PSD_ENC_Y)
    pcells.check_outline(top, db.Box(x_left, 0, x_right, y_top))
    return layout


def main(argv: list[str] | None = None) -> int:
    return pcells.generator_main(CELL, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
