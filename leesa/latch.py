"""Latch and timing benches: leesa_rslatch and leesa_scdc at each corner, C and D at the amplifier's levels."""

from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import benchargs, netlist, ngspice
from .bias import LINE_PF, PRECHARGE
from .sizes import Sizes, SizesError
from .spec import Corner, SpecError

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "latch"
COLUMN = Path(__file__).resolve().parent.parent / "benches" / "bias" / "column.inc"
LEVEL_CELLS = ("leesa_colsel", "leesa_csa", "leesa_bias")
CELL_DECKS = ("leesa_rslatch", "leesa_scdc")

# Bench conditions
EDGE = "62.5p"
DOUT_LOAD = "10f"        # DOUT's load
EQ_LOAD = "20f"          # EQ's load: four conveyor equalizers, the amplifier's and the wiring
EQ_RAMP = "0.5n"         # C and D back to the idle level after a read
TRIP_SLOPE = "100n"      # the trip run's ramp of one output, from the equalized level
CYCLE = "10n"
# VDD ramps of the EQ bench and the largest time step of each. The slow ramp's run would take
# minutes at the fast one's step, so it is judged on what EQ and DOUT do, and its edge times are
# not printed.
RAMPS = {"fast": ("50p", "20p"), "slow": ("10u", "0.2n")}

# What the cells must do
TRIP_SPARE = 0.100       # the detector's trip at least this far under the equalized level, V
RAIL = 0.1               # a logic level within this share of VDD of its rail
STATIC_UA = 0.5          # no static path: supply current with EN low, or in the equalization state

LEVELS = ["levels.c_eq_v", "levels.d_eq_v", "levels.c_idle_v", "levels.d_idle_v", "levels.dl_v", "levels.vbl_v"]
RSLATCH_STATIC = ["rslatch.static_eq_na", "rslatch.static_idle_na", "rslatch.static_sensed_na",
                  "rslatch.static_held_v"]
RSLATCH_DELAY = ["rslatch.delay_rise_ns", "rslatch.delay_fall_ns", "rslatch.dout_before_rise_v",
                 "rslatch.dout_after_rise_v", "rslatch.dout_before_fall_v", "rslatch.dout_after_fall_v"]
RSLATCH_HOLD = ["rslatch.hold_droop1_mv", "rslatch.hold_droop0_mv", "rslatch.hold_end1_v", "rslatch.hold_end0_v"]
SCDC_STATIC = ["scdc.static_eq_na", "scdc.static_idle_na", "scdc.static_eq_state_eq_v",
               "scdc.static_idle_state_eq_v", "scdc.static_eq_state_scds_v", "scdc.static_idle_state_scds_v"]
SCDC_TRIP = ["scdc.stay_scds_a_v", "scdc.stay_scds_b_v", "scdc.stay_en_a_v", "scdc.stay_en_b_v",
             "scdc.stay_eq_a_v", "scdc.stay_eq_b_v", "scdc.trip_c_v", "scdc.trip_d_v"]
SCDC_DELAY = ["scdc.delay_a_ns", "scdc.delay_b_ns", "scdc.eq_reset_a_ns", "scdc.eq_reset_b_ns"]
READS = (0, 1, 3)        # access 2 of the EQ bench is the write
SCDC_EQ = (["scdc.eq_powerup_max_v", "scdc.eq_first_v", "scdc.write_eq_max_v", "scdc.write_eq_start_v"]
           + [f"scdc.read{k}_{name}" for k in READS for name in ("set_ns", "reset_ns", "eq_end_v", "dout_v")])
DOUT_AFTER = {0: 1, 1: 0, 3: 1}   # DOUT after each read of the EQ bench


class LatchError(RuntimeError):
    """A bench result that can't be judged."""


@dataclass
class Bench:
    corner: Corner
    kit: kitmod.Kit
    sizes: Sizes
    work: Path

    def run(self, deck: str, name: str, expect: list[str], params: dict) -> dict[str, float]:
        cells = "".join(netlist.subckt(cell, self.sizes) for cell in LEVEL_CELLS + CELL_DECKS)
        extra = {"cells.inc": cells, "column.inc": COLUMN.read_text(),
                 "scdc_prologue.inc": (BENCHES / "scdc_prologue.inc").read_text()}
        return ngspice.run_deck(BENCHES / deck, self.work / self.corner.name / name, self.kit,
                                self.corner.process, self.corner.temp, params, expect, extra=extra)


def cell_params(corner: Corner, levels: dict[str, float]) -> dict:
    """The parameters of the cell decks: the corner's supply and the amplifier's levels."""
    return {"vdd": corner.vdd, "ceq": round(levels["levels.c_eq_v"], 4),
            "cidle": round(levels["levels.c_idle_v"], 4), "clow": round(levels["levels.dl_v"], 4),
            "vbl": round(levels["levels.vbl_v"], 4), "tedge": EDGE, "cout": DOUT_LOAD, "ceqload": EQ_LOAD,
            "teq": EQ_RAMP, "tslope": TRIP_SLOPE, "tcyc": CYCLE}


def levels_run(bench: Bench) -> dict[str, float]:
    corner = bench.corner
    return bench.run("levels.sp", "levels", LEVELS,
                     {"vdd": corner.vdd, "vpre": round(PRECHARGE * corner.vdd, 4), "cline": f"{LINE_PF:g}p",
                      "tramp": "1n"})


def cell_jobs(levels: dict[str, float], corner: Corner) -> list[tuple[str, str, list[str], dict]]:
    """The cell decks of one corner as (result key, deck, expected figures, parameters)."""
    params = cell_params(corner, levels)
    jobs = [(deck, f"{deck}.sp", expect, params)
            for deck, expect in (("rslatch_static", RSLATCH_STATIC), ("rslatch_delay", RSLATCH_DELAY),
                                 ("rslatch_hold", RSLATCH_HOLD), ("scdc_static", SCDC_STATIC),
                                 ("scdc_trip", SCDC_TRIP), ("scdc_delay", SCDC_DELAY))]
    for ramp, (rise, step) in RAMPS.items():
        jobs.append((f"scdc_eq_{ramp}", "scdc_eq.sp", SCDC_EQ, {**params, "tramp": rise, "tmax": step}))
    return jobs


def run_corners(benches: list[Bench], only: tuple[str, ...] = ()) -> dict[str, dict]:
    """Every deck of every bench's corner on one pool, the levels first; ONLY picks some cell decks."""
    levels = ngspice.pool_map(levels_run, benches)
    table = {bench.corner.name: {"levels": lv} for bench, lv in zip(benches, levels)}
    jobs = [(bench, job) for bench, lv in zip(benches, levels) for job in cell_jobs(lv, bench.corner)
            if not only or job[0] in only]
    results = ngspice.pool_map(lambda item: item[0].run(item[1][1], item[1][0], item[1][2], item[1][3]), jobs)
    for (bench, job), result in zip(jobs, results):
        table[bench.corner.name][job[0]] = result
    return table


# Judgements

def equal_level(levels: dict[str, float]) -> float:
    """The equalized level of C and D. The decks drive both outputs at C's levels, so C and D must
    agree within a millivolt in the equalization state and at rest."""
    for state in ("eq", "idle"):
        c, d = levels[f"levels.c_{state}_v"], levels[f"levels.d_{state}_v"]
        if abs(c - d) > 1e-3:
            raise LatchError(f"C and D are not equalized ({state}): {c:.4g} V and {d:.4g} V")
    return levels["levels.c_eq_v"]


def trip_figures(equalized: float, low: float, trip_c: float, trip_d: float) -> dict[str, float]:
    """The trip's distance under the equalized level and its height over the data-line level, in mV,
    each the worse of C and D. A trip of -1 (never) counts as a trip at 0 V."""
    trips = [max(trip, 0.0) for trip in (trip_c, trip_d)]
    return {"distance_mv": (equalized - max(trips)) * 1e3, "detect_mv": (min(trips) - low) * 1e3}


def scdc_faults(vdd: float, levels: dict, trip: dict, delay: dict, static: dict) -> list[str]:
    faults = []
    figures = trip_figures(equal_level(levels), levels["levels.dl_v"], trip["scdc.trip_c_v"], trip["scdc.trip_d_v"])
    if figures["distance_mv"] < TRIP_SPARE * 1e3:
        faults.append(f"trip only {figures['distance_mv']:.1f} mV under the equalized level")
    if figures["detect_mv"] <= 0:
        faults.append(f"trip {-figures['detect_mv']:.1f} mV under the data-line level, so a read never trips it")
    for side in "ab":
        if trip[f"scdc.stay_scds_{side}_v"] < (1 - RAIL) * vdd:
            faults.append(f"SCDS falls to {trip[f'scdc.stay_scds_{side}_v']:.3g} V while C and D are equalized")
        if trip[f"scdc.stay_en_{side}_v"] > RAIL * vdd:
            faults.append(f"EN rises to {trip[f'scdc.stay_en_{side}_v']:.3g} V while C and D are equalized")
        if trip[f"scdc.stay_eq_{side}_v"] < (1 - RAIL) * vdd:
            faults.append(f"EQ falls to {trip[f'scdc.stay_eq_{side}_v']:.3g} V while C and D are equalized")
        if delay[f"scdc.delay_{side}_ns"] <= 0:
            faults.append(f"EN never rises after output {side} leaves the equalized level")
        if delay[f"scdc.eq_reset_{side}_ns"] <= 0:
            faults.append(f"EQ never falls after output {side} leaves the equalized level")
    for state in ("eq", "idle"):
        if static[f"scdc.static_{state}_na"] > STATIC_UA * 1e3:
            faults.append(f"{static[f'scdc.static_{state}_na']:.4g} nA in the {state} state")
    if static["scdc.static_eq_state_eq_v"] < (1 - RAIL) * vdd:
        faults.append("EQ not set in the equalization state of the static bench")
    if static["scdc.static_idle_state_eq_v"] > RAIL * vdd:
        faults.append("EQ not reset in the idle state of the static bench")
    return faults


def sequence_faults(vdd: float, run: dict) -> list[str]:
    faults = []
    if run["scdc.eq_powerup_max_v"] > vdd / 2:
        faults.append(f"EQ rises to {run['scdc.eq_powerup_max_v']:.3g} V during power-up")
    if run["scdc.eq_first_v"] > RAIL * vdd:
        faults.append(f"EQ at {run['scdc.eq_first_v']:.3g} V at the first access")
    if run["scdc.write_eq_max_v"] > RAIL * vdd:
        faults.append(f"EQ rises to {run['scdc.write_eq_max_v']:.3g} V while WE is high")
    for k in READS:
        if run[f"scdc.read{k}_set_ns"] <= 0:
            faults.append(f"read {k}: ATD does not set EQ")
        if run[f"scdc.read{k}_reset_ns"] <= 0:
            faults.append(f"read {k}: the SCDS fall does not reset EQ")
        if run[f"scdc.read{k}_eq_end_v"] > RAIL * vdd:
            faults.append(f"read {k}: EQ at {run[f'scdc.read{k}_eq_end_v']:.3g} V at the end of the cycle")
        want = DOUT_AFTER[k] * vdd
        if abs(run[f"scdc.read{k}_dout_v"] - want) > RAIL * vdd:
            faults.append(f"read {k}: DOUT at {run[f'scdc.read{k}_dout_v']:.3g} V, {DOUT_AFTER[k]} expected")
    return faults


def rslatch_faults(vdd: float, static: dict, delay: dict, hold: dict) -> list[str]:
    faults = []
    for state in ("eq", "idle", "sensed"):
        if static[f"rslatch.static_{state}_na"] > STATIC_UA * 1e3:
            faults.append(f"{static[f'rslatch.static_{state}_na']:.4g} nA with EN low, C and D {state}")
    if static["rslatch.static_held_v"] < (1 - 2 * RAIL) * vdd:
        faults.append("the static bench's two latches do not hold opposite values")
    for edge, before, after in (("rise", 0, 1), ("fall", 1, 0)):
        if abs(delay[f"rslatch.dout_before_{edge}_v"] - before * vdd) > RAIL * vdd:
            faults.append(f"DOUT not at {before} before the {edge}")
        if abs(delay[f"rslatch.dout_after_{edge}_v"] - after * vdd) > RAIL * vdd:
            faults.append(f"DOUT not at {after} after the {edge}")
        if delay[f"rslatch.delay_{edge}_ns"] <= 0:
            faults.append(f"DOUT never crosses VDD/2 on its {edge}")
    for value in (1, 0):
        if hold[f"rslatch.hold_droop{value}_mv"] > RAIL * vdd * 1e3:
            faults.append(f"DOUT at {value} moves {hold[f'rslatch.hold_droop{value}_mv']:.4g} mV while held")
        if abs(hold[f"rslatch.hold_end{value}_v"] - value * vdd) > RAIL * vdd:
            faults.append(f"DOUT loses its {value} through the equalization")
    return faults


def worst(values: dict[str, float], greatest: bool) -> str:
    """The corner of the greatest (or least) value."""
    if not values:
        raise LatchError("worst of no values")
    return (max if greatest else min)(values, key=values.get)


def report(table: dict, corners: list[Corner]) -> list[str]:
    """Print the figures; every fault, as 'corner: fault'."""
    faults = []
    delays, trips, latch_delays = {}, {}, {}
    for corner in corners:
        result = table[corner.name]
        vdd = corner.vdd
        key = f"latch.{corner.name}"
        levels = result["levels"]
        for name in ("c_eq_v", "c_idle_v", "dl_v", "vbl_v"):
            print(f"{key}.levels.{name} = {levels['levels.' + name]:.4g}")

        # RS latch
        static, delay, hold = result["rslatch_static"], result["rslatch_delay"], result["rslatch_hold"]
        latch_static = max(static[f"rslatch.static_{s}_na"] for s in ("eq", "idle", "sensed"))
        latch_delays[corner.name] = max(delay["rslatch.delay_rise_ns"], delay["rslatch.delay_fall_ns"])
        print(f"{key}.rslatch.static_na = {latch_static:.4g}")
        print(f"{key}.rslatch.delay_rise_ns = {delay['rslatch.delay_rise_ns']:.4g}")
        print(f"{key}.rslatch.delay_fall_ns = {delay['rslatch.delay_fall_ns']:.4g}")
        print(f"{key}.rslatch.hold_droop_mv = {max(hold['rslatch.hold_droop1_mv'], hold['rslatch.hold_droop0_mv']):.4g}")
        faults += [f"{corner.name}: rslatch: {f}" for f in rslatch_faults(vdd, static, delay, hold)]

        # Detector and timing cell
        trip, sdelay, sstatic = result["scdc_trip"], result["scdc_delay"], result["scdc_static"]
        figures = trip_figures(equal_level(levels), levels["levels.dl_v"], trip["scdc.trip_c_v"],
                               trip["scdc.trip_d_v"])
        trips[corner.name] = figures["distance_mv"]
        delays[corner.name] = max(sdelay["scdc.delay_a_ns"], sdelay["scdc.delay_b_ns"])
        print(f"{key}.scdc.trip_c_v = {trip['scdc.trip_c_v']:.4g}")
        print(f"{key}.scdc.trip_d_v = {trip['scdc.trip_d_v']:.4g}")
        print(f"{key}.scdc.trip_distance_mv = {figures['distance_mv']:.4g}")
        print(f"{key}.scdc.trip_over_dl_mv = {figures['detect_mv']:.4g}")
        print(f"{key}.scdc.delay_c_ns = {sdelay['scdc.delay_a_ns']:.4g}")
        print(f"{key}.scdc.delay_d_ns = {sdelay['scdc.delay_b_ns']:.4g}")
        print(f"{key}.scdc.eq_reset_ns = {max(sdelay['scdc.eq_reset_a_ns'], sdelay['scdc.eq_reset_b_ns']):.4g}")
        print(f"{key}.scdc.static_eq_na = {sstatic['scdc.static_eq_na']:.4g}")
        print(f"{key}.scdc.static_idle_na = {sstatic['scdc.static_idle_na']:.4g}")
        faults += [f"{corner.name}: scdc: {f}" for f in scdc_faults(vdd, levels, trip, sdelay, sstatic)]
        for ramp in RAMPS:
            run = result[f"scdc_eq_{ramp}"]
            print(f"{key}.scdc.{ramp}.eq_powerup_max_v = {run['scdc.eq_powerup_max_v']:.4g}")
            print(f"{key}.scdc.{ramp}.write_eq_max_v = {run['scdc.write_eq_max_v']:.4g}")
            faults += [f"{corner.name}: scdc, {ramp} ramp: {f}" for f in sequence_faults(vdd, run)]
            if ramp != "fast":
                continue
            print(f"{key}.scdc.{ramp}.write_eq_start_v = {run['scdc.write_eq_start_v']:.4g}")
            for k in READS:
                print(f"{key}.scdc.{ramp}.read{k}_set_ns = {run[f'scdc.read{k}_set_ns']:.4g}")
                print(f"{key}.scdc.{ramp}.read{k}_reset_ns = {run[f'scdc.read{k}_reset_ns']:.4g}")

    slow = worst(delays, greatest=True)
    near = worst(trips, greatest=False)
    latch = worst(latch_delays, greatest=True)
    print(f"latch.worst.scdc_delay_ns = {delays[slow]:.4g}")
    print(f"latch.worst.trip_distance_mv = {trips[near]:.4g}")
    print(f"latch.worst.rslatch_delay_ns = {latch_delays[latch]:.4g}")
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leesa latch", description=__doc__)
    benchargs.add(parser, "build/latch")
    args = parser.parse_args(argv)

    try:
        kit, sizes, corners = benchargs.load(args)
    except (kitmod.KitError, SpecError, SizesError) as e:
        print(f"latch: FAIL: {e}", file=sys.stderr)
        return 1
    work = Path(args.work)

    try:
        with ngspice.Tally() as tally:
            table = run_corners([Bench(corner, kit, sizes, work) for corner in corners])
    except (ngspice.NgspiceError, OSError) as e:
        print(f"latch: FAIL: {e}", file=sys.stderr)
        return 1
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").write_text(json.dumps(table, indent=1, sort_keys=True))

    try:
        faults = report(table, corners)
    except (LatchError, KeyError) as e:
        print(f"latch: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"latch.runs = {tally.count}")
    print(f"latch.cpu_s = {tally.cpu_s:.0f}")
    for fault in faults:
        print(f"latch: FAIL: {fault}", file=sys.stderr)
    return 1 if faults else 0
