"""Pelgrom coefficients: extraction, fit, bands, bad inputs, and the cross-check on a real Monte Carlo."""

import json
import math

import numpy as np
import pytest
from scipy.special import erf

from leesa import kit as kitmod
from leesa import pelgrom
from leesa.spec import load_spec

VDS = 0.05
VGS = np.arange(241) * 0.005          # 0 to 1.2 V in 5 mV steps
BUMP_WIDTH_V = 0.3                    # synthetic gm bump


def curve(vt, beta, vds=VDS, s=BUMP_WIDTH_V, vgs=VGS):
    """ID of a device whose gm is a Gaussian of peak beta*VDS: the maximum-gm method gives VT and beta."""
    vp = vt + s * math.sqrt(math.pi) / 2 + vds / 2
    return beta * vds * s * math.sqrt(math.pi) / 2 * (1 + erf((vgs - vp) / s))


def bump(center, height, vgs=VGS, s=0.05):
    """ID whose gm is a Gaussian of peak HEIGHT at CENTER."""
    return height * s * math.sqrt(math.pi) / 2 * (1 + erf((vgs - center) / s))


# ---------------------------------------------------------------- extraction

def test_extract_gives_back_vt_and_beta():
    vt, beta = pelgrom.extract(VGS, curve(0.35, 2e-4), VDS)
    assert vt == pytest.approx(0.35, abs=5e-5)
    assert beta == pytest.approx(2e-4, rel=2e-4)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_shift_of_1mv_gives_dvt_of_1mv_in_both_orders(order):
    curves = [curve(0.35, 2e-4), curve(0.351, 2e-4)]
    ids = np.c_[curves[order[0]], curves[order[1]]]
    vt, beta = pelgrom.extract(VGS, ids, VDS)
    dvt, dbeta = pelgrom.pair_deltas(vt, beta)
    sign = 1 if order == (1, 0) else -1
    assert dvt[0] * 1e3 == pytest.approx(sign * 1.0, abs=1e-3)
    assert dbeta[0] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first,second", [(2.04e-4, 2e-4), (2e-4, 2.04e-4)])
def test_dbeta_over_beta_in_both_orders(first, second):
    vt, beta = pelgrom.extract(VGS, np.c_[curve(0.35, first), curve(0.35, second)], VDS)
    _, dbeta = pelgrom.pair_deltas(vt, beta)
    assert dbeta[0] == pytest.approx((first - second) / ((first + second) / 2), rel=1e-3)


@pytest.mark.parametrize("heights", [(3e-5, 1e-5), (1e-5, 3e-5)])
def test_extraction_takes_the_greatest_gm_in_both_orders(heights):
    ids = bump(0.4, heights[0]) + bump(0.8, heights[1])
    _, beta = pelgrom.extract(VGS, ids, VDS)
    assert beta * VDS == pytest.approx(max(heights), rel=1e-2)


def test_pmos_sweep_is_read_in_magnitude():
    ids = np.c_[curve(0.40, 1e-4), curve(0.402, 1e-4), curve(0.40, 1e-4), curve(0.40, 1e-4)]
    g = pelgrom.geometry_from_sweep("pmos", 1.0, 0.5, 7, -VGS, ids, 1.2)
    assert g.pairs == 2
    assert g.dvt_mv[0] == pytest.approx(-2.0, abs=1e-3)
    assert g.dvt_mv[1] == pytest.approx(0.0, abs=1e-6)
    assert g.vt_mean_v == pytest.approx(0.4005, abs=1e-4)


def test_gm_peak_one_point_inside_each_end_is_taken():
    for center in (VGS[2], VGS[-3]):
        vt, beta = pelgrom.extract(VGS, bump(center, 1e-5), VDS)
        assert beta * VDS == pytest.approx(1e-5, rel=1e-2)


@pytest.mark.parametrize("center", [VGS[1], VGS[-2]])
def test_gm_peak_at_an_end_fails(center):
    with pytest.raises(pelgrom.PelgromError, match="no interior maximum"):
        pelgrom.extract(VGS, bump(center, 1e-5), VDS)


@pytest.mark.parametrize("ids", [VGS ** 3, 1 - np.exp(-VGS)], ids=["rising gm", "falling gm"])
def test_monotonic_gm_fails(ids):
    with pytest.raises(pelgrom.PelgromError, match="no interior maximum"):
        pelgrom.extract(VGS, ids, VDS)


def test_uneven_or_short_or_nan_sweep_fails():
    vgs = VGS.copy()
    vgs[10] += 0.001
    with pytest.raises(pelgrom.PelgromError, match="equal steps"):
        pelgrom.extract(vgs, curve(0.35, 2e-4), VDS)

    with pytest.raises(pelgrom.PelgromError, match="too short"):
        pelgrom.extract(VGS[:4], curve(0.35, 2e-4)[:4], VDS)

    bad = curve(0.35, 2e-4)
    bad[50] = np.nan
    with pytest.raises(pelgrom.PelgromError, match="not finite"):
        pelgrom.extract(VGS, bad, VDS)


def test_odd_instance_count_fails():
    with pytest.raises(pelgrom.PelgromError, match="whole pairs"):
        pelgrom.pair_deltas(np.zeros(3), np.ones(3))


def test_sweep_off_the_grid_or_not_rising_fails():
    ids = np.c_[curve(0.35, 2e-4), curve(0.35, 2e-4)]
    with pytest.raises(pelgrom.PelgromError, match="gate sweep"):
        pelgrom.geometry_from_sweep("nmos", 1.0, 0.5, 1, VGS * 0.99, ids, 1.2)
    with pytest.raises(pelgrom.PelgromError, match="gate sweep"):
        pelgrom.geometry_from_sweep("nmos", 1.0, 0.5, 1, -VGS, ids, 1.2)   # PMOS sign on an NMOS
    with pytest.raises(pelgrom.PelgromError, match="does not rise"):
        pelgrom.geometry_from_sweep("nmos", 1.0, 0.5, 1, VGS, -ids, 1.2)


# ---------------------------------------------------------------- fit and bands

AREAS = [0.5 * 0.13, 1 * 0.5, 2 * 1, 4 * 2]


def test_fit_on_exact_sigmas_gives_the_coefficient():
    sigmas = [5.0 / math.sqrt(area) for area in AREAS]
    coefficient = pelgrom.pelgrom_fit(AREAS, sigmas, [200] * 4)
    assert coefficient.value == pytest.approx(5.0, rel=1e-12)
    assert coefficient.pooled == pytest.approx(5.0, rel=1e-12)
    assert coefficient.dof == 4 * 199
    assert coefficient.band[0] < 5.0 < coefficient.band[1]


def test_fit_through_origin():
    assert pelgrom.fit_origin([1, 2, 3], [2, 4, 6]) == pytest.approx(2.0)
    assert pelgrom.fit_origin([1, 2], [1, 3]) == pytest.approx(7 / 5)


def test_sigma_band_known_case():
    low, high = pelgrom.sigma_band(1.0, 10)
    assert low == pytest.approx(math.sqrt(10 / 20.483177), rel=1e-6)
    assert high == pytest.approx(math.sqrt(10 / 3.246973), rel=1e-6)


@pytest.mark.parametrize("factor,holds", [(1.03, True), (0.97, True), (1.06, False), (0.94, False)])
def test_band_of_the_coefficient_known_case(factor, holds):
    # With 4 x 199 degrees of freedom the band is about -4.7 % to +5.1 % of the pooled figure.
    a_true = 5.5
    coefficient = pelgrom.pelgrom_fit(AREAS, [factor * a_true / math.sqrt(area) for area in AREAS], [200] * 4)
    assert (coefficient.band[0] < a_true < coefficient.band[1]) is holds


def test_band_of_the_coefficient_covers_95_percent_of_sampled_fits():
    rng = np.random.default_rng(7)
    a_true, hit = 5.5, 0
    for _ in range(1000):
        sigmas = [np.std(rng.normal(0, a_true / math.sqrt(area), 200), ddof=1) for area in AREAS]
        low, high = pelgrom.pelgrom_fit(AREAS, sigmas, [200] * 4).band
        hit += low < a_true < high
    assert 0.93 < hit / 1000 < 0.97


def test_band_covers_95_percent():
    rng = np.random.default_rng(11)
    samples = np.std(rng.normal(0, 1.0, (4000, 50)), axis=1, ddof=1)
    hit = [low < 1.0 < high for low, high in (pelgrom.sigma_band(sample, 49) for sample in samples)]
    assert 0.935 < np.mean(hit) < 0.965


def test_fit_bad_lists_fail():
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.pelgrom_fit([1.0], [1.0], [1])
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.pelgrom_fit([1.0, 2.0], [1.0], [200, 200])
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.pelgrom_fit([1.0], [float("nan")], [200])
    with pytest.raises(pelgrom.PelgromError):
        pelgrom.sigma_band(1.0, 0)


def test_predict_sigma_vt():
    coefficients = {"nmos": {"avt_pooled_mv_um": 5.5, "avt_mv_um": 4.0}}
    assert pelgrom.predict_sigma_vt(coefficients, "nmos", 2.5, 0.35) == pytest.approx(5.5 / math.sqrt(0.875))
    with pytest.raises(pelgrom.PelgromError, match="hold no pmos"):
        pelgrom.predict_sigma_vt(coefficients, "pmos", 2.5, 0.35)
    with pytest.raises(pelgrom.PelgromError, match="not a positive number"):
        pelgrom.predict_sigma_vt({"nmos": {"avt_pooled_mv_um": "x"}}, "nmos", 2.5, 0.35)


# ---------------------------------------------------------------- limits and bad inputs

def test_pelgrom_error_is_a_value_error():
    assert issubclass(pelgrom.PelgromError, ValueError)


@pytest.mark.parametrize("w,l", [(0.145, 0.5), (1.0, 0.125), (10.005, 0.5), (1.0, 10.005)])
def test_geometry_just_past_a_kit_limit_fails(w, l):
    with pytest.raises(pelgrom.PelgromError, match="the kit's m"):
        pelgrom.check_geometry(w, l)


@pytest.mark.parametrize("w,l", [(0.15, 0.13), (10.0, 10.0)])
def test_geometry_at_the_kit_limits_passes(w, l):
    pelgrom.check_geometry(w, l)


def test_geometry_below_minimum_fails_before_any_run(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="below the kit's minimum"):
        pelgrom.predict_sigma_vt({"nmos": {"avt_pooled_mv_um": 5.5}}, "nmos", 0.1, 0.13)
    with pytest.raises(pelgrom.PelgromError, match="below the kit's minimum"):
        pelgrom.fit(None, None, tmp_path, devices=("nmos",), geometries=((0.1, 0.13),), seeds={"nmos": (1,)})
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("pairs", [1, 401])
def test_pairs_just_past_a_limit_fail(pairs):
    with pytest.raises(pelgrom.PelgromError, match="pairs"):
        pelgrom.check_pairs(pairs)


@pytest.mark.parametrize("pairs", [2, 400])
def test_pairs_at_the_limits_pass(pairs):
    pelgrom.check_pairs(pairs)


@pytest.mark.parametrize("name", ["nmos3", "sg13_lv_nmos", "", None])
def test_unknown_device_fails(name):
    with pytest.raises(pelgrom.PelgromError, match="unknown device"):
        pelgrom.model_of(name)
    with pytest.raises(pelgrom.PelgromError, match="unknown device"):
        pelgrom.predict_sigma_vt({"nmos": {"avt_pooled_mv_um": 5.5}}, name, 1.0, 1.0)


def test_kit_nokit_fails(capsys):
    with pytest.raises(kitmod.KitError, match="nokit"):
        kitmod.load_kit("nokit")
    assert pelgrom.main(["--kit", "nokit", "--out", "/nonexistent/never"]) == 1
    assert "nokit" in capsys.readouterr().err


def _wrdata(path, names, rows, scale=VGS):
    head = " v-sweep " + " ".join(names) + "\n"
    body = "".join(" " + " ".join(f"{value:.12e}" for value in [scale[i], *row]) + "\n"
                   for i, row in enumerate(rows))
    path.write_text(head + body)


def test_wrdata_is_read(tmp_path):
    names = pelgrom.instance_names("pmos", 2)
    assert names == ["@n.x0.nsg13_lv_pmos[ids]", "@n.x1.nsg13_lv_pmos[ids]"]
    ids = np.c_[curve(0.35, 2e-4), curve(0.351, 2e-4)]
    _wrdata(tmp_path / "d.dat", names, ids)
    scale, got = pelgrom.read_wrdata(tmp_path / "d.dat", names, 241)
    assert np.allclose(scale, VGS) and np.allclose(got, ids, rtol=1e-11)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(pelgrom.PelgromError, match="no wrdata file"):
        pelgrom.read_wrdata(tmp_path / "none.dat", pelgrom.instance_names("nmos", 2), 241)


@pytest.mark.parametrize("garble", ["empty", "header", "rows", "word", "columns", "nan", "binary"])
def test_wrdata_garbled_fails(tmp_path, garble):
    names = pelgrom.instance_names("nmos", 2)
    path = tmp_path / "d.dat"
    ids = np.c_[curve(0.35, 2e-4), curve(0.351, 2e-4)]
    _wrdata(path, names, ids)
    lines = path.read_text().splitlines()

    if garble == "empty":
        path.write_text("")
    elif garble == "header":
        path.write_text("\n".join([lines[0].replace("x1.", "x2."), *lines[1:]]))
    elif garble == "rows":
        path.write_text("\n".join(lines[:-1]))
    elif garble == "word":
        lines[100] = lines[100].replace("e-", "x-", 1)
        path.write_text("\n".join(lines))
    elif garble == "columns":
        lines[100] = " ".join(lines[100].split()[:-1])
        path.write_text("\n".join(lines))
    elif garble == "nan":
        lines[100] = lines[100].split()[0] + " nan " + lines[100].split()[2]
        path.write_text("\n".join(lines))
    else:
        path.write_bytes(b"\xff\xfe\x00garble")

    with pytest.raises(pelgrom.PelgromError, match="wrdata|garbled|rows|finite"):
        pelgrom.read_wrdata(path, names, 241)


# ---------------------------------------------------------------- cross-check limit

def _cross_check(device, measured, predicted=10.0):
    return pelgrom.CrossCheck(device, predicted, measured, (measured * 0.9, measured * 1.1))


@pytest.mark.parametrize("measured", [11.51, 8.49])
def test_cross_check_just_past_15_percent_fails(measured):
    with pytest.raises(pelgrom.CrossCheckMiss, match="nmos"):
        pelgrom.check_cross_checks([_cross_check("nmos", measured)])


@pytest.mark.parametrize("measured", [11.49, 8.51])
def test_cross_check_just_inside_15_percent_passes(measured):
    pelgrom.check_cross_checks([_cross_check("nmos", measured)])


@pytest.mark.parametrize("order", [0, 1])
def test_cross_check_names_the_miss_in_both_orders(order):
    results = [_cross_check("nmos", 10.2), _cross_check("pmos", 12.0)]
    with pytest.raises(pelgrom.CrossCheckMiss) as e:
        pelgrom.check_cross_checks(results if order == 0 else results[::-1])
    assert "pmos" in str(e.value) and "nmos" not in str(e.value)
    assert len(e.value.results) == 2


def test_cross_check_seed_must_differ_from_the_fit(tmp_path):
    coefficients = {"nmos": {"avt_pooled_mv_um": 5.5, "geometries": [{"seed": 1901}]}}
    with pytest.raises(pelgrom.PelgromError, match="one of the fit's"):
        pelgrom.cross_check(coefficients, None, None, tmp_path, devices=("nmos",))


# ---------------------------------------------------------------- real Monte Carlo

@pytest.fixture(scope="module")
def corner(request):
    return load_spec(request.config.rootpath / "signoff" / "leesa.limits.toml").corner("tt")


def test_fixed_seed_gives_the_same_draws(tmp_path, corner):
    kit = kitmod.load_kit()
    first = pelgrom.measure("nmos", 1.0, 0.5, 5, 10, kit, corner, tmp_path / "a")
    again = pelgrom.measure("nmos", 1.0, 0.5, 5, 10, kit, corner, tmp_path / "b")
    other = pelgrom.measure("nmos", 1.0, 0.5, 6, 10, kit, corner, tmp_path / "c")
    assert first.pairs == 10 and len(first.dbeta_pct) == 10
    assert first.dvt_mv == again.dvt_mv
    assert first.dvt_mv != other.dvt_mv
    assert first.to_json(with_pairs=True)["dvt_mv"] == list(first.dvt_mv)


@pytest.fixture(scope="module")
def made(request):
    """build/gmid/pelgrom.json of `make gmid`: the fit (both devices, 4 geometries) and the cross-check."""
    path = request.config.rootpath / "build" / "gmid" / "pelgrom.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make gmid first (make gmid-check does both)")
    return json.loads(path.read_text())


@pytest.mark.xcheck
def test_cross_check_against_a_fresh_monte_carlo(made):
    """(c) sigma(dVT) of the fit at 2.5 x 0.35 um, not in the fit, against a fresh Monte Carlo."""
    for device in pelgrom.DEVICES:
        check = made["xcheck"][device]
        low, high = check["measured_band_mv"]
        print(f"pelgrom.xcheck.{device}: predicted {check['predicted_mv']:.3f} mV, "
              f"measured {check['measured_mv']:.3f} mV ({check['pairs']} pairs, 95 % band {low:.3f} to "
              f"{high:.3f} mV), miss {check['miss_pct']:+.1f} %")
        assert (check["w_um"], check["l_um"]) not in [(w, l) for w, l in pelgrom.GEOMETRIES_UM]
        assert low < check["measured_mv"] < high
        assert abs(check["measured_mv"] / check["predicted_mv"] - 1) <= pelgrom.CROSS_CHECK_TOLERANCE


@pytest.mark.xcheck
def test_output_json(made):
    data = made
    assert data["kit"].startswith("ihp-sg13g2")
    assert data["corner"]["name"] == "tt" and data["corner"]["section"] == "mos_tt_mismatch"
    assert data["command"].startswith("leesa gmid --mismatch-only")
    assert data["cpu_s"] > 0
    for device in pelgrom.DEVICES:
        entry = data["devices"][device]
        assert [geometry["seed"] for geometry in entry["geometries"]] == list(pelgrom.FIT_SEEDS[device])
        assert all(geometry["pairs"] == pelgrom.PAIRS for geometry in entry["geometries"])
        assert entry["pairs"] == pelgrom.PAIRS * len(pelgrom.GEOMETRIES_UM)
        low, high = entry["avt_band_mv_um"]
        assert low < entry["avt_pooled_mv_um"] < high
        assert data["xcheck"][device]["seed"] == pelgrom.CROSS_CHECK_SEEDS[device]
        print(f"pelgrom.{device}: A_VT {entry['avt_mv_um']:.3f} mV um (pooled {entry['avt_pooled_mv_um']:.3f}, "
              f"band {low:.3f} to {high:.3f}), {entry['pairs']} pairs")


# ---------------------------------------------------------------- the command's output

def _geometry(device, w, l, seed, spread):
    rng = np.random.default_rng(seed)
    return pelgrom.Geometry(device, w, l, seed, tuple(rng.normal(0, spread / math.sqrt(w * l), 50)),
                      tuple(rng.normal(0, 0.8 / math.sqrt(w * l), 50)), 0.4, 1e-4, 0.1, "")


def _fits():
    geometries = [_geometry(device, w, l, seed, avt) for device, avt in (("nmos", 5.3), ("pmos", 3.1))
                  for (w, l), seed in zip(pelgrom.GEOMETRIES_UM, pelgrom.FIT_SEEDS[device])]
    return {device: pelgrom.fit_device(device, geometries) for device in pelgrom.DEVICES}


def test_summary_prints_the_pooled_figure_inside_its_band():
    lines = pelgrom.summary_lines(_fits())
    values = dict(line.split(" = ") for line in lines if " = " in line)
    for device in pelgrom.DEVICES:
        for name, unit in (("avt", "mv_um"), ("abeta", "pct_um")):
            prefix = f"pelgrom.{device}.{name}"
            low, high = float(values[f"{prefix}_lo_{unit}"]), float(values[f"{prefix}_hi_{unit}"])
            assert low < float(values[f"{prefix}_pooled_{unit}"]) < high
            assert f"{prefix}_lsq_{unit}" in values


@pytest.mark.parametrize("lsq, outside", [(0.70, True), (0.86, False), (0.95, True)])
def test_summary_notes_a_least_squares_figure_outside_the_band(lsq, outside):
    abeta = pelgrom.Coefficient(lsq, 0.858, (0.818, 0.903), 796)
    fits = {"nmos": pelgrom.DeviceFit("nmos", pelgrom.Coefficient(5.3, 5.35, (5.1, 5.6), 796), abeta)}
    notes = [line for line in pelgrom.summary_lines(fits) if "note" in line]
    assert bool(notes) == outside
    if outside:
        assert "abeta" in notes[0] and "size with the pooled 0.8580" in notes[0]


def _stub_runs(monkeypatch, cross_check):
    monkeypatch.setattr(pelgrom, "fit", lambda *args, **kwargs: _fits())
    monkeypatch.setattr(pelgrom, "cross_check", cross_check)


def test_interrupted_mismatch_run_keeps_the_old_json(tmp_path, monkeypatch, request):
    old = tmp_path / "pelgrom.json"
    old.write_text('{"devices": {"nmos": {}}, "xcheck": {"nmos": {"ok": true}}}\n')
    before = old.read_text()

    def interrupted(*args, **kwargs):
        raise KeyboardInterrupt

    _stub_runs(monkeypatch, interrupted)
    spec = request.config.rootpath / "signoff" / "leesa.limits.toml"
    with pytest.raises(KeyboardInterrupt):
        pelgrom.main(["--mismatch-only", "--out", str(tmp_path), "--spec", str(spec)])
    assert old.read_text() == before
    assert [p.name for p in tmp_path.iterdir()] == ["pelgrom.json"]


def test_command_is_recorded_once(tmp_path, monkeypatch, request):
    from leesa import gmid

    _stub_runs(monkeypatch, lambda *args, **kwargs: [])
    spec = request.config.rootpath / "signoff" / "leesa.limits.toml"
    assert gmid.main(["--mismatch-only", "--out", str(tmp_path), "--spec", str(spec)]) == 0
    data = json.loads((tmp_path / "pelgrom.json").read_text())
    assert data["command"] == f"leesa gmid --mismatch-only --out {tmp_path} --spec {spec}"
    assert data["devices"]["nmos"]["size_with"].startswith("the pooled")
