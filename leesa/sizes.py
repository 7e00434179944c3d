"""Loads and checks the sizes file (design/sizes.toml), the one source of every
device size that the netlist and layout generators draw.

A device group is a table with model ("nmos" or "pmos"), w and l in um (w is
the total width), and ng (fingers). A bad file raises SizesError before any
generator writes a file.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

SIZES = Path("design/sizes.toml")

# The device groups each cell needs, with the model each must be.
CELLS: dict[str, dict[str, str]] = {
    "leesa_colsel": {"switch": "pmos", "load": "pmos", "m1": "pmos", "m3": "pmos", "m5": "pmos"},
    "leesa_csa": {"inverter_p": "pmos", "inverter_n": "nmos", "sink": "nmos", "large_sink": "nmos",
                  "sink_switch": "nmos", "input": "nmos", "small": "pmos", "large": "pmos",
                  "load_switch": "pmos", "cross": "pmos", "eq": "pmos"},
    # The detector is not built yet; the level check of C and D needs its series device now.
    "leesa_scdc": {"series": "nmos"},
}
# Bias figures in the [bias] table: the bitline load and data-line sink currents, the
# data-line level, and the cell current of the checks.
BIAS_KEYS = ("i_load_ua", "i_sink_ua", "v_dl_v", "i_cell_ua")


class SizesError(ValueError):
    """The sizes file is missing, garbled, or breaks a kit rule."""


@dataclass(frozen=True)
class Device:
    model: str      # "nmos" or "pmos"
    w: float        # total width, um
    l: float        # length, um
    ng: int         # fingers

    @property
    def finger_w(self) -> float:
        return self.w / self.ng

    @property
    def kit_model(self) -> str:
        return kit.DEVICE_MODELS[self.model]

    def spice(self) -> str:
        return f"w={_um(self.w)}u l={_um(self.l)}u ng={self.ng}"


@dataclass(frozen=True)
class Sizes:
    path: Path
    cells: dict[str, dict[str, Device]]
    bias: dict[str, float]

    def device(self, cell: str, group: str) -> Device:
        return self.cells[cell][group]


def _um(x: float) -> str:
    """A length in um as the shortest exact decimal (0.15, 2, 0.5)."""
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s


def _on_grid(x: float, grid: float) -> bool:
    n = x / grid
    return abs(n - round(n)) < 1e-6


def _number(where: str, key: str, v) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise SizesError(f"{where}: {key} = {v!r} is not a finite number")
    return float(v)


def check_device(where: str, d: Device) -> None:
    """Raise SizesError if the device breaks a kit rule."""
    if d.w < kit.W_MIN_UM - 1e-9:
        raise SizesError(f"{where}: w = {d.w} um is under the kit's minimum {kit.W_MIN_UM} um")
    if d.l < kit.L_MIN_UM - 1e-9:
        raise SizesError(f"{where}: l = {d.l} um is under the kit's minimum {kit.L_MIN_UM} um")
    if d.l > kit.L_MAX_UM + 1e-9:
        raise SizesError(f"{where}: l = {d.l} um is over the models' range {kit.L_MAX_UM} um")
    fw = d.finger_w
    if fw < kit.W_MIN_UM - 1e-9:
        raise SizesError(f"{where}: finger width {fw:g} um (w/ng) is under the kit's minimum {kit.W_MIN_UM} um")
    if fw > kit.W_MAX_UM + 1e-9:
        raise SizesError(f"{where}: finger width {fw:g} um (w/ng) is over the models' range {kit.W_MAX_UM} um")
    for key, x in (("w", d.w), ("l", d.l), ("w/ng", fw)):
        if not _on_grid(x, kit.GRID_UM):
            raise SizesError(f"{where}: {key} = {x:g} um is off the {kit.GRID_UM} um grid")
    if fw < kit.FINGER_FINE_UM - 1e-9 and not _on_grid(fw, kit.FINGER_GRID_UM):
        raise SizesError(f"{where}: finger width {fw:g} um is under {kit.FINGER_FINE_UM} um and not a "
                         f"multiple of {kit.FINGER_GRID_UM} um, which the PCells draw without contacts")


def parse(text: str, path: Path | str = "<sizes>") -> Sizes:
    path = Path(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SizesError(f"{path}: garbled TOML: {e}") from None
    unknown = sorted(set(data) - set(CELLS) - {"bias"})
    if unknown:
        raise SizesError(f"{path}: unknown tables {unknown}; the sizes file holds [bias] and "
                         + ", ".join(f"[{c}]" for c in CELLS))
    cells: dict[str, dict[str, Device]] = {}
    for cell, groups in CELLS.items():
        table = data.get(cell)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: no table [{cell}]")
        cells[cell] = {}
        for group, model in groups.items():
            where = f"{path}: [{cell}.{group}]"
            g = table.get(group)
            if not isinstance(g, dict):
                raise SizesError(f"{where} is missing")
            unknown = set(g) - {"model", "w", "l", "ng"}
            if unknown:
                raise SizesError(f"{where}: unknown keys {sorted(unknown)}")
            for key in ("model", "w", "l"):
                if key not in g:
                    raise SizesError(f"{where}: no {key}")
            if g["model"] != model:
                raise SizesError(f"{where}: model = {g['model']!r}, must be {model!r}")
            ng = g.get("ng", 1)
            if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
                raise SizesError(f"{where}: ng = {ng!r} is not a whole number of fingers >= 1")
            d = Device(model, _number(where, "w", g["w"]), _number(where, "l", g["l"]), ng)
            check_device(where, d)
            cells[cell][group] = d
        extra = sorted(set(table) - set(groups))
        if extra:
            raise SizesError(f"{path}: [{cell}] has unknown device groups {extra}; it holds "
                             + ", ".join(groups))
    bias_t = data.get("bias")
    if not isinstance(bias_t, dict):
        raise SizesError(f"{path}: no table [bias]")
    extra = sorted(set(bias_t) - set(BIAS_KEYS))
    if extra:
        raise SizesError(f"{path}: [bias] has unknown keys {extra}; it holds {', '.join(BIAS_KEYS)}")
    bias = {}
    for key in BIAS_KEYS:
        if key not in bias_t:
            raise SizesError(f"{path}: [bias] has no {key}")
        v = _number(f"{path}: [bias]", key, bias_t[key])
        if v <= 0:
            raise SizesError(f"{path}: [bias] {key} = {v} must be positive")
        bias[key] = v
    return Sizes(path, cells, bias)


def load(path: Path | str = SIZES) -> Sizes:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except (IsADirectoryError, UnicodeDecodeError) as e:
        raise SizesError(f"{path}: unreadable ({e})") from None
    return parse(text, path)
