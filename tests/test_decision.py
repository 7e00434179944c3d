"""The first decision: +10 uA and -10 uA give opposite outputs, each the right way round; a missing
or garbled result fails."""


import pytest

from leesa import decision, kit
from leesa.sizes import load
from leesa.spec import Corner, load_spec

from conftest import ROOT

TABLE = ROOT / "signoff" / "leesa.limits.toml"


def test_both_signs_right_way(tmp_path, capsys):
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    vals = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}
    assert vals["decision.tt.plus.cd_v"] > 0.6 > -0.6 > vals["decision.tt.minus.cd_v"]
    assert 0 < vals["decision.tt.plus.delay_ns"] < 3
    assert 0 < vals["decision.tt.minus.delay_ns"] < 3


def test_runs_give_opposite_signs(tmp_path):
    c = load_spec(TABLE).corner("tt")
    s, k = load(ROOT / "design" / "sizes.toml"), kit.load_kit()
    plus = decision.run(s, c, k, tmp_path, 10.0)["decision_cd_v"]
    minus = decision.run(s, c, k, tmp_path, -10.0)["decision_cd_v"]
    assert plus > 0 > minus


@pytest.mark.parametrize("idiff, cd, ok", [(10, 0.61, True), (10, 0.59, False), (10, -1.0, False),
                                           (-10, -0.61, True), (-10, -0.59, False), (-10, 1.0, False)])
def test_judge(idiff, cd, ok):
    c = Corner("tt", "tt", 1.2, 25)
    assert (decision.judge(c, idiff, cd) is None) is ok


def _deck_with(tmp_path, monkeypatch, old: str, new: str):
    src = decision.DECK.read_text()
    assert old in src
    d = tmp_path / "decision.sp"
    d.write_text(src.replace(old, new))
    monkeypatch.setattr(decision, "DECK", d)


def test_missing_result_fails(tmp_path, monkeypatch, capsys):
    _deck_with(tmp_path, monkeypatch, 'echo "decision_cd_v = $&cd_end"', "")
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "decision_cd_v printed 0 times" in capsys.readouterr().err


def test_garbled_result_fails(tmp_path, monkeypatch, capsys):
    _deck_with(tmp_path, monkeypatch, 'echo "decision_cd_v = $&cd_end"', 'echo "decision_cd_v = high"')
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "decision_cd_v printed 0 times" in capsys.readouterr().err


def test_no_separation_fails(tmp_path, monkeypatch, capsys):
    """With the current sources removed, C and D never separate by VDD/2: the measure fails."""
    _deck_with(tmp_path, monkeypatch, "ibl bl 0 pwl(0 0 50p {max(idiff, 0)})", "")
    src = (tmp_path / "decision.sp").read_text().replace("iblb blb 0 pwl(0 0 50p {max(-idiff, 0)})", "")
    (tmp_path / "decision.sp").write_text(src)
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "FAIL" in capsys.readouterr().err
