"""Pelgrom coefficients of both devices from Monte Carlo on pairs, and their cross-check.

Each geometry is one ngspice run of benches/gmid/mismatch.sp at tt, in which every instance draws
its own mismatch, and the maximum-gm method gives each instance's VT and beta. The coefficients are
fitted to the pair differences against 1 / sqrt(WL) with 95 % bands, and a fresh Monte Carlo at a
geometry outside the fit checks them.
"""

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
import threading
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import stats

from . import kit as kitmod
from . import ngspice
from .spec import Corner, SpecError, load_spec

DECK = Path(__file__).resolve().parent.parent / "benches" / "gmid" / "mismatch.sp"
DATA_FILE = "mismatch_ids.dat"
SECTION = "mos_tt_mismatch"
CORNER = "tt"

# Sweep and sample
VDS_V = 0.050              # magnitude, linear region
VGS_STEP_V = 0.005
PAIRS = 200                # per geometry
# A run is held to 400 pairs, the largest tried, because every instance's vector goes through one
# ngspice `set` list, which takes at most 996 names.
PAIRS_MAX = 400
CONFIDENCE = 0.95

# Cross-check
CROSS_CHECK_TOLERANCE = 0.15   # relative miss
CROSS_CHECK_GEOMETRY_UM = (2.5, 0.35)

# Fit geometries and seeds
GEOMETRIES_UM = ((0.5, 0.13), (1.0, 0.5), (2.0, 1.0), (4.0, 2.0))
FIT_SEEDS = {"nmos": (1101, 1102, 1103, 1104), "pmos": (2101, 2102, 2103, 2104)}
CROSS_CHECK_SEEDS = {"nmos": 1901, "pmos": 2901}
DEVICES = tuple(kitmod.DEVICE_MODELS)   # ("nmos", "pmos")

_TOLERANCE_UM = 1e-9


class PelgromError(ValueError):
    """A bad device, geometry or sample count, or a sweep that cannot be read or extracted."""


class CrossCheckMiss(PelgromError):
    """The fresh Monte Carlo misses the fit's prediction past CROSS_CHECK_TOLERANCE."""

    def __init__(self, message: str, results: Sequence["CrossCheck"]):
        super().__init__(message)
        self.results = tuple(results)


# ---------------------------------------------------------------- inputs

def model_of(device: str) -> str:
    """The kit's subcircuit name of DEVICE ("nmos" or "pmos")."""
    try:
        return kitmod.DEVICE_MODELS[device]
    except (KeyError, TypeError):
        raise PelgromError(f"unknown device {device!r}; known: {', '.join(DEVICES)}") from None


def check_geometry(w_um: float, l_um: float) -> None:
    """W and L within the kit's range: W 0.15 to 10 um, L 0.13 to 10 um."""
    for name, value, low, high in (("W", w_um, kitmod.W_MIN_UM, kitmod.W_MAX_UM),
                                   ("L", l_um, kitmod.L_MIN_UM, kitmod.L_MAX_UM)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PelgromError(f"{name} = {value!r} is not a number")
        if value < low - _TOLERANCE_UM:
            raise PelgromError(f"{name} = {value:g} um is below the kit's minimum {low:g} um")
        if value > high + _TOLERANCE_UM:
            raise PelgromError(f"{name} = {value:g} um is above the kit's maximum {high:g} um")


def check_pairs(pairs: int) -> None:
    """At least 2 pairs (a sample sigma) and at most PAIRS_MAX."""
    if not isinstance(pairs, int) or isinstance(pairs, bool) or pairs < 2:
        raise PelgromError(f"pairs = {pairs!r}: at least 2 pairs are needed for a sample sigma")
    if pairs > PAIRS_MAX:
        raise PelgromError(f"pairs = {pairs}: at most {PAIRS_MAX} pairs a run")


# ---------------------------------------------------------------- extraction

def extract(vgs: np.ndarray, ids: np.ndarray, vds: float) -> tuple[np.ndarray, np.ndarray]:
    """VT (V) and beta (A/V^2) of each column of IDS (A) against VGS (V), by the maximum-gm method.

    gm = dID/dVGS is taken by central differences, and its maximum is refined by a parabola through
    the three points around it. Then beta = gm_max / VDS and VT = VGS_m - ID_m / gm_max - VDS / 2.
    VGS rises in equal steps, and VGS and VDS are magnitudes. A column whose gm peaks at either end
    of the sweep raises PelgromError.
    """
    vgs = np.asarray(vgs, dtype=float)
    ids = np.asarray(ids, dtype=float)
    single = ids.ndim == 1
    if single:
        ids = ids[:, None]

    # Input checks
    if vgs.ndim != 1 or ids.ndim != 2 or ids.shape[0] != vgs.size:
        raise PelgromError(f"VGS has shape {vgs.shape} and ID {ids.shape}: they do not match")
    if vgs.size < 5:
        raise PelgromError(f"a sweep of {vgs.size} points is too short; at least 5 are needed")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(ids))):
        raise PelgromError("the sweep holds a value that is not finite")
    if not (math.isfinite(vds) and vds > 0):
        raise PelgromError(f"VDS = {vds!r} must be a positive magnitude")
    steps = np.diff(vgs)
    h = float(steps.mean())
    if h <= 0 or np.max(np.abs(steps - h)) > 1e-6 * abs(h) + 1e-12:
        raise PelgromError("VGS does not rise in equal steps")

    # Peak of gm
    gm = (ids[2:] - ids[:-2]) / (2 * h)          # at vgs[1:-1]
    peak = np.argmax(gm, axis=0)
    columns = np.arange(ids.shape[1])
    edge = (peak == 0) | (peak == gm.shape[0] - 1)
    if np.any(edge):
        k = int(np.flatnonzero(edge)[0])
        raise PelgromError(f"instance {k}: gm has no interior maximum (it peaks at VGS = "
                           f"{vgs[1 + peak[k]]:.3f} V, an end of the sweep)")
    g0, g1, g2 = gm[peak - 1, columns], gm[peak, columns], gm[peak + 1, columns]
    if np.any(g1 <= 0):
        k = int(np.flatnonzero(g1 <= 0)[0])
        raise PelgromError(f"instance {k}: gm never rises above zero")

    # Parabolic refinement
    curvature = g0 - 2 * g1 + g2
    with np.errstate(divide="ignore", invalid="ignore"):
        delta = np.where(curvature < 0, 0.5 * (g0 - g2) / curvature, 0.0)
    gm_max = g1 - 0.25 * (g0 - g2) * delta
    i0, i1, i2 = ids[peak, columns], ids[peak + 1, columns], ids[peak + 2, columns]
    id_m = i1 + 0.5 * delta * (i2 - i0) + 0.5 * delta ** 2 * (i2 - 2 * i1 + i0)
    vgs_m = vgs[peak + 1] + delta * h

    vt = vgs_m - id_m / gm_max - vds / 2
    beta = gm_max / vds
    return (vt[0], beta[0]) if single else (vt, beta)


def pair_deltas(vt: np.ndarray, beta: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """dVT (V) and dbeta/beta (fraction) of the pairs (2k, 2k+1)."""
    vt = np.asarray(vt, dtype=float)
    beta = np.asarray(beta, dtype=float)
    if vt.shape != beta.shape or vt.ndim != 1 or vt.size % 2 or vt.size < 2:
        raise PelgromError(f"{vt.size} VT and {beta.size} beta values do not make whole pairs")
    first, second = slice(0, None, 2), slice(1, None, 2)
    dvt = vt[first] - vt[second]
    dbeta = (beta[first] - beta[second]) / (0.5 * (beta[first] + beta[second]))
    return dvt, dbeta


# ---------------------------------------------------------------- statistics

def sigma_band(sigma: float, dof: int, confidence: float = CONFIDENCE) -> tuple[float, float]:
    """The band of a true sigma, given a sample sigma with DOF degrees of freedom (chi-squared)."""
    if dof < 1:
        raise PelgromError(f"{dof} degrees of freedom: no band")
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof)),
            sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof)))


def fit_origin(x: Sequence[float], y: Sequence[float]) -> float:
    """The slope A of y = A x by least squares through the origin."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size == 0 or x.shape != y.shape or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise PelgromError("the fit needs equal, non-empty, finite lists")
    return float(np.dot(x, y) / np.dot(x, x))


@dataclass(frozen=True)
class Coefficient:
    """One Pelgrom coefficient of the pair difference, with its pooled figure and band.

    The band is that of the pooled variance of sigma * sqrt(WL), with the sum of N - 1 over the
    geometries as its degrees of freedom. The kit's W and L draws (4 nm, 2 nm) scale as 1 / W and
    1 / L rather than 1 / sqrt(WL), so the least-squares value can lie outside the band.
    """
    value: float             # least squares through the origin
    pooled: float            # sqrt of the pooled variance of sigma * sqrt(WL)
    band: tuple[float, float]
    dof: int


def pelgrom_fit(areas_um2: Sequence[float], sigmas: Sequence[float], pairs: Sequence[int],
                confidence: float = CONFIDENCE) -> Coefficient:
    """A of sigma = A / sqrt(WL) from each geometry's area (um^2), sigma and pair count.

    The value is fitted by least squares through the origin against 1 / sqrt(WL).
    """
    areas = np.asarray(areas_um2, dtype=float)
    sigma = np.asarray(sigmas, dtype=float)
    n = np.asarray(pairs, dtype=int)
    if not (areas.size == sigma.size == n.size) or areas.size == 0:
        raise PelgromError("the fit needs one area, sigma and pair count per geometry")
    if np.any(areas <= 0) or np.any(n < 2) or not np.all(np.isfinite(sigma)) or np.any(sigma < 0):
        raise PelgromError("the fit needs positive areas, at least 2 pairs and finite sigmas")

    value = fit_origin(1 / np.sqrt(areas), sigma)
    dof = int(np.sum(n - 1))
    pooled = math.sqrt(float(np.sum((n - 1) * sigma ** 2 * areas)) / dof)
    return Coefficient(value, pooled, sigma_band(pooled, dof, confidence), dof)


# ---------------------------------------------------------------- one run

@dataclass(frozen=True)
class Geometry:
    """The pairs of one run: W x L, its seed, and each pair's dVT and dbeta/beta.

    The band of each sigma uses the run's own N - 1 degrees of freedom.
    """
    device: str
    w_um: float
    l_um: float
    seed: int
    dvt_mv: tuple[float, ...]
    dbeta_pct: tuple[float, ...]
    vt_mean_v: float           # mean |VT| of the instances
    beta_mean: float           # mean beta of the instances, A/V^2
    cpu_s: float
    folder: str

    @property
    def pairs(self) -> int:
        return len(self.dvt_mv)

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um

    @property
    def sigma_dvt_mv(self) -> float:
        return float(np.std(self.dvt_mv, ddof=1))

    @property
    def sigma_dbeta_pct(self) -> float:
        return float(np.std(self.dbeta_pct, ddof=1))

    def to_json(self, with_pairs: bool = False) -> dict:
        root_area = math.sqrt(self.area_um2)
        out = {
            "w_um": self.w_um, "l_um": self.l_um, "pairs": self.pairs, "seed": self.seed,
            "sigma_dvt_mv": self.sigma_dvt_mv,
            "sigma_dvt_band_mv": list(sigma_band(self.sigma_dvt_mv, self.pairs - 1)),
            "sigma_dbeta_pct": self.sigma_dbeta_pct,
            "sigma_dbeta_band_pct": list(sigma_band(self.sigma_dbeta_pct, self.pairs - 1)),
            "avt_mv_um": self.sigma_dvt_mv * root_area,
            "abeta_pct_um": self.sigma_dbeta_pct * root_area,
            "mean_dvt_mv": float(np.mean(self.dvt_mv)),
            "vt_mean_v": self.vt_mean_v, "beta_mean_a_per_v2": self.beta_mean,
            "cpu_s": self.cpu_s, "folder": self.folder,
        }
        if with_pairs:
            out["dvt_mv"] = list(self.dvt_mv)
            out["dbeta_pct"] = list(self.dbeta_pct)
        return out


def instance_names(device: str, n: int) -> list[str]:
    model = model_of(device)
    return [f"@n.x{k}.n{model}[ids]" for k in range(n)]


def instances_text(device: str, w_um: float, l_um: float, n: int) -> str:
    model = model_of(device)
    return "".join(f"x{k} d g s b {model} w={w_um:g}u l={l_um:g}u ng=1\n" for k in range(n))


def read_wrdata(path: Path, names: Sequence[str], points: int) -> tuple[np.ndarray, np.ndarray]:
    """The scale and the columns NAMES of a wrdata file (wr_singlescale, wr_vecnames) of POINTS rows."""
    try:
        lines = Path(path).read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise PelgromError(f"{path}: no wrdata file") from None
    except UnicodeDecodeError:
        raise PelgromError(f"{path}: garbled wrdata file (not text)") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise PelgromError(f"{path}: empty wrdata file")

    # Header and rows
    header = lines[0].split()
    expected = [name.lower() for name in names]
    if [column.lower() for column in header[1:]] != expected:
        raise PelgromError(f"{path}: garbled header: {len(header) - 1} columns, expected {len(expected)} "
                           f"named {expected[0]} ... {expected[-1]}")
    if len(lines) - 1 != points:
        raise PelgromError(f"{path}: {len(lines) - 1} rows, expected {points}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as e:
        raise PelgromError(f"{path}: garbled row: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise PelgromError(f"{path}: rows do not all hold {len(names) + 1} numbers")
    if not np.all(np.isfinite(data)):
        raise PelgromError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1:]


def sweep_points(vdd: float) -> int:
    steps = vdd / VGS_STEP_V
    if abs(steps - round(steps)) > 1e-6 or steps < 4:
        raise PelgromError(f"VDD = {vdd:g} V is not a whole number of {VGS_STEP_V * 1e3:g} mV steps")
    return int(round(steps)) + 1


def geometry_from_sweep(device: str, w_um: float, l_um: float, seed: int, scale: np.ndarray,
                        ids: np.ndarray, vdd: float, cpu_s: float = 0.0, folder: str = "") -> Geometry:
    """The pairs of one sweep: SCALE is the gate voltage (negative for PMOS), IDS one column an instance.

    The kit's PSP reports the ids of a conducting PMOS as positive, as for NMOS.
    """
    sign = -1.0 if device == "pmos" else 1.0
    vgs = sign * np.asarray(scale, dtype=float)
    expected = np.arange(sweep_points(vdd)) * VGS_STEP_V
    if vgs.shape != expected.shape or np.max(np.abs(vgs - expected)) > 1e-6:
        raise PelgromError(f"{folder or device}: the gate sweep is not 0 to {vdd:g} V in "
                           f"{VGS_STEP_V * 1e3:g} mV steps")
    ids = np.asarray(ids, dtype=float)
    if np.any(ids[-1] <= 0) or np.any(ids[-1] <= ids[0]):
        raise PelgromError(f"{folder or device}: an instance's current does not rise with |VGS|")

    vt, beta = extract(vgs, ids, VDS_V)
    dvt, dbeta = pair_deltas(vt, beta)
    return Geometry(device, w_um, l_um, seed, tuple((dvt * 1e3).tolist()),
                    tuple((dbeta * 1e2).tolist()), float(np.mean(vt)), float(np.mean(beta)),
                    cpu_s, folder)


def measure(device: str, w_um: float, l_um: float, seed: int, pairs: int, kit: kitmod.Kit,
            corner: Corner, folder: Path) -> Geometry:
    """One ngspice run of PAIRS pairs of W x L with SEED, in FOLDER.

    Every instance draws its own delvto, factuo, W and L from the kit's mismatch section when the
    netlist is read, and SEED fixes the draws. VGS is swept from 0 to VDD at |VDS| = VDS_V and
    VSB = 0.
    """
    model_of(device)
    check_geometry(w_um, l_um)
    check_pairs(pairs)
    count = 2 * pairs
    points = sweep_points(corner.vdd)
    names = instance_names(device, count)
    sign = -1 if device == "pmos" else 1
    params = {"vds": sign * VDS_V, "vg_end": sign * corner.vdd, "vg_step": sign * VGS_STEP_V}

    values = ngspice.run_deck(
        DECK, folder, kit, corner.process, corner.temp, params,
        ["mismatch_points", "mismatch_instances"],
        extra={"instances.inc": instances_text(device, w_um, l_um, count)},
        init=[f"set mismatch_ids = ( {' '.join(names)} )"], seed=seed, section=SECTION)
    if int(values["mismatch_points"]) != points or int(values["mismatch_instances"]) != count:
        raise PelgromError(f"{folder}: ngspice swept {values['mismatch_points']:g} points of "
                           f"{values['mismatch_instances']:g} instances, expected {points} of {count}")

    scale, ids = read_wrdata(folder / DATA_FILE, names, points)
    return geometry_from_sweep(device, w_um, l_um, seed, scale, ids, corner.vdd,
                               values[ngspice.CPU_KEY], str(folder))


def _run_all(jobs: list[tuple[str, float, float, int]], pairs: int, kit: kitmod.Kit, corner: Corner,
             work: Path, progress) -> list[Geometry]:
    """Each job (device, W, L, seed) in its own folder under WORK, on the pool."""
    # Check every input before the first run, so a bad one costs no ngspice time.
    for device, w, l, seed in jobs:
        model_of(device)
        check_geometry(w, l)
    check_pairs(pairs)
    lock = threading.Lock()

    def run_one(job: tuple[str, float, float, int]) -> Geometry:
        device, w, l, seed = job
        geometry = measure(device, w, l, seed, pairs, kit, corner, work / f"{device}_w{w:g}_l{l:g}_s{seed}")
        if progress:
            with lock:
                progress(f"pelgrom: {device} W x L = {w:g} x {l:g} um, seed {seed}, {geometry.pairs} pairs: "
                         f"sigma(dVT) = {geometry.sigma_dvt_mv:.3f} mV, sigma(dbeta/beta) = "
                         f"{geometry.sigma_dbeta_pct:.3f} %, CPU {geometry.cpu_s:.1f} s")
        return geometry

    return ngspice.pool_map(run_one, jobs)


# ---------------------------------------------------------------- fit

@dataclass(frozen=True)
class DeviceFit:
    """Pelgrom coefficients of one device, for the pair difference, and the geometries behind them.

    The per-device figure is the pair figure over sqrt(2).
    """
    device: str
    avt: Coefficient           # mV um
    abeta: Coefficient         # % um
    geometries: tuple[Geometry, ...] = field(default=())

    @property
    def avt_mv_um(self) -> float:
        return self.avt.value

    @property
    def abeta_pct_um(self) -> float:
        return self.abeta.value

    def to_json(self, with_pairs: bool = False) -> dict:
        return {
            "model": model_of(self.device),
            "basis": "pair difference; the per-device figure is this over sqrt(2)",
            "size_with": "the pooled figures, whose bands these are",
            "avt_mv_um": self.avt.value, "avt_pooled_mv_um": self.avt.pooled,
            "avt_band_mv_um": list(self.avt.band),
            "abeta_pct_um": self.abeta.value, "abeta_pooled_pct_um": self.abeta.pooled,
            "abeta_band_pct_um": list(self.abeta.band),
            "dof": self.avt.dof, "pairs": sum(geometry.pairs for geometry in self.geometries),
            "geometries": [geometry.to_json(with_pairs) for geometry in self.geometries],
        }


def fit_device(device: str, geometries: Sequence[Geometry]) -> DeviceFit:
    """The Pelgrom fit of DEVICE over its GEOMETRIES."""
    own = [geometry for geometry in geometries if geometry.device == device]
    if not own:
        raise PelgromError(f"no geometry of {device} to fit")
    areas = [geometry.area_um2 for geometry in own]
    pairs = [geometry.pairs for geometry in own]
    return DeviceFit(device, pelgrom_fit(areas, [geometry.sigma_dvt_mv for geometry in own], pairs),
                     pelgrom_fit(areas, [geometry.sigma_dbeta_pct for geometry in own], pairs), tuple(own))


def fit(kit: kitmod.Kit, corner: Corner, work: Path, devices: Sequence[str] = DEVICES,
        geometries: Sequence[tuple[float, float]] = GEOMETRIES_UM,
        seeds: Mapping[str, Sequence[int]] = FIT_SEEDS, pairs: int = PAIRS,
        progress=print) -> dict[str, DeviceFit]:
    """Monte Carlo of each device at each geometry, and its Pelgrom fit."""
    jobs = []
    for device in devices:
        model_of(device)
        if device not in seeds or len(seeds[device]) != len(geometries):
            raise PelgromError(f"{device}: need one seed per geometry ({len(geometries)})")
        if len(set(seeds[device])) != len(seeds[device]):
            raise PelgromError(f"{device}: the seeds {list(seeds[device])} repeat")
        jobs += [(device, w, l, seed) for (w, l), seed in zip(geometries, seeds[device])]

    results = _run_all(jobs, pairs, kit, corner, work, progress)
    return {device: fit_device(device, results) for device in devices}


def predict_sigma_vt(coefficients: Mapping[str, DeviceFit | Mapping], device: str,
                     w_um: float, l_um: float) -> float:
    """sigma(dVT) of a pair of W x L, in mV, from the fit's pooled A_VT, the figure that sizing uses."""
    model_of(device)
    check_geometry(w_um, l_um)
    if device not in coefficients:
        raise PelgromError(f"the coefficients hold no {device}")
    entry = coefficients[device]
    avt = (entry.avt.pooled if isinstance(entry, DeviceFit)
           else entry.get("avt_pooled_mv_um") if isinstance(entry, Mapping) else None)
    if not isinstance(avt, (int, float)) or not math.isfinite(avt) or avt <= 0:
        raise PelgromError(f"{device}: A_VT = {avt!r} is not a positive number")
    return float(avt) / math.sqrt(w_um * l_um)


def load_coefficients(path: Path | str) -> dict[str, dict]:
    """The per-device entries of a pelgrom.json."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PelgromError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise PelgromError(f"{path}: garbled JSON: {e}") from None

    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise PelgromError(f"{path}: no devices")
    return devices


# ---------------------------------------------------------------- cross-check

@dataclass(frozen=True)
class CrossCheck:
    """sigma(dVT) of a fresh Monte Carlo against the fit's prediction, with the measured band."""
    device: str
    predicted_mv: float
    measured_mv: float
    band_mv: tuple[float, float]
    geometry: Geometry | None = None

    @property
    def miss(self) -> float:
        """measured / predicted - 1."""
        return self.measured_mv / self.predicted_mv - 1

    @property
    def ok(self) -> bool:
        return abs(self.miss) <= CROSS_CHECK_TOLERANCE

    def lines(self) -> list[str]:
        prefix = f"pelgrom.xcheck.{self.device}"
        return [f"{prefix}.predicted_mv = {self.predicted_mv:.4f}",
                f"{prefix}.measured_mv = {self.measured_mv:.4f}",
                f"{prefix}.measured_lo_mv = {self.band_mv[0]:.4f}",
                f"{prefix}.measured_hi_mv = {self.band_mv[1]:.4f}",
                f"{prefix}.miss_pct = {100 * self.miss:.2f}"]

    def to_json(self) -> dict:
        geometry = self.geometry
        return {"predicted_mv": self.predicted_mv, "measured_mv": self.measured_mv,
                "measured_band_mv": list(self.band_mv), "miss_pct": 100 * self.miss, "ok": self.ok,
                "tolerance_pct": 100 * CROSS_CHECK_TOLERANCE,
                **({"w_um": geometry.w_um, "l_um": geometry.l_um, "pairs": geometry.pairs,
                    "seed": geometry.seed, "cpu_s": geometry.cpu_s, "folder": geometry.folder}
                   if geometry else {})}


def check_cross_checks(results: Sequence[CrossCheck]) -> None:
    """Raise CrossCheckMiss naming every result that misses past CROSS_CHECK_TOLERANCE."""
    misses = [result for result in results if not result.ok]
    if misses:
        listed = "; ".join(f"{result.device} predicted {result.predicted_mv:.3f} mV, measured "
                           f"{result.measured_mv:.3f} mV ({100 * result.miss:+.1f} %)" for result in misses)
        raise CrossCheckMiss("cross-check misses past {:.0f} %: ".format(100 * CROSS_CHECK_TOLERANCE) + listed,
                             results)


def cross_check(coefficients: Mapping[str, DeviceFit | Mapping], kit: kitmod.Kit, corner: Corner, work: Path,
                devices: Sequence[str] = DEVICES, seeds: Mapping[str, int] = CROSS_CHECK_SEEDS,
                pairs: int = PAIRS, geometry_um: tuple[float, float] = CROSS_CHECK_GEOMETRY_UM,
                progress=print) -> list[CrossCheck]:
    """A fresh Monte Carlo per device, with a seed and geometry that the fit does not use.

    It prints the measured sigma(dVT) beside that of predict_sigma_vt and raises CrossCheckMiss past
    CROSS_CHECK_TOLERANCE.
    """
    w, l = geometry_um

    # Inputs and seeds
    for device in devices:
        model_of(device)
        if device not in seeds:
            raise PelgromError(f"{device}: no cross-check seed")
        entry = coefficients.get(device)
        fit_seeds = ([geometry.seed for geometry in entry.geometries] if isinstance(entry, DeviceFit)
                     else [geometry.get("seed") for geometry in entry.get("geometries", [])]
                     if isinstance(entry, Mapping) else [])
        if seeds[device] in fit_seeds:
            raise PelgromError(f"{device}: cross-check seed {seeds[device]} is one of the fit's")
        predict_sigma_vt(coefficients, device, w, l)

    # Fresh runs against the prediction
    runs = _run_all([(device, w, l, seeds[device]) for device in devices], pairs, kit, corner, work, progress)
    results = []
    for geometry in runs:
        sigma = geometry.sigma_dvt_mv
        result = CrossCheck(geometry.device, predict_sigma_vt(coefficients, geometry.device, w, l), sigma,
                            sigma_band(sigma, geometry.pairs - 1), geometry)
        results.append(result)
        if progress:
            for line in result.lines():
                progress(line)
    check_cross_checks(results)
    return results


# ---------------------------------------------------------------- command

def report(fits: Mapping[str, DeviceFit], kit: kitmod.Kit, corner: Corner, command: str,
           cross_checks: Sequence[CrossCheck] = (), cpu_s: float = 0.0, with_pairs: bool = False) -> dict:
    return {
        "kit": kit.version(),
        "corner": {"name": corner.name, "process": corner.process, "vdd_v": corner.vdd,
                   "temp_c": corner.temp, "section": SECTION},
        "command": command,
        "method": ("maximum gm in the linear region: VT = VGS_m - ID_m/gm_max - VDS/2, "
                   "beta = gm_max/VDS; pairs (2k, 2k+1)"),
        "vds_v": VDS_V, "vgs_step_v": VGS_STEP_V, "confidence": CONFIDENCE,
        "units": {"avt": "mV um", "abeta": "% um", "basis": "pair difference"},
        "devices": {device: device_fit.to_json(with_pairs) for device, device_fit in fits.items()},
        "xcheck": {check.device: check.to_json() for check in cross_checks},
        "cpu_s": cpu_s,
    }


def summary_lines(fits: Mapping[str, DeviceFit]) -> list[str]:
    """The coefficients as printed.

    Each pooled figure, the one to size with, comes with its band, then the least-squares figure,
    and a note where that lies outside the band.
    """
    lines = []
    for device, device_fit in fits.items():
        for name, unit, coefficient in (("avt", "mv_um", device_fit.avt),
                                        ("abeta", "pct_um", device_fit.abeta)):
            lines += [f"pelgrom.{device}.{name}_pooled_{unit} = {coefficient.pooled:.4f}",
                      f"pelgrom.{device}.{name}_lo_{unit} = {coefficient.band[0]:.4f}",
                      f"pelgrom.{device}.{name}_hi_{unit} = {coefficient.band[1]:.4f}",
                      f"pelgrom.{device}.{name}_lsq_{unit} = {coefficient.value:.4f}"]
            if not coefficient.band[0] <= coefficient.value <= coefficient.band[1]:
                lines.append(f"pelgrom: note: {device} {name} by least squares, {coefficient.value:.4f}, "
                             f"lies outside the pooled band {coefficient.band[0]:.4f} to "
                             f"{coefficient.band[1]:.4f}; size with the pooled {coefficient.pooled:.4f}")
    return lines


def write_json(path: Path, data: dict) -> Path:
    """DATA into a file beside PATH, then renamed onto it, so an interrupted run keeps the old file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.tmp")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    partial.replace(path)
    return path


def main(argv: Sequence[str] | None = None, prog: str = "leesa gmid --mismatch-only") -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog=prog, description="Pelgrom coefficients from Monte Carlo on pairs.")
    parser.add_argument("--out", default="build/gmid", help="writes OUT/pelgrom.json, runs in OUT/mismatch")
    parser.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    parser.add_argument("--spec", default="signoff/leesa.limits.toml")
    parser.add_argument("--pairs", type=int, default=PAIRS)
    parser.add_argument("--with-pairs", action="store_true", help="also write each pair's dVT and dbeta/beta")
    parser.add_argument("--mismatch-only", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    shown = [arg for arg in argv if arg != "--mismatch-only"] if prog.endswith("--mismatch-only") else argv
    command = " ".join([prog, *map(shlex.quote, shown)])
    out = Path(args.out)

    try:
        # Fit
        kit = kitmod.load_kit(args.kit)
        corner = load_spec(args.spec).corner(CORNER)
        fits = fit(kit, corner, out / "mismatch", pairs=args.pairs)
        cpu_s = sum(geometry.cpu_s for device_fit in fits.values() for geometry in device_fit.geometries)
        for line in summary_lines(fits):
            print(line)

        # Write the report even when the cross-check misses, so the miss is on record before it fails
        # the command.
        path = out / "pelgrom.json"
        miss = None
        try:
            cross_checks = cross_check(fits, kit, corner, out / "mismatch", pairs=args.pairs)
        except CrossCheckMiss as e:
            cross_checks, miss = list(e.results), e
        cpu_s += sum(check.geometry.cpu_s for check in cross_checks if check.geometry)
        write_json(path, report(fits, kit, corner, command, cross_checks, cpu_s, args.with_pairs))
        print(f"pelgrom.cpu_s = {cpu_s:.1f}")
        print(f"pelgrom: wrote {path}")
        if miss is not None:
            print(f"{prog}: {miss}", file=sys.stderr)
            return 1
    except (PelgromError, SpecError, kitmod.KitError, ngspice.NgspiceError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
