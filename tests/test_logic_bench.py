import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def bist_line(done="1", done_rose="1", fail="0", fail_addr="0000", cycles=225):
    return f"verdict: done={done} done_rose={done_rose} fail={fail} fail_addr={fail_addr} cycles={cycles}"


def reset_line(unknown=0, accesses=0, changes=0, samples=58):
    return f"verdict: unknown_bits={unknown} accesses={accesses} flag_changes={changes} samples={samples}"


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
    bist_line(cycles=-1),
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


def reset(text):
    return logic.judge_reset(logic.parse_verdict(logic.RESET_VERDICT, text, "reset"))


def test_clean_reset_passes():
    assert reset(reset_line()) == (0, 0, [])


def test_reset_counts_accesses_and_flag_changes_as_failures():
    failed, unknown, reasons = reset(reset_line(unknown=2, accesses=3, changes=1))
    assert (failed, unknown) == (4, 2)
    assert len(reasons) == 3


def test_reset_verdict_without_samples_fails():
    with pytest.raises(logic.BenchError, match="no sample"):
        reset(reset_line(samples=0))


def test_old_reset_verdict_is_garbled():
    with pytest.raises(logic.BenchError, match="garbled"):
        reset("verdict: unknown_bits=0 samples=58")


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


# PLANTED FAULTS ON A COPY OF THE TREE

def bench_copy(folder):
    """The logic bench and every file that it reads, copied under folder at their own paths."""
    script = Path(logic.__file__).resolve()
    for source in (script, logic.MODEL, logic.CORNER, logic.RTL, logic.BIST_BENCH, logic.RESET_BENCH):
        target = folder / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return folder / script.relative_to(ROOT)


def run_bench(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "run"))
    result = subprocess.run([sys.executable, str(script)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", result.stdout, re.M))
    assert set(figures) == {"failures", "unknown_outputs"}, result.stdout
    return int(figures["failures"]), int(figures["unknown_outputs"]), result.stderr


@pytest.mark.parametrize("fault, message", [
    ("bist_running_reset_missing.patch", "with CEN low while start was low"),
    ("bist_address_stops_at_14.patch", "clean: fail = x"),
])
def test_planted_fault_is_caught(tmp_path, fault, message):
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = tmp_path / "tree"
    script = bench_copy(copy)
    with open(FAULTS / fault) as patch_file:
        patched = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch"], cwd=copy,
                                 stdin=patch_file, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "fuzz" not in patched.stdout, patched.stdout

    failures, unknown, errors = run_bench(script, copy)
    assert failures > 0
    assert message in errors
