"""The gm/ID lookup on the committed case table and on synthetic tables, without ngspice."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from leesa import gmid, kit
from leesa.gmid import GmidError, Table
from leesa.spec import Corner

from conftest import CASES, ROOT

CASE_TABLE = CASES / "gmid" / "nmos_tt.npz"
TABLE = ROOT / "signoff" / "leesa.limits.toml"


@pytest.fixture(scope="module")
def case_table() -> Table:
    return gmid.load_table(CASE_TABLE)


def synthetic(values_vgs: list[float], quantity: str = "vth", gm=None, id_=None) -> Table:
    """A table with one W, L, VSB and VDS and a VGS axis 0, 0.1, 0.2, ...; QUANTITY takes VALUES_VGS."""
    n = len(values_vgs)
    shape = (1, 1, 1, 1, n)
    data = {q: np.ones(shape) for q in gmid.QUANTITIES}
    data[quantity] = np.array(values_vgs, float).reshape(shape)
    if gm is not None:
        data["gm"] = np.array(gm, float).reshape(shape)
    if id_ is not None:
        data["id"] = np.array(id_, float).reshape(shape)
    header = {"corner": {"name": "tt"}, "quantities": list(gmid.QUANTITIES)}

    def axis(value):
        return np.array([value], float)

    return Table(header, axis(1.0), axis(0.5), axis(0.0), axis(0.6), np.arange(n) * 0.1, data,
                 Path("synthetic.npz"))


def test_fixture_header_names_generator(case_table):
    header = case_table.header
    assert header["generator"] == "leesa/gmid.py"
    assert header["command"].startswith("leesa gmid --device nmos --corner tt")
    assert header["corner"]["name"] == "tt" and "ihp-sg13g2" in header["kit"]


def test_grid_point_is_exact(case_table):
    i = int(np.argmin(abs(case_table.vgs_v - 0.6)))
    exact = case_table.data["id"][0, 1, 0, 1, i]
    assert case_table.at("id", 0.5, 0.6, 0.0, vgs=float(case_table.vgs_v[i])) == pytest.approx(exact, rel=1e-12)


def test_weak_inversion_gm_over_id(case_table):
    """gm/ID in weak inversion lies near 1 / (n U_T): between 20 and 38.7 /V at 25 C."""
    g = case_table.at("gm", 0.5, 0.6, vgs=0.2) / case_table.at("id", 0.5, 0.6, vgs=0.2)
    assert 20 < g < 1 / 0.02585


def test_extensive_scales_with_width(case_table):
    one = case_table.at("id", 0.5, 0.6, vgs=0.6, w_um=1.0)
    two = case_table.at("id", 0.5, 0.6, vgs=0.6, w_um=2.0)
    assert 1.9 < two / one < 2.3
    assert case_table.at("vth", 0.5, 0.6, vgs=0.6, w_um=1.0) != pytest.approx(0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_interpolation_weights_in_both_orders(order):
    values = [0.30, 0.50] if order == 0 else [0.50, 0.30]
    table = synthetic(values)
    # A quarter of the way from the first grid point
    assert table.at("vth", 0.5, 0.6, vgs=0.025) == pytest.approx(0.75 * values[0] + 0.25 * values[1])


def test_gmid_inversion_round_trip(case_table):
    vgs = case_table.vgs_at_gmid(12.0, 0.5, 0.6)
    g = case_table.at("gm", 0.5, 0.6, vgs=vgs) / case_table.at("id", 0.5, 0.6, vgs=vgs)
    assert g == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_gmid_takes_first_crossing_after_peak(order):
    # gm/ID crosses 15 once after its peak of 30 and again in the tail, in either order.
    tail = [8.0, 12.0] if order == 0 else [12.0, 8.0]
    g = [10.0, 30.0, 20.0, 12.0, *tail]
    table = synthetic([0.0] * len(g), gm=g, id_=[1.0] * len(g))
    assert table.vgs_at_gmid(15.0, 0.5, 0.6) == pytest.approx(0.2 + (15 - 20) / (12 - 20) * 0.1)


def test_width_from_current(case_table):
    w = case_table.width_um(9e-6, 12.0, 0.5, 0.6)
    assert 1.0 < w < 2.0
    back = case_table.at("id", 0.5, 0.6, gm_id=12.0, w_um=w)
    assert back == pytest.approx(9e-6, rel=2e-3)

    w2 = case_table.width_um(18e-6, 12.0, 0.5, 0.6, ng=2)
    assert case_table.at("id", 0.5, 0.6, gm_id=12.0, w_um=w2 / 2) * 2 == pytest.approx(18e-6, rel=2e-3)


@pytest.mark.parametrize("point, message", [
    (dict(l_um=0.12, vds=0.6, vgs=0.5), "L = 0.12 um is outside"),
    (dict(l_um=1.5, vds=0.6, vgs=0.5), "L = 1.5 um is outside"),
    (dict(l_um=0.5, vds=1.3, vgs=0.5), "VDS = 1.3 V is outside"),
    (dict(l_um=0.5, vds=0.6, vsb=0.3, vgs=0.5), "VSB = 0.3 V is outside"),
    (dict(l_um=0.5, vds=0.6, vgs=1.25), "VGS = 1.25 V is outside"),
    (dict(l_um=0.5, vds=0.6, vgs=0.5, w_um=2.5), "W = 2.5 um is outside"),
    (dict(l_um=0.5, vds=0.6, vgs=float("nan")), "not a number"),
    (dict(l_um=0.5, vds=0.6), "exactly one of vgs and gm_id"),
    (dict(l_um=0.5, vds=0.6, gm_id=80.0), "gm/ID = 80 /V is outside"),
    (dict(l_um=0.5, vds=0.6, gm_id=-1.0), "must be a positive number"),
])
def test_point_outside_fails(case_table, point, message):
    with pytest.raises(GmidError, match=message):
        case_table.at("id", **point)


def test_unknown_quantity_fails(case_table):
    with pytest.raises(GmidError, match="no quantity 'gain'"):
        case_table.at("gain", 0.5, 0.6, vgs=0.5)


def test_width_outside_fails(case_table):
    with pytest.raises(GmidError, match="W = .* um is outside"):
        case_table.width_um(1e-3, 12.0, 0.5, 0.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(GmidError, match="no such table"):
        gmid.load_table(tmp_path / "nmos_tt.npz")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nmos_tt.npz"
    path.write_bytes(b"not a table")
    with pytest.raises(GmidError, match="garbled table"):
        gmid.load_table(path)


def _case_table_changed(tmp_path: Path, change) -> Path:
    """A copy of the case table whose arrays CHANGE has edited in place."""
    with np.load(CASE_TABLE) as archive:
        arrays = {name: np.array(archive[name]) for name in archive.files}
    change(arrays)
    path = tmp_path / "nmos_tt.npz"
    np.savez(path, **arrays)
    return path


def _nan_in_cgg(arrays):
    arrays["cgg"].flat[3] = math.nan


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays.update(gm=arrays["gm"][..., :-1]), "gm has shape"),
    (_nan_in_cgg, "cgg holds a value that is not finite"),
    (lambda arrays: arrays.pop("header"), "garbled table"),
])
def test_damaged_table_fails(tmp_path, change, message):
    with pytest.raises(GmidError, match=message):
        gmid.load_table(_case_table_changed(tmp_path, change))


def test_lookup_unknown_corner_fails():
    with pytest.raises(GmidError, match="no corner 'nocorner'"):
        gmid.lookup(CASES / "gmid", "nmos", "nocorner", TABLE)


def test_lookup_unknown_device_fails():
    with pytest.raises(GmidError, match="unknown device 'jfet'"):
        gmid.lookup(CASES / "gmid", "jfet", "tt", TABLE)


def test_lookup_nokit_fails():
    with pytest.raises(kit.KitError, match="kit nokit"):
        gmid.lookup(CASES / "gmid", "nmos", "tt", TABLE, kit_name="nokit")


def test_lookup_finds_fixture():
    assert gmid.lookup(CASES / "gmid", "nmos", "tt", TABLE).corner == "tt"


def test_command_rejects_bad_grid(capsys):
    assert gmid.main(["--table", str(TABLE), "--lengths", "0.5,0.13"]) == 1
    assert "--lengths must rise" in capsys.readouterr().err
    assert gmid.main(["--table", str(TABLE), "--widths", "0.1,1"]) == 1


def test_command_nokit_fails(capsys):
    assert gmid.main(["--table", str(TABLE), "--kit", "nokit"]) == 1
    assert "kit nokit" in capsys.readouterr().err


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises(GmidError, match="unreadable sweep data"):
        gmid._read_sweeps(path, 1, 1, 2, 2)

    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(GmidError, match="2 rows of 3 columns, expected 4 of 3"):
        gmid._read_sweeps(path, 1, 2, 2, 2)

    with pytest.raises(GmidError, match="unreadable"):
        gmid._read_sweeps(tmp_path / "none.txt", 1, 1, 2, 2)


BAD = CASES / "gmid_bad"
MIXED = CASES / "gmid_mixed"


@pytest.mark.parametrize("case, words", [
    ("nmos_tt_truncated.npz", "BadZipFile"),
    ("nmos_tt_empty.npz", "EOFError"),
    ("nmos_tt_overwritten.npz", "ValueError"),
    ("nmos_tt_damaged.npz", "error: Error -3"),
])
def test_cut_or_overwritten_table_fails(case, words):
    with pytest.raises(GmidError, match=f"garbled table .*{words}"):
        gmid.load_table(BAD / case)


def test_table_of_another_run_fails():
    with pytest.raises(GmidError, match="differs from the table that run 8c75f095e9b7 wrote"):
        gmid.lookup(MIXED, "nmos", "tt", TABLE)


def test_table_left_from_older_run_fails():
    with pytest.raises(GmidError, match="not in the set of run .* left from an older run"):
        gmid.lookup(MIXED, "nmos", "ss_hot", TABLE)


def test_lookup_without_set_fails(tmp_path):
    shutil.copy(CASE_TABLE, tmp_path / CASE_TABLE.name)
    with pytest.raises(GmidError, match="no such set file"):
        gmid.lookup(tmp_path, "nmos", "tt", TABLE)

    (tmp_path / gmid.SET_FILE).write_text("{ not json")
    with pytest.raises(GmidError, match="garbled set file"):
        gmid.lookup(tmp_path, "nmos", "tt", TABLE)

    (tmp_path / gmid.SET_FILE).write_text('{"run": "x", "tables": {}}')
    with pytest.raises(GmidError, match="garbled set file"):
        gmid.lookup(tmp_path, "nmos", "tt", TABLE)


def test_set_run_id_must_match_header(tmp_path):
    shutil.copy(CASE_TABLE, tmp_path / CASE_TABLE.name)
    gmid.write_set(tmp_path, "0123456789ab", "test", [tmp_path / CASE_TABLE.name])
    with pytest.raises(GmidError, match="of run 8c75f095e9b7, not of run 0123456789ab"):
        gmid.lookup(tmp_path, "nmos", "tt", TABLE)


class Interrupt(KeyboardInterrupt):
    pass


def test_interrupted_write_keeps_old_table(tmp_path, monkeypatch):
    path = tmp_path / CASE_TABLE.name
    shutil.copy(CASE_TABLE, path)
    old = path.read_bytes()
    table = gmid.load_table(CASE_TABLE)
    result = {"vgs": table.vgs_v, "quantities": table.data}

    def cut(f, **arrays):
        f.write(b"PK\x03\x04 the first bytes of a table")
        raise Interrupt

    monkeypatch.setattr(gmid.np, "savez_compressed", cut)
    corner = Corner("tt", "tt", 1.2, 25)
    with pytest.raises(Interrupt):
        gmid.write_table(path, "nmos", corner, kit.load_kit(), result, table.w_um, table.l_um,
                         table.vds_v, table.vsb_v, "test", "run")
    assert path.read_bytes() == old
    assert sorted(entry.name for entry in tmp_path.iterdir()) == [CASE_TABLE.name]


def test_written_set_loads(tmp_path):
    table = gmid.load_table(CASE_TABLE)
    result = {"vgs": table.vgs_v, "quantities": table.data}
    path = gmid.table_path(tmp_path, "nmos", "tt")
    gmid.write_table(path, "nmos", Corner("tt", "tt", 1.2, 25), kit.load_kit(), result, table.w_um,
                     table.l_um, table.vds_v, table.vsb_v, "test", "feedc0ffee00")
    gmid.write_set(tmp_path, "feedc0ffee00", "test", [path])
    again = gmid.lookup(tmp_path, "nmos", "tt", TABLE)
    assert again.header["run"] == "feedc0ffee00"
    assert np.array_equal(again.data["gm"], table.data["gm"])
