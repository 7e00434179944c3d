"""Reads the specification table (signoff/leesa.limits.toml): corners and rows.

The table is the one source of corners and limits; nothing in LEESA restates
its numbers.
"""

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
        for c in self.corners:
            if c.name == name:
                return c
        raise SpecError(f"no corner {name!r} in the table; it has "
                        + ", ".join(c.name for c in self.corners))


def load_spec(path: Path | str = TABLE) -> Spec:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such table") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path}: garbled TOML: {e}") from None
    try:
        corners = tuple(Corner(str(c["name"]), str(c["process"]), float(c["vdd"]), float(c["temp"]))
                        for c in data["corner"])
        rows = tuple(Row(str(r["name"]), str(r["figure"]),
                         float(r["min"]) if "min" in r else None,
                         float(r["max"]) if "max" in r else None,
                         str(r.get("unit", "")), bool(r.get("stretch", False)))
                     for r in data.get("spec", []))
        kit = str(data["kit"])
    except (KeyError, TypeError, ValueError) as e:
        raise SpecError(f"{path}: a corner or row lacks a field or has a bad value ({e!r})") from None
    if not corners:
        raise SpecError(f"{path}: no corners")
    return Spec(kit, corners, rows)
