"""The layout generator follows the sizes: each PCell instance carries its group's W, L and fingers,
and every port of the schematic has a text label on a metal layer of the top cell."""

from collections import Counter

import pytest

from leesa import netlist
from leesa.layout import colsel, csa
from leesa.sizes import load

from conftest import CASES

METAL_TEXT = {(8, 25), (10, 25), (30, 25)}   # Metal1, Metal2, Metal3 text purpose


def pcell_sizes(ly) -> Counter:
    out = Counter()
    for inst in ly.top_cell().each_inst():
        p = inst.cell.pcell_parameters_by_name()
        out[(p["model"], p["w"], p["l"], int(p["ng"]))] += 1
    return out


GENERATORS = {"leesa_colsel": colsel, "leesa_csa": csa}


@pytest.mark.parametrize("cell", GENERATORS)
@pytest.mark.parametrize("fixture", ["sizes_base.toml", "sizes_wide.toml"])
def test_instances_follow_sizes(cell, fixture):
    s = load(CASES / fixture)
    want = Counter()
    for inst in netlist.CELLS[cell][1]:
        d = s.device(cell, inst.group)
        want[(d.kit_model, f"{d.w:g}u", f"{d.l:g}u", d.ng)] += 1
    assert pcell_sizes(GENERATORS[cell].draw(s)) == want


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
