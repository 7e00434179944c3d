"""The first decision and the ways it fails."""

import shutil

import pytest

from leesa import decision, frontend
from leesa.spec import Corner

from conftest import ROOT

TABLE = ROOT / "signoff" / "leesa.limits.toml"


def test_both_reads_right_way(tmp_path, capsys):
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    vals = {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines() if " = " in ln}
    for k in (1, 2, 3):
        assert vals[f"decision.tt.read{k}.cd_v"] > 0.6
    for k in (1, 2):
        assert 0 < vals[f"decision.tt.read{k}.delay_ns"] < 3


@pytest.mark.parametrize("cd, ok", [(0.61, True), (0.59, False), (-1.2, False)])
def test_judge(cd, ok):
    assert (decision.judge(Corner("tt", "tt", 1.2, 25), 1, cd) is None) is ok


def _benches_with(tmp_path, monkeypatch, old: str, new: str):
    benches = tmp_path / "benches"
    shutil.copytree(frontend.BENCHES, benches)
    src = (benches / "read.sp").read_text()
    assert old in src
    (benches / "read.sp").write_text(src.replace(old, new))
    monkeypatch.setattr(frontend, "BENCHES", benches)


def test_missing_result_fails(tmp_path, monkeypatch, capsys):
    _benches_with(tmp_path, monkeypatch, 'echo "read{$k}.cd_decided_v = $&right_way"', "")
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "read1.cd_decided_v printed 0 times" in capsys.readouterr().err


def test_garbled_result_fails(tmp_path, monkeypatch, capsys):
    _benches_with(tmp_path, monkeypatch, 'echo "read{$k}.cd_decided_v = $&right_way"',
                  'echo "read{$k}.cd_decided_v = high"')
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "read1.cd_decided_v printed 0 times" in capsys.readouterr().err


def test_no_cell_current_fails(tmp_path, monkeypatch, capsys):
    """With the cell currents removed, a read has nothing to decide on: one of the three goes wrong."""
    _benches_with(tmp_path, monkeypatch, "icl bl 0 pulse(0 {icell}", "icl bl 0 pulse(0 0")
    src = (tmp_path / "benches" / "read.sp").read_text().replace("icr blb 0 pulse(0 {icell}", "icr blb 0 pulse(0 0")
    src = src.replace("icr3 blb 0 pulse(0 {icell}", "icr3 blb 0 pulse(0 0")
    (tmp_path / "benches" / "read.sp").write_text(src)
    assert decision.main(["--table", str(TABLE), "--work", str(tmp_path / "w")]) == 1
    assert "FAIL" in capsys.readouterr().err
