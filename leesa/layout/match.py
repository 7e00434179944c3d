"""Matched pairs drawn finger by finger, with dummies, and the check of their drawing."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..sizes import CELLS, Device, Sizes
from .pcells import DEVICE, LayoutError, layer, mos_shape

DUMMY = "dummy"


def finger(d: Device) -> Device:
    """One finger of D as a device of its own."""
    return Device(d.model, round(d.w / d.ng, 4), d.l, 1)


def shape_cache(layout: db.Layout, cell: str, sizes: Sizes):
    """shape(group, fingered): the group's device, whole or one finger, and its PCell, each drawn once."""
    shapes = {}

    def shape(group: str, fingered: bool):
        if (group, fingered) not in shapes:
            device = sizes.device(cell, group)
            device = finger(device) if fingered else device
            shapes[group, fingered] = (device, mos_shape(layout, cell, group, device, CELLS[cell][group]))
        return shapes[group, fingered]
    return shape


def end_faults(placed: list[Finger], row: list[Finger], matched: set[str], title: str) -> list[str]:
    """A fault unless the row ROW of PLACED ends in a dummy on both sides, beyond any fingers of
    the MATCHED devices nested around it."""
    for end, side in ((row[0], 0), (row[-1], 1)):
        f = neighbours(placed, end)[side]
        while f is not None and f.name in matched:
            f = neighbours(placed, f)[side]
        if f is None or f.name != DUMMY:
            return [f"the row of {title} does not end in a dummy on both sides"]
    return []


def order(ng: int) -> str:
    """Finger order of a pair of NG fingers each: A B B A repeated for even
    NG (common centroid), A B alternating for odd NG."""
    return "ABBA" * (ng // 2) if ng % 2 == 0 else "AB" * ng


def pair_row(first: str, second: str, ng: int) -> list[str]:
    """The pair's fingers in their order, between two dummies."""
    return [DUMMY] + [first if c == "A" else second for c in order(ng)] + [DUMMY]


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


def fingers(layout: db.Layout) -> list[Finger]:
    """The named PCell instances of the top cell of LY."""
    out = []
    for instance in layout.top_cell().each_inst():
        name = instance.property(DEVICE)
        if name is None:
            continue
        box = instance.bbox_per_layer(layer(layout, "Activ"))
        out.append(Finger(name, box.left, box.right, box.bottom, box.top, instance.trans.rot,
                          instance.trans.is_mirror()))
    return out


def neighbours(placed: list[Finger], f: Finger) -> tuple[Finger | None, Finger | None]:
    """The nearest PCells of PLACED left and right of F in its row."""
    level = [g for g in placed if g is not f and g.y0 < f.y1 and f.y0 < g.y1]
    left = max((g for g in level if g.x1 <= f.x0), key=lambda g: g.x1, default=None)
    right = min((g for g in level if g.x0 >= f.x1), key=lambda g: g.x0, default=None)
    return left, right


def gap_faults(placed: list[Finger], pair: list[Finger], first: str, second: str) -> list[str]:
    """A fault if the fingers of PAIR do not all have the same gaps to their neighbours."""
    gaps = set()
    for f in pair:
        left, right = neighbours(placed, f)
        gaps.add((None if left is None else f.x0 - left.x1, None if right is None else right.x0 - f.x1))
    if len(gaps) != 1:
        return [f"the fingers of {first} and {second} have different gaps to their neighbours: "
                f"{sorted(gaps, key=str)}"]
    return []


def row_pair(placed: list[Finger], first: str, second: str) -> tuple[list[Finger], list[str]]:
    """The fingers of the pair FIRST, SECOND of PLACED in x order, and the faults of their count,
    orientation, row and centroid. The fingers come back empty when the counts differ, as
    nothing else can be checked then."""
    pair = [f for f in placed if f.name in (first, second)]
    a = [f for f in pair if f.name == first]
    b = [f for f in pair if f.name == second]
    if not a or len(a) != len(b):
        return [], [f"{first} and {second} have {len(a)} and {len(b)} fingers"]
    faults = []
    if len({(f.rot, f.mirror) for f in pair}) != 1:
        faults.append(f"the fingers of {first} and {second} are not all in one orientation")
    if len({(f.y0, f.y1) for f in pair}) != 1:
        faults.append(f"the fingers of {first} and {second} are not in one row")

    row = sorted(pair, key=lambda f: f.x0)
    names = [f.name for f in row]
    alternate = all(p != q for p, q in zip(names, names[1:]))
    if sum(f.x0 + f.x1 for f in a) != sum(f.x0 + f.x1 for f in b) and not alternate:
        faults.append(f"{first} and {second} neither alternate nor share a centroid")
    return row, faults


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

    faults += gap_faults(placed, pair, first, second)
    left, _ = neighbours(placed, row[0])
    _, right = neighbours(placed, row[-1])
    if left is None or left.name != DUMMY or right is None or right.name != DUMMY:
        faults.append(f"the row of {first} and {second} does not end in a dummy on both sides")
    return faults


def require_matched(layout: db.Layout, cell: str, pairs, check=mismatch) -> None:
    """Raise LayoutError naming every fault that CHECK finds in PAIRS of the drawn LAYOUT."""
    placed = fingers(layout)
    faults = [fault for first, second in pairs for fault in check(placed, first, second)]
    if faults:
        raise LayoutError(f"{cell}: " + "; ".join(faults))
