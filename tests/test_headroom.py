"""The headroom check: the hand sizes pass at all seven corners; a sizing 10 mV short fails, one
10 mV over passes; a missing kit, a crashed run and a run that prints no value all fail."""

import shutil
from pathlib import Path

import pytest

from leesa import headroom, kit, ngspice
from leesa.headroom import CornerResult, Drops
from leesa.sizes import load
from leesa.spec import Corner, SpecError, load_spec

from conftest import CASES, ROOT

TABLE = ROOT / "signoff" / "leesa.limits.toml"


def run(tmp_path, sizes: Path, *extra: str) -> int:
    return headroom.main(["--sizes", str(sizes), "--table", str(TABLE), "--work", str(tmp_path), *extra])


def test_hand_sizes_pass_all_corners(tmp_path, capsys):
    assert run(tmp_path, ROOT / "design" / "sizes.toml") == 0
    out = capsys.readouterr().out
    for c in load_spec(TABLE).corners:
        assert f"headroom.{c.name}.margin_mv = " in out
        assert f"headroom.{c.name}.bl_blb_mv = " in out
        assert f"headroom.{c.name}.level_margin_mv = " in out
    assert "PASS" in out


def test_ten_mv_short_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "sizes_short10.toml") == 1
    cap = capsys.readouterr()
    assert "FAIL at ss_cold: margin 89." in cap.err


def test_ten_mv_over_passes(tmp_path, capsys):
    assert run(tmp_path, CASES / "sizes_over10.toml") == 0
    assert "headroom.worst_margin_mv = 109." in capsys.readouterr().out


def test_nokit_fails(tmp_path, capsys):
    assert run(tmp_path, ROOT / "design" / "sizes.toml", "--kit", "nokit") == 1
    assert "kit nokit" in capsys.readouterr().err


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load_kit()


def test_unknown_corner_fails(tmp_path, capsys):
    assert run(tmp_path, ROOT / "design" / "sizes.toml", "--corner", "nocorner") == 1
    assert "no corner 'nocorner'" in capsys.readouterr().err


def test_missing_table_fails(tmp_path):
    with pytest.raises(SpecError, match="no such table"):
        load_spec(tmp_path / "none.toml")


def _decks_with(tmp_path: Path, deck: str, text: str) -> Path:
    d = tmp_path / "decks"
    shutil.copytree(headroom.DECKS, d)
    (d / deck).write_text(text)
    return d


def test_crashed_run_fails(tmp_path, monkeypatch, capsys):
    bad = "* a deck that ngspice cannot read\n.include corner.inc\nxbad 1 2 nosuchmodel\n.control\nop\n.endc\n.end\n"
    monkeypatch.setattr(headroom, "DECKS", _decks_with(tmp_path, "nmos_diode.sp", bad))
    assert run(tmp_path / "w", ROOT / "design" / "sizes.toml") == 1
    assert "FAIL" in capsys.readouterr().err


def test_run_without_value_fails(tmp_path, monkeypatch, capsys):
    src = (headroom.DECKS / "nmos_diode.sp").read_text().replace('echo "input_vgs_v = $&vgs"', "")
    monkeypatch.setattr(headroom, "DECKS", _decks_with(tmp_path, "nmos_diode.sp", src))
    assert run(tmp_path / "w", ROOT / "design" / "sizes.toml") == 1
    assert "input_vgs_v printed 0 times" in capsys.readouterr().err


def test_failed_measure_fails(tmp_path, monkeypatch, capsys):
    """A load that can never carry the read current: the measure fails and so does the check."""
    src = (headroom.DECKS / "load_vsat.sp").read_text()
    assert "when idev=$&ibias_v" in src
    src = src.replace("when idev=$&ibias_v", "when idev=1")  # 1 A: no load carries it
    monkeypatch.setattr(headroom, "DECKS", _decks_with(tmp_path, "load_vsat.sp", src))
    assert run(tmp_path / "w", ROOT / "design" / "sizes.toml") == 1
    assert "FAIL" in capsys.readouterr().err


def _result(name: str, margin_v: float, level_margin_v: float = 0.5) -> CornerResult:
    """A corner at 1.2 V whose stack and level margins are as given (reader V_SG 0.5 V)."""
    c = Corner(name, "tt", 1.2, 25)
    return CornerResult(c, Drops(0.0, 0.0, 0.0, 1.2 - margin_v), 0.0, 1.2 - 0.5 - level_margin_v, 0.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_picks_least_margin_in_both_orders(order):
    a, b = _result("a", 0.30, 0.15), _result("b", 0.12, 0.40)
    results = [a, b] if order == 0 else [b, a]
    assert headroom.worst(results).corner.name == "b"
    assert headroom.worst(results, lambda r: r.level_margin_v).corner.name == "a"
    text = headroom.report(results)
    assert "headroom.worst_margin_mv = 120.0" in text
    assert "headroom.worst_level_margin_mv = 150.0" in text


@pytest.mark.parametrize("margin_v, ok", [(0.0999, False), (0.100, True)])
def test_margin_limit(margin_v, ok):
    assert _result("x", margin_v).ok is ok


@pytest.mark.parametrize("level_v, ok", [(0.0999, False), (0.1001, True)])
def test_level_margin_limit(level_v, ok):
    assert _result("x", 0.3, level_v).ok is ok


def test_level_short_fails(tmp_path, capsys):
    """Small loads of 0.555/2.005 um lift C and D: the level margin at ss_cold falls to about 90 mV."""
    assert run(tmp_path, CASES / "sizes_level_short10.toml") == 1
    assert "FAIL at ss_cold: level margin 9" in capsys.readouterr().err


def test_level_over_passes(tmp_path, capsys):
    assert run(tmp_path, CASES / "sizes_level_over10.toml") == 0
    assert "headroom.worst_level_margin_mv = 10" in capsys.readouterr().out


def test_cross_check_device_runs_match_stack(tmp_path):
    """At tt with no cell current, each device run at the stack's side current gives the stack's drop."""
    c = load_spec(TABLE).corner("tt")
    supply, rows = headroom.cross_check(load(ROOT / "design" / "sizes.toml"), c, kit.load_kit(), tmp_path)
    assert supply["colsel"] > 0 and supply["csa"] > 0
    for name, dev, stack in rows:
        print(f"{name}: device {1000 * dev:.1f} mV, stack {1000 * stack:.1f} mV")
        assert abs(dev - stack) < headroom.XCHECK_TOL_V, name
    assert sum(dev for _, dev, _ in rows) == pytest.approx(c.vdd, abs=0.01)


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
    assert run(tmp_path, ROOT / "design" / "sizes.toml", "--corner", "tt") == 0
    out = capsys.readouterr().out
    # the cross-check's 5 runs, then 4 drops, the DC run and the reader at tt
    assert "headroom.runs = 11\n" in out
    cpu = float(out.split("headroom.cpu_s = ")[1].split()[0])
    assert 0 < cpu < 9


def test_prints_both_supply_currents(tmp_path, capsys):
    assert run(tmp_path, ROOT / "design" / "sizes.toml", "--corner", "tt") == 0
    out = capsys.readouterr().out
    colsel = float(out.split("headroom.xcheck.tt.colsel_supply_ua = ")[1].split()[0])
    csa = float(out.split("headroom.xcheck.tt.csa_supply_ua = ")[1].split()[0])
    assert colsel > 0 and csa > 0 and colsel != csa


def test_crossings_table():
    """The four crossings of process, supply and temperature, and tt for the cross-check."""
    spec = load_spec(ROOT / "design" / "crossings.toml")
    got = {c.name: (c.process, c.vdd, c.temp) for c in spec.corners}
    assert got == {"tt": ("tt", 1.2, 25), "ff_hot_low": ("ff", 1.08, 125), "ss_cold_high": ("ss", 1.32, -55),
                   "sf_cold_low": ("sf", 1.08, -55), "fs_cold_low": ("fs", 1.08, -55)}
    table = {(c.process, c.vdd, c.temp) for c in load_spec(TABLE).corners}
    assert not table & (set(got.values()) - {("tt", 1.2, 25)})
