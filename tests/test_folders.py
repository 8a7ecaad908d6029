"""Tests that the sizing scripts stay apart from what the benches run."""

import ast
import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZING = sorted(path.stem for path in (ROOT / "sizing").glob("*.py") if path.stem != "__init__")


def imported(path):
    """Top-level package names that one source file imports."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module.split(".")[0])
    return names


def test_sizing_scripts_found():
    print(f"sizing scripts: {', '.join(SIZING)}")
    assert "gmid" in SIZING and "size_vco" in SIZING


@pytest.mark.parametrize("name", SIZING)
def test_sizing_script_imports(name):
    print(f"importing sizing.{name}")
    importlib.import_module(f"sizing.{name}")


def test_benches_need_no_sizing():
    print("no module of mastlock imports sizing")
    users = [path.name for path in (ROOT / "mastlock").glob("*.py") if "sizing" in imported(path)]
    assert users == []


def test_no_sizing_left_in_mastlock():
    print("no sizing script is left in mastlock")
    left = [path.name for path in (ROOT / "mastlock").glob("*.py")
            if path.name.startswith("size_") or path.name == "gmid.py"]
    assert left == []
