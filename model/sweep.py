import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from bench import BenchError, printed_values

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
SUPPLIES = [round(1.40 + 0.05 * step, 2) for step in range(12)]  # 1.40 to 1.95 V, the specified range
SOURCES = [ROOT / "model" / "sram16x16.sv", ROOT / "model" / "access_tb.sv"]
PARAMETER = re.compile(r"^localparam real (\w+) = ([-+0-9.eE]+);$", re.MULTILINE)


def fitted_range(text, source):
    """The supplies between the two block runs of a corner, outside which the model gives X."""
    values = {name: float(value) for name, value in PARAMETER.findall(text)}
    try:
        return values["FIT_VDD_MIN"], values["FIT_VDD_MAX"]
    except KeyError as missing:
        raise BenchError(f"{source}: no {missing}; make model-params writes it") from None


def sweep(corner, work):
    parameters = ROOT / "model" / "corners" / f"{corner}.svh"
    if not parameters.is_file():
        raise BenchError(f"{parameters}: missing; make model-params writes it")
    low, high = fitted_range(parameters.read_text(), parameters)
    folder = work / corner
    folder.mkdir()
    shutil.copy(parameters, folder / "sram16x16_corner.svh")
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "model.vvp")]
                   + [str(source) for source in SOURCES], check=True)
    rows = []
    for vdd in [vdd for vdd in SUPPLIES if low - 1e-9 <= vdd <= high + 1e-9]:
        out = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+vdd={vdd}"], capture_output=True,
                             text=True, check=True).stdout
        values = printed_values(out, f"model at {corner}, {vdd} V")
        rows.append((vdd, values["access_ns"], values["clk_wl_ns"], values["wl_sae_ns"], values["sae_q_ns"]))
    return rows


def main(out):
    lines = ["corner,vdd_v,access_ns,clk_wl_ns,wl_sae_ns,sae_q_ns"]
    with tempfile.TemporaryDirectory() as work:
        for corner in CORNERS:
            for row in sweep(corner, Path(work)):
                lines.append(corner + "," + ",".join(f"{value:.4f}" for value in row))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/model/access_supply.csv")
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        sys.exit(1)
