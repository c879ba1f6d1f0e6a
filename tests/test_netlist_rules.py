"""Rules of the macro's netlists that signoff's kind models leaves to the project."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from netlist_rules import check_file, check_text, subcircuits  # noqa: E402

BLOCKS = sorted((ROOT / "netlist").glob("*.spice"))
KNOWN = set().union(*(subcircuits(path.read_text()) for path in BLOCKS))


# THE PROJECT'S NETLISTS

def test_every_block_is_found():
    names = {path.stem for path in BLOCKS}
    expected = {"sram_cell", "sram_replica_cell", "sram_array", "wl_droop", "row_decoder", "precharge",
                "write_driver", "sense_amp", "replica_timing", "control", "power_gate", "sram16x16"}
    assert expected <= names


@pytest.mark.parametrize("path", BLOCKS, ids=[path.stem for path in BLOCKS])
def test_block_keeps_the_rules(path):
    assert check_file(path, KNOWN) == []


# KNOWN BAD NETLISTS

GOOD = """.subckt inverter A Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ twice the NMOS
.ends
"""


def test_good_netlist_passes():
    assert check_text(GOOD, "good") == []


def test_node_that_aliases_a_port_in_case_is_found():
    bad = GOOD.replace("XMN1 Y A VSS VSS", "XMN1 Y A y VSS").replace(".ends", "XMN2 y A VSS VSS "
                       "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42\n.ends")
    problems = check_text(bad, "alias")
    assert any("differ only in case" in problem for problem in problems)


def test_missing_junction_area_is_found():
    bad = GOOD.replace(" as=0.1218 ad=0.1218", "")
    problems = check_text(bad, "junction")
    assert any("as" in problem and "XMN1" in problem for problem in problems)


def test_other_device_of_the_kit_is_found():
    bad = GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
    assert any("nfet_01v8_lvt" in problem for problem in check_text(bad, "lvt"))


def test_made_up_kit_device_is_found():
    bad = GOOD.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet")
    assert any("nokit_pfet" in problem for problem in check_text(bad, "nokit"))


def test_ideal_element_is_found():
    bad = GOOD.replace(".ends", "R1 Y VSS 1k\n.ends")
    assert any("R1" in problem for problem in check_text(bad, "resistor"))


def test_source_is_found():
    bad = GOOD.replace(".ends", "V1 Y VSS 1.8\n.ends")
    assert any("V1" in problem for problem in check_text(bad, "source"))


def test_multiplier_on_own_subcircuit_is_found():
    bad = GOOD + ".subckt pair A Y VDD VSS\nX1 A Y VDD VSS inverter m=2\n.ends\n"
    assert any("m=" in problem for problem in check_text(bad, "multiplier"))


def test_device_without_a_reason_is_found():
    bad = GOOD.replace("  $ twice the NMOS", "")
    problems = check_text(bad, "reason")
    assert problems == ["reason: XMP1 gives no reason for its size"]


def test_empty_reason_is_found():
    bad = GOOD.replace("$ minimum", "$")
    assert check_text(bad, "empty") == ["empty: XMN1 gives no reason for its size"]


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(OSError):
        check_file(tmp_path / "absent.spice")
