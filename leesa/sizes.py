"""Loads and checks the sizes file (design/sizes.toml), from which every device is drawn."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

SIZES = Path("design/sizes.toml")

# Device groups of each cell and their models
CELLS: dict[str, dict[str, str]] = {
    "leesa_colsel": {"switch": "pmos", "load": "pmos", "m1": "pmos", "m3": "pmos", "m5": "pmos"},
    "leesa_csa": {"inverter_p": "pmos", "inverter_n": "nmos", "sink": "nmos", "large_sink": "nmos",
                  "sink_switch": "nmos", "input": "nmos", "small": "pmos", "large": "pmos",
                  "load_switch": "pmos", "cross": "pmos", "eq": "pmos"},
    "leesa_bias": {"mirror": "pmos", "core": "nmos", "core_wide": "nmos", "resistor": "nmos",
                   "start_pull": "pmos", "start_sense": "nmos", "start_kick": "nmos",
                   "copy_bn": "pmos", "diode_bn": "nmos", "copy_bl": "nmos", "diode_bl": "pmos",
                   "copy_dl": "pmos", "level_top": "nmos", "level_bottom": "nmos",
                   "tail": "pmos", "sense": "pmos", "sense_ref": "pmos", "cm_diode": "nmos",
                   "cm_ref_diode": "nmos", "cm_out": "nmos", "diode_bp": "pmos",
                   "follower": "nmos", "follower_sink": "nmos"},
    "leesa_rslatch": {"latch_p": "pmos", "latch_n": "nmos", "enable": "nmos", "input": "nmos",
                      "out_p": "pmos", "out_n": "nmos"},
    "leesa_scdc": {"series": "nmos", "pull_switch": "pmos", "pull": "pmos", "feedback": "pmos",
                   "sense_p": "pmos", "sense_n": "nmos", "en_p": "pmos", "en_n": "nmos",
                   "logic_p": "pmos", "logic_n": "nmos", "nand_n": "nmos", "nor_p": "pmos", "delay_p": "pmos",
                   "delay_n": "nmos", "driver_p": "pmos", "driver_n": "nmos"},
}

# Keys of the [bias] table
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
        return f"w={_decimal(self.w)}u l={_decimal(self.l)}u ng={self.ng}"


@dataclass(frozen=True)
class Sizes:
    path: Path
    cells: dict[str, dict[str, Device]]
    bias: dict[str, float]

    def device(self, cell: str, group: str) -> Device:
        return self.cells[cell][group]


def _decimal(x: float) -> str:
    """A length in um as the shortest exact decimal (0.15, 2, 0.5)."""
    return f"{x:.4f}".rstrip("0").rstrip(".")


def _on_grid(x: float, grid: float) -> bool:
    steps = x / grid
    return abs(steps - round(steps)) < 1e-6


def _number(where: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: {key} = {value!r} is not a finite number")
    return float(value)


def check_device(where: str, device: Device) -> None:
    """Raise SizesError if the device breaks a kit rule."""
    if device.w < kit.W_MIN_UM - 1e-9:
        raise SizesError(f"{where}: w = {device.w} um is under the kit's minimum {kit.W_MIN_UM} um")
    if device.l < kit.L_MIN_UM - 1e-9:
        raise SizesError(f"{where}: l = {device.l} um is under the kit's minimum {kit.L_MIN_UM} um")
    if device.l > kit.L_MAX_UM + 1e-9:
        raise SizesError(f"{where}: l = {device.l} um is over the models' range {kit.L_MAX_UM} um")

    finger_w = device.finger_w
    if finger_w < kit.W_MIN_UM - 1e-9:
        raise SizesError(f"{where}: finger width {finger_w:g} um (w/ng) is under the kit's minimum "
                         f"{kit.W_MIN_UM} um")
    if finger_w > kit.W_MAX_UM + 1e-9:
        raise SizesError(f"{where}: finger width {finger_w:g} um (w/ng) is over the models' range "
                         f"{kit.W_MAX_UM} um")

    for key, x in (("w", device.w), ("l", device.l), ("w/ng", finger_w)):
        if not _on_grid(x, kit.GRID_UM):
            raise SizesError(f"{where}: {key} = {x:g} um is off the {kit.GRID_UM} um grid")
    if finger_w < kit.FINGER_FINE_UM - 1e-9 and not _on_grid(finger_w, kit.FINGER_GRID_UM):
        raise SizesError(f"{where}: finger width {finger_w:g} um is under {kit.FINGER_FINE_UM} um and not a "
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
                         + ", ".join(f"[{name}]" for name in CELLS))

    # Device groups
    cells: dict[str, dict[str, Device]] = {}
    for cell, groups in CELLS.items():
        table = data.get(cell)
        if not isinstance(table, dict):
            raise SizesError(f"{path}: no table [{cell}]")
        cells[cell] = {}
        for group, model in groups.items():
            where = f"{path}: [{cell}.{group}]"
            entry = table.get(group)
            if not isinstance(entry, dict):
                raise SizesError(f"{where} is missing")
            unknown = set(entry) - {"model", "w", "l", "ng"}
            if unknown:
                raise SizesError(f"{where}: unknown keys {sorted(unknown)}")
            for key in ("model", "w", "l"):
                if key not in entry:
                    raise SizesError(f"{where}: no {key}")
            if entry["model"] != model:
                raise SizesError(f"{where}: model = {entry['model']!r}, must be {model!r}")
            ng = entry.get("ng", 1)
            if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
                raise SizesError(f"{where}: ng = {ng!r} is not a whole number of fingers >= 1")
            device = Device(model, _number(where, "w", entry["w"]), _number(where, "l", entry["l"]), ng)
            check_device(where, device)
            cells[cell][group] = device
        extra = sorted(set(table) - set(groups))
        if extra:
            raise SizesError(f"{path}: [{cell}] has unknown device groups {extra}; it holds "
                             + ", ".join(groups))

    # Bias
    bias_table = data.get("bias")
    if not isinstance(bias_table, dict):
        raise SizesError(f"{path}: no table [bias]")
    extra = sorted(set(bias_table) - set(BIAS_KEYS))
    if extra:
        raise SizesError(f"{path}: [bias] has unknown keys {extra}; it holds {', '.join(BIAS_KEYS)}")
    bias = {}
    for key in BIAS_KEYS:
        if key not in bias_table:
            raise SizesError(f"{path}: [bias] has no {key}")
        value = _number(f"{path}: [bias]", key, bias_table[key])
        if value <= 0:
            raise SizesError(f"{path}: [bias] {key} = {value} must be positive")
        bias[key] = value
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
