"""The front-end study's measurements and the ways they fail."""

import shutil

import pytest

from leesa import frontend, kit, ngspice
from leesa.sizes import load
from leesa.spec import load_spec

from conftest import ROOT

TABLE = ROOT / "signoff" / "leesa.limits.toml"
SIZES = ROOT / "design" / "sizes.toml"


def make_bench(tmp_path, form=frontend.PRODUCT, corner="tt"):
    return frontend.Bench(frontend.FORMS[form], load_spec(TABLE).corner(corner), kit.load_kit(),
                          load(SIZES), tmp_path)


def test_input_resistance_matches_hand_formula(tmp_path):
    """At tt with CLOCK high, both measured resistances lie within 15 % of the hand formula."""
    bench = make_bench(tmp_path)
    op = frontend.operating_point(bench)
    measured = frontend.input_resistance(bench, op["op.vbp_v"])
    hand = frontend.hand_resistance(op)
    for at in ("bl", "dl"):
        print(f"{at}: measured {measured[f'rin.{at}.high']:.0f} Ohm, hand {hand[at]:.0f} Ohm")
        assert hand[at] == pytest.approx(measured[f"rin.{at}.high"], rel=0.15), at


def _op(**values):
    """An operating point whose devices all sit 0.3 V into saturation, except as given."""
    op = {}
    for name in ("switch", "load", "m1", "m3", "sink", "input", "upper"):
        op.update({f"dev.{name}.vds": 0.45, f"dev.{name}.vgs": 0.45, f"dev.{name}.vdss": 0.15})
    op.update(values)
    return op


@pytest.mark.parametrize("vds, met", [(0.1999, False), (0.2001, True)])
def test_m3_window_limit(vds, met):
    """M3 needs V_SD,sat + 50 mV: 0.15 V + 0.05 V."""
    margins = frontend.margins(frontend.FORMS[frontend.PRODUCT], 1.2, _op(**{"dev.m3.vds": vds}))
    assert (margins["m3"] >= 0) is met


@pytest.mark.parametrize("vdss, met", [(0.1501, False), (0.1499, True)])
def test_load_stack_limit(vdss, met):
    """Switch 0.45 + load V_SD,sat + M1 0.45 + M3 0.45 against VDD - 100 mV, with VDD = 1.6 V."""
    margins = frontend.margins(frontend.FORMS[frontend.PRODUCT], 1.6, _op(**{"dev.load.vdss": vdss}))
    assert (margins["load"] >= 0) is met


def test_margins_need_every_device():
    op = _op()
    del op["dev.sink.vdss"]
    with pytest.raises(KeyError):
        frontend.margins(frontend.FORMS[frontend.PRODUCT], 1.2, op)


@pytest.mark.parametrize("order", [0, 1])
def test_offset_summary_counts_no_flips(order):
    values = [1.0, None, -3.0] if order == 0 else [-3.0, None, 1.0]
    got = frontend.offset_summary({str(k): v for k, v in enumerate(values)})
    assert got["samples"] == 3 and got["no_flip"] == 1
    assert got["mean_ua"] == pytest.approx(-1.0)
    assert got["sigma_ua"] == pytest.approx(2 ** 1.5)
    assert got["three_sigma_ua"] == pytest.approx(1.0 + 3 * 2 ** 1.5)


def test_offset_summary_of_one_flip_has_no_sigma():
    got = frontend.offset_summary({"1": None, "2": 0.5})
    assert got == {"samples": 2, "no_flip": 1}


def _offset(bench, extra_ua=0.0):
    """The nominal offset at 1 pF with 3 ns from the word line to the CLOCK fall, where the
    signal has arrived; EXTRA_UA more is drawn from BLB during the access."""
    op = frontend.operating_point(bench)
    params = {"vbp": op["op.vbp_v"], "vpre": op["op.bl_v"], "cbl": "1p", "cdl": "1p", "icell": "5u",
              "range": 16.0, "steps": 8, "tclk": "3n"}
    out = bench.run("offset.sp", bench.folder("offset", f"{extra_ua:g}"), params,
                    ["offset.flips", "offset.offset_ua"])
    assert out["offset.flips"] == 1
    return out["offset.offset_ua"]


def test_offset_bisection_sense(tmp_path, monkeypatch):
    """3 uA more drawn from BLB in the access must move the flip point by +3 uA from BL."""
    bench = make_bench(tmp_path)
    plain = _offset(bench)
    benches = tmp_path / "benches"
    shutil.copytree(frontend.BENCHES, benches)
    src = (benches / "offset.sp").read_text()
    old = "bdr blb 0 i = 1e-6 * max(-v(amp), 0) * v(step)"
    assert old in src
    (benches / "offset.sp").write_text(src.replace(old, "bdr blb 0 i = 1e-6 * (max(-v(amp), 0) + 3) * v(step)"))
    monkeypatch.setattr(frontend, "BENCHES", benches)
    shifted = _offset(bench, 3.0)
    print(f"offset {plain:.3f} uA, with 3 uA more from BLB {shifted:.3f} uA")
    assert abs(plain) < 1.0
    assert shifted - plain == pytest.approx(3.0, abs=0.5)


def test_offset_without_value_fails(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    shutil.copytree(frontend.BENCHES, benches)
    src = (benches / "offset.sp").read_text().replace('echo "offset.flips = $flips"', "")
    (benches / "offset.sp").write_text(src)
    monkeypatch.setattr(frontend, "BENCHES", benches)
    bench = make_bench(tmp_path / "w")
    with pytest.raises(ngspice.NgspiceError, match="offset.flips printed 0 times"):
        frontend.offset_sample(bench, 0.6, 0.95, 1000)


def test_tables_of_a_garbled_result_fail(tmp_path, capsys):
    bad = tmp_path / "results.json"
    bad.write_text('{"folded": {"tt": {"op": {}}}}')
    assert frontend.main(["--tables", str(bad), "--table", str(TABLE)]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_folded_form_has_no_bench_bias():
    """Inside the folded form's frontend only zero-volt current probes are sources; VBL, VBN, VBP,
    VDL and VREF come from leesa_bias."""
    text = (frontend.BENCHES / frontend.FORMS[frontend.PRODUCT].include).read_text()
    body = text.lower().split(".subckt frontend")[1].split(".ends")[0]
    sources = [line.split() for line in body.splitlines() if line[:1] in ("v", "i", "e", "b", "g", "f", "h")]
    assert sources and all(parts[0][0] == "v" and parts[3] == "0" for parts in sources)
    assert any(parts[-1] == "leesa_bias" for parts in map(str.split, body.splitlines()) if parts)


def test_folded_supply_counts_the_bias(tmp_path):
    """The folded form's supply figure holds leesa_bias's own current; the comparator's leaves out
    exactly its bench references."""
    folded = frontend.operating_point(make_bench(tmp_path / "folded"))
    comparator = frontend.operating_point(make_bench(tmp_path / "comparator", "comparator"))
    bias = load(SIZES).bias
    # Without the bias, VDD feeds the two bitline loads and the two small loads of C and D.
    branches = 2e6 * (abs(folded["dev.load.ids"]) + abs(folded["dev.upper.ids"]))
    assert folded["op.bias_ua"] > 1.0
    assert folded["op.supply_ua"] - folded["op.bias_ua"] == pytest.approx(branches, rel=0.01)
    assert comparator["op.bias_ua"] == pytest.approx(bias["i_load_ua"] + bias["i_sink_ua"], rel=1e-6)


def test_op_prints_the_form_vdl_and_vref(tmp_path):
    """At tt the folded form's VDL is leesa_bias's own level and VREF its follower, a few mV
    under it; in the comparator form both are the bench level."""
    folded = frontend.operating_point(make_bench(tmp_path / "folded"))
    comparator = frontend.operating_point(make_bench(tmp_path / "comparator", "comparator"))
    level = load(SIZES).bias["v_dl_v"]
    assert 0.0 < folded["op.vdl_v"] - folded["op.vref_v"] < 0.01
    assert comparator["op.vdl_v"] == pytest.approx(level, abs=1e-6)
    assert comparator["op.vref_v"] == pytest.approx(level, abs=1e-6)
