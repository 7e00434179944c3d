import numpy as np
import pytest

from leesa import latch, netlist, ngspice
from leesa.kit import load_kit
from leesa.sizes import load as load_sizes
from leesa.spec import load_spec

from conftest import copy_benches

VDD = 1.2
LEVELS = {"levels.c_eq_v": 0.56, "levels.d_eq_v": 0.56, "levels.c_idle_v": 0.65, "levels.d_idle_v": 0.65,
          "levels.dl_v": 0.19, "levels.vbl_v": 0.75}


def trip(c=0.40, d=0.40):
    return {"scdc.trip_c_v": c, "scdc.trip_d_v": d,
            "scdc.stay_scds_a_v": VDD, "scdc.stay_scds_b_v": VDD, "scdc.stay_en_a_v": 0.0, "scdc.stay_en_b_v": 0.0,
            "scdc.stay_eq_a_v": VDD, "scdc.stay_eq_b_v": VDD}


DELAY = {"scdc.delay_a_ns": 1.1, "scdc.delay_b_ns": 1.3, "scdc.eq_reset_a_ns": 0.4, "scdc.eq_reset_b_ns": 0.4}
STATIC = {"scdc.static_eq_na": 10.0, "scdc.static_idle_na": 1.0, "scdc.static_eq_state_eq_v": VDD,
          "scdc.static_idle_state_eq_v": 0.0, "scdc.static_eq_state_scds_v": VDD,
          "scdc.static_idle_state_scds_v": VDD}


def sequence(**change):
    run = {"scdc.eq_powerup_max_v": 0.2, "scdc.eq_first_v": 0.0, "scdc.write_eq_max_v": 0.0,
           "scdc.write_eq_start_v": 0.7}
    for k in latch.READS:
        run.update({f"scdc.read{k}_set_ns": 0.26, f"scdc.read{k}_reset_ns": 0.4, f"scdc.read{k}_eq_end_v": 0.0,
                    f"scdc.read{k}_dout_v": latch.DOUT_AFTER[k] * VDD})
    run.update(change)
    return run


def latch_runs(**change):
    static = {"rslatch.static_eq_na": 0.1, "rslatch.static_idle_na": 0.1, "rslatch.static_sensed_na": 0.1,
              "rslatch.static_held_v": VDD}
    delay = {"rslatch.delay_rise_ns": 0.1, "rslatch.delay_fall_ns": 0.2, "rslatch.dout_before_rise_v": 0.0,
             "rslatch.dout_after_rise_v": VDD, "rslatch.dout_before_fall_v": VDD, "rslatch.dout_after_fall_v": 0.0}
    hold = {"rslatch.hold_droop1_mv": 2.0, "rslatch.hold_droop0_mv": 1.0, "rslatch.hold_end1_v": VDD,
            "rslatch.hold_end0_v": 0.0}
    for table in (static, delay, hold):
        table.update({k: v for k, v in change.items() if k in table})
    return static, delay, hold


# Detector judgement

def test_good_detector_passes():
    assert latch.scdc_faults(VDD, LEVELS, trip(), DELAY, STATIC) == []


@pytest.mark.parametrize("c, d", [(0.461, 0.40), (0.40, 0.461)])
def test_trip_just_past_the_spare_fails_in_either_order(c, d):
    faults = latch.scdc_faults(VDD, LEVELS, trip(c, d), DELAY, STATIC)
    assert any("under the equalized level" in f for f in faults)


@pytest.mark.parametrize("c, d", [(0.459, 0.40), (0.40, 0.459)])
def test_trip_just_inside_the_spare_passes(c, d):
    assert latch.scdc_faults(VDD, LEVELS, trip(c, d), DELAY, STATIC) == []


@pytest.mark.parametrize("c, d", [(0.189, 0.40), (0.40, 0.189)])
def test_trip_under_the_data_line_fails_in_either_order(c, d):
    faults = latch.scdc_faults(VDD, LEVELS, trip(c, d), DELAY, STATIC)
    assert any("never trips" in f for f in faults)


def test_trip_never_found_counts_as_zero():
    figures = latch.trip_figures(0.56, 0.19, -1.0, 0.40)
    assert figures["detect_mv"] == pytest.approx(-190.0)
    assert figures["distance_mv"] == pytest.approx(160.0)


@pytest.mark.parametrize("key, value", [("levels.d_eq_v", 0.5611), ("levels.d_eq_v", 0.5589),
                                        ("levels.d_idle_v", 0.6511), ("levels.d_idle_v", 0.6489)])
def test_levels_just_past_a_millivolt_apart_raise(key, value):
    with pytest.raises(latch.LatchError):
        latch.scdc_faults(VDD, {**LEVELS, key: value}, trip(), DELAY, STATIC)


def test_levels_just_inside_a_millivolt_pass():
    levels = {**LEVELS, "levels.d_eq_v": 0.5609, "levels.d_idle_v": 0.6491}
    assert latch.scdc_faults(VDD, levels, trip(), DELAY, STATIC) == []


def test_scds_falling_while_equalized_fails():
    bad = {**trip(), "scdc.stay_scds_b_v": 0.89 * VDD}
    assert any("SCDS falls" in f for f in latch.scdc_faults(VDD, LEVELS, bad, DELAY, STATIC))


def test_en_never_rising_fails():
    bad = {**DELAY, "scdc.delay_b_ns": -1.0}
    assert any("EN never rises after output b" in f for f in latch.scdc_faults(VDD, LEVELS, trip(), bad, STATIC))


def test_static_current_just_past_the_bound_fails():
    bad = {**STATIC, "scdc.static_eq_na": latch.STATIC_UA * 1e3 + 1}
    assert any("eq state" in f for f in latch.scdc_faults(VDD, LEVELS, trip(), DELAY, bad))
    good = {**STATIC, "scdc.static_eq_na": latch.STATIC_UA * 1e3 - 1}
    assert latch.scdc_faults(VDD, LEVELS, trip(), DELAY, good) == []


# EQ sequence judgement

def test_good_sequence_passes():
    assert latch.sequence_faults(VDD, sequence()) == []


def test_eq_just_past_half_at_power_up_fails():
    assert latch.sequence_faults(VDD, sequence(**{"scdc.eq_powerup_max_v": 0.601})) != []
    assert latch.sequence_faults(VDD, sequence(**{"scdc.eq_powerup_max_v": 0.599})) == []


def test_eq_high_through_a_write_fails():
    faults = latch.sequence_faults(VDD, sequence(**{"scdc.write_eq_max_v": 0.121}))
    assert any("while WE is high" in f for f in faults)


@pytest.mark.parametrize("k", latch.READS)
def test_missing_reset_fails(k):
    faults = latch.sequence_faults(VDD, sequence(**{f"scdc.read{k}_reset_ns": -1.0}))
    assert any(f"read {k}: the SCDS fall" in f for f in faults)


def test_wrong_dout_fails():
    faults = latch.sequence_faults(VDD, sequence(**{"scdc.read1_dout_v": VDD}))
    assert any("read 1: DOUT" in f for f in faults)


# RS latch judgement

def test_good_latch_passes():
    assert latch.rslatch_faults(VDD, *latch_runs()) == []


def test_droop_just_past_a_tenth_fails():
    assert latch.rslatch_faults(VDD, *latch_runs(**{"rslatch.hold_droop0_mv": 120.1})) != []
    assert latch.rslatch_faults(VDD, *latch_runs(**{"rslatch.hold_droop0_mv": 119.9})) == []


def test_latch_static_path_fails():
    faults = latch.rslatch_faults(VDD, *latch_runs(**{"rslatch.static_sensed_na": 501.0}))
    assert any("sensed" in f for f in faults)


def test_dout_not_crossing_fails():
    faults = latch.rslatch_faults(VDD, *latch_runs(**{"rslatch.delay_fall_ns": -1.0}))
    assert any("fall" in f for f in faults)


# Worst of several corners

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_in_either_order(values):
    assert latch.worst(values, greatest=True) == "b"
    assert latch.worst(values, greatest=False) == "a"


def test_worst_of_nothing_raises():
    with pytest.raises(latch.LatchError):
        latch.worst({}, greatest=True)


# Benches

@pytest.fixture
def bench(tmp_path, root):
    spec = load_spec(root / "signoff" / "leesa.limits.toml")
    return lambda corner: latch.Bench(spec.corner(corner), load_kit(), load_sizes(root / "design" / "sizes.toml"),
                                      tmp_path)


def test_benches_pass_at_tt_and_ss_cold(bench, capsys):
    benches = [bench("tt"), bench("ss_cold")]
    table = latch.run_corners(benches)
    assert latch.report(table, [b.corner for b in benches]) == []
    out = capsys.readouterr().out
    for corner in ("tt", "ss_cold"):
        assert f"latch.{corner}.scdc.trip_distance_mv = " in out
        assert f"latch.{corner}.rslatch.delay_fall_ns = " in out


def test_detector_reading_c_twice_is_caught(bench, monkeypatch):
    # Test copy of leesa_scdc with MDB's gate on C instead of D, so that the detector never sees D
    # leave the equalized level.
    devices = tuple(netlist.Instance("MDB", "series", "M", "C", "VSS", "VSS") if d.name == "MDB" else d
                    for d in netlist.SCDC_DEVICES)
    monkeypatch.setitem(netlist.CELLS, "leesa_scdc", (netlist.SCDC_PORTS, devices))
    b = bench("tt")
    result = latch.run_corners([b], only=("scdc_delay", "scdc_trip", "scdc_static"))["tt"]
    faults = latch.scdc_faults(b.corner.vdd, result["levels"], result["scdc_trip"], result["scdc_delay"],
                               result["scdc_static"])
    assert any("EN never rises after output b" in f for f in faults)


def test_missing_figure_fails(tmp_path, bench, monkeypatch, root):
    benches = copy_benches(root / "benches" / "latch", tmp_path / "benches", "rslatch_hold.sp",
                           'echo "rslatch.hold_end0_v = $&end0"\n')
    monkeypatch.setattr(latch, "BENCHES", benches)
    b = bench("tt")
    with pytest.raises(ngspice.NgspiceError):
        b.run("rslatch_hold.sp", "hold", latch.RSLATCH_HOLD, latch.cell_params(b.corner, LEVELS))


def test_garbled_sizes_fail(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text("[leesa_scdc\n")
    assert latch.main(["--sizes", str(sizes), "--corners", "tt", "--work", str(tmp_path / "w")]) == 1
    assert "garbled" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert latch.main(["--corners", "nocorner", "--work", str(tmp_path / "w")]) == 1


def test_trip_agrees_with_a_dc_sweep(bench, root):
    # Second simulation of the trip at tt: a DC sweep of C over the stack, the pull-up and the SCDS
    # inverter alone, against the slow ramp of the whole cell, which lags by the detector's delay
    # times the ramp's slope. A factor of 2 in MPI's current moves the trip by about 30 mV.
    b = bench("tt")
    result = latch.run_corners([b], only=("scdc_trip",))["tt"]
    params = latch.cell_params(b.corner, result["levels"])
    sizes = b.sizes
    pull, series = sizes.device("leesa_scdc", "pull"), sizes.device("leesa_scdc", "series")
    sense_p, sense_n = sizes.device("leesa_scdc", "sense_p"), sizes.device("leesa_scdc", "sense_n")
    switch = sizes.device("leesa_scdc", "pull_switch")
    assert series.ng == sense_p.ng == sense_n.ng == switch.ng == 1
    params.update({"pw": pull.w, "pl": pull.l, "png": pull.ng, "sw": series.w, "sl": series.l, "ipw": sense_p.w, "ipl": sense_p.l,
                   "inw": sense_n.w, "inl": sense_n.l, "ow": switch.w, "ol": switch.l})
    dc = b.run("trip_dc.sp", "trip_dc", ["trip_dc.trip_c_v"], params)
    assert dc["trip_dc.trip_c_v"] == pytest.approx(result["scdc_trip"]["scdc.trip_c_v"], abs=0.02)


def crossing(t, y, level, after, rising):
    """The first time after AFTER at which Y crosses LEVEL in the given sense, by linear interpolation."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if (y[i - 1] < level <= y[i]) if rising else (y[i - 1] > level >= y[i]):
            return t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1])
    raise AssertionError(f"no crossing of {level} after {after}")


@pytest.mark.parametrize("deck, figure, nodes, after, sense", [
    ("rslatch_delay.sp", "rslatch.delay_rise_ns", ("en", "dout"), 4.4e-9, (True, True)),
    ("rslatch_delay.sp", "rslatch.delay_fall_ns", ("en", "dout"), 7.9e-9, (True, False)),
    ("scdc_delay.sp", "scdc.delay_b_ns", ("step", "enb"), 4.9e-9, (False, True)),
    ("scdc_delay.sp", "scdc.eq_reset_b_ns", ("scdsb", "eqb"), 4.9e-9, (False, False)),
    ("scdc_eq.sp", "scdc.read1_set_ns", ("atd", "eqout"), 12.0e-9, (True, True)),
])
def test_delays_agree_with_the_waveform(tmp_path, bench, root, monkeypatch, deck, figure, nodes, after, sense):
    # Second reading of each kind of delay at tt: the deck's own measure against crossings found in
    # its written waveform. Read 1 of the EQ bench starts 12.05 ns in, after the 50 ps ramp. The detector's delay starts where the stepping output leaves the
    # equalized level by 10 mV. A swapped edge or the wrong node would differ by far more than 1 ps.
    benches = tmp_path / "benches"
    benches.mkdir()
    for path in (root / "benches" / "latch").iterdir():
        (benches / path.name).write_text(path.read_text())
    text = (benches / deck).read_text()
    (benches / deck).write_text(text.replace(
        "let half = vdd_v / 2\n", f"let half = vdd_v / 2\nwrdata wave.txt v({nodes[0]}) v({nodes[1]})\n", 1))
    monkeypatch.setattr(latch, "BENCHES", benches)
    b = bench("tt")
    levels = latch.levels_run(b)
    params = latch.cell_params(b.corner, levels)
    expect = {"rslatch_delay.sp": latch.RSLATCH_DELAY, "scdc_delay.sp": latch.SCDC_DELAY, "scdc_eq.sp": latch.SCDC_EQ}
    ramp, step = latch.RAMPS["fast"]
    result = b.run(deck, "probe", expect[deck], {**params, "tramp": ramp, "tmax": step})
    wave = np.loadtxt(b.work / "tt" / "probe" / "wave.txt")
    t, first, second = wave[:, 0], wave[:, 1], wave[:, 3]
    half = b.corner.vdd / 2
    if figure.startswith("scdc.delay"):
        t0 = crossing(t, first, params["ceq"] - 0.01, after, rising=False)
    else:
        t0 = crossing(t, first, half, after, rising=sense[0])
    t1 = crossing(t, second, half, after, rising=sense[1])
    assert result[figure] == pytest.approx((t1 - t0) * 1e9, abs=1e-3)
