"""Runs ngspice in batch, one folder and one thread a run, on a pool of workers.

Each run gets its deck in a folder of its own, beside corner.inc (models and temperature) and
params.inc (the run's .param lines). Its figures are the lines "name = value" that it prints.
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

# Hang guard only; a run that hits it fails
HANG_GUARD_S = 600
CPU_KEY = "_cpu_s"   # the run's CPU time in seconds, beside the figures that run_deck returns

_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|could not find|failed|no such|singular matrix|"
                    r"timestep too small|doAnalyses", re.IGNORECASE)


class NgspiceError(RuntimeError):
    """A simulation that could not run, crashed, or printed no usable value."""


def parse_values(text: str, expect: Iterable[str], where: str = "ngspice") -> dict[str, float]:
    """Every "name = number" line of TEXT; each name of EXPECT exactly once, finite."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))

    out = {}
    for name in expect:
        values = found.get(name, [])
        if len(values) != 1:
            raise NgspiceError(f"{where}: {name} printed {len(values)} times, expected once")
        if not math.isfinite(values[0]):
            raise NgspiceError(f"{where}: {name} = {values[0]} is not finite")
        out[name] = values[0]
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
    executable = shutil.which("ngspice")
    if executable is None:
        raise NgspiceError("ngspice is not on PATH")
    if not deck.is_file():
        raise NgspiceError(f"no deck {deck}")

    # Run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit() + "".join(line + "\n" for line in init))
    # Seed agauss with .option seed, which acts at parse time; `set rndseed` in .spiceinit does not.
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    (folder / "corner.inc").write_text(kit.spice_header(process, temp, section) + seed_line)
    (folder / "params.inc").write_text(param_lines(params))
    for name, text in (extra or {}).items():
        (folder / name).write_text(text)
    shutil.copy(deck, folder / deck.name)

    # Run and its CPU time
    env = dict(os.environ, OMP_NUM_THREADS="1")
    where = f"{deck.name} in {folder}"
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        child = subprocess.Popen([executable, "-b", deck.name], cwd=folder, env=env, stdout=out, stderr=err)
        hung = threading.Event()
        guard = threading.Timer(HANG_GUARD_S, lambda: (hung.set(), child.kill()))
        guard.start()
        try:
            _, status, usage = os.wait4(child.pid, 0)
        finally:
            guard.cancel()
    child.returncode = os.waitstatus_to_exitcode(status)
    if hung.is_set():
        raise NgspiceError(f"{where}: no end after {HANG_GUARD_S} s")
    cpu_s = usage.ru_utime + usage.ru_stime
    stdout = (folder / "stdout.txt").read_text()
    log = stdout + "\n" + (folder / "stderr.txt").read_text()
    (folder / "cpu_s").write_text(f"{cpu_s:.3f}\n")

    # Failures, then figures
    if child.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited {child.returncode}; see {folder}/stderr.txt")
    bad = [line for line in log.splitlines() if _ERROR.search(line) and "warning" not in line.lower()]
    if bad:
        raise NgspiceError(f"{where}: {bad[0].strip()}")
    for tally in list(_tallies):
        tally.add(folder, cpu_s)
    values = parse_values(stdout, expect, where)
    values[CPU_KEY] = cpu_s
    return values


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
        return sum(cpu_s for _, cpu_s in self.runs)

    def __enter__(self) -> "Tally":
        _tallies.append(self)
        return self

    def __exit__(self, *exc) -> None:
        _tallies.remove(self)


_tallies: list[Tally] = []


T = TypeVar("T")
R = TypeVar("R")


def pool_map(function: Callable[[T], R], items: list[T], workers: int | None = None) -> list[R]:
    """FUNCTION over ITEMS on a pool sized to the cores; the first failure is raised."""
    size = max(1, min(len(items), workers or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=size) as executor:
        return list(executor.map(function, items))
