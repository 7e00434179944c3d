import math

import pytest

from leesa import bias, netlist, ngspice
from leesa.kit import load_kit
from leesa.sizes import load as load_sizes
from leesa.spec import load_spec

from conftest import copy_benches

HAND = 0.44


# Start-up judgement

def test_started_and_settled():
    assert bias.startup_faults(0.40, 0.40, 53e-9, HAND) == []


def test_final_just_under_the_start_floor_fails():
    faults = bias.startup_faults(0.40, 0.499 * HAND, 53e-9, HAND)
    assert any("stays near zero" in f for f in faults)


def test_final_just_over_the_start_floor_is_judged_on_settling():
    faults = bias.startup_faults(0.501 * HAND, 0.501 * HAND, 53e-9, HAND)
    assert faults == []


def test_zero_state_in_both_runs_fails():
    faults = bias.startup_faults(1e-5, 1e-5, 1e-9, HAND)
    assert any("operating point near zero" in f for f in faults)
    assert any("stays near zero" in f for f in faults)


@pytest.mark.parametrize("final", [0.40 * 1.021, 0.40 / 1.021])
def test_final_just_past_the_settling_band_fails(final):
    faults = bias.startup_faults(0.40, final, 53e-9, HAND)
    assert any("not settled" in f for f in faults)


@pytest.mark.parametrize("final", [0.40 * 1.019, 0.40 / 1.019])
def test_final_just_inside_the_settling_band_passes(final):
    assert bias.startup_faults(0.40, final, 53e-9, HAND) == []


def test_no_t90_fails():
    assert bias.startup_faults(0.40, 0.40, 0.0, HAND) != []


@pytest.mark.parametrize("args", [(math.nan, 0.4, 1e-9, HAND), (0.4, math.inf, 1e-9, HAND),
                                  (0.4, 0.4, math.nan, HAND), (0.4, 0.4, 1e-9, 0.0)])
def test_unjudgeable_start_up_raises(args):
    with pytest.raises(bias.BiasError):
        bias.startup_faults(*args)


# Spread, margins and sigma

@pytest.mark.parametrize("values", [{"ss_hot": 0.27, "ff_cold": 0.56}, {"ff_cold": 0.56, "ss_hot": 0.27}])
def test_spread_in_either_order(values):
    least, greatest, ratio = bias.spread(values)
    assert (least, greatest) == ("ss_hot", "ff_cold")
    assert ratio == pytest.approx(0.56 / 0.27)


def test_spread_of_nothing_or_zero_raises():
    with pytest.raises(bias.BiasError):
        bias.spread({})
    with pytest.raises(bias.BiasError):
        bias.spread({"tt": 0.0, "ff_cold": 0.5})


def test_eq_margin_just_past_the_limit_is_negative():
    margins = bias.eq_margins({"ff_cold": 30.01, "tt": 29.99}, 30.0)
    assert margins["ff_cold"] < 0 < margins["tt"]


def test_sigma_needs_two_samples():
    with pytest.raises(bias.BiasError):
        bias.sigma([1.0])
    assert bias.sigma([1.0, 3.0]) == (2.0, pytest.approx(math.sqrt(2)))


def test_dl_window_bounds():
    eq = {"eq.sink_vdss_v": 0.15, "eq.a_v": 0.45, "eq.m3_vdss_v": 0.13}
    assert bias.dl_window(eq) == (pytest.approx(0.20), pytest.approx(0.27))


# Hand calculation: n U_T ln 8 across 200 kOhm at 25 C with n = 1.3 is 90 nA

def test_hand_reference_by_numbers():
    expected = 1.3 * 0.025693 * math.log(8) / 200e3 * 1e6
    assert bias.hand_reference(25.0, 1.3, 200e3) == pytest.approx(expected, rel=1e-3)
    assert bias.hand_reference(25.0, 1.3, 200e3) == pytest.approx(0.3473, rel=1e-3)


# Benches at tt

@pytest.fixture
def tt_bench(tmp_path, root):
    spec = load_spec(root / "signoff" / "leesa.limits.toml")
    return bias.Bench(spec.corner("tt"), load_kit(), load_sizes(root / "design" / "sizes.toml"), tmp_path)


def test_tt_starts_and_matches_the_hand_calculation(tt_bench):
    runs = bias.corner_runs(tt_bench)
    eq = runs["eq"]
    hand = bias.hand_reference(25.0, bias.slope_factor(eq, 25.0), eq["eq.resistor_ohm"])
    assert 0.7 < hand / eq["eq.reference_ua"] < 1.4
    for ramp in bias.RAMPS:
        run = runs[f"startup_{ramp}"]
        assert bias.startup_faults(run["startup.op_ua"], run["startup.final_ua"], run["startup.t90_s"], hand) == []

    # Each cell's share adds up to the column's current
    shares = sum(eq[f"eq.{name}_ua"] for name in ("bias", "colsel0", "colsel1", "colsel2", "colsel3", "csa"))
    assert shares == pytest.approx(eq["eq.current_ua"], rel=1e-4)
    assert eq["eq.current_ua"] > 0


def test_without_its_start_up_the_reference_is_caught(tmp_path, root, monkeypatch):
    # Test copy of leesa_bias with MSK's gate at VSS, so that nothing kicks PG. At tt and ff_hot
    # the reference then starts from leakage within about 1 us; at ss_cold it stays near zero.
    spec = load_spec(root / "signoff" / "leesa.limits.toml")
    bench = bias.Bench(spec.corner("ss_cold"), load_kit(), load_sizes(root / "design" / "sizes.toml"), tmp_path)
    devices = tuple(netlist.Instance("MSK", "start_kick", "PG", "VSS", "VSS", "VSS") if d.name == "MSK" else d
                    for d in netlist.BIAS_DEVICES)
    monkeypatch.setitem(netlist.CELLS, "leesa_bias", (netlist.BIAS_PORTS, devices))
    runs = bias.corner_runs(bench)
    eq = runs["eq"]
    hand = bias.hand_reference(-55.0, bias.slope_factor(eq, -55.0), eq["eq.resistor_ohm"])
    for ramp in bias.RAMPS:
        run = runs[f"startup_{ramp}"]
        faults = bias.startup_faults(run["startup.op_ua"], run["startup.final_ua"], run["startup.t90_s"], hand)
        assert any("stays near zero" in f for f in faults)


def test_missing_figure_fails(tmp_path, tt_bench, monkeypatch, root):
    benches = copy_benches(root / "benches" / "bias", tmp_path / "benches", "eq.sp", 'echo "eq.vdl_v = $&v(vdl)"\n')
    monkeypatch.setattr(bias, "BENCHES", benches)
    with pytest.raises(ngspice.NgspiceError):
        tt_bench.run("eq.sp", "eq", bias.EQ_EXPECT)


def test_limits_without_eq_current_fail(tmp_path, root, capsys):
    table = tmp_path / "corners.toml"
    table.write_text((root / "design" / "crossings.toml").read_text())
    code = bias.main(["--corners", "tt", "--table", str(table), "--limits", str(table),
                      "--work", str(tmp_path / "work")])
    assert code == 1
    assert "no eq_current row" in capsys.readouterr().err


def test_monte_carlo_without_tt_fails(tmp_path, root, capsys):
    code = bias.main(["--corners", "ss_hot", "--mc", "2", "--work", str(tmp_path / "work")])
    assert code == 1
    assert "no tt" in capsys.readouterr().err
