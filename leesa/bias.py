"""Bias benches: leesa_bias with four leesa_colsel and leesa_csa in the equalization state."""

from __future__ import annotations

import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import benchargs, netlist, ngspice
from .sizes import Sizes, SizesError
from .spec import Corner, SpecError, load_spec

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "bias"
CELLS = ("leesa_colsel", "leesa_csa", "leesa_bias")
LINE_PF = 4.0
PRECHARGE = 0.8          # unselected bitlines, as a fraction of VDD
K_PAIR = 8               # MN2 over MN1
BOLTZMANN_Q = 8.617333e-5

# VDD ramps: rise time, print step and end of the run
RAMPS = {"fast": (50e-12, 0.2e-9, 4e-6), "slow": (10e-6, 5e-9, 14e-6)}
STARTED = 0.5            # a reference current under this share of the hand calculation never started
SETTLED = 0.02           # a final current further than this from the operating point has not settled

MC_SEED = 2000
EQ_AIM = 0.85            # the sizer's aim, as a share of the eq_current limit

EQ_EXPECT = ["eq.current_ua", "eq.bias_ua", "eq.colsel0_ua", "eq.colsel1_ua", "eq.colsel2_ua",
             "eq.colsel3_ua", "eq.csa_ua", "eq.reference_ua", "eq.load_ua", "eq.sink_ua", "eq.small_ua",
             "eq.kick_ua", "eq.dl_v", "eq.dlb_v", "eq.vdl_v", "eq.vref_v", "eq.vbp_v", "eq.vbn_v", "eq.vbl_v",
             "eq.a_v", "eq.bl_v", "eq.c_v", "eq.x_v", "eq.core_gm_us", "eq.resistor_ohm",
             "eq.m3_vdss_v", "eq.sink_vdss_v", "eq.pull_ua"]
SPARE_M3 = 0.05          # V_DL <= V_A - V_SD,sat(M3) - this
SPARE_SINK = 0.05        # V_DL >= V_DS,sat(sink) + this
HOLD_STEP = "0.5n"        # the limit cycle at ss_cold is damped away with 5 ns steps
STARTUP_EXPECT = ["startup.op_ua", "startup.final_ua", "startup.t90_s", "startup.dl_v", "startup.vdl_v"]


class BiasError(RuntimeError):
    """A bench result that can't be judged."""


@dataclass
class Bench:
    corner: Corner
    kit: kitmod.Kit
    sizes: Sizes
    work: Path

    def run(self, deck: str, name: str, expect: list[str], more: dict | None = None,
            seed: int | None = None, section: str | None = None) -> dict[str, float]:
        params = {"vdd": self.corner.vdd, "vpre": round(PRECHARGE * self.corner.vdd, 4),
                  "cline": f"{LINE_PF:g}p", "tramp": "1n", "tstep": "1n", "tstop": "1n"}
        params.update(more or {})
        cells = "".join(netlist.subckt(cell, self.sizes) for cell in CELLS)
        return ngspice.run_deck(BENCHES / deck, self.work / self.corner.name / name, self.kit,
                                self.corner.process, self.corner.temp, params, expect,
                                extra={"cells.inc": cells, "column.inc": (BENCHES / "column.inc").read_text()},
                                seed=seed, section=section)


# Judgements

def startup_faults(op_ua: float, final_ua: float, t90_s: float, hand_ua: float) -> list[str]:
    """What is wrong with one start-up run; empty when it started and settled. The hand
    calculation holds in either state of the reference, so it tells a run that stays near zero
    even when the operating point sits there too."""
    for name, value in (("operating point", op_ua), ("final current", final_ua), ("t90", t90_s),
                        ("hand calculation", hand_ua)):
        if not math.isfinite(value):
            raise BiasError(f"start-up: {name} is {value}")
    if hand_ua <= 0:
        raise BiasError(f"start-up: hand calculation of {hand_ua} uA")
    faults = []
    if op_ua < STARTED * hand_ua:
        faults.append(f"operating point near zero: {op_ua:.4g} uA against {hand_ua:.4g} uA by hand")
    if final_ua < STARTED * hand_ua:
        faults.append(f"stays near zero: {final_ua:.4g} uA against {hand_ua:.4g} uA by hand")
    elif abs(final_ua - op_ua) > SETTLED * max(op_ua, final_ua):
        faults.append(f"not settled: {final_ua:.4g} uA against {op_ua:.4g} uA at the operating point")
    if t90_s <= 0:
        faults.append(f"t90 of {t90_s:g} s")
    return faults


def spread(values: dict[str, float]) -> tuple[str, str, float]:
    """The corners of the least and the greatest value, and greatest over least."""
    if not values:
        raise BiasError("spread of no values")
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    if values[least] <= 0:
        raise BiasError(f"spread: {least} has {values[least]}")
    return least, greatest, values[greatest] / values[least]


def eq_margins(currents: dict[str, float], limit_ua: float) -> dict[str, float]:
    """Each corner's spare against the limit in uA; negative is a miss."""
    return {corner: limit_ua - current for corner, current in currents.items()}


def dl_window(eq: dict[str, float]) -> tuple[float, float]:
    """The lowest and highest data-line level that keep the sink and M3 saturated with spare."""
    return eq["eq.sink_vdss_v"] + SPARE_SINK, eq["eq.a_v"] - eq["eq.m3_vdss_v"] - SPARE_M3


def sigma(samples: list[float]) -> tuple[float, float]:
    if len(samples) < 2:
        raise BiasError(f"{len(samples)} samples, too few for a sigma")
    return statistics.fmean(samples), statistics.stdev(samples)


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_Q * (temp_c + 273.15)


def hand_reference(temp_c: float, slope: float, resistor_ohm: float, ratio: int = K_PAIR) -> float:
    """U in uA from the beta multiplier in weak inversion: n U_T ln(K) across the resistor."""
    return slope * thermal_voltage(temp_c) * math.log(ratio) / resistor_ohm * 1e6


# Runs

def corner_runs(bench: Bench, hold: bool = False) -> dict:
    out = {"eq": bench.run("eq.sp", "eq", EQ_EXPECT)}
    if hold:
        out["hold"] = bench.run("hold.sp", "hold", ["hold.swing_mv"], {"tmax": HOLD_STEP})
    for ramp, (rise, step, stop) in RAMPS.items():
        out[f"startup_{ramp}"] = bench.run("startup.sp", f"startup-{ramp}", STARTUP_EXPECT,
                                           {"tramp": f"{rise:g}", "tstep": f"{step:g}", "tstop": f"{stop:g}"})
    return out


def mc_run(bench: Bench, seed: int) -> dict[str, float]:
    return bench.run("eq.sp", f"mc-{seed}", EQ_EXPECT, seed=seed,
                     section=f"mos_{bench.corner.process}_mismatch")


def slope_factor(eq: dict[str, float], temp_c: float) -> float:
    """n of MN1 from its gm/ID at the operating point."""
    return eq["eq.reference_ua"] / (eq["eq.core_gm_us"] * thermal_voltage(temp_c))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leesa bias", description=__doc__)
    benchargs.add(parser, "build/bias")
    parser.add_argument("--limits", default="signoff/leesa.limits.toml", help="the eq_current limit")
    parser.add_argument("--mc", type=int, default=0, help="Monte Carlo samples at tt")
    parser.add_argument("--hold", action="store_true", help="hold the equalization state 40 us after a kick")
    args = parser.parse_args(argv)

    try:
        kit, sizes, corners = benchargs.load(args)
        limits = load_spec(args.limits)
    except (kitmod.KitError, SpecError, SizesError) as e:
        print(f"bias: FAIL: {e}", file=sys.stderr)
        return 1
    work = Path(args.work)
    limit = next((row.max for row in limits.rows if row.name == "eq_current"), None)
    if limit is None:
        print(f"bias: FAIL: {args.limits} has no eq_current row", file=sys.stderr)
        return 1

    # Corners, then Monte Carlo at tt
    jobs = [("corner", corner, 0) for corner in corners]
    if args.mc:
        tt = next((c for c in corners if c.name == "tt"), None)
        if tt is None:
            print("bias: FAIL: Monte Carlo asked for, but the table has no tt", file=sys.stderr)
            return 1
        jobs += [("mc", tt, MC_SEED + k) for k in range(args.mc)]

    def one(job):
        kind, corner, seed = job
        bench = Bench(corner, kit, sizes, work)
        return corner_runs(bench, args.hold) if kind == "corner" else mc_run(bench, seed)

    try:
        with ngspice.Tally() as tally:
            results = ngspice.pool_map(one, jobs)
    except (ngspice.NgspiceError, OSError) as e:
        print(f"bias: FAIL: {e}", file=sys.stderr)
        return 1

    table = {"corners": {}, "mc": []}
    for (kind, corner, _), result in zip(jobs, results):
        if kind == "corner":
            table["corners"][corner.name] = result
        else:
            table["mc"].append(result)
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").write_text(json.dumps(table, indent=1, sort_keys=True))

    try:
        failed = report(table, corners, limit)
    except (BiasError, KeyError) as e:
        print(f"bias: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"bias.runs = {tally.count}")
    print(f"bias.cpu_s = {tally.cpu_s:.0f}")
    return 1 if failed else 0


def report(table: dict, corners: list[Corner], limit: float) -> int:
    """Print the figures; the count of start-up runs that failed."""
    failed = 0
    hands = {}
    for corner in corners:
        result = table["corners"][corner.name]
        eq = result["eq"]
        key = f"bias.{corner.name}"
        for name in ("current_ua", "bias_ua", "pull_ua", "colsel0_ua", "colsel1_ua", "csa_ua", "reference_ua",
                     "load_ua", "sink_ua", "small_ua", "dl_v", "vdl_v", "vref_v", "vbp_v"):
            print(f"{key}.eq.{name} = {eq['eq.' + name]:.4g}")
        if "hold" in result:
            print(f"{key}.hold.swing_mv = {result['hold']['hold.swing_mv']:.4g}")
        low, high = dl_window(eq)
        print(f"{key}.eq.dl_low_v = {low:.4g}")
        print(f"{key}.eq.dl_high_v = {high:.4g}")
        hand = hands[corner.name] = hand_reference(corner.temp, slope_factor(eq, corner.temp), eq["eq.resistor_ohm"])
        print(f"{key}.hand.reference_ua = {hand:.4g}")
        for ramp in RAMPS:
            run = result[f"startup_{ramp}"]
            faults = startup_faults(run["startup.op_ua"], run["startup.final_ua"], run["startup.t90_s"], hand)
            print(f"{key}.startup_{ramp}.final_ua = {run['startup.final_ua']:.4g}")
            print(f"{key}.startup_{ramp}.t90_ns = {run['startup.t90_s'] * 1e9:.4g}")
            print(f"{key}.startup_{ramp}.dl_v = {run['startup.dl_v']:.4g}")
            for fault in faults:
                print(f"bias: FAIL: {corner.name}, {ramp} ramp: {fault}", file=sys.stderr)
            failed += bool(faults)

    references = {c.name: table["corners"][c.name]["eq"]["eq.reference_ua"] for c in corners}
    least, greatest, ratio = spread(references)
    print(f"bias.spread.reference = {ratio:.4g}")
    print(f"bias.spread.least = {references[least]:.4g}")
    print(f"bias.spread.greatest = {references[greatest]:.4g}")
    currents = {c.name: table["corners"][c.name]["eq"]["eq.current_ua"] for c in corners}
    margins = eq_margins(currents, limit)
    worst = min(margins, key=margins.get)
    print(f"bias.eq.worst_margin_ua = {margins[worst]:.4g}")
    print(f"bias.eq.aim_margin_ua = {EQ_AIM * limit - currents[worst]:.4g}")

    # Hand calculation at tt
    if "tt" in hands:
        print(f"bias.hand.reference_ua = {hands['tt']:.4g}")
        print(f"bias.hand.ratio = {hands['tt'] / references['tt']:.4g}")

    if table["mc"]:
        for name in ("reference_ua", "sink_ua", "load_ua", "small_ua", "current_ua"):
            mean, sd = sigma([r["eq." + name] for r in table["mc"]])
            print(f"bias.mc.{name}.mean = {mean:.4g}")
            print(f"bias.mc.{name}.sigma = {sd:.4g}")
        mean, sd = sigma([r["eq.dl_v"] - r["eq.vdl_v"] for r in table["mc"]])
        print(f"bias.mc.dl_offset_v.mean = {mean:.4g}")
        print(f"bias.mc.dl_offset_v.sigma = {sd:.4g}")
    return failed
