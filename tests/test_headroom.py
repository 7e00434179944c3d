"""The headroom check and the ways it fails."""

import shutil
from pathlib import Path

import pytest

from leesa import frontend, headroom, kit, ngspice
from leesa.headroom import CornerResult
from leesa.sizes import load
from leesa.spec import Corner, load_spec

from conftest import ROOT

TABLE = ROOT / "signoff" / "leesa.limits.toml"
PENDING = ROOT / "signoff" / "pending"


def run(tmp_path, *extra: str, sizes: Path = ROOT / "design" / "sizes.toml") -> int:
    return headroom.main(["--sizes", str(sizes), "--table", str(TABLE), "--pending", str(PENDING),
                          "--work", str(tmp_path), *extra])


def test_design_misses_are_the_listed_ones(tmp_path, capsys):
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    for corner in load_spec(TABLE).corners:
        for name in ("load", "m1", "m3", "sink", "input", "upper", "level"):
            assert f"headroom.{corner.name}.{name}_margin_mv = " in out
        assert f"headroom.{corner.name}.supply_ua = " in out
    assert "PASS" in out


def _result(name: str, **margins: float) -> CornerResult:
    full = {"load": 0.2, "m3": 0.2, "level": 0.2}
    full.update(margins)
    return CornerResult(Corner(name, "tt", 1.2, 25), full, 20.0, 0.6, 0.4)


@pytest.mark.parametrize("margin_v, misses", [(-0.0001, ["m3"]), (0.0, [])])
def test_margin_limit(margin_v, misses):
    assert _result("x", m3=margin_v).misses == misses


def test_unlisted_miss_fails():
    assert headroom.judge([_result("tt", load=-0.01)], set()) != []
    assert headroom.judge([_result("tt", load=-0.01)], {"tt"}) == []


def test_listed_corner_that_meets_fails():
    bad = headroom.judge([_result("tt")], {"tt"})
    assert bad and "remove todo:headroom:tt" in bad[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_least_margin_in_both_orders(order):
    a, b = _result("a", load=0.30, level=0.05), _result("b", load=0.12, level=0.40)
    results = [a, b] if order == 0 else [b, a]
    assert headroom.worst(results, "load").corner.name == "b"
    assert headroom.worst(results, "level").corner.name == "a"
    text = headroom.report(results)
    assert "headroom.worst.load_margin_mv = 120.0" in text
    assert "headroom.worst.level_margin_mv = 50.0" in text


def test_known_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\ntodo:headroom:ss_cold  load 207 mV short\ntodo:cell:x  y\n")
    assert headroom.known_misses(pending) == {"ss_cold"}


def test_missing_pending_fails(tmp_path, capsys):
    assert headroom.main(["--table", str(TABLE), "--pending", str(tmp_path / "none"),
                          "--work", str(tmp_path / "w")]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_nokit_fails(tmp_path, capsys):
    assert run(tmp_path, "--kit", "nokit") == 1
    assert "kit nokit" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert run(tmp_path, "--corner", "nocorner") == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


def test_cross_check_device_alone_matches(tmp_path):
    """At tt each device alone at its own terminal voltages carries the current probed in place."""
    corner = load_spec(TABLE).corner("tt")
    rows = headroom.cross_check(load(ROOT / "design" / "sizes.toml"), corner, kit.load_kit(), tmp_path)
    assert {name for name, _, _ in rows} == set(frontend.FORMS[frontend.PRODUCT].devices)
    for name, probed, alone in rows:
        print(f"{name}: probed {probed * 1e6:.3f} uA, alone {alone * 1e6:.3f} uA")
        assert probed == pytest.approx(alone, rel=headroom.CROSS_CHECK_TOLERANCE, abs=headroom.CROSS_CHECK_FLOOR_A), name


def test_cross_check_catches_a_wrong_probe(tmp_path, monkeypatch, capsys):
    """The load's margins read from M1's probe: the cross-check's device alone carries another current."""
    form = frontend.FORMS[frontend.PRODUCT]
    devices = dict(form.devices, load=form.devices["m1"])
    wrong = frontend.Form(**{**form.__dict__, "devices": devices})
    monkeypatch.setitem(frontend.FORMS, frontend.PRODUCT, wrong)
    assert run(tmp_path, "--corner", "tt") == 1
    assert "load carries" in capsys.readouterr().err


def _decks_with(tmp_path: Path, deck: str, text: str) -> Path:
    decks = tmp_path / "decks"
    shutil.copytree(headroom.DECKS, decks)
    (decks / deck).write_text(text)
    return decks


def test_crashed_run_fails(tmp_path, monkeypatch, capsys):
    bad = "* a deck that ngspice cannot read\n.include corner.inc\nxbad 1 2 nosuchmodel\n.control\nop\n.endc\n.end\n"
    monkeypatch.setattr(headroom, "DECKS", _decks_with(tmp_path, "reader_vgs.sp", bad))
    assert run(tmp_path / "w") == 1
    assert "FAIL" in capsys.readouterr().err


def test_run_without_value_fails(tmp_path, monkeypatch, capsys):
    src = (headroom.DECKS / "reader_vgs.sp").read_text().replace('echo "reader_vgs_v = $&vgs"', "")
    monkeypatch.setattr(headroom, "DECKS", _decks_with(tmp_path, "reader_vgs.sp", src))
    assert run(tmp_path / "w") == 1
    assert "reader_vgs_v printed 0 times" in capsys.readouterr().err


def test_parse_values_rejects_duplicates_and_garble():
    with pytest.raises(ngspice.NgspiceError, match="printed 2 times"):
        ngspice.parse_values("a = 1\na = 2\n", ["a"])
    with pytest.raises(ngspice.NgspiceError, match="printed 0 times"):
        ngspice.parse_values("a = nan\n", ["a"])
    assert ngspice.parse_values("x = 1\na = -2.5e-3\n", ["a"]) == {"a": -2.5e-3}


def test_hung_run_fails(tmp_path, monkeypatch):
    """A run that does not end is killed by the guard and fails."""
    deck = tmp_path / "hang.sp"
    deck.write_text("* a deck that loops\n.control\nlet i = 0\nwhile i < 1e15\nlet i = i + 1\nend\n.endc\n.end\n")
    monkeypatch.setattr(ngspice, "HANG_GUARD_S", 1)
    with pytest.raises(ngspice.NgspiceError, match="no end after 1 s"):
        ngspice.run_deck(deck, tmp_path / "run", kit.load_kit(), "tt", 25, {}, ["x"])


def test_counts_only_its_own_runs(tmp_path, capsys):
    """Run folders of an older, larger run in the same work folder are not counted."""
    for k in range(36):
        old = tmp_path / "ss_hot" / f"old{k}"
        old.mkdir(parents=True)
        (old / "cpu_s").write_text("9.000\n")
    assert run(tmp_path, "--corner", "tt") == 0
    out = capsys.readouterr().out
    # Ten runs: the operating point and the reader at tt, and the cross-check's 8 devices alone
    assert "headroom.runs = 10\n" in out
    cpu = float(out.split("headroom.cpu_s = ")[1].split()[0])
    assert 0 < cpu < 9


def test_crossings_table():
    """The four crossings of process, supply and temperature, and tt for the cross-check."""
    spec = load_spec(ROOT / "design" / "crossings.toml")
    got = {c.name: (c.process, c.vdd, c.temp) for c in spec.corners}
    assert got == {"tt": ("tt", 1.2, 25), "ff_hot_low": ("ff", 1.08, 125), "ss_cold_high": ("ss", 1.32, -55),
                   "sf_cold_low": ("sf", 1.08, -55), "fs_cold_low": ("fs", 1.08, -55)}
    table = {(c.process, c.vdd, c.temp) for c in load_spec(TABLE).corners}
    assert not table & (set(got.values()) - {("tt", 1.2, 25)})
