import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "sram16x16.sv"
CORNER = ROOT / "model" / "corners" / "tt.svh"
BENCH = ROOT / "tests" / "model_sleep_tb.sv"


def run_bench(folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    for source in (MODEL, CORNER, BENCH):
        assert source.is_file(), f"{source}: missing"
    shutil.copyfile(CORNER, folder / "sram16x16_corner.svh")

    image = folder / "model_sleep_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder),
                               "-s", "model_sleep_tb", "-o", str(image), str(MODEL), str(BENCH)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)


def test_sleep_keeps_words_and_q_and_wake_up_waits_twake(tmp_path):
    result = run_bench(tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    figures = dict(re.findall(r"^(checks|errors) = (\d+)$", result.stdout, re.M))
    assert set(figures) == {"checks", "errors"}, output
    assert int(figures["checks"]) > 0, output
    assert int(figures["errors"]) == 0, output
