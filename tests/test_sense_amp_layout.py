import os
import shutil
import subprocess
from pathlib import Path

from test_layout_source import reads_layout

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "sense_amp.py"
CONFIG = ROOT / "signoff" / "sense_amp.toml"
EXTRACTED = ROOT / "build" / "extracted" / "sense_amp.spice"
PROBED = {"s", "sb", "qi", "qn"}  # set with .ic or bisected on by the sense, model stages and model reference decks


def nets_of(netlist):
    """Every node named on a device or capacitor line of the first subcircuit."""
    nets, inside = set(), False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
            nets.update(words[2:])
        elif words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "XxMm":
            nets.update(words[1:5])
        elif inside and words[0][0] in "Cc":
            nets.update(words[1:3])
    return nets


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_script_draws_its_own_boxes():
    assert SCRIPT.exists()
    assert not reads_layout(SCRIPT.read_text())


def test_extracted_amplifier_keeps_the_probed_nets():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert Path(python).exists(), f"no Python with klayout at {python}"
    assert shutil.which("signoff"), "signoff is not on the PATH"
    assert CONFIG.exists()

    drawn = run([python, str(SCRIPT)])
    assert drawn.returncode == 0, drawn.stderr
    EXTRACTED.unlink(missing_ok=True)
    extracted = run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), "sense_amp"])
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    assert EXTRACTED.exists()

    netlist = EXTRACTED.read_text()
    assert netlist.lower().count(".subckt sense_amp ") == 1
    assert PROBED <= nets_of(netlist), f"missing {sorted(PROBED - nets_of(netlist))}"


def test_nets_are_read_from_the_subcircuit():
    netlist = ".subckt sense_amp BL BLB SAE Q VDD VSS\nX0 qi reset VSS VSS nfet w=1 l=1\nC1 s sb 1f\n.ends\nX9 qn a b c nfet\n"
    assert nets_of(netlist) == {"BL", "BLB", "SAE", "Q", "VDD", "VSS", "qi", "reset", "s", "sb"}
