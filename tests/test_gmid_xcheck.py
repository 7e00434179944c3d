"""Cross-checks of the gm/ID tables of `make gmid` (build/gmid) against fresh ngspice runs."""


import functools

import pytest

from leesa import gmid, kit
from leesa.spec import load_spec

from conftest import ROOT

pytestmark = pytest.mark.xcheck
TABLES = ROOT / "build" / "gmid"
SPEC = load_spec(ROOT / "signoff" / "leesa.limits.toml")
# Off-grid points: W between 2 and 4 um, L between grid lengths, VGS between 20 mV steps.
POINTS = [("nmos", "tt", 2.5, 0.32, 0.555, 0.6, 0.0),
          ("pmos", "tt", 2.5, 0.32, 0.555, 0.6, 0.0),
          ("nmos", "ss_cold", 2.5, 0.45, 0.47, 0.5, 0.1),
          ("pmos", "ff_hot", 2.5, 0.7, 0.65, 0.5, 0.3)]


@functools.lru_cache(maxsize=None)
def built_table(device: str, corner: str) -> gmid.Table:
    """The table of build/gmid, which must be of the set that its set.json names (run make gmid first)."""
    return gmid.lookup(TABLES, device, corner, ROOT / "signoff" / "leesa.limits.toml")


def relative_error(a: float, b: float) -> float:
    return abs(a - b) / abs(b)


@functools.lru_cache(maxsize=None)
def direct(device, corner, w, l, vgs, vds, vsb) -> dict:
    """One direct ngspice run of the device at the point, shared by the checks that need it."""
    work = ROOT / "build" / "gmid" / "xcheck"
    return gmid.measure_point(kit.load_kit(), device, SPEC.corner(corner), work, w, l, vgs, vds, vsb)


def compare_point(device, corner, w, l, vgs, vds, vsb, quantities, source, limit):
    """Each of QUANTITIES looked up in the table against a direct run at the point, within LIMIT."""
    table = built_table(device, corner)
    measured = direct(device, corner, w, l, vgs, vds, vsb)
    for quantity in quantities:
        got = table.at(quantity, l, vds, vsb, vgs=vgs, w_um=w)
        error = relative_error(got, measured[quantity])
        print(f"gmid.xcheck.{device}.{corner}.{quantity}: table {got:.5g}, {source} {measured[quantity]:.5g}, "
              f"{100 * error:.2f} %")
        assert error <= limit, quantity


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS)
def test_a_lookup_against_direct_op(device, corner, w, l, vgs, vds, vsb):
    """(a) ID and gm within 2 %."""
    compare_point(device, corner, w, l, vgs, vds, vsb, ("id", "gm"), "ngspice", 0.02)


@pytest.mark.parametrize("device, corner", [("nmos", "tt"), ("pmos", "tt"), ("nmos", "ff_cold")])
def test_b_gm_against_finite_difference(device, corner):
    """(b) gm against the table's own dID/dVGS within 2 %."""
    table = built_table(device, corner)
    l, vds, vgs, h = 0.5, 0.6, 0.5, 0.02
    gm = table.at("gm", l, vds, vgs=vgs)
    difference = (table.at("id", l, vds, vgs=vgs + h) - table.at("id", l, vds, vgs=vgs - h)) / (2 * h)
    print(f"gmid.xcheck.{device}.{corner}.gm: table {gm:.5g}, dID/dVGS {difference:.5g}, "
          f"{100 * relative_error(gm, difference):.2f} %")
    assert relative_error(gm, difference) <= 0.02


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS)
def test_d_noise_against_noise_run(device, corner, w, l, vgs, vds, vsb):
    """(d) Drain-current noise density against a .noise run within 10 %."""
    compare_point(device, corner, w, l, vgs, vds, vsb, ("noise_1meg", "noise_100meg"), ".noise", 0.10)


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS[:2])
def test_e_cgg_against_ac(device, corner, w, l, vgs, vds, vsb):
    """(e) cgg, intrinsic plus overlap, against the gate's AC capacitance within 2 %."""
    table = built_table(device, corner)
    measured = direct(device, corner, w, l, vgs, vds, vsb)
    got = table.at("cgg", l, vds, vsb, vgs=vgs, w_um=w)
    error = relative_error(got, measured["cgg"])
    print(f"gmid.xcheck.{device}.{corner}.cgg: table {got:.4g}, AC {measured['cgg']:.4g} F, "
          f"{100 * error:.2f} %")
    assert error <= 0.02


def test_id_per_um_rises_with_finger_width():
    """The reason for the width axis: ID per um of one finger, from direct runs, is not constant in W."""
    per_um = []
    for w in (1.0, 2.5, 8.0):
        measured = direct("nmos", "tt", w, 0.25, 0.555, 0.6, 0.0)
        per_um.append(measured["id"] / w)
        print(f"gmid.width.nmos.tt.w{w:g}.id_per_um_ua = {1e6 * measured['id'] / w:.2f}")
    assert per_um[0] < per_um[1] < per_um[2]
    assert per_um[2] / per_um[0] > 1.2


def test_overlap_capacitance_is_in_cgg():
    """The model's intrinsic cgg misses the overlap capacitances, and the table's cgg holds them."""
    table = built_table("nmos", "tt")
    measured = direct("nmos", "tt", 1.0, 0.5, 0.6, 0.6, 0.0)
    got = table.at("cgg", 0.5, 0.6, vgs=0.6, w_um=1.0)
    print(f"gmid.overlap.nmos.tt.cgg_intrinsic_ff = {1e15 * measured['cgg_intrinsic']:.4f}")
    print(f"gmid.overlap.nmos.tt.cgg_ac_ff = {1e15 * measured['cgg']:.4f}")
    print(f"gmid.overlap.nmos.tt.cgg_table_ff = {1e15 * got:.4f}")
    assert measured["cgg_intrinsic"] < 0.85 * measured["cgg"]
    assert relative_error(got, measured["cgg"]) <= 0.02
