"""The command line: the installed script, its subcommands and a missing kit."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT


def run(args, env=None, cwd=ROOT):
    return subprocess.run(args, cwd=cwd, capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))


def test_leesa_script_is_installed():
    script = Path(sys.executable).parent / "leesa"
    assert script.is_file(), f"{script}: make install must install the leesa script"
    result = run([str(script), "--help"])
    assert result.returncode == 0 and "leesa views" in result.stdout


def test_unknown_command_fails():
    result = run([sys.executable, "-m", "leesa", "vews"])
    assert result.returncode == 2 and "unknown command 'vews'" in result.stderr


@pytest.mark.parametrize("args", [
    ["-m", "leesa", "views"],
    ["-m", "leesa.layout.colsel"],
    ["-m", "leesa.layout.csa"],
    ["-m", "leesa.layout.bias"],
])
def test_empty_kit_folder_gives_kit_error(tmp_path, args):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "build"
    result = run([sys.executable, *args, "--out" if "layout" in args[1] else "--build", str(out)],
                 env={"PDK_ROOT": str(empty)})
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert str(empty) in result.stderr
    assert not out.exists()


def test_make_views_empty_kit_folder(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run(["make", "views", f"BUILD={tmp_path / 'build'}"], env={"PDK_ROOT": str(empty)})
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    assert "not installed" in result.stderr


def test_nokit_fails():
    result = run([sys.executable, "-m", "leesa", "views", "--kit", "nokit", "--build", "/nonexistent/x"])
    assert result.returncode == 1 and "nokit" in result.stderr and "Traceback" not in result.stderr


def test_readme_commands_exist():
    """Every `leesa X` of the README's table is a subcommand that answers --help."""
    text = (ROOT / "README.md").read_text()
    named = sorted({line.split("`leesa ")[1].split("`")[0] for line in text.splitlines()
                    if line.startswith("| `leesa ")})
    assert named == ["bias", "decision", "frontend", "gmid", "headroom", "latch", "views"]
    for command in named:
        result = run([sys.executable, "-m", "leesa", command, "--help"])
        assert result.returncode == 0, command
