"""The package's rooms import one way: the top-level modules import none of the folders, the
procedures no view or check, the views no procedure or check, and the checks nothing of the crossing
flow (scaline/sta), which may read them."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "scaline"
FOLDERS = ("procedures", "views", "checks", "sta")
# what runs the steps in order, and the commands
UPSTAIRS = {"characterise", "cli", "release", "replay", "__main__"}
FORBIDDEN = {
    "top": {f"scaline.{folder}" for folder in FOLDERS} | {f"scaline.{name}" for name in UPSTAIRS},
    "procedures": {"scaline.views", "scaline.checks"} | {f"scaline.{name}" for name in UPSTAIRS},
    "views": {"scaline.procedures", "scaline.checks"} | {f"scaline.{name}" for name in UPSTAIRS},
    "checks": {"scaline.sta"} | {f"scaline.{name}" for name in UPSTAIRS},
    "sta": {f"scaline.{name}" for name in UPSTAIRS},
}


def imports(path):
    """Every module that a file imports, anywhere in it, with relative names made whole."""
    package = ".".join(path.relative_to(PACKAGE.parent).with_suffix("").parts[:-1])
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            found.add(base)
            found |= {f"{base}.{alias.name}" for alias in node.names}
    return found


def room(path):
    parts = path.relative_to(PACKAGE).parts
    if len(parts) == 1:
        return "upstairs" if path.stem in UPSTAIRS else "top"
    return parts[0]


def broken(path):
    rules = FORBIDDEN.get(room(path), set())
    return sorted(name for name in imports(path) if any(name == rule or name.startswith(rule + ".")
                                                         for rule in rules))


def test_every_module_sits_in_a_known_room():
    found = {room(path) for path in PACKAGE.rglob("*.py")}
    assert found <= {"top", "upstairs", *FOLDERS}
    assert {"top", "upstairs", *FOLDERS} <= found


@pytest.mark.parametrize("path", sorted(PACKAGE.rglob("*.py")), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_imports_run_one_way(path):
    assert broken(path) == []


def test_an_import_against_the_rule_is_found(tmp_path, monkeypatch):
    # a top-level module that reaches into a check, once relative and once whole
    for text in ("from .checks import power\n", "def late():\n    import scaline.views.liberty\n"):
        path = PACKAGE / "kit.py"
        monkeypatch.setattr(Path, "read_text", lambda self, text=text: text)
        assert broken(path) != []
    monkeypatch.undo()
    view = PACKAGE / "views" / "liberty.py"
    monkeypatch.setattr(Path, "read_text", lambda self: "from ..procedures import delay\n")
    assert broken(view) == ["scaline.procedures", "scaline.procedures.delay"]


def test_a_garbled_module_fails(monkeypatch):
    monkeypatch.setattr(Path, "read_text", lambda self: "from . import (\n")
    with pytest.raises(SyntaxError):
        imports(PACKAGE / "kit.py")
