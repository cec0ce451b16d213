"""Which modules of the package may import which."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parents[1] / "osric"


def imported(path):
    """Dotted names of the osric modules that one file imports, relative imports resolved."""
    parts = list(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    names = set()
    for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"))):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = parts[: len(parts) - node.level + (path.name == "__init__.py")] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            names.add(module)
            names.update(f"{module}.{alias.name}" for alias in node.names)
    return {name for name in names if name == "osric" or name.startswith("osric.")}


def modules(folder=PACKAGE):
    return sorted(folder.rglob("*.py"))


def test_import_reader_resolves_relative_imports():
    assert "osric.cells.kitcells" in imported(PACKAGE / "benches" / "mapping.py")
    assert "osric.liberty.header" in imported(PACKAGE / "liberty" / "mapping.py")
    assert "osric.liberty.header" in imported(PACKAGE / "liberty" / "__init__.py")
    assert "osric.benches.wires" in imported(PACKAGE / "__main__.py")


@pytest.mark.parametrize("path", modules(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_no_module_but_the_command_line_imports_a_bench(path):
    if path.parts[-2] == "benches" or path.name == "__main__.py":
        return
    assert not any(name.startswith("osric.benches") for name in imported(path))


@pytest.mark.parametrize("path", modules(PACKAGE / "liberty"), ids=lambda path: path.name)
def test_liberty_imports_nothing_of_the_characteriser(path):
    assert not any(name.startswith("osric.cells") for name in imported(path))
