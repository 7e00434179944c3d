"""Cross-checks of the gm/ID tables of `make gmid` (build/gmid), each printing both numbers.

(a) a lookup at an off-grid point (W = 2.5 um, L and VGS between grid points) against a direct
    ngspice operating point of that device: within 2 % for ID and gm;
(b) gm of the table against the finite difference of the table's ID: within 2 %;
(d) the noise density at an off-grid point against a .noise run of one device: within 10 %;
(e) cgg of the table (intrinsic plus overlap) against the gate's AC capacitance: within 2 %.
A missing table, or one that is not of the set that build/gmid/set.json names, fails: run
`make gmid` first (`make gmid-check` does both).
"""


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
def table(device: str, corner: str) -> gmid.Table:
    return gmid.lookup(TABLES, device, corner, ROOT / "signoff" / "leesa.limits.toml")


def rel(a: float, b: float) -> float:
    return abs(a - b) / abs(b)


@functools.lru_cache(maxsize=None)
def direct(device, corner, w, l, vgs, vds, vsb) -> dict:
    """One direct ngspice run of the device at the point, shared by the checks that need it."""
    work = ROOT / "build" / "gmid" / "xcheck"
    return gmid.measure_point(kit.load_kit(), device, SPEC.corner(corner), work, w, l, vgs, vds, vsb)


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS)
def test_a_lookup_against_direct_op(device, corner, w, l, vgs, vds, vsb):
    t = table(device, corner)
    d = direct(device, corner, w, l, vgs, vds, vsb)
    for q in ("id", "gm"):
        got = t.at(q, l, vds, vsb, vgs=vgs, w_um=w)
        print(f"gmid.xcheck.{device}.{corner}.{q}: table {got:.5g}, ngspice {d[q]:.5g}, {100 * rel(got, d[q]):.2f} %")
        assert rel(got, d[q]) <= 0.02, q


@pytest.mark.parametrize("device, corner", [("nmos", "tt"), ("pmos", "tt"), ("nmos", "ff_cold")])
def test_b_gm_against_finite_difference(device, corner):
    t = table(device, corner)
    l, vds, vgs, h = 0.5, 0.6, 0.5, 0.02
    gm = t.at("gm", l, vds, vgs=vgs)
    fd = (t.at("id", l, vds, vgs=vgs + h) - t.at("id", l, vds, vgs=vgs - h)) / (2 * h)
    print(f"gmid.xcheck.{device}.{corner}.gm: table {gm:.5g}, dID/dVGS {fd:.5g}, {100 * rel(gm, fd):.2f} %")
    assert rel(gm, fd) <= 0.02


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS)
def test_d_noise_against_noise_run(device, corner, w, l, vgs, vds, vsb):
    t = table(device, corner)
    d = direct(device, corner, w, l, vgs, vds, vsb)
    for q in ("noise_1meg", "noise_100meg"):
        got = t.at(q, l, vds, vsb, vgs=vgs, w_um=w)
        print(f"gmid.xcheck.{device}.{corner}.{q}: table {got:.4g}, .noise {d[q]:.4g} A2/Hz, "
              f"{100 * rel(got, d[q]):.1f} %")
        assert rel(got, d[q]) <= 0.10, q


@pytest.mark.parametrize("device, corner, w, l, vgs, vds, vsb", POINTS[:2])
def test_e_cgg_against_ac(device, corner, w, l, vgs, vds, vsb):
    t = table(device, corner)
    d = direct(device, corner, w, l, vgs, vds, vsb)
    got = t.at("cgg", l, vds, vsb, vgs=vgs, w_um=w)
    print(f"gmid.xcheck.{device}.{corner}.cgg: table {got:.4g}, AC {d['cgg']:.4g} F, {100 * rel(got, d['cgg']):.2f} %")
    assert rel(got, d["cgg"]) <= 0.02


def test_id_per_um_rises_with_finger_width():
    """The reason for the width axis: ID per um of one finger, from direct runs, is not constant in W."""
    per_um = []
    for w in (1.0, 2.5, 8.0):
        d = direct("nmos", "tt", w, 0.25, 0.555, 0.6, 0.0)
        per_um.append(d["id"] / w)
        print(f"gmid.width.nmos.tt.w{w:g}.id_per_um_ua = {1e6 * d['id'] / w:.2f}")
    assert per_um[0] < per_um[1] < per_um[2]
    assert per_um[2] / per_um[0] > 1.2


def test_overlap_capacitance_is_in_cgg():
    """The model's intrinsic cgg misses the overlap capacitances; the table's cgg holds them."""
    t = table("nmos", "tt")
    d = direct("nmos", "tt", 1.0, 0.5, 0.6, 0.6, 0.0)
    got = t.at("cgg", 0.5, 0.6, vgs=0.6, w_um=1.0)
    print(f"gmid.overlap.nmos.tt.cgg_intrinsic_ff = {1e15 * d['cgg_intrinsic']:.4f}")
    print(f"gmid.overlap.nmos.tt.cgg_ac_ff = {1e15 * d['cgg']:.4f}")
    print(f"gmid.overlap.nmos.tt.cgg_table_ff = {1e15 * got:.4f}")
    assert d["cgg_intrinsic"] < 0.85 * d["cgg"]
    assert rel(got, d["cgg"]) <= 0.02
