"""No instance of our own subcircuits carries m=."""

from pathlib import Path

import pytest

from leesa import netlist
from leesa.sizes import load

from conftest import CASES, ROOT


def written() -> dict[str, str]:
    files = sorted(ROOT.glob("cells/*.spice")) + sorted(ROOT.glob("benches/**/*.sp"))
    texts = {str(p.relative_to(ROOT)): p.read_text() for p in files}
    sizes = load(ROOT / "design" / "sizes.toml")
    for cell in netlist.CELLS:
        texts[f"netlist.subckt({cell})"] = netlist.subckt(cell, sizes)
    return texts


def test_project_netlists_and_decks():
    texts = written()
    assert any(k.startswith("benches/") for k in texts) and any(k.startswith("cells/") for k in texts)
    own = netlist.own_subckts(list(texts.values())) | set(netlist.CELLS)
    assert {"leesa_colsel", "leesa_csa"} <= own
    bad = {name: netlist.multiplied_instances(t, own) for name, t in texts.items()}
    assert not {k: v for k, v in bad.items() if v}


@pytest.mark.parametrize("case, count", [("m_on_own_subckt.sp", 1), ("m_repeated.sp", 0)])
def test_cases(case, count):
    text = (CASES / "spice" / case).read_text()
    assert len(netlist.multiplied_instances(text, netlist.own_subckts([text]))) == count


@pytest.mark.parametrize("line", ["x1 n1 n2 vdd pair m=2", "X1 n1 n2 vdd PAIR M=2", "x1 n1 n2 vdd pair\n+ m=2",
                                  "x1 n1 n2 vdd pair w=1u m = 2"])
def test_forms_of_m(line):
    assert netlist.multiplied_instances(line, {"pair"}) != []


def test_m_inside_another_word_passes():
    assert netlist.multiplied_instances("x1 n1 n2 vdd pair mult=2 nm=3", {"pair"}) == []
