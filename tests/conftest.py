"""Paths of the repository and its test cases."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def root() -> Path:
    return ROOT


@pytest.fixture
def cases() -> Path:
    return CASES


def copy_benches(source: Path, target: Path, deck: str, drop: str) -> Path:
    """A copy of the bench folder SOURCE in TARGET, with the line DROP taken out of DECK."""
    target.mkdir()
    for path in source.iterdir():
        (target / path.name).write_text(path.read_text())
    text = (target / deck).read_text()
    assert drop in text
    (target / deck).write_text(text.replace(drop, ""))
    return target
