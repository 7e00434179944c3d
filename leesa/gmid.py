"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, measured in ngspice, and their lookup.

Each table holds one finger of every width and length of the grid at one corner, swept over VSB,
VDS and VGS by benches/gmid/sweep.sp. The tables of one run form a set that set.json names with
their digests, and the lookup reads a table of that set only.
"""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import shlex
import sys
import threading
import time
import uuid
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit as kitmod
from . import ngspice
from .spec import Corner, SpecError, load_spec

DECK = Path(__file__).resolve().parent.parent / "benches" / "gmid" / "sweep.sp"
DEVICES = {"nmos": (kitmod.NMOS, +1), "pmos": (kitmod.PMOS, -1)}
WIDTHS_UM = (0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0)
LENGTHS_UM = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0)
VDS_V = (0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
VSB_V = (0.0, 0.2, 0.4)
VGS_STEP_V = 0.02

# Table quantities
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "sid", "sfl", "noise_1meg",
             "noise_100meg")
OPVARS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth",
          "sid", "sfl")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "sid", "sfl",
              "noise_1meg", "noise_100meg")

# Every quantity but vth is interpolated on asinh(q / s), which is the logarithm for q >> s, so
# currents, gm and noise follow their exponential rise in weak inversion. Unlike the logarithm it
# stays defined for the tiny negative gm that the PMOS model gives near VGS = 0 at the cold corners.
SCALES = {"id": 1e-18, "gm": 1e-18, "gds": 1e-18, "gmb": 1e-18, "cgg": 1e-21, "cgs": 1e-21,
          "cgd": 1e-21, "cdd": 1e-21, "sid": 1e-40, "sfl": 1e-40, "noise_1meg": 1e-40,
          "noise_100meg": 1e-40}
GENERATOR = "leesa/gmid.py"
SET_FILE = "set.json"
DESCRIPTION = "gm/ID characterisation of sg13_lv_nmos and sg13_lv_pmos, measured in ngspice, and its lookup."


class GmidError(ValueError):
    """A table that is missing or garbled, or a point or corner that it does not hold."""


# ---------------------------------------------------------------- characterisation

def _grid_label(values) -> str:
    return "( " + " ".join(f"{v:g}" for v in values) + " )"


def run_width(kit: kitmod.Kit, device: str, corner: Corner, w_um: float, work: Path,
              lengths=LENGTHS_UM, vds=VDS_V, vsb=VSB_V, step=VGS_STEP_V) -> dict:
    """One ngspice run of one finger of width W_UM at every length, VSB, VDS and VGS of one corner.

    Voltages are magnitudes, and a PMOS is swept with negative VGS and VDS. The capacitances
    include the overlaps, and noise_1meg and noise_100meg are sid + sfl / f.
    """
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; LEESA knows {', '.join(DEVICES)}")
    model, polarity = DEVICES[device]

    # Deck inputs
    instances = [f"x{i + 1} d g s b {model} w={w_um:g}u l={l:g}u ng=1" for i, l in enumerate(lengths)]
    vectors = [f"@n.x{i + 1}.n{model}[{name}]" for i in range(len(lengths)) for name in OPVARS]
    spiceinit = [f"set vdslist = {_grid_label(vds)}", f"set vsblist = {_grid_label(vsb)}",
                 "set savelist = ( " + " ".join(vectors) + " )"]
    folder = work / f"{device}_{corner.name}_w{w_um:g}"
    vgs_points = int(round(corner.vdd / step)) + 1

    values = ngspice.run_deck(DECK, folder, kit, corner.process, corner.temp,
                              {"vgsmax": f"{(vgs_points - 1) * step:.6g}", "pol": polarity, "vgsstep": step},
                              ["gmid_sweeps"], extra={"devices.inc": "\n".join(instances) + "\n"},
                              init=spiceinit)
    if int(values["gmid_sweeps"]) != len(vds) * len(vsb):
        raise GmidError(f"{folder}: {values['gmid_sweeps']:g} sweeps, expected {len(vds) * len(vsb)}")

    # Sweep data by axis
    raw = _read_sweeps(folder / "sweep.txt", len(vsb), len(vds), vgs_points, len(vectors))
    # Remove the sweep file once read, because the table keeps its numbers.
    (folder / "sweep.txt").unlink()
    vgs = np.abs(raw[0, 0, :, 0])
    data = raw[:, :, :, 1:].reshape(len(vsb), len(vds), vgs_points, len(lengths), len(OPVARS))
    data = np.moveaxis(data, 3, 0)   # (L, VSB, VDS, VGS, opvar)
    measured = {name: data[..., i] for i, name in enumerate(OPVARS)}

    # Whole capacitances
    cgsol, cgdol, cjd = measured.pop("cgsol"), measured.pop("cgdol"), measured.pop("cjd")
    table = {"id": np.abs(measured.pop("ids")), "vth": measured.pop("vth")}
    table.update(measured)
    # PSP's operating-point capacitances are intrinsic only and miss about a quarter of cgg, so we
    # add the overlaps (and, for cdd, the drain junction) to match the gate's AC capacitance.
    table["cgg"] = table["cgg"] + cgsol + cgdol
    table["cgs"] = table["cgs"] + cgsol
    table["cgd"] = table["cgd"] + cgdol
    table["cdd"] = table["cdd"] + cgdol + cjd

    # The models' flicker exponent is 1, so sfl (at 1 Hz) scales as 1 / f.
    table["noise_1meg"] = table["sid"] + table["sfl"] / 1e6
    table["noise_100meg"] = table["sid"] + table["sfl"] / 1e8
    return {"vgs": vgs, "quantities": table, "cpu_s": values[ngspice.CPU_KEY]}


def _read_sweeps(path: Path, vsb_points: int, vds_points: int, vgs_points: int,
                 vectors: int) -> np.ndarray:
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise GmidError(f"{path}: unreadable sweep data ({e})") from None

    expected = (vsb_points * vds_points * vgs_points, vectors + 1)
    if raw.shape != expected:
        raise GmidError(f"{path}: {raw.shape[0]} rows of {raw.shape[1]} columns, expected "
                        f"{expected[0]} of {expected[1]}")
    if not np.all(np.isfinite(raw)):
        raise GmidError(f"{path}: a value that is not finite")
    return raw.reshape(vsb_points, vds_points, vgs_points, vectors + 1)


def stack_widths(runs: list[dict]) -> dict:
    """One table from the runs of each width, in the order of the width axis."""
    quantities = {name: np.stack([run["quantities"][name] for run in runs])
                  for name in QUANTITIES}   # (W, L, VSB, VDS, VGS)
    return {"vgs": runs[0]["vgs"], "quantities": quantities, "cpu_s": sum(run["cpu_s"] for run in runs)}


def run_corner(kit: kitmod.Kit, device: str, corner: Corner, work: Path, widths=WIDTHS_UM,
               lengths=LENGTHS_UM, vds=VDS_V, vsb=VSB_V, step=VGS_STEP_V) -> dict:
    """Every width of one device at one corner, one ngspice run a width, on the pool."""
    return stack_widths(ngspice.pool_map(
        lambda w: run_width(kit, device, corner, w, work, lengths, vds, vsb, step), list(widths)))


def replace_atomic(path: Path, write) -> Path:
    """WRITE(file) into a file beside PATH, then rename it onto PATH, so PATH is never left cut."""
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f".{path.name}.part")
    try:
        with open(part, "wb") as f:
            write(f)
            f.flush()
            os.fsync(f.fileno())
        os.replace(part, path)
    finally:
        part.unlink(missing_ok=True)
    return path


def digest(path: Path) -> str:
    sha = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            sha.update(block)
    return sha.hexdigest()


def write_table(path: Path, device: str, corner: Corner, kit: kitmod.Kit, result: dict,
                widths, lengths, vds, vsb, command: str, run: str) -> None:
    """DEVICE_CORNER.npz with a JSON header of the kit, corner, grid, command, generator and run."""
    header = {"generator": GENERATOR, "command": command, "run": run, "kit": kit.version(),
              "device": device, "model": DEVICES[device][0], "fingers": 1,
              "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                         "temp": corner.temp},
              "axes": ["w_um", "l_um", "vsb_v", "vds_v", "vgs_v"], "quantities": list(QUANTITIES),
              "units": {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "cgg": "F", "cgs": "F",
                        "cgd": "F", "cdd": "F", "vth": "V", "sid": "A2/Hz", "sfl": "A2/Hz at 1 Hz",
                        "noise_1meg": "A2/Hz", "noise_100meg": "A2/Hz"}}
    replace_atomic(path, lambda f: np.savez_compressed(
        f, header=np.array(json.dumps(header)), w_um=np.array(widths, float),
        l_um=np.array(lengths, float), vsb_v=np.array(vsb, float), vds_v=np.array(vds, float),
        vgs_v=result["vgs"], **{name: result["quantities"][name] for name in QUANTITIES}))


def write_set(folder: Path, run: str, command: str, tables: list[Path]) -> Path:
    """set.json of FOLDER with the run and the digest of each table, written after the tables."""
    data = {"generator": GENERATOR, "run": run, "command": command,
            "tables": {table.name: digest(table) for table in tables}}
    text = (json.dumps(data, indent=2) + "\n").encode()
    return replace_atomic(Path(folder) / SET_FILE, lambda f: f.write(text))


def read_set(folder: Path) -> dict:
    path = Path(folder) / SET_FILE
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise GmidError(f"{path}: no such set file; run `leesa gmid` to write the tables and their set") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise GmidError(f"{path}: garbled set file ({e})") from None

    if (not isinstance(data, dict) or not isinstance(data.get("run"), str)
            or not isinstance(data.get("tables"), dict) or not data["tables"]):
        raise GmidError(f"{path}: garbled set file (no run or no tables)")
    return data


POINT_DECK = DECK.parent / "point.sp"


def measure_point(kit: kitmod.Kit, device: str, corner: Corner, work: Path, w_um: float, l_um: float,
                  vgs: float, vds: float, vsb: float = 0.0) -> dict[str, float]:
    """A direct ngspice run of one finger at one bias.

    It gives ID and gm (op and AC), cgg (AC at 1 MHz), the model's intrinsic cgg, and the
    drain-current noise density at 1 MHz and 100 MHz (.noise).
    """
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; LEESA knows {', '.join(DEVICES)}")
    model, polarity = DEVICES[device]
    tag = f"point_{device}_{corner.name}_w{w_um:g}_l{l_um:g}_vgs{vgs:g}"
    names = ["point_id", "point_gm", "point_cgg", "point_cgg_intrinsic", "point_noise_1meg",
             "point_noise_100meg"]

    values = ngspice.run_deck(POINT_DECK, work / tag, kit, corner.process, corner.temp,
                              {"pol": polarity, "vgs": vgs, "vds": vds, "vsb": vsb}, names,
                              extra={"device.inc": f"x1 d g s b {model} w={w_um:g}u l={l_um:g}u ng=1\n"},
                              init=[f"set opcgg = @n.x1.n{model}[cgg]"])
    return {name.removeprefix("point_"): values[name] for name in names}


# ---------------------------------------------------------------- lookup

def _to_asinh(quantity: str, value):
    scale = SCALES.get(quantity)
    return value if scale is None else np.arcsinh(np.asarray(value) / scale)


def _from_asinh(quantity: str, value):
    scale = SCALES.get(quantity)
    return value if scale is None else scale * np.sinh(value)


@dataclass
class Table:
    """One device at one corner, one finger of each width of the w_um axis.

    The lookup is linear in log W, log L, VSB, VDS and VGS. Extensive quantities are interpolated
    per um of width, and a device of ng fingers carries ng times the value of one finger.
    """
    header: dict
    w_um: np.ndarray
    l_um: np.ndarray
    vsb_v: np.ndarray
    vds_v: np.ndarray
    vgs_v: np.ndarray
    data: dict[str, np.ndarray]
    path: Path

    @property
    def corner(self) -> str:
        return self.header["corner"]["name"]

    def _axis(self, name: str, axis: np.ndarray, x: float, unit: str) -> tuple[int, int, float]:
        """Indices and weight of X on AXIS. An axis of one point takes only that point."""
        if not math.isfinite(x):
            raise GmidError(f"{self.path.name}: {name} = {x} is not a number")

        low, high = float(axis[0]), float(axis[-1])
        tolerance = 1e-9 * max(1.0, abs(high))
        if x < low - tolerance or x > high + tolerance:
            shown = (math.exp(x), math.exp(low), math.exp(high)) if unit == "log um" else (x, low, high)
            shown_unit = "um" if unit == "log um" else unit
            raise GmidError(f"{self.path.name}: {name} = {shown[0]:g} {shown_unit} is outside the table's "
                            f"{shown[1]:g} to {shown[2]:g} {shown_unit}")

        if len(axis) == 1:
            return 0, 0, 0.0
        i = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
        t = (x - axis[i]) / (axis[i + 1] - axis[i])
        return i, i + 1, float(np.clip(t, 0.0, 1.0))

    def _log_axis(self, name: str, axis: np.ndarray, x: float) -> tuple[int, int, float]:
        if not (math.isfinite(x) and x > 0):
            raise GmidError(f"{self.path.name}: {name} = {x} um must be a positive number")
        return self._axis(name, np.log(axis), math.log(x), "log um")

    def curve(self, quantity: str, l_um: float, vds: float, vsb: float = 0.0, w_um: float = 1.0) -> np.ndarray:
        """QUANTITY of one finger of width W_UM against the VGS axis, interpolated over W, L, VDS, VSB."""
        if quantity not in self.data:
            raise GmidError(f"{self.path.name}: no quantity {quantity!r}; it has {', '.join(self.data)}")
        w_at = self._log_axis("W", self.w_um, w_um)
        l_at = self._log_axis("L", self.l_um, l_um)
        vsb_at = self._axis("VSB", self.vsb_v, vsb, "V")
        vds_at = self._axis("VDS", self.vds_v, vds, "V")

        # Multilinear interpolation
        values = self.data[quantity]
        extensive = quantity in EXTENSIVE
        out = np.zeros(len(self.vgs_v))
        for (a, wa) in ((w_at[0], 1 - w_at[2]), (w_at[1], w_at[2])):
            finger_w = self.w_um[a] if extensive else 1.0
            for (b, wb) in ((l_at[0], 1 - l_at[2]), (l_at[1], l_at[2])):
                for (c, wc) in ((vsb_at[0], 1 - vsb_at[2]), (vsb_at[1], vsb_at[2])):
                    for (d, wd) in ((vds_at[0], 1 - vds_at[2]), (vds_at[1], vds_at[2])):
                        weight = wa * wb * wc * wd
                        if weight:
                            out += weight * _to_asinh(quantity, values[a, b, c, d] / finger_w)
        return _from_asinh(quantity, out) * (w_um if extensive else 1.0)

    def at(self, quantity: str, l_um: float, vds: float, vsb: float = 0.0,
           vgs: float | None = None, gm_id: float | None = None, w_um: float = 1.0) -> float:
        """QUANTITY of one finger of width W_UM at VGS or at a gm/ID (1/V), interpolated."""
        if (vgs is None) == (gm_id is None):
            raise GmidError("give exactly one of vgs and gm_id")
        if gm_id is not None:
            vgs = self.vgs_at_gmid(gm_id, l_um, vds, vsb, w_um)

        along_vgs = self.curve(quantity, l_um, vds, vsb, w_um)
        i, j, t = self._axis("VGS", self.vgs_v, vgs, "V")
        return float(_from_asinh(quantity, (1 - t) * _to_asinh(quantity, along_vgs[i])
                                 + t * _to_asinh(quantity, along_vgs[j])))

    def gmid_curve(self, l_um: float, vds: float, vsb: float = 0.0, w_um: float = 1.0) -> np.ndarray:
        return self.curve("gm", l_um, vds, vsb, w_um) / self.curve("id", l_um, vds, vsb, w_um)

    def vgs_at_gmid(self, gm_id: float, l_um: float, vds: float, vsb: float = 0.0, w_um: float = 1.0) -> float:
        """The VGS at which gm/ID equals GM_ID, on the falling side of the curve.

        gm/ID peaks in weak inversion and falls with VGS beyond it, so the root is sought from the
        peak on. Where the curve crosses GM_ID more than once on that side, the first crossing
        after the peak is taken.
        """
        if not (math.isfinite(gm_id) and gm_id > 0):
            raise GmidError(f"gm/ID = {gm_id} must be a positive number")
        g = self.gmid_curve(l_um, vds, vsb, w_um)
        k = int(np.argmax(g))
        tail = g[k:]
        if gm_id > tail[0] or gm_id < tail.min():
            raise GmidError(f"{self.path.name}: gm/ID = {gm_id:g} /V is outside {tail.min():.3g} to "
                            f"{tail[0]:.3g} /V at L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")

        n = int(np.nonzero(tail <= gm_id)[0][0])
        if n == 0:
            return float(self.vgs_v[k])
        g0, g1 = tail[n - 1], tail[n]
        v0, v1 = self.vgs_v[k + n - 1], self.vgs_v[k + n]
        return float(v0 + (gm_id - g0) / (g1 - g0) * (v1 - v0))

    def width_um(self, current_a: float, gm_id: float, l_um: float, vds: float, vsb: float = 0.0,
                 ng: int = 1) -> float:
        """Total W of NG fingers that carries CURRENT_A at GM_ID.

        ID per um depends on the finger width, so W is found by fixed-point steps
        W <- I / (ID per um at W) from 1 um a finger. It fails if the finger leaves the table or
        the steps do not settle to 0.1 % in 20.
        """
        if not (math.isfinite(current_a) and current_a > 0):
            raise GmidError(f"current = {current_a} must be a positive number")
        if not (isinstance(ng, int) and ng >= 1):
            raise GmidError(f"ng = {ng!r} must be a whole number of fingers >= 1")

        finger_w = 1.0
        for _ in range(20):
            per_um = self.at("id", l_um, vds, vsb, gm_id=gm_id, w_um=finger_w) / finger_w
            next_w = current_a / ng / per_um
            if abs(next_w - finger_w) <= 1e-3 * finger_w:
                self._log_axis("W", self.w_um, next_w)
                return next_w * ng
            finger_w = next_w
            self._log_axis("W", self.w_um, finger_w)
        raise GmidError(f"{self.path.name}: W for {current_a:g} A did not settle in 20 steps")


def load_table(path: Path | str) -> Table:
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no such table")

    names = ("w_um", "l_um", "vsb_v", "vds_v", "vgs_v")
    try:
        with np.load(path, allow_pickle=False) as archive:
            header = json.loads(str(archive["header"]))
            axes = {name: np.array(archive[name], float) for name in names}
            data = {name: np.array(archive[name], float) for name in header["quantities"]}
    except (OSError, EOFError, ValueError, KeyError, TypeError, zipfile.BadZipFile, zlib.error) as e:
        raise GmidError(f"{path}: garbled table ({type(e).__name__}: {e})") from None

    # Shape and content checks
    if not isinstance(header, dict) or not isinstance(header.get("quantities"), list):
        raise GmidError(f"{path}: garbled table (a header without its list of quantities)")
    shape = tuple(len(axes[name]) for name in names)
    for name, values in data.items():
        if values.shape != shape:
            raise GmidError(f"{path}: {name} has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{path}: {name} holds a value that is not finite")
    if "id" not in data or not np.all(data["id"] > 0):
        raise GmidError(f"{path}: id is missing or holds a value that is not positive")
    for name, axis in axes.items():
        if len(axis) == 0 or (len(axis) > 1 and not np.all(np.diff(axis) > 0)):
            raise GmidError(f"{path}: axis {name} is empty or not increasing")
    return Table(header, *(axes[name] for name in names), data, path)


def table_path(folder: Path, device: str, corner: str) -> Path:
    return Path(folder) / f"{device}_{corner}.npz"


def lookup(folder: Path | str, device: str, corner: str, table: Path | str = "signoff/leesa.limits.toml",
           kit_name: str = kitmod.DEFAULT_KIT) -> Table:
    """The table of DEVICE at CORNER in FOLDER, after checking the kit, the corner and the set."""
    kitmod.load_kit(kit_name)
    try:
        load_spec(table).corner(corner)
    except SpecError as e:
        raise GmidError(str(e)) from None
    if device not in DEVICES:
        raise GmidError(f"unknown device {device!r}; LEESA knows {', '.join(DEVICES)}")

    # Membership of the set
    folder = Path(folder)
    table_set = read_set(folder)
    path = table_path(folder, device, corner)
    expected_digest = table_set["tables"].get(path.name)
    if expected_digest is None:
        raise GmidError(f"{path}: not in the set of run {table_set['run']} ({folder / SET_FILE}); "
                        "it is left from an older run")
    if not path.is_file():
        raise GmidError(f"{path}: no such table")
    if digest(path) != expected_digest:
        raise GmidError(f"{path}: differs from the table that run {table_set['run']} wrote "
                        f"({folder / SET_FILE}); a mix of runs is not one set")

    loaded = load_table(path)
    if loaded.header.get("run") != table_set["run"]:
        raise GmidError(f"{path}: of run {loaded.header.get('run')}, not of run {table_set['run']} that "
                        f"{folder / SET_FILE} names")
    return loaded


# ---------------------------------------------------------------- command

def _floats(text: str) -> tuple[float, ...]:
    try:
        return tuple(float(x) for x in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers") from None


def main(argv: list[str] | None = None) -> int:
    """`leesa gmid` writes the tables, then the Pelgrom coefficients (leesa/pelgrom.py), into one folder.

    `leesa gmid --mismatch-only` runs the Pelgrom part alone.
    """
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--mismatch-only" in argv:
        from . import pelgrom
        return pelgrom.main(argv)

    parser = argparse.ArgumentParser(prog="leesa gmid", description=DESCRIPTION)
    parser.add_argument("--table", default="signoff/leesa.limits.toml")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES), help="default: both")
    parser.add_argument("--corner", action="append", help="default: every corner of the table")
    parser.add_argument("--widths", type=_floats, default=WIDTHS_UM, help="finger widths, um, comma-separated")
    parser.add_argument("--lengths", type=_floats, default=LENGTHS_UM, help="um, comma-separated")
    parser.add_argument("--vds", type=_floats, default=VDS_V, help="V, comma-separated")
    parser.add_argument("--vsb", type=_floats, default=VSB_V, help="V, comma-separated")
    parser.add_argument("--step", type=float, default=VGS_STEP_V, help="VGS step, V")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--work", default="build/gmid/runs")
    parser.add_argument("--tables-only", action="store_true", help="leave out the Pelgrom coefficients")
    args = parser.parse_args(argv)
    command = "leesa gmid " + " ".join(shlex.quote(x) for x in argv)

    # Inputs
    try:
        kit = kitmod.load_kit(args.kit)
        spec = load_spec(args.table)
        corners = [spec.corner(name) for name in args.corner] if args.corner else list(spec.corners)
        for grid, name, minimum in ((args.widths, "widths", kitmod.W_MIN_UM),
                                    (args.lengths, "lengths", kitmod.L_MIN_UM), (args.vds, "vds", 0.0),
                                    (args.vsb, "vsb", 0.0)):
            if list(grid) != sorted(set(grid)) or min(grid) < minimum:
                raise GmidError(f"--{name} must rise and start at {minimum:g} or above: {grid}")
        if not 0 < args.step <= 0.02:
            raise GmidError(f"--step {args.step} must lie in (0, 0.02] V")
    except (kitmod.KitError, SpecError, GmidError) as e:
        print(f"gmid: FAIL: {e}", file=sys.stderr)
        return 1

    # Sweep runs on the pool
    tables = [(device, corner) for device in (args.device or sorted(DEVICES)) for corner in corners]
    total = len(tables) * len(args.widths)
    done = []
    lock = threading.Lock()
    start = time.time()

    def progress(device, corner, w, cpu_s):
        with lock:
            done.append(cpu_s)
            print(f"gmid: {len(done)}/{total} runs: {device} {corner.name} W = {w:g} um, {cpu_s:.1f} CPU-s",
                  flush=True)

    sweeps = [(device, corner, w) for device, corner in tables for w in args.widths]

    def run_one(sweep):
        device, corner, w = sweep
        result = run_width(kit, device, corner, w, Path(args.work), args.lengths, args.vds, args.vsb, args.step)
        progress(device, corner, w, result["cpu_s"])
        return result

    # Tables, then their set
    run_id = uuid.uuid4().hex[:12]
    try:
        results = ngspice.pool_map(run_one, sweeps)
        written = []
        for k, (device, corner) in enumerate(tables):
            result = stack_widths(results[k * len(args.widths):(k + 1) * len(args.widths)])
            path = table_path(Path(args.out), device, corner.name)
            write_table(path, device, corner, kit, result, args.widths, args.lengths, args.vds, args.vsb,
                        command, run_id)
            written.append(path)
        write_set(Path(args.out), run_id, command, written)
    except (ngspice.NgspiceError, GmidError) as e:
        print(f"gmid: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"gmid.cpu_s = {sum(done):.1f}")
    print(f"gmid: {len(tables)} tables of run {run_id} in {args.out}, {total} ngspice runs, "
          f"{time.time() - start:.1f} s wall")

    # Pelgrom coefficients
    if args.tables_only:
        return 0
    from . import pelgrom
    return pelgrom.main(["--out", args.out, "--kit", args.kit, "--spec", args.table],
                        prog="leesa gmid --mismatch-only")


if __name__ == "__main__":
    sys.exit(main())
