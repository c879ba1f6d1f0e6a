"""Each drawn block is drawn from its script's own boxes: no script reads a layout file, so no kit
cell can enter a block. Stands in for signoff's original check, which runs on kind cells only."""
import ast
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
SCRIPTS = ["sram_array", "precharge", "write_driver", "sense_amp", "wl_droop"]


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


@pytest.mark.parametrize("name", SCRIPTS)
def test_block_script_reads_no_layout(name):
    script = LAYOUT / f"{name}.py"
    assert script.exists()
    assert not reads_layout(script.read_text())


@pytest.mark.parametrize("line", ['layout.read("nokit_cell.gds")', 'db.Layout().read(path)',
                                  'cell = db.Library.library_by_name("nokit").layout()'])
def test_a_layout_read_is_found(line):
    assert reads_layout(line)
