"""Reads the corners and rows of the limits table, signoff/leesa.limits.toml."""

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE = Path("signoff/leesa.limits.toml")


class SpecError(ValueError):
    """The table is missing, garbled, or lacks what is asked of it."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str
    stretch: bool


@dataclass(frozen=True)
class Spec:
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner {name!r} in the table; it has "
                        + ", ".join(corner.name for corner in self.corners))


def load_spec(path: Path | str = TABLE) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such table") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: garbled TOML: {e}") from None

    try:
        corners = tuple(Corner(str(corner["name"]), str(corner["process"]), float(corner["vdd"]),
                               float(corner["temp"]))
                        for corner in data["corner"])
        rows = tuple(Row(str(row["name"]), str(row["figure"]),
                         float(row["min"]) if "min" in row else None,
                         float(row["max"]) if "max" in row else None,
                         str(row.get("unit", "")), bool(row.get("stretch", False)))
                     for row in data.get("spec", []))
        kit = str(data["kit"])
    except (KeyError, TypeError, ValueError) as e:
        raise SpecError(f"{path}: a corner or row lacks a field or has a bad value ({e!r})") from None
    if not corners:
        raise SpecError(f"{path}: no corners")
    return Spec(kit, corners, rows)
