"""Runs ngspice in batch: one folder and one thread a run, a pool of workers.

A run copies its deck into its own folder with the files it includes
(corner.inc: models and temperature; params.inc: the run's .param lines), runs
`ngspice -b`, and parses every line "name = value". A run fails with
NgspiceError when ngspice is missing, exits non-zero, prints an error, or does
not print each expected figure exactly once as a finite number.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, Iterable, TypeVar

from .kit import Kit

# A guard against a hung process only; a run that hits it fails.
HANG_GUARD_S = 600

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|failed|no such|singular matrix|"
                    r"timestep too small|doAnalyses", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """A simulation that could not run, crashed, or printed no usable value."""


def parse_values(text: str, expect: Iterable[str], where: str = "ngspice") -> dict[str, float]:
    """Every "name = number" line of TEXT; each name of EXPECT exactly once, finite."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m:
            found.setdefault(m.group(1), []).append(float(m.group(2)))
    out = {}
    for name in expect:
        vals = found.get(name, [])
        if len(vals) != 1:
            raise NgspiceError(f"{where}: {name} printed {len(vals)} times, expected once")
        if not math.isfinite(vals[0]):
            raise NgspiceError(f"{where}: {name} = {vals[0]} is not finite")
        out[name] = vals[0]
    return out


def param_lines(params: dict[str, float | str]) -> str:
    return "".join(f".param {k}={v}\n" for k, v in params.items())


def run_deck(deck: Path, folder: Path, kit: Kit, process: str, temp: float,
             params: dict[str, float | str], expect: Iterable[str],
             extra: dict[str, str] | None = None, init: Iterable[str] = (),
             seed: int | None = None, section: str | None = None) -> dict[str, float]:
    """Run DECK at one corner in FOLDER (emptied first) and return the expected figures.

    EXTRA maps file names to texts written beside the deck; INIT adds lines to
    .spiceinit (control commands run before the deck is read, such as `set`
    of lists); SEED fixes the random seed of agauss and friends; SECTION
    replaces the kit's model section (mos_tt_mismatch, say).
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    if not deck.is_file():
        raise NgspiceError(f"no deck {deck}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit() + "".join(ln + "\n" for ln in init))
    # .option seed fixes the draws of agauss at parse time; `set rndseed` in .spiceinit does not.
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    (folder / "corner.inc").write_text(kit.spice_header(process, temp, section) + seed_line)
    (folder / "params.inc").write_text(param_lines(params))
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    shutil.copy(deck, folder / deck.name)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    where = f"{deck.name} in {folder}"
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        p = subprocess.Popen([exe, "-b", deck.name], cwd=folder, env=env, stdout=out, stderr=err)
        hung = threading.Event()
        guard = threading.Timer(HANG_GUARD_S, lambda: (hung.set(), p.kill()))
        guard.start()
        try:
            _, status, usage = os.wait4(p.pid, 0)
        finally:
            guard.cancel()
    p.returncode = os.waitstatus_to_exitcode(status)
    if hung.is_set():
        raise NgspiceError(f"{where}: no end after {HANG_GUARD_S} s")
    cpu_s = usage.ru_utime + usage.ru_stime
    stdout = (folder / "stdout.txt").read_text()
    log = stdout + "\n" + (folder / "stderr.txt").read_text()
    (folder / "cpu_s").write_text(f"{cpu_s:.3f}\n")
    if p.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited {p.returncode}; see {folder}/stderr.txt")
    bad = [ln for ln in log.splitlines() if _ERROR.search(ln) and "warning" not in ln.lower()]
    if bad:
        raise NgspiceError(f"{where}: {bad[0].strip()}")
    for tally in list(_tallies):
        tally.add(folder, cpu_s)
    values = parse_values(stdout, expect, where)
    values[CPU_KEY] = cpu_s
    return values


CPU_KEY = "_cpu_s"   # the run's CPU time in seconds, beside the figures that run_deck returns


class Tally:
    """The ngspice runs made while it is open, from any thread, and their CPU time."""

    def __init__(self):
        self._lock = threading.Lock()
        self.runs: list[tuple[Path, float]] = []

    def add(self, folder: Path, cpu_s: float) -> None:
        with self._lock:
            self.runs.append((folder, cpu_s))

    @property
    def count(self) -> int:
        return len(self.runs)

    @property
    def cpu_s(self) -> float:
        return sum(c for _, c in self.runs)

    def __enter__(self) -> "Tally":
        _tallies.append(self)
        return self

    def __exit__(self, *exc) -> None:
        _tallies.remove(self)


_tallies: list[Tally] = []


T = TypeVar("T")
R = TypeVar("R")


def pool_map(fn: Callable[[T], R], items: list[T], workers: int | None = None) -> list[R]:
    """FN over ITEMS on a pool sized to the cores; the first failure is raised."""
    n = max(1, min(len(items), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=n) as ex:
        return list(ex.map(fn, items))
