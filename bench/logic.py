import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "sram16x16.sv"
CORNER = ROOT / "model" / "corners" / "tt.svh"  # taken as the model's sram16x16_corner.svh
RTL = ROOT / "rtl" / "sram16x16_bist.sv"
BIST_BENCH = ROOT / "bench" / "logic" / "bist_tb.sv"
RESET_BENCH = ROOT / "bench" / "logic" / "reset_tb.sv"

WORDS = 16
COMPILE = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]

BIST_VERDICT = re.compile(
    r"verdict: done=(?P<done>[01xz]) done_rose=(?P<done_rose>[01]) fail=(?P<fail>[01xz])"
    r" fail_addr=(?P<fail_addr>[01xz]{4}) cycles=(?P<cycles>\d+)"
)
RESET_VERDICT = re.compile(
    r"verdict: unknown_bits=(?P<unknown_bits>\d+) accesses=(?P<accesses>\d+)"
    r" flag_changes=(?P<flag_changes>\d+) samples=(?P<samples>\d+)"
)


class BenchError(Exception):
    pass


# RUNS

def bist_runs():
    """(name, plusargs, failing word or None) of the clean run and the 32 stuck-cell runs."""
    runs = [("clean", [], None)]
    for word in range(WORDS):
        for bit, value in ((word, 0), (WORDS - 1 - word, 1)):
            plusargs = [f"+stuck_word={word}", f"+stuck_bit={bit}", f"+stuck_value={value}"]
            runs.append((f"word{word}_bit{bit}_stuck{value}", plusargs, word))
    return runs


# VERDICTS

def parse_verdict(pattern, text, name):
    """The fields of the one verdict line in a run's output, as strings."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("verdict")]
    if not lines:
        raise BenchError(f"{name}: no verdict")
    if len(lines) > 1:
        raise BenchError(f"{name}: {len(lines)} verdict lines, one expected")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise BenchError(f"{name}: garbled verdict '{lines[0]}'")
    return match.groupdict()


def judge_bist(verdict, word):
    """Failed checks of one self-test, each with its reason. word is the stuck word, or None."""
    problems = []
    if verdict["done"] != "1" or verdict["done_rose"] != "1":
        problems.append(f"done did not rise within {verdict['cycles']} cycles")
    expected_fail = "0" if word is None else "1"
    if verdict["fail"] != expected_fail:
        problems.append(f"fail = {verdict['fail']}, {expected_fail} expected")
    if word is not None and verdict["fail_addr"] != format(word, "04b"):
        problems.append(f"fail_addr = {verdict['fail_addr']}, {word:04b} expected")
    return problems


def judge_reset(verdict):
    """Failed checks, unknown output bits and reasons of the reset test.

    Every access and every change of done or fail while start stays low after release is a failed
    check, and counts in failures. An output bit seen unknown counts in unknown_outputs.
    """
    if int(verdict["samples"]) == 0:
        raise BenchError("reset: no sample taken")
    accesses = int(verdict["accesses"])
    changes = int(verdict["flag_changes"])
    unknown = int(verdict["unknown_bits"])
    reasons = []
    if accesses:
        reasons.append(f"{accesses} samples with CEN low while start was low, counted in failures")
    if changes:
        reasons.append(f"done or fail changed while start was low (count {changes}), counted in failures")
    if unknown:
        reasons.append(f"{unknown} output bits unknown, counted in unknown_outputs")
    return accesses + changes, unknown, reasons


# SIMULATION

def run(command, folder, name):
    """Run a tool in folder and return its stdout; a missing tool or a non-zero status raises."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: cannot run {command[0]}: {error}") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{name}: {command[0]} exit status {result.returncode}\n{tail}")
    if "time-out" in result.stdout:
        raise BenchError(f"{name}: the bench timed out")
    return result.stdout


def compile_bench(folder, top, sources):
    include = folder / "include"
    include.mkdir(parents=True, exist_ok=True)
    for source in [CORNER, *sources]:
        if not source.is_file():
            raise BenchError(f"{source}: missing")
    shutil.copyfile(CORNER, include / "sram16x16_corner.svh")
    image = folder / f"{top}.vvp"
    command = COMPILE + ["-I", str(include), "-s", top, "-o", str(image)] + [str(s) for s in sources]
    run(command, folder, f"compile_{top}")
    return image


def simulate(base):
    failures = 0
    image = compile_bench(base, "bist_tb", [MODEL, RTL, BIST_BENCH])
    for name, plusargs, word in bist_runs():
        folder = base / "runs" / name
        folder.mkdir(parents=True, exist_ok=True)
        output = run(["vvp", "-n", str(image)] + plusargs, folder, name)
        problems = judge_bist(parse_verdict(BIST_VERDICT, output, name), word)
        for problem in problems:
            print(f"logic: {name}: {problem}", file=sys.stderr)
        failures += len(problems)

    image = compile_bench(base, "reset_tb", [RESET_BENCH, RTL])
    folder = base / "runs" / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    output = run(["vvp", "-n", str(image)], folder, "reset")
    failed, unknown, reasons = judge_reset(parse_verdict(RESET_VERDICT, output, "reset"))
    for reason in reasons:
        print(f"logic: reset: {reason}", file=sys.stderr)
    return failures + failed, unknown


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            failures, unknown = simulate(Path(folder).resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                failures, unknown = simulate(Path(scratch))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
