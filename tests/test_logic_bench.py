import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def bist_line(done="1", done_rose="1", fail="0", fail_addr="0000", writes=112, misses=0, cycles=225):
    return (f"verdict: done={done} done_rose={done_rose} fail={fail} fail_addr={fail_addr}"
            f" writes_checked={writes} survival_misses={misses} cycles={cycles}")


def bist(text, word=None):
    return logic.judge_bist(logic.parse_verdict(logic.BIST_VERDICT, text, "run"), word)


# PARSING

def test_clean_verdict_among_other_lines_passes():
    text = "VCD info: nothing\n" + bist_line() + "\nbench.sv:109: $finish called at 4661000 (1ps)\n"
    assert bist(text) == []


@pytest.mark.parametrize("text", [
    "",
    "bench.sv:109: $finish called at 4661000 (1ps)",
])
def test_missing_verdict_fails(text):
    with pytest.raises(logic.BenchError, match="no verdict"):
        bist(text)


@pytest.mark.parametrize("text", [
    bist_line().replace(" cycles=225", ""),
    bist_line(fail="?"),
    bist_line(fail_addr="011"),
    bist_line(misses=-1),
    bist_line() + " extra",
    bist_line().replace("verdict:", "verdict"),
])
def test_garbled_verdict_fails(text):
    with pytest.raises(logic.BenchError, match="garbled"):
        bist(text)


def test_two_verdicts_fail():
    with pytest.raises(logic.BenchError, match="2 verdict lines"):
        bist(bist_line() + "\n" + bist_line())


# JUDGING

@pytest.mark.parametrize("fail", ["1", "x", "z"])
def test_clean_run_passes_only_with_fail_low(fail):
    assert len(bist(bist_line(fail=fail))) == 1


def test_stuck_run_needs_fail_and_its_word():
    assert bist(bist_line(fail="1", fail_addr="0101"), word=5) == []
    assert len(bist(bist_line(fail="1", fail_addr="0100"), word=5)) == 1
    assert len(bist(bist_line(fail="1", fail_addr="01x1"), word=5)) == 1
    assert len(bist(bist_line(fail="0", fail_addr="0000"), word=5)) == 2


@pytest.mark.parametrize("done, done_rose", [("0", "0"), ("1", "0"), ("x", "1"), ("0", "1")])
def test_missing_done_counts(done, done_rose):
    assert len(bist(bist_line(done=done, done_rose=done_rose))) == 1


def test_every_survival_miss_counts():
    assert len(bist(bist_line(misses=3))) == 3


def test_no_write_checked_counts():
    assert len(bist(bist_line(writes=0))) == 1


def test_reset_verdict_without_samples_fails():
    verdict = logic.parse_verdict(logic.RESET_VERDICT, "verdict: unknown_bits=0 samples=0", "reset")
    with pytest.raises(logic.BenchError, match="no sample"):
        logic.reset_unknowns(verdict)


def test_runs_cover_both_stuck_cells_of_every_word():
    runs = logic.bist_runs()
    assert runs[0] == ("clean", [], None)
    cells = {tuple(plusargs) for _, plusargs, _ in runs[1:]}
    assert len(runs) == 33 and len(cells) == 32
    assert ("+stuck_word=3", "+stuck_bit=3", "+stuck_value=0") in cells
    assert ("+stuck_word=3", "+stuck_bit=12", "+stuck_value=1") in cells


# RUNS THAT CANNOT END IN A FIGURE

def test_failed_run_raises_even_with_a_verdict(monkeypatch, tmp_path):
    def failed(command, **options):
        return subprocess.CompletedProcess(command, 1, stdout=bist_line(), stderr="")

    monkeypatch.setattr(logic.subprocess, "run", failed)
    with pytest.raises(logic.BenchError, match="exit status 1"):
        logic.run(["vvp", "-n", "bench.vvp"], tmp_path, "clean")


def test_missing_tool_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="cannot run"):
        logic.run(["iverilog", "-V"], tmp_path, "compile")


def test_error_prints_no_figure(monkeypatch, capsys):
    def broken(folder):
        raise logic.BenchError("reset: no verdict")

    monkeypatch.setattr(logic, "simulate", broken)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert capsys.readouterr().out == ""
