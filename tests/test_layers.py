# ---------------------------------------------------------------------------
# test_layers.py  no lower module imports the layout generator
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from conftest import ROOT

PACKAGE = ROOT / "src" / "macro_conveyor"

# Modules above the layout generator, which may import it.
ABOVE = {"cli.py", "__main__.py"}


def layout_imports(source):
    """Line numbers of the imports of macro_conveyor.layout in SOURCE."""
    lines = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        if any(name == "macro_conveyor.layout" or name.startswith("macro_conveyor.layout.") for name in names):
            lines.append(node.lineno)
    return lines


def lower_modules():
    return sorted(path for path in PACKAGE.rglob("*.py")
                  if path.relative_to(PACKAGE).parts[0] != "layout" and path.name not in ABOVE)


@pytest.mark.parametrize("path", lower_modules(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_lower_module_does_not_import_the_layout(path):
    assert layout_imports(path.read_text()) == []


def test_every_form_of_a_layout_import_is_found():
    source = ("from macro_conveyor.layout.devices import FINGER_WIDTHS\n"
              "from macro_conveyor import kit, layout\n"
              "import macro_conveyor.layout.rules\n"
              "from macro_conveyor import layoutish\n")
    assert layout_imports(source) == [1, 2, 3]


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        layout_imports("from macro_conveyor import (\n")


def test_the_lower_modules_are_found():
    names = {str(path.relative_to(PACKAGE)) for path in lower_modules()}
    assert {"kit.py", "gmid.py", "blocks/moccii.py", "blocks/moccii_size.py"} <= names
