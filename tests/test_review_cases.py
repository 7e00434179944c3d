"""Hand figures of the read path against their shortest simulations."""

import math

from leesa import kit, ngspice
from leesa.sizes import load
from leesa.spec import load_spec

from conftest import ROOT


def test_case1_share_of_step_at_one_ns(tmp_path):
    """Case 1: 4 pF on a data line, input diode at 15 uA, a 7.2 uA step: little reaches it in 1 ns.

    Hand figure: tau = C / gm, with gm <= 0.58 mS at 15 uA (gm/ID under 38.7 /V at 25 C),
    so tau >= 6.9 ns and at most 1 - exp(-1 / 6.9) = 13.5 % arrives in 1 ns.
    """
    corner = load_spec(ROOT / "signoff" / "leesa.limits.toml").corner("tt")
    device = load(ROOT / "design" / "sizes.toml").device("leesa_csa", "input")
    values = ngspice.run_deck(ROOT / "benches" / "review" / "case1_diode_step.sp", tmp_path, kit.load_kit(),
                              corner.process, corner.temp,
                              {"vdd": corner.vdd, "ibias": "15u", "istep": "7.2u", "cdl": "4p",
                               "w": f"{device.w}u", "l": f"{device.l}u", "ng": device.ng},
                              ["case1_share_1ns", "case1_share_10ns"])
    print(values)
    hand_max = 1 - math.exp(-1 / 6.9)
    assert 0 < values["case1_share_1ns"] < hand_max
    assert values["case1_share_1ns"] < values["case1_share_10ns"] < 1
