"""The front-end study: three forms of conveyor and amplifier input on the same benches.

Each form is an include of benches/frontend that wraps its cells in one subcircuit, `frontend`.
At every corner we find the operating point, the input resistances and two reads that follow a
read of the opposite value, and at tt and ss_cold the offset over Monte Carlo samples.
"""

from __future__ import annotations

import argparse
import functools
import json
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import netlist, ngspice
from .sizes import Sizes, SizesError
from .sizes import load as load_sizes
from .spec import Corner, SpecError, load_spec

BENCHES = Path(__file__).resolve().parent.parent / "benches" / "frontend"
CAPACITANCES_PF = (1.0, 4.0)
CELL_CURRENTS_UA = (5.0, 20.0)
OFFSET_SAMPLES = {"tt": 30, "ss_cold": 10}
OFFSET_SEED = 1000
# Offset search, range in uA and halvings
# The wider range catches the samples that do not flip within 8 uA.
OFFSET_RANGES = {"8ua": (8.0, 8), "64ua": (64.0, 11)}
TIMING = {"tcyc": "10n", "tclk": "1n"}
LOOP_GAIN = 100.0
PRODUCT = "folded"            # the form that leesa_csa is built in


@dataclass(frozen=True)
class Form:
    name: str
    include: str
    loop: bool                    # a bench loop sets VBP in op.sp
    bias_cell: bool               # biased by leesa_bias, not by bench references
    share_sign: int               # sense of left - right for a read from BL
    decide_sign: int              # sense of C - D for a read from BL
    branch: tuple[str, str]       # the decision branch's two devices
    lines: tuple[str, str] = ("xcs.xm3", "xcs.xm4")
    devices: dict[str, str] = field(default_factory=dict)

COLSEL = {"switch": "xcs.xmsl", "load": "xcs.xmll", "m1": "xcs.xm1", "m3": "xcs.xm3"}
FORMS = {
    "baseline": Form("baseline", "baseline.inc", False, False, -1, 1, ("xsa.xmml", "xsa.xmmr"),
                     devices={"load": "xcs.xmll", "m1": "xcs.xm1", "m3": "xcs.xm3",
                              "input": "xsa.xmil"}),
    "folded": Form("folded", "folded.inc", False, True, 1, -1, ("xsa.xmil", "xsa.xmir"),
                   devices={**COLSEL, "sink": "xsa.xmsl", "input": "xsa.xmil", "upper": "xsa.xmll",
                            "eq": "xsa.xmeq"}),
    "comparator": Form("comparator", "comparator.inc", True, False, 1, 1, ("xsa.xmil", "xsa.xmir"),
                       devices={**COLSEL, "sink": "xsa.xmsl", "input": "xsa.xmil",
                                "upper": "xsa.xmll", "damp": "xsa.xmdp"}),
}


def _set_list(name: str, items: list[str]) -> str:
    return f"set {name} = ( {' '.join(items)} )"


@dataclass
class Bench:
    """What every run of one form at one corner shares."""
    form: Form
    corner: Corner
    kit: kitmod.Kit
    sizes: Sizes
    work: Path

    def params(self, **more) -> dict[str, float | str]:
        bias = self.sizes.bias
        load = self.sizes.device("leesa_colsel", "load")
        sink = self.sizes.device("leesa_csa", "sink")
        out = {"vdd": self.corner.vdd, "v_dl": bias["v_dl_v"],
               "i_load": f"{bias['i_load_ua']}u", "i_sink": f"{bias['i_sink_ua']}u",
               "w_load": f"{load.w:g}u", "l_load": f"{load.l:g}u", "ng_load": load.ng,
               "w_sink": f"{sink.w:g}u", "l_sink": f"{sink.l:g}u", "ng_sink": sink.ng,
               "share_sign": self.form.share_sign, "decide_sign": self.form.decide_sign,
               "loop_gain": 0.0, "vbp": self.corner.vdd / 2, **TIMING}
        out.update(more)
        return out

    def extra(self) -> dict[str, str]:
        cells = "".join(netlist.subckt(cell, self.sizes) for cell in ("leesa_colsel", "leesa_csa", "leesa_bias"))
        return {"cells.inc": cells, "form.inc": (BENCHES / self.form.include).read_text(),
                "timing.inc": (BENCHES / "timing.inc").read_text()}

    @functools.cached_property
    def models(self) -> dict[str, dict[str, str]]:
        texts = self.extra()
        return netlist.instance_models([texts["cells.inc"], texts["form.inc"]])

    def probe(self, path: str) -> str:
        """The kit device at PATH (cell.device) below the bench's xfe, as ngspice names it. The
        model comes from the form's own netlists, since one name is a PMOS in one form and an
        NMOS in another."""
        cell, device = path.split(".")
        model = self.models[self.models["frontend"][cell]][device]
        return f"n.xfe.{path}.n{model}"

    def folder(self, *parts: str) -> Path:
        return self.work / self.form.name / self.corner.name / "-".join(parts)

    def run(self, deck: str, folder: Path, params: dict, expect: list[str], init=(), seed=None,
            section=None) -> dict[str, float]:
        return ngspice.run_deck(BENCHES / deck, folder, self.kit, self.corner.process,
                                self.corner.temp, self.params(**params), expect,
                                extra=self.extra(), init=init, seed=seed, section=section)


def operating_point(bench: Bench) -> dict[str, float]:
    names = list(bench.form.devices)
    init = [_set_list("device_paths", [bench.probe(p) for p in bench.form.devices.values()]),
            _set_list("device_names", names)]
    expect = ["op.vbp_v", "op.dl_v", "op.vdl_v", "op.vref_v", "op.a_v", "op.bl_v", "op.p_v", "op.c_v",
              "op.supply_ua", "op.bias_ua"]
    for name in names:
        expect += [f"dev.{name}.{quantity}" for quantity in ("vds", "vgs", "vsb", "vdss", "ids", "gm", "gds")]
    gain = LOOP_GAIN if bench.form.loop else 0.0
    out = bench.run("op.sp", bench.folder("op"), {"loop_gain": gain}, expect, init=init)

    # Supply current, with leesa_bias's own but without bench references
    out["op.bias_ua"] *= 1e6
    out["op.supply_ua"] = out["op.supply_ua"] * 1e6 - (0.0 if bench.form.bias_cell else out["op.bias_ua"])
    return out


def margins(form: Form, vdd: float, op: dict[str, float]) -> dict[str, float]:
    """The read stack's headroom margins in volts, net of the required spares, so 0 or more is met."""
    def volts(name, quantity):
        return abs(op[f"dev.{name}.{quantity}"])

    out = {}
    if "switch" in form.devices:
        stack = volts("switch", "vds") + volts("load", "vdss") + volts("m1", "vgs") + volts("m3", "vgs")
    else:
        # The first build's load is a switch in triode, so its own drop counts.
        stack = volts("load", "vds") + volts("m1", "vgs") + volts("m3", "vgs")
    out["load"] = vdd - 0.1 - stack
    out["m1"] = volts("m1", "vds") - volts("m1", "vdss")
    out["m3"] = volts("m3", "vds") - volts("m3", "vdss") - 0.05
    if "sink" in form.devices:
        out["sink"] = volts("sink", "vds") - volts("sink", "vdss") - 0.05
    if "upper" in form.devices:
        out["input"] = volts("input", "vds") - volts("input", "vdss")
        out["upper"] = volts("upper", "vds") - volts("upper", "vdss")
    return out


def input_resistance(bench: Bench, vbp: float) -> dict[str, float]:
    expect = [f"rin.{at}.{state}" for at in ("bl", "dl") for state in ("high", "low")]
    return bench.run("ac.sp", bench.folder("ac"), {"vbp": vbp}, expect)


def hand_resistance(op: dict[str, float]) -> dict[str, float]:
    """Differential input resistances of the folded form with CLOCK high, from the op's
    small-signal figures. At the data lines each half is 1/(g_sink + (gm + gds) G / (G - gm + gds))
    with G = g_load + 2 g_eq, which is 1/gm - R_load when gds is small. At the bitlines each half
    is the conveyor's r = (gm3 + gds3 - (gm1 - gds1)(1 + gds3 R)) / ((gm3 + gds3)(gm1 + gds1)),
    R the half at the data lines, and with R = 0 it is the conveyor alone."""
    gm, gds = op["dev.input.gm"], op["dev.input.gds"]
    g_load = op["dev.upper.gds"] + 2 * op["dev.eq.gds"]
    data_line = 1.0 / (op["dev.sink.gds"] + (gm + gds) * g_load / (g_load - gm + gds))
    gm1, gds1 = op["dev.m1.gm"], op["dev.m1.gds"]
    gm3, gds3 = op["dev.m3.gm"], op["dev.m3.gds"]
    bitline = (gm3 + gds3 - (gm1 - gds1) * (1 + gds3 * data_line)) / ((gm3 + gds3) * (gm1 + gds1))
    return {"dl": 2 * data_line, "bl": 2 * bitline}


READ_FIGURES = ("share_fall", "share_late", "line_share_fall", "line_share_late", "cd_fall_v",
                "pq_fall_v", "delay_ns", "ab_mv")


def reads(bench: Bench, vbp: float, vpre: float, capacitance_pf: float, icell_ua: float) -> dict[str, float]:
    form = bench.form
    init = [f"set left = @{bench.probe(form.branch[0])}[ids]", f"set right = @{bench.probe(form.branch[1])}[ids]",
            f"set m3 = @{bench.probe(form.lines[0])}[ids]", f"set m4 = @{bench.probe(form.lines[1])}[ids]"]
    expect = [f"read{k}.{figure}" for k in (1, 2) for figure in READ_FIGURES]
    expect += [f"read{k}.cd_decided_v" for k in (1, 2, 3)]
    folder = bench.folder("read", f"{capacitance_pf:g}pf", f"{icell_ua:g}ua")
    return bench.run("read.sp", folder,
                     {"vbp": vbp, "vpre": vpre, "cbl": f"{capacitance_pf:g}p", "cdl": f"{capacitance_pf:g}p",
                      "icell": f"{icell_ua:g}u"}, expect, init=init)


def offset_sample(bench: Bench, vbp: float, vpre: float, seed: int, span: str = "8ua") -> float | None:
    """The bitline current in uA at which the decision flips, or None if it does not flip."""
    section = f"mos_{bench.corner.process}_mismatch"
    limit, steps = OFFSET_RANGES[span]
    out = bench.run("offset.sp", bench.folder("offset", span, f"{seed}"),
                    {"vbp": vbp, "vpre": vpre, "cbl": "4p", "cdl": "4p", "icell": "5u",
                     "range": limit, "steps": steps},
                    ["offset.flips", "offset.offset_ua"], seed=seed, section=section)
    return out["offset.offset_ua"] if out["offset.flips"] > 0.5 else None


def study_corner(form: Form, corner: Corner, kit: kitmod.Kit, sizes: Sizes, work: Path,
                 offsets: int) -> dict:
    bench = Bench(form, corner, kit, sizes, work)
    op = operating_point(bench)
    vbp, vpre = op["op.vbp_v"], op["op.bl_v"]
    result = {"op": op, "margins": margins(form, corner.vdd, op),
              "rin": input_resistance(bench, vbp), "reads": {}}
    for capacitance in CAPACITANCES_PF:
        for icell in CELL_CURRENTS_UA:
            result["reads"][f"{capacitance:g}pf-{icell:g}ua"] = reads(bench, vbp, vpre, capacitance, icell)
    if offsets:
        seeds = [OFFSET_SEED + k for k in range(offsets)]
        for span in OFFSET_RANGES:
            result[f"offset_{span}"] = {str(seed): offset_sample(bench, vbp, vpre, seed, span) for seed in seeds}
    return result


def offset_summary(samples: dict[str, float | None]) -> dict[str, float]:
    """Mean, sigma and |mean| + 3 sigma of the samples that flip, and how many did not."""
    flipped = [v for v in samples.values() if v is not None]
    out = {"samples": len(samples), "no_flip": len(samples) - len(flipped)}
    if len(flipped) >= 2:
        mean, sigma = statistics.fmean(flipped), statistics.stdev(flipped)
        out.update(mean_ua=mean, sigma_ua=sigma, three_sigma_ua=abs(mean) + 3 * sigma)
    return out


def _fixed(v: float, digits: int = 2) -> str:
    return f"{v:.{digits}f}"


def tables(results: dict, spec) -> str:
    """Markdown tables of a study's results.json, one set for each form."""
    out = []
    for form, by_corner in results.items():
        corners = [c.name for c in spec.corners if c.name in by_corner]

        # Operating point and input resistances
        # VBP only matters where a load of C and D hangs from it, and the bias column only where
        # leesa_bias is in the supply figure.
        shape = FORMS[form]
        out.append(f"### {form}\n")
        out.append("| corner | VBP, V | DL, mV | VDL, mV | VREF, mV | R_BL high | R_BL low | R_DL high | R_DL low | "
                   "supply, uA | bias, uA | margins, mV |")
        out.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for c in corners:
            result = by_corner[c]
            op, rin = result["op"], result["rin"]
            margin = ", ".join(f"{k} {v * 1e3:.0f}" for k, v in result["margins"].items())
            vbp = _fixed(op["op.vbp_v"]) if "upper" in shape.devices else "-"
            bias = _fixed(op["op.bias_ua"], 1) if shape.bias_cell else "-"
            out.append(f"| {c} | {vbp} | {1e3 * op['op.dl_v']:.0f} | {1e3 * op['op.vdl_v']:.0f} | "
                       f"{1e3 * op['op.vref_v']:.0f} | "
                       f"{rin['rin.bl.high'] / 1e3:.2f} k | {rin['rin.bl.low'] / 1e3:.2f} k | "
                       f"{rin['rin.dl.high'] / 1e3:.2f} k | {rin['rin.dl.low'] / 1e3:.2f} k | "
                       f"{_fixed(op['op.supply_ua'], 1)} | {bias} | {margin} |")
        out.append("")

        # Reads
        out.append("| corner | C | share at fall, % | 0.3 ns later, % | at DL, fall, % | at DL, 0.3 ns, % | "
                   "C - D at fall, mV | A - B at start, mV | delay 5 uA, ns | delay 20 uA, ns | right, of 6 |")
        out.append("|---|---|---|---|---|---|---|---|---|---|---|")
        for c in corners:
            for capacitance in CAPACITANCES_PF:
                five = by_corner[c]["reads"][f"{capacitance:g}pf-5ua"]
                twenty = by_corner[c]["reads"][f"{capacitance:g}pf-20ua"]
                right = sum(1 for read in (five, twenty) for k in (1, 2, 3)
                            if read[f"read{k}.cd_decided_v"] > spec.corner(c).vdd / 2)
                delays = [("-" if read[f"read{k}.delay_ns"] < 0 else _fixed(read[f"read{k}.delay_ns"]))
                          for read in (five, twenty) for k in (1, 2)]
                out.append(f"| {c} | {capacitance:g} pF | {100 * five['read1.share_fall']:.2f} | "
                           f"{100 * five['read1.share_late']:.2f} | {100 * five['read1.line_share_fall']:.1f} | "
                           f"{100 * five['read1.line_share_late']:.1f} | {1e3 * five['read2.cd_fall_v']:.3f} | "
                           f"{five['read2.ab_mv']:.4f} | "
                           f"{delays[0]} / {delays[1]} | {delays[2]} / {delays[3]} | {right} |")
        out.append("")

        # Offset
        for span in OFFSET_RANGES:
            rows = [(c, offset_summary(by_corner[c][f"offset_{span}"])) for c in corners
                    if f"offset_{span}" in by_corner[c]]
            if not rows:
                continue
            out.append(f"| corner | range | samples | no flip | mean, uA | sigma, uA | mean + 3 sigma, uA |")
            out.append("|---|---|---|---|---|---|---|")
            for c, summary in rows:
                stats = [summary.get(k) for k in ("mean_ua", "sigma_ua", "three_sigma_ua")]
                cells = " | ".join("-" if v is None else _fixed(v) for v in stats)
                out.append(f"| {c} | +-{OFFSET_RANGES[span][0]:g} uA | {summary['samples']} | "
                           f"{summary['no_flip']} | {cells} |")
            out.append("")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="leesa frontend", description=__doc__.split("\n\n")[0])
    parser.add_argument("--sizes", default="design/sizes.toml")
    parser.add_argument("--table", default="signoff/leesa.limits.toml")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--forms", default=",".join(FORMS))
    parser.add_argument("--corners", default="", help="comma-separated; every corner of the table if empty")
    parser.add_argument("--offset", action="store_true", help="Monte Carlo offset at tt and ss_cold")
    parser.add_argument("--tclk", default=TIMING["tclk"], help="time from the word-line rise to the CLOCK fall")
    parser.add_argument("--work", default="build/frontend")
    parser.add_argument("--tables", metavar="RESULTS", help="print the tables of a results.json and run nothing")
    args = parser.parse_args(argv)

    if args.tables:
        try:
            print(tables(json.loads(Path(args.tables).read_text()), load_spec(args.table)))
        except (OSError, ValueError, KeyError, SpecError) as e:
            print(f"frontend: FAIL: {args.tables}: {e}", file=sys.stderr)
            return 1
        return 0

    try:
        kit = kitmod.load_kit(args.kit)
        spec = load_spec(args.table)
        sizes = load_sizes(args.sizes)
        forms = [FORMS[f] for f in args.forms.split(",")]
        corners = [spec.corner(c) for c in args.corners.split(",")] if args.corners else list(spec.corners)
    except KeyError as e:
        print(f"frontend: FAIL: no form {e}", file=sys.stderr)
        return 1
    except (kitmod.KitError, SpecError, SizesError) as e:
        print(f"frontend: FAIL: {e}", file=sys.stderr)
        return 1

    work = Path(args.work)
    TIMING["tclk"] = args.tclk
    jobs = [(f, c) for f in forms for c in corners]

    def one(job):
        form, corner = job
        count = OFFSET_SAMPLES.get(corner.name, 0) if args.offset else 0
        return study_corner(form, corner, kit, sizes, work, count)

    try:
        with ngspice.Tally() as tally:
            results = ngspice.pool_map(one, jobs)
    except (ngspice.NgspiceError, OSError) as e:
        print(f"frontend: FAIL: {e}", file=sys.stderr)
        return 1

    table = {}
    for (form, corner), result in zip(jobs, results):
        table.setdefault(form.name, {})[corner.name] = result
        report(form, corner, result)
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.json").write_text(json.dumps(table, indent=1, sort_keys=True))
    print(f"frontend.runs = {tally.count}")
    print(f"frontend.cpu_s = {tally.cpu_s:.0f}")
    return 0


def report(form: Form, corner: Corner, result: dict) -> None:
    key = f"frontend.{form.name}.{corner.name}"
    op = result["op"]
    print(f"{key}.vbp_v = {op['op.vbp_v']:.4f}")
    print(f"{key}.dl_v = {op['op.dl_v']:.4f}")
    print(f"{key}.vdl_v = {op['op.vdl_v']:.4f}")
    print(f"{key}.vref_v = {op['op.vref_v']:.4f}")
    print(f"{key}.supply_ua = {op['op.supply_ua']:.2f}")
    print(f"{key}.bias_ua = {op['op.bias_ua']:.2f}")
    for name, v in result["margins"].items():
        print(f"{key}.margin.{name}_mv = {v * 1e3:.1f}")
    for name, v in result["rin"].items():
        if name != ngspice.CPU_KEY:
            print(f"{key}.{name}_ohm = {v:.0f}")
    if form.name == PRODUCT:
        for at, v in hand_resistance(op).items():
            print(f"{key}.rin.{at}.hand_ohm = {v:.0f}")
    for case, values in result["reads"].items():
        for name, v in values.items():
            if name != ngspice.CPU_KEY:
                print(f"{key}.{case}.{name} = {v:.4g}")
    for span in OFFSET_RANGES:
        if f"offset_{span}" in result:
            for name, v in offset_summary(result[f"offset_{span}"]).items():
                print(f"{key}.offset_{span}.{name} = {v:.3f}" if isinstance(v, float)
                      else f"{key}.offset_{span}.{name} = {v}")


if __name__ == "__main__":
    sys.exit(main())
