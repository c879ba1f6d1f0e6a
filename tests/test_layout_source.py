"""The array layout is drawn from the script's own boxes: it reads no layout file, so no kit cell
can enter it. Stands in for signoff's original check, which runs on kind cells only."""
import ast
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "sram_array.py"


def calls(source):
    """Names of every called function or method."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Call):
            function = node.func
            names.add(function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", ""))
    return names


def reads_layout(source):
    return bool(calls(source) & {"read", "read_layout", "load", "copy_tree", "Library", "library_by_name"})


def test_array_script_reads_no_layout():
    assert SCRIPT.exists()
    assert not reads_layout(SCRIPT.read_text())


@pytest.mark.parametrize("line", ['layout.read("nokit_cell.gds")', 'db.Layout().read(path)',
                                  'cell = db.Library.library_by_name("nokit").layout()'])
def test_a_layout_read_is_found(line):
    assert reads_layout(line)
