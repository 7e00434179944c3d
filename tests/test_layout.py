"""The layout generators."""

import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from leesa import netlist
from leesa.layout import bias, colsel, csa, match, pcells, rslatch, scdc
from leesa.sizes import SizesError, load, parse

from conftest import CASES

METAL_TEXT = {(8, 25), (10, 25), (30, 25)}   # Metal1, Metal2, Metal3 text purpose


def pcell_sizes(layout) -> Counter:
    out = Counter()
    for instance in layout.top_cell().each_inst():
        params = instance.cell.pcell_parameters_by_name()
        out[(params["model"], params["w"], params["l"], int(params["ng"]))] += 1
    return out


def key(device) -> tuple:
    return (device.kit_model, f"{device.w:g}u", f"{device.l:g}u", device.ng)


GENERATORS = {"leesa_colsel": colsel, "leesa_csa": csa, "leesa_bias": bias, "leesa_rslatch": rslatch,
              "leesa_scdc": scdc}
FIXTURES = ["sizes_base.toml", "sizes_wide.toml"]


@pytest.mark.parametrize("cell", GENERATORS)
@pytest.mark.parametrize("fixture", FIXTURES)
def test_instances_follow_sizes(cell, fixture):
    sizes = load(CASES / fixture)
    want = Counter()
    generator = GENERATORS[cell]
    for instance in netlist.CELLS[cell][1]:
        device = sizes.device(cell, instance.group)
        if instance.group in generator.FINGERED:
            one = generator.finger(device) if hasattr(generator, "finger") else match.finger(device)
            want[key(one)] += device.ng
        else:
            want[key(device)] += 1
    want.update(key(device) for device in generator.dummies(sizes))
    assert pcell_sizes(generator.draw(sizes)) == want


# leesa_scdc has PCells narrower than their contacts (0.15 um fingers), which are wider than at
# 0.3 um, so its wide draw may be narrower; test_scdc_wide_is_taller checks it.
@pytest.mark.parametrize("cell", [cell for cell in GENERATORS if cell != "leesa_scdc"])
def test_wide_is_taller_not_wider(cell):
    base_ly = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    wide_ly = GENERATORS[cell].draw(load(CASES / "sizes_wide.toml"))
    base, wide = base_ly.top_cell().bbox(), wide_ly.top_cell().bbox()
    assert wide.height() > base.height()
    assert wide.width() == base.width()


@pytest.mark.parametrize("cell", GENERATORS)
def test_every_port_labelled_on_metal(cell):
    layout = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()
    labels = set()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if (info.layer, info.datatype) in METAL_TEXT:
            labels |= {shape.text.string for shape in top.shapes(layer_index).each() if shape.is_text()}
    assert set(netlist.CELLS[cell][0]) <= labels


# Matched pairs and substrate ties

def finger(name, x0, mirror=False, y0=0, width=1180):
    return match.Finger(name, x0, x0 + width, y0, y0 + 4000, 0, mirror)


def row(names, pitch=1390):
    return [finger(n, i * pitch) for i, n in enumerate(names)]


@pytest.mark.parametrize("fixture", FIXTURES)
@pytest.mark.parametrize("pair", colsel.PAIRS)
def test_pairs_matched(fixture, pair):
    placed = match.fingers(colsel.draw(load(CASES / fixture)))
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
    layout = GENERATORS[cell].draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS[name])))

    ptap = (region("Activ") & region("pSD")) - region("NWell")
    contacts = region("Cont").inside(ptap)
    assert not contacts.is_empty()
    text_layer = layout.layer(*pcells.LAYERS["Metal1.text"])
    texts = [shape.text for shape in top.shapes(text_layer).each() if shape.is_text()]
    (vss,) = [t for t in texts if t.string == "VSS"]
    at = db.Point(vss.x, vss.y)
    metal = region("Metal1").merged()
    under = metal.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
    assert not under.interacting(contacts).is_empty()


@pytest.mark.parametrize("fixture", FIXTURES)
@pytest.mark.parametrize("pair", csa.PAIRS)
def test_csa_pairs_matched(fixture, pair):
    placed = csa.fingers(csa.draw(load(CASES / fixture)))
    assert csa.mismatch(placed, *pair) == []
    assert {(f.rot, f.mirror) for f in placed if f.name in pair} == {(0, False)}


def same_row(placed, name):
    """Names of the PCells level with NAME's first finger, left to right."""
    f = next(f for f in placed if f.name == name)
    return [g.name for g in sorted(placed, key=lambda g: g.x0) if g.y0 < f.y1 and f.y0 < g.y1]


def test_csa_rows_end_in_dummies():
    placed = csa.fingers(csa.draw(load(CASES / "sizes_base.toml")))
    for first, _ in csa.PAIRS:
        names = same_row(placed, first)
        core = [n for n in names if n in {m for p in csa.PAIRS for m in p} | {"dummy", "MEQ"}]
        assert core[0] == core[-1] == "dummy", names


def test_csa_input_pair_is_common_centroid():
    placed = csa.fingers(csa.draw(load(CASES / "sizes_base.toml")))
    assert same_row(placed, "MIL") == ["MKN", "MHL", "dummy", "MIL", "MIR", "MIR", "MIL", "dummy", "MHR"]


def csa_finger(name, x0, y0=0, width=1680):
    return csa.Finger(name, x0, x0 + width, y0, y0 + 4000, 0, False)


def csa_row(names, pitch=1890):
    return [csa_finger(n, i * pitch) for i, n in enumerate(names)]


def test_csa_check_passes_nested_rows():
    placed = csa_row(["dummy", "MGL", "MSL", "MSR", "MGR", "dummy"])
    assert csa.mismatch(placed, "MSL", "MSR") == []
    assert csa.mismatch(placed, "MGL", "MGR") == []


@pytest.mark.parametrize("placed", [
    csa_row(["MGL", "MSL", "MSR", "MGR", "dummy"]),                  # no dummy on the left
    csa_row(["dummy", "MSL", "MGL", "MGR", "dummy", "MSR"]),          # a dummy between the fingers
    csa_row(["dummy", "MSL", "MSL", "MSR", "MSR", "dummy"]),          # side by side
    csa_row(["dummy", "MSL", "dummy"]) + [csa_finger("MSR", 3 * 1890, y0=6000)],  # two rows
])
def test_csa_check_fails_broken_rows(placed):
    assert csa.mismatch(placed, "MSL", "MSR") != []


def test_csa_clock_not_on_poly():
    """No GatPoly shape reaches the Activ of two PCells, so CLOCK and CLKB
    can only run on metal between their gates."""
    layout = csa.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["GatPoly"]))).merged()
    activ = layout.layer(*pcells.LAYERS["Activ"])
    devices = {}
    for instance in top.each_inst():
        devices.setdefault(instance.property(pcells.DEVICE), []).append(db.Region(instance.bbox_per_layer(activ)))
    clocked = {i.name for i in netlist.CSA_DEVICES if i.g in ("CLOCK", "CLKB")}
    assert clocked == {"MKP", "MKN", "MHL", "MHR", "MTL", "MTR", "MEQ"}
    for piece in poly.each():
        piece = db.Region(piece)
        reached = [name for name, parts in devices.items() for part in parts if not (piece & part).is_empty()]
        assert len(reached) <= 1, reached
    for name in clocked:
        (part,) = devices[name]
        assert poly.interacting(part).bbox().width() <= part.bbox().width() + 2 * pcells.CNT_PITCH


def test_csa_ties_on_both_rails():
    layout = csa.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS[name])))

    ptap = (region("Activ") & region("pSD")) - region("NWell")
    ntap = (region("Activ") & region("NWell")) - region("pSD")
    text_layer = layout.layer(*pcells.LAYERS["Metal1.text"])
    texts = {shape.text.string: shape.text for shape in top.shapes(text_layer).each() if shape.is_text()}
    metal = region("Metal1").merged()
    for net, tap in (("VSS", ptap), ("VDD", ntap)):
        contacts = region("Cont").inside(tap)
        assert not contacts.is_empty(), net
        at = db.Point(texts[net].x, texts[net].y)
        under = metal.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
        assert not under.interacting(contacts).is_empty(), net


# leesa_bias

@pytest.mark.parametrize("fixture", FIXTURES)
@pytest.mark.parametrize("group", bias.GROUPS)
def test_bias_groups_matched(fixture, group):
    placed = match.fingers(bias.draw(load(CASES / fixture)))
    assert bias.mismatch(placed, group) == []
    names = {name for side in group for name in side.split("+")}
    assert {(f.rot, f.mirror) for f in placed if f.name in names} == {(0, False)}


def test_bias_core_is_common_centroid():
    placed = match.fingers(bias.draw(load(CASES / "sizes_base.toml")))
    assert run_of(placed, ("MN1", "MN2")) == ["dummy"] + ["MN2"] * 4 + ["MN1"] + ["MN2"] * 4 + ["dummy"]


def test_bias_groups_share_centroids():
    placed = match.fingers(bias.draw(load(CASES / "sizes_base.toml")))

    def centre(names):
        parts = [f for f in placed if f.name in names]
        return sum(f.x0 + f.x1 for f in parts) / (2 * len(parts))

    assert centre({"MNA"}) == centre({"MNO"}) == centre({"MNB"})
    assert centre({"MCA1", "MCA2"}) == centre({"MCB1", "MCB2"})


def test_bias_sense_well_is_apart():
    """The sense pair's well holds no device of the VDD well, and NW.b1 apart from it."""
    layout = bias.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()
    wells = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["NWell"]))).merged()
    activ = layout.layer(*pcells.LAYERS["Activ"])

    def well_of(name):
        (instance,) = [i for i in top.each_inst() if i.property(pcells.DEVICE) == name][:1]
        return [w for w in wells.each() if w.inside(instance.bbox_per_layer(activ).center())]

    (sense,) = well_of("MCA1")
    assert well_of("MCB2") == [sense]
    for name in ("MP1", "MPT", "MSU1", "MSU2", "MBL"):
        assert well_of(name) and sense not in well_of(name), name
    others = wells - db.Region(sense)
    assert (db.Region(sense).separation_check(others, 1800)).is_empty()


def bias_finger(name, x0, y0=0, width=2680):
    return match.Finger(name, x0, x0 + width, y0, y0 + 2000, 0, False)


def bias_row(names, pitch=2890):
    return [bias_finger(n, i * pitch) for i, n in enumerate(names)]


def test_bias_check_passes_good_rows():
    core = bias_row(["dummy"] + ["MN2"] * 4 + ["MN1"] + ["MN2"] * 4 + ["dummy"])
    assert bias.mismatch(core, ("MN1", "MN2")) == []
    cm = bias_row(["dummy", "MNB", "MNO", "MNB", "MNO", "MNB", "MNA", "MNB", "dummy", "MNB", "dummy", "MNB",
                   "MNO", "dummy"])
    assert bias.mismatch(cm, ("MNA", "MNO", "MNB")) == []


@pytest.mark.parametrize("placed", [
    bias_row(["dummy", "MN1"] + ["MN2"] * 8 + ["dummy"]),                     # MN1 at one end
    bias_row(["MN2"] * 4 + ["MN1"] + ["MN2"] * 4 + ["dummy"]),                # no dummy on the left
    bias_row(["dummy"] + ["MN2"] * 4 + ["MN1"] + ["MN2"] * 3 + ["dummy"]),    # a finger short of 1 : 8
    bias_row(["dummy"] + ["MN2"] * 4 + ["dummy"])
    + [bias_finger("MN1", 5 * 2890, y0=5000)]
    + bias_row(["MN2"] * 4 + ["dummy"], pitch=2890),                          # MN1 in another row
    bias_row(["dummy"] + ["MN2"] * 4) + [bias_finger("MN1", 5 * 2890, width=1680)]
    + [bias_finger(n, 6 * 2890 + i * 2890) for i, n in enumerate(["MN2"] * 4 + ["dummy"])],  # MN1 of another size
])
def test_bias_check_fails_broken_rows(placed):
    assert bias.mismatch(placed, ("MN1", "MN2")) != []


def test_bias_unmatched_sizing_fails():
    """A reference finger that is not the sense pair's finger cannot be drawn matched."""
    text = (CASES / "sizes_base.toml").read_text()
    text = text.replace("[leesa_bias.sense_ref]      # MCB1, MCB2: gates on VDL, three fingers of MCA's size\n"
                        'model = "pmos"\nw = 3.0', "[leesa_bias.sense_ref]\nmodel = \"pmos\"\nw = 3.3")
    assert "w = 3.3" in text
    with pytest.raises(pcells.LayoutError, match="MCA1\\+MCA2 and MCB1\\+MCB2"):
        bias.draw(parse(text))


def test_bias_missing_group_fails():
    text = (CASES / "sizes_base.toml").read_text().replace("[leesa_bias.cm_out]", "[leesa_bias.cm_output]")
    with pytest.raises(SizesError):
        bias.draw(parse(text))


# leesa_scdc

def scdc_plan(fixture: str = "sizes_base.toml") -> scdc.Plan:
    return scdc.plan(load(CASES / fixture), pcells.new_layout())


def test_scdc_wide_is_taller():
    base_ly = scdc.draw(load(CASES / "sizes_base.toml"))
    wide_ly = scdc.draw(load(CASES / "sizes_wide.toml"))
    base, wide = base_ly.top_cell().bbox(), wide_ly.top_cell().bbox()
    assert wide.height() > base.height()
    assert wide.width() <= base.width()
    names = {key: [e.name for e in es] for key, es in scdc_plan().rows.items()}
    assert names == {key: [e.name for e in es] for key, es in scdc_plan("sizes_wide.toml").rows.items()}


def overlap(a, b) -> bool:
    return not scdc._apart(a, b)


def may_run_beside(a: str, b: str) -> bool:
    """N has no neighbour; QL and QLB only each other and the nets that QUIET names for them."""
    allowed = {"N": set(), "QL": {"QLB", "SET", "P", "WE", "WEB", "Y"}, "QLB": {"QL", "SET", "P", "WE"}}
    return b in allowed.get(a, {b}) and a in allowed.get(b, {a})


@pytest.mark.parametrize("fixture", FIXTURES)
def test_scdc_quiet_nets_have_no_other_neighbours(fixture):
    """No track of another net runs on the level beside N's, QL's or QLB's over their common span,
    but those that QUIET allows, and no other net's riser lies in the next slot."""
    p = scdc_plan(fixture)
    levels = {key: [[n for n, k in p.row_levels[key].items() if k == i]
                    for i in range(max(p.row_levels[key].values(), default=-1) + 1)] for key in p.row_levels}
    levels.update(p.channel_levels)
    checked = 0
    for where, stack in levels.items():
        for lower, upper in zip(stack, stack[1:]):
            for a in lower:
                for b in upper:
                    if overlap(p.spans[where][a], p.spans[where][b]):
                        assert may_run_beside(a, b), (where, a, b)
                        checked += a in scdc.QUIET or b in scdc.QUIET
    assert checked
    for net, x in p.risers.items():
        for other, y in p.risers.items():
            reach = [scdc.PLACES.index(w) for w in p.places[net]]
            other_reach = [scdc.PLACES.index(w) for w in p.places[other]]
            if net != other and abs(x - y) <= scdc.RISER_PITCH and min(reach) <= max(other_reach) \
                    and min(other_reach) <= max(reach):
                assert x != y and may_run_beside(net, other), (net, other)


@pytest.mark.parametrize("fixture", FIXTURES)
def test_scdc_stack_has_quiet_neighbours(fixture):
    """The detector's stacks MDB MDA MDD MDC begin the NMOS row under MPI, and over them the row
    and the channel hold only the tracks of C, D, VBL and N, and no riser of another net reaches
    them."""
    p = scdc_plan(fixture)
    assert [e.name for e in p.rows["N1"]][:4] == ["MDB", "MDA", "MDD", "MDC"]
    assert p.rows["P1"][0].name == "MPI"
    stack = [e for e in p.rows["N1"] if e.name in scdc.STACK]
    x0, x1 = min(e.x for e in stack), max(e.x + e.shape.width for e in stack)
    for where in ("N1", "a"):
        near = {net for net, span in p.spans[where].items() if overlap(span, (x0, x1))}
        assert near <= scdc.STACK_NETS, where
    for net, x in p.risers.items():
        low = min(scdc.PLACES.index(w) for w in p.places[net])
        if x0 - scdc.RISER_PITCH < x < x1 + scdc.RISER_PITCH and low <= scdc.PLACES.index("a"):
            assert net in scdc.STACK_NETS, net


def netlist_gate(name: str) -> str:
    return next(i.g for i in netlist.SCDC_DEVICES if i.name == name)


@pytest.mark.parametrize("fixture", FIXTURES)
def test_scdc_stacks_are_mirror_images(fixture):
    """The two stacks stand as mirror images about their axis, gates D C C D, every PCell
    unmirrored with its source on the left; MPI's gate contact lies over the axis."""
    p = scdc_plan(fixture)
    assert scdc.stack_faults(p.rows["N1"]) == []
    stack = p.rows["N1"][:4]
    assert [netlist_gate(e.name) for e in stack] == ["D", "C", "C", "D"]
    axis2 = stack[0].x + stack[-1].x + stack[-1].shape.width
    assert 2 * scdc.gate_x(p.rows["P1"][0]) == axis2
    placed = [f for f in match.fingers(scdc.draw(load(CASES / fixture))) if f.name in scdc.STACK]
    assert len(placed) == 4 and {(f.rot, f.mirror) for f in placed} == {(0, False)}


def test_scdc_stack_check_fails_broken_stacks():
    row = scdc_plan().rows["N1"]
    shifted = [dataclasses.replace(e) for e in row]
    shifted[3].x += 10
    assert scdc.stack_faults(shifted) != []
    mirrored = [dataclasses.replace(e) for e in row]
    mirrored[1].mirror = True
    assert scdc.stack_faults(mirrored) == ["MDA is mirrored"]


def net_metal(layout, net: str) -> dict[str, db.Region]:
    """The Metal1 to Metal3 and vias of NET, from its label on Metal2, not through contacts."""
    top = layout.top_cell()
    names = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    drawn = {name: db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS[name]))).merged() for name in names}
    text_layer = layout.layer(*pcells.LAYERS["Metal2.text"])
    (text,) = [shape.text for shape in top.shapes(text_layer).each() if shape.is_text() and shape.text.string == net]
    at = db.Region(db.Box(db.Point(text.x, text.y), db.Point(text.x, text.y)).enlarged(1, 1))
    got = {name: db.Region() for name in names}
    got["Metal2"] = drawn["Metal2"].interacting(at)
    count = -1
    while count != sum(r.count() for r in got.values()):
        count = sum(r.count() for r in got.values())
        for lower, via, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
            got[via] = drawn[via].interacting(got[lower]) + drawn[via].interacting(got[upper])
            got[lower] = drawn[lower].interacting(got[via]) + got[lower]
            got[upper] = drawn[upper].interacting(got[via]) + got[upper]
            got = {name: region.merged() for name, region in got.items()}
    return got


@pytest.mark.parametrize("fixture", FIXTURES)
def test_scdc_c_and_d_wiring_alike(fixture):
    """C and D lie one level in from either row and change levels between the stacks' inner
    gates, so each has one strap to either level. Their Metal2 are mirror images about the axis,
    and the crossing is one Z from inner gate to inner gate, C's on Metal1 and D's on Metal3."""
    sizes = load(CASES / fixture)
    p = scdc_plan(fixture)
    levels = p.channel_levels["a"]
    assert "C" in levels[1] and "D" in levels[len(levels) - 2]

    layout = scdc.draw(sizes)
    c, d = net_metal(layout, "C"), net_metal(layout, "D")
    xa, xb = p.inner
    mirror = db.Trans(db.Trans.M90, xa + xb, 0)
    assert not c["Metal2"].is_empty()
    assert (c["Metal2"].transformed(mirror) ^ d["Metal2"]).is_empty()
    for metal in (c, d):
        assert len({box.center().y for box in (via.bbox() for via in metal["Via1"].each())}) == 2
    assert c["Metal3"].is_empty() and d["Via1"].count() == 2
    z = d["Metal3"].bbox()
    assert (z.left, z.right) == (xa - scdc.M2_W // 2, xb + scdc.M2_W // 2)
    assert not c["Metal1"].interacting(db.Region(db.Box(xa, z.center().y, xb, z.center().y + 1))).is_empty()


@pytest.mark.parametrize("fixture", FIXTURES)
def test_scdc_n_gates_share_one_strap(fixture):
    """The gates of MSP and MSN on N line up, so one Metal1 strap crosses the channel to both, and
    N's riser lies within its pins' span."""
    p = scdc_plan(fixture)
    (msp,) = [scdc.gate_x(e) for e in p.rows["P1"] if e.name == "MSP"]
    (msn,) = [scdc.gate_x(e) for e in p.rows["N1"] if e.name == "MSN"]
    assert abs(msp - msn) < scdc.STRAP_W
    pins = [x for key in ("N1", "a", "P1") for x in p.spans[key].get("N", ())]
    assert min(pins) <= p.risers["N"] <= max(pins)


def test_scdc_latch_gates_side_by_side():
    """The EQ latch's cross-coupled gates, QL on MB2 and QLB on MQ3, sit side by side between SET and WE."""
    p = scdc_plan()
    nets = [net for _, net in sorted(p.pads["P2"])]
    i = nets.index("QL")
    assert nets[i - 1:i + 3] == ["SET", "QL", "QLB", "WE"]


def test_scdc_channel_levels_order_crossing_straps():
    """A strap from below and one from above that would meet take levels in that order."""
    levels = scdc.channel_levels([(0, "A")], [(100, "B")], {"A": (-400, 400), "B": (-300, 500)})
    assert levels == [["A"], ["B"]]
    apart = scdc.channel_levels([(0, "A")], [(2000, "B")], {"A": (-400, 400), "B": (1600, 2400)})
    assert apart == [["A", "B"]]


def test_scdc_channel_levels_keep_fixed_nets_under_straps_from_above():
    """A fixed net keeps its level, and a strap from above within its span lands over it."""
    levels = scdc.channel_levels([(0, "A")], [(1000, "B")], {"A": (-400, 1400), "B": (640, 1360)}, {"A": 1})
    assert levels == [[], ["A"], ["B"]]


def test_scdc_channel_levels_refuse_a_cycle():
    with pytest.raises(pcells.LayoutError, match="cycle"):
        scdc.channel_levels([(0, "A"), (2000, "B")], [(0, "B"), (2000, "A")],
                            {"A": (-400, 2400), "B": (-400, 2400)})


def test_scdc_slots_place_every_device_once():
    assert sorted(scdc._split(n)[0] for slots, *_ in scdc.HALVES for slot in slots for chain in slot
                  for n in chain) == sorted(i.name for i in netlist.SCDC_DEVICES)


# leesa_rslatch

def rows_of(layout):
    """The names of the NMOS row and of the PMOS row, left to right."""
    placed = match.fingers(layout)
    out = {}
    for model in ("nmos", "pmos"):
        named = [f for f in placed if f.name != "dummy" and rslatch._model(f.name) == model]
        row = [f for f in placed if any(f.y0 < g.y1 and g.y0 < f.y1 for g in named)]
        out[model] = [f.name for f in sorted(row, key=lambda f: f.x0)]
    return out


def test_rslatch_rows_are_mirror_images():
    """At the design's sizes every pair has one finger each, so each row is its own mirror image
    with the halves exchanged, and needs no end dummies."""
    layout = rslatch.draw(load(CASES / "sizes_base.toml"))
    assert rows_of(layout) == {"nmos": ["MIA", "MEA", "MN1", "MON", "MN2", "MEB", "MIB"],
                               "pmos": ["MP1", "MOP", "MP2"]}
    assert rslatch.asymmetry(match.fingers(layout)) == []


@pytest.mark.parametrize("fixture", FIXTURES)
@pytest.mark.parametrize("pair", rslatch.PAIRS)
def test_rslatch_pairs_matched(fixture, pair):
    placed = match.fingers(rslatch.draw(load(CASES / fixture)))
    assert rslatch.mismatch(placed, *pair) == []
    assert rslatch.asymmetry(placed) == []
    assert {(f.rot, f.mirror) for f in placed if f.name in pair} == {(0, False)}


def resized(**groups):
    """The base sizes with some groups of leesa_rslatch changed, as a Sizes."""
    text = (CASES / "sizes_base.toml").read_text()
    for group, values in groups.items():
        head = f"[leesa_rslatch.{group}]"
        start = text.index(head)
        end = text.index("\n\n", start)
        block = text[start:end]
        for key, value in values.items():
            block = "\n".join(f"{key} = {value}" if line.startswith(f"{key} =") else line
                              for line in block.splitlines())
        text = text[:start] + block + text[end:]
    return parse(text)


def test_rslatch_end_dummies_where_an_outer_pair_has_fingers():
    """With two fingers each of MIA and MIB, some would stand at the row's ends and others
    inside, so the NMOS row gains a dummy at each end; the PMOS row stays as it is."""
    sizes = resized(input={"ng": 2})
    layout = rslatch.draw(sizes)
    rows = rows_of(layout)
    assert rows["nmos"] == ["dummy", "MIA", "MIB", "MEA", "MN1", "MON", "MN2", "MEB", "MIB", "MIA", "dummy"]
    assert rows["pmos"] == ["MP1", "MOP", "MP2"]
    placed = match.fingers(layout)
    assert all(rslatch.mismatch(placed, *pair) == [] for pair in rslatch.PAIRS)
    assert rslatch.dummies(sizes) == [match.finger(sizes.device("leesa_rslatch", "input"))] * 2
    assert sum(pcell_sizes(layout).values()) == 11 + 3
    assert rslatch.dummies(load(CASES / "sizes_base.toml")) == []


def test_rslatch_gates_of_a_net_on_one_line():
    """Each PMOS of the middle stands over its NMOS, gate contact over gate contact, and the two
    gates of MN1 and MP1 (QB), MN2 and MP2 (Q) and MON and MOP (Q) join on one Metal1 line."""
    layout = rslatch.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()
    cont = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["Cont"])))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["GatPoly"])))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["Metal1"]))).merged()
    placed = {f.name: f for f in match.fingers(layout)}
    gate_contacts = cont.interacting(poly)
    for lower, upper in rslatch.ABOVE.items():
        n, p = placed[lower], placed[upper]
        assert n.x0 + n.x1 == p.x0 + p.x1, (lower, upper)
        mid = (n.x0 + n.x1) // 2
        line = metal.interacting(db.Region(db.Box(mid - 1, n.y1, mid + 1, p.y0)))
        assert line.count() == 1
        (piece,) = list(line.each())
        assert gate_contacts.interacting(db.Region(piece)).count() == 2, (lower, upper)


def test_rslatch_c_and_d_tracks_are_mirror_images():
    """C and D, the amplifier's latch nodes, see the same Metal2 on either side of the axis."""
    layout = rslatch.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["Metal2"]))).merged()
    text_layer = layout.layer(*pcells.LAYERS["Metal2.text"])
    texts = {shape.text.string: shape.text for shape in top.shapes(text_layer).each() if shape.is_text()}
    activ = db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS["Activ"])))
    placed = match.fingers(layout)
    nmos = [f for f in placed if rslatch._model(f.name) == "nmos"]
    axis2 = min(f.x0 for f in nmos) + max(f.x1 for f in nmos)
    boxes = {}
    for net in ("C", "D"):
        at = db.Point(texts[net].x, texts[net].y)
        (track,) = list(metal2.interacting(db.Region(db.Box(at, at).enlarged(1, 1))).each())
        boxes[net] = track.bbox()
    c, d = boxes["C"], boxes["D"]
    assert (d.left, d.right, d.bottom, d.top) == (axis2 - c.right, axis2 - c.left, c.bottom, c.top)
    assert not activ.is_empty()


def test_rslatch_check_fails_broken_rows():
    def n_finger(name, x0, width=810):
        return match.Finger(name, x0, x0 + width, 0, 1000, 0, False)

    good = [n_finger(n, i * 1020) for i, n in enumerate(["MIA", "MEA", "MN1", "MON", "MN2", "MEB", "MIB"])]
    assert rslatch.mismatch(good, "MIA", "MIB") == []
    swapped = [n_finger(n, i * 1020) for i, n in enumerate(["MIA", "MEA", "MN1", "MON", "MN2", "MIB", "MEB"])]
    assert rslatch.asymmetry(swapped) != []
    shifted = good[:-1] + [n_finger("MIB", 6 * 1020 + 100)]
    assert rslatch.mismatch(shifted, "MIA", "MIB") != []
    assert rslatch.asymmetry(shifted) != []


def test_rslatch_ties_on_both_rails():
    layout = rslatch.draw(load(CASES / "sizes_base.toml"))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*pcells.LAYERS[name])))

    ntap = (region("Activ") & region("NWell")) - region("pSD")
    text_layer = layout.layer(*pcells.LAYERS["Metal1.text"])
    (vdd,) = [shape.text for shape in top.shapes(text_layer).each()
              if shape.is_text() and shape.text.string == "VDD"]
    at = db.Point(vdd.x, vdd.y)
    under = region("Metal1").merged().interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
    assert not under.interacting(region("Cont").inside(ntap)).is_empty()
