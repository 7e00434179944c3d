"""Loading and checking the sizes file."""

import re
import subprocess
import sys

import pytest

from leesa.sizes import CELLS, SizesError, load, parse

from conftest import CASES, ROOT

BASE = (CASES / "sizes_base.toml").read_text()


def with_group(text: str, group: str, w: float | str, l: float | str, ng: int | str = 1) -> str:
    pattern = re.compile(r"(\[" + re.escape(group) + r"\][^\n]*\nmodel = \"\w+\"\n)w = [^\n]+\nl = [^\n]+\nng = [^\n]+")
    out, count = pattern.subn(lambda m: m.group(1) + f"w = {w}\nl = {l}\nng = {ng}", text)
    assert count == 1, group
    return out


def test_base_loads():
    sizes = parse(BASE)
    assert {c: set(g) for c, g in sizes.cells.items()} == {c: set(g) for c, g in CELLS.items()}
    assert sizes.device("leesa_colsel", "m1").w == 4.0
    assert sizes.device("leesa_csa", "input").model == "nmos"
    assert sizes.bias["i_load_ua"] == 8.0


def test_design_sizes_load():
    load(ROOT / "design" / "sizes.toml")


def test_missing_file(tmp_path):
    with pytest.raises(SizesError, match="no such sizes file"):
        load(tmp_path / "nothing.toml")


def test_garbled_toml():
    with pytest.raises(SizesError, match="garbled TOML"):
        parse(BASE.replace("[bias]", "[bias"))


def test_garbled_value():
    with pytest.raises(SizesError, match="not a finite number"):
        parse(with_group(BASE, "leesa_colsel.m1", '"eight"', 0.5, 2))


def test_nan_value():
    with pytest.raises(SizesError, match="not a finite number"):
        parse(with_group(BASE, "leesa_colsel.m1", "nan", 0.5, 2))


def test_missing_group():
    text = BASE.replace("[leesa_colsel.m5]", "[leesa_colsel.m6]")
    with pytest.raises(SizesError, match=r"leesa_colsel.m5\] is missing"):
        parse(text)


def test_wrong_model():
    text = BASE.replace('[leesa_csa.input]       # MIL, MIR: input pair, sources on DL and DLB, drains C and D, '
                        'gates cross-coupled\nmodel = "nmos"',
                        '[leesa_csa.input]\nmodel = "pmos"')
    with pytest.raises(SizesError, match="must be 'nmos'"):
        parse(text)


def test_bad_fingers():
    with pytest.raises(SizesError, match="whole number of fingers"):
        parse(with_group(BASE, "leesa_colsel.m1", 8.0, 0.5, 0))


def test_missing_bias():
    with pytest.raises(SizesError, match="no i_cell_ua"):
        parse(BASE.replace("i_cell_ua = 5.0", ""))


GROUPS = [f"{cell}.{group}" for cell, groups in CELLS.items() for group in groups]


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("w, ok", [(0.145, False), (0.15, True)])
def test_w_minimum(group, w, ok):
    text = with_group(BASE, group, w, 0.5, 1)
    if ok:
        parse(text)
    else:
        with pytest.raises(SizesError, match="under the kit's minimum 0.15"):
            parse(text)


@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("l, ok", [(0.125, False), (0.13, True)])
def test_l_minimum(group, l, ok):
    text = with_group(BASE, group, 1.0, l, 1)
    if ok:
        parse(text)
    else:
        with pytest.raises(SizesError, match="under the kit's minimum 0.13"):
            parse(text)


def test_finger_minimum():
    # 0.28 um over two fingers is 0.14 um a finger: under the minimum
    with pytest.raises(SizesError, match="finger width 0.14"):
        parse(with_group(BASE, "leesa_colsel.m5", 0.28, 0.5, 2))


def test_off_grid_width():
    with pytest.raises(SizesError, match="off the 0.005 um grid"):
        parse(with_group(BASE, "leesa_colsel.m1", 8.003, 0.5, 2))


@pytest.mark.parametrize("w, ok", [(0.255, False), (0.26, True)])
def test_fine_finger_grid(w, ok):
    """A finger under 0.3 um must be a multiple of 10 nm, or the PCell draws no contacts."""
    text = with_group(BASE, "leesa_colsel.m5", w, 0.5, 1)
    if ok:
        parse(text)
    else:
        with pytest.raises(SizesError, match="not a multiple of 0.01"):
            parse(text)


def test_views_bad_sizes_writes_nothing(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(with_group(BASE, "leesa_colsel.m5", 0.145, 0.5, 1))
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "leesa", "views", "--sizes", str(bad), "--build", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "under the kit's minimum" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case, words", [
    ("sizes_unknown_group.toml", r"\[leesa_colsel\] has unknown device groups \['m9'\]"),
    ("sizes_unknown_table.toml", r"unknown tables \['leesa_sdcd'\]"),
    ("sizes_unknown_bias.toml", r"\[bias\] has unknown keys \['i_spare_ua'\]"),
])
def test_unknown_names_fail(case, words):
    with pytest.raises(SizesError, match=words):
        load(CASES / case)


@pytest.mark.parametrize("case", ["sizes_unknown_group.toml", "sizes_unknown_table.toml",
                                  "sizes_unknown_bias.toml"])
def test_views_unknown_names_write_nothing(tmp_path, case):
    out = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "leesa", "views", "--sizes", str(CASES / case),
                             "--build", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "unknown" in result.stderr
    assert not out.exists()
