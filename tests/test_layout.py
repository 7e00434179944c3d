"""The layout generators follow the sizes, label every port on metal, tie the substrate to VSS
and draw their pairs matched."""

from collections import Counter

import klayout.db as db
import pytest

from leesa import netlist
from leesa.layout import colsel, csa, match, pcells
from leesa.sizes import load

from conftest import CASES

METAL_TEXT = {(8, 25), (10, 25), (30, 25)}   # Metal1, Metal2, Metal3 text purpose


def pcell_sizes(ly) -> Counter:
    out = Counter()
    for inst in ly.top_cell().each_inst():
        p = inst.cell.pcell_parameters_by_name()
        out[(p["model"], p["w"], p["l"], int(p["ng"]))] += 1
    return out


def key(d) -> tuple:
    return (d.kit_model, f"{d.w:g}u", f"{d.l:g}u", d.ng)


GENERATORS = {"leesa_colsel": colsel, "leesa_csa": csa}
FIXTURES = ["sizes_base.toml", "sizes_wide.toml"]


@pytest.mark.parametrize("cell", GENERATORS)
@pytest.mark.parametrize("fixture", FIXTURES)
def test_instances_follow_sizes(cell, fixture):
    s = load(CASES / fixture)
    want = Counter()
    generator = GENERATORS[cell]
    for inst in netlist.CELLS[cell][1]:
        d = s.device(cell, inst.group)
        if inst.group in generator.FINGERED:
            want[key(match.finger(d))] += d.ng
        else:
            want[key(d)] += 1
    want.update(key(d) for d in generator.dummies(s))
    assert pcell_sizes(generator.draw(s)) == want


@pytest.mark.parametrize("cell", GENERATORS)
def test_wide_is_taller_not_wider(cell):
    base_ly = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    wide_ly = GENERATORS[cell].draw(load(CASES / "sizes_wide.toml"))
    base, wide = base_ly.top_cell().bbox(), wide_ly.top_cell().bbox()
    assert wide.height() > base.height()
    assert wide.width() == base.width()


@pytest.mark.parametrize("cell", GENERATORS)
def test_every_port_labelled_on_metal(cell):
    ly = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    top = ly.top_cell()
    labels = set()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if (info.layer, info.datatype) in METAL_TEXT:
            labels |= {sh.text.string for sh in top.shapes(li).each() if sh.is_text()}
    assert set(netlist.CELLS[cell][0]) <= labels


# Matched pairs and substrate ties

def finger(name, x0, mirror=False, y0=0, width=1180):
    return match.Finger(name, x0, x0 + width, y0, y0 + 4000, 0, mirror)


def row(names, pitch=1390):
    return [finger(n, i * pitch) for i, n in enumerate(names)]


PAIRS = [("leesa_colsel", pair) for pair in colsel.PAIRS] + [("leesa_csa", pair) for pair in csa.PAIRS]


@pytest.mark.parametrize("fixture", FIXTURES)
@pytest.mark.parametrize("cell, pair", PAIRS)
def test_pairs_matched(fixture, cell, pair):
    placed = match.fingers(GENERATORS[cell].draw(load(CASES / fixture)))
    assert match.mismatch(placed, *pair) == []
    assert {(f.rot, f.mirror) for f in placed if f.name in pair} == {(0, False)}


def run_of(placed, pair):
    """The names of the row that holds PAIR, from the dummy before it to the dummy after it."""
    level = min(f.y0 for f in placed if f.name == pair[0])
    names = [f.name for f in sorted(placed, key=lambda f: f.x0) if f.y0 <= level < f.y1]
    inside = [i for i, n in enumerate(names) if n in pair]
    return names[inside[0] - 1:inside[-1] + 2]


def test_conveyor_order_is_abba_with_end_dummies():
    placed = match.fingers(colsel.draw(load(CASES / "sizes_base.toml")))
    assert run_of(placed, ("M1", "M2")) == ["dummy", "M1", "M2", "M2", "M1", "dummy"]


@pytest.mark.parametrize("pair, ng", [(("MIL", "MIR"), 2), (("MCL", "MCR"), 2), (("MSL", "MSR"), 1),
                                      (("MLL", "MLR"), 1), (("MXL", "MXR"), 1), (("MPL", "MPR"), 1)])
def test_csa_pair_orders(pair, ng):
    placed = match.fingers(csa.draw(load(CASES / "sizes_base.toml")))
    assert run_of(placed, pair) == match.pair_row(*pair, ng)


def test_csa_gates_apart():
    """No GatPoly shape joins the gates of two PCells: CLOCK and CLKB reach their gates on metal."""
    ly = csa.draw(load(CASES / "sizes_base.toml"))
    top = ly.top_cell()
    activ = [inst.bbox_per_layer(ly.layer(*pcells.LAYERS["Activ"])) for inst in top.each_inst()]
    poly = db.Region(top.begin_shapes_rec(ly.layer(*pcells.LAYERS["GatPoly"]))).merged()
    for shape in poly.each():
        crossed = [b for b in activ if shape.bbox().overlaps(b) and not (db.Region(shape) & db.Region(b)).is_empty()]
        assert len(crossed) <= 1, f"a GatPoly shape at {shape.bbox()} crosses {len(crossed)} devices"


def test_matched_check_passes_good_rows():
    assert match.mismatch(row(["dummy", "M1", "M2", "M2", "M1", "dummy"]), "M1", "M2") == []
    assert match.mismatch(row(["dummy", "M1", "M2", "dummy"]), "M1", "M2") == []


@pytest.mark.parametrize("placed", [
    row(["dummy", "M1", "M1", "M2", "M2", "dummy"]),                          # side by side
    row(["M1", "M2", "M2", "M1"]),                                           # no dummies
    row(["dummy", "M1", "M2", "M2", "dummy"]),                                # unequal fingers
    row(["dummy", "M1", "M2", "M2", "M1", "dummy"])[:4] + [finger("M1", 4 * 1390, mirror=True),
                                                          finger("dummy", 5 * 1390)],  # a mirrored finger
    row(["dummy", "M1", "M2", "M2"]) + [finger("M1", 3 * 1390 + 1500), finger("dummy", 4 * 1390 + 1500)],
])
def test_matched_check_fails_broken_rows(placed):
    assert match.mismatch(placed, "M1", "M2") != []


@pytest.mark.parametrize("cell", GENERATORS)
def test_vss_labelled_on_metal_over_a_ptap(cell):
    ly = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    top = ly.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*pcells.LAYERS[name])))

    ptap = (region("Activ") & region("pSD")) - region("NWell")
    contacts = region("Cont").inside(ptap)
    assert not contacts.is_empty()
    texts = [sh.text for sh in top.shapes(ly.layer(*pcells.LAYERS["Metal1.text"])).each() if sh.is_text()]
    (vss,) = [t for t in texts if t.string == "VSS"]
    at = db.Point(vss.x, vss.y)
    metal = region("Metal1").merged()
    under = metal.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
    assert not under.interacting(contacts).is_empty()
