"""Facts of the IHP SG13G2 kit under $PDK_ROOT: device names, grid, size limits, model paths."""

from __future__ import annotations

import hashlib
import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DEVICE_MODELS = {"nmos": NMOS, "pmos": PMOS}

GRID_UM = 0.005            # manufacturing grid
FINGER_GRID_UM = 0.01      # a finger under FINGER_FINE_UM is a multiple of this
FINGER_FINE_UM = 0.3       # below this finger width the PCells need the 10 nm grid
W_MIN_UM = 0.15
L_MIN_UM = 0.13
W_MAX_UM = 10.0            # model validity range (sg13g2_moslv_mod.lib header)
L_MAX_UM = 10.0


class KitError(RuntimeError):
    """The kit is not installed, or a file it must hold is missing."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def mos_lib(self) -> Path:
        return self.root / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

    @property
    def osdi(self) -> list[Path]:
        return [self.root / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"]

    @property
    def klayout_python(self) -> Path:
        return self.root / "libs.tech" / "klayout" / "python"

    def mos_section(self, process: str) -> str:
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"kit {self.name}: no MOS corner section for process {process!r}")
        return f"mos_{process}"

    def spice_header(self, process: str, temp: float, section: str | None = None) -> str:
        """Model and temperature lines for a deck at one corner (SECTION replaces the MOS section)."""
        name = section or self.mos_section(process)
        if name not in self.mos_sections():
            raise KitError(f"kit {self.name}: {self.mos_lib.name} has no section {name!r}")
        return (f".lib {self.mos_lib} {name}\n"
                f".temp {temp:g}\n")

    def mos_sections(self) -> set[str]:
        """The .LIB sections of the MOS corner library."""
        out = set()
        for line in self.mos_lib.read_text(errors="replace").splitlines():
            parts = line.split()
            if len(parts) >= 2 and parts[0].lower() == ".lib":
                out.add(parts[1])
        return out

    def version(self) -> str:
        """The kit's identity: its changelog's head, the MOS models' revision, and a digest of them."""
        head = "unknown"
        changelog = self.root / "CHANGELOG.md"
        if changelog.is_file():
            for line in changelog.read_text(errors="replace").splitlines():
                if line.startswith("## ["):
                    head = line[3:].strip()
                    break

        revision = "unknown"
        for line in self.mos_lib.read_text(errors="replace").splitlines()[:20]:
            if "Revision:" in line:
                revision = line.split("Revision:")[1].strip(" *\t")
                break

        digest = hashlib.sha256()
        for path in (self.mos_lib, self.root / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod.lib"):
            digest.update(path.read_bytes())
        return f"{self.name} (changelog {head}; MOS models revision {revision}; sha256 {digest.hexdigest()[:12]})"

    def spiceinit(self) -> str:
        """The .spiceinit that each run folder gets: one thread, the PSP model."""
        lines = ["set num_threads=1", "set ngbehavior=hsa"]
        lines += [f"osdi '{p}'" for p in self.osdi]
        return "\n".join(lines) + "\n"


def load_kit(name: str = DEFAULT_KIT) -> Kit:
    """The installed kit NAME, or KitError naming what is missing."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"kit {name}: PDK_ROOT is not set")
    if name != DEFAULT_KIT:
        raise KitError(f"kit {name}: not supported; LEESA knows only {DEFAULT_KIT}")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: not installed (no folder {root})")
    kit = Kit(name, root)
    for need in [kit.mos_lib, *kit.osdi]:
        if not need.is_file():
            raise KitError(f"kit {name}: missing {need}")
    return kit
