import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
from read_snm import static_noise_margin  # noqa: E402
from wrdata import MeasureError, read_columns  # noqa: E402

CODES = ["00", "01", "10", "11"]
CHOSEN = "10"
SIZE = (6.4, 4.0)  # inches, 640 x 400 px at 100 dpi
DPI = 100

# Subfolders of --runs, one signoff sim call each (see the Makefile's datasheet-plots)
BUTTERFLY_RUNS = "butterfly"
READ_RUNS = "read_snm"
WRITE_RUNS = "write_margin"
DROOP_RUNS = ["droop_1v4", "droop_1v8"]

ACCESS_COLUMNS = ["corner", "vdd_v", "access_ns", "clk_wl_ns", "wl_sae_ns", "sae_q_ns"]


class PlotError(Exception):
    pass


# CONFIGURATION

def load_configuration(path):
    tables = []
    pending = [Path(path)]
    while pending:
        file = pending.pop()
        if not file.is_file():
            raise PlotError(f"{file}: missing")
        table = tomllib.loads(file.read_text())
        tables.append(table)
        include = table.get("include", [])
        pending += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
    rows = {row["name"]: row for table in tables for row in table.get("spec", [])}
    corners = {corner["name"]: corner for table in tables for corner in table.get("corner", [])}
    return rows, corners


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        raise PlotError(f"the configuration has no {side} limit for row {name}")
    return float(rows[name][side])


# RUN FOLDERS

def run_folders(runs, bench, corners):
    """{folder: point} for every run of a bench, the point read from signoff's folder name."""
    folder = runs / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: missing run folder")
    found = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        corner = next((name for name in sorted(corners, key=len, reverse=True) if run.name.startswith(name + "_")), None)
        words = run.name[len(corner) + 1 :].split("_") if corner else []
        if not words or len(words) % 2:
            raise PlotError(f"{run}: not a run folder name of a known corner")
        found[run] = {"corner": corner} | {name: number(value, run) for name, value in zip(words[::2], words[1::2])}
    if not found:
        raise PlotError(f"{folder}: no runs")
    return found


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


def parse_where(text, corners):
    corner, *settings = text.split()
    if corner not in corners or not all("=" in setting for setting in settings):
        raise PlotError(f"unexpected point '{text}' in values.csv")
    return {"corner": corner} | {name: number(value, text) for name, value in (setting.split("=") for setting in settings)}


def code_of(point, where):
    bits = (point.get("code1"), point.get("code0"))
    if any(bit not in (0.0, 1.0) for bit in bits):
        raise PlotError(f"{where}: no trim code (code1, code0) in the point")
    return "".join(str(int(bit)) for bit in bits)


def printed(log, name):
    """The number that a run printed once as 'name = number'."""
    if not log.is_file():
        raise PlotError(f"{log}: missing")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log.read_text())
    if len(found) != 1:
        raise PlotError(f"{log}: {name} printed {len(found)} times, once expected")
    return number(found[0], f"{log}: {name}")


def three_sigma(runs, row, samples, corners):
    """{where: (point, mean - 3 sigma)} of one row, from the pairs that signoff writes to values.csv."""
    path = runs / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or []):
            raise PlotError(f"{path}: needs the columns row, where and value")
        entries = [entry for entry in table if entry["row"] == row]
    if not entries:
        raise PlotError(f"{path}: no figure of row {row}")

    # Each point holds mean - 3 sigma and mean + 3 sigma, with nothing but the where text to pair them
    pairs = {}
    for entry in entries:
        where, _, statistic = entry["where"].partition(", ")
        if statistic != f"3sigma of {samples} samples":
            raise PlotError(f"{path}: row {row} at {where} is '{statistic}', not 3sigma of {samples} samples")
        pairs.setdefault(where, []).append(number(entry["value"], f"{path}: row {row} at {where}"))
    result = {}
    for where, values in pairs.items():
        if len(values) != 2:
            raise PlotError(f"{path}: row {row} at {where} has {len(values)} values, two expected")
        result[where] = (parse_where(where, corners), min(values))
    return result


def by_code(points, where):
    """{code: value} for the four codes at one corner, temperature and supply."""
    conditions = {condition_of(point, where) for point, _ in points}
    if len(conditions) != 1:
        raise PlotError(f"{where}: {len(conditions)} conditions, one expected")
    codes = {}
    for point, value in points:
        code = code_of(point, where)
        if code in codes:
            raise PlotError(f"{where}: code {code} appears twice")
        codes[code] = value
    if missing := [code for code in CODES if code not in codes]:
        raise PlotError(f"{where}: no figure for code {', '.join(missing)}")
    return codes, conditions.pop()


def condition_of(point, where):
    if "temp" not in point or "vdd" not in point:
        raise PlotError(f"{where}: the point names no temp or vdd")
    return point["corner"], point["temp"], point["vdd"]


def condition_text(corners, corner, temp, vdd, degree="C"):
    return f"{corners[corner]['process']}, {temp:g} {degree}, {vdd:g} V"


# PLOTS

def butterfly(arguments, rows, corners):
    runs = arguments.runs / BUTTERFLY_RUNS
    curves = {}
    for folder, point in run_folders(runs, "read_snm", corners).items():
        if "sample" in point:
            raise PlotError(f"{folder}: a mismatch sample, the butterfly takes nominal devices")
        code = code_of(point, folder)
        if code in curves:
            raise PlotError(f"{runs}: code {code} run twice")
        curve_a = read_columns(folder / "butterfly_a.dat", ["q", "qb"])
        curve_b = read_columns(folder / "butterfly_b.dat", ["qb", "q"])
        snm = static_noise_margin(curve_a["q"], curve_a["qb"], curve_b["q"], curve_b["qb"])

        # The run's own post script measured the same curves, so the two must agree to its rounding
        logged = printed(folder / "post.log", "snm_mv")
        if abs(snm - logged) > 0.01:
            raise PlotError(f"{folder}: SNM {snm:.3f} mV from the curves, {logged:.3f} mV in post.log")
        curves[code] = (point, curve_a, curve_b, snm, printed(folder / "run.log", "droop_mv"))
    if missing := [code for code in ("00", CHOSEN) if code not in curves]:
        raise PlotError(f"{runs}: no run at code {', '.join(missing)}")
    conditions = {condition_of(point, runs) for point, *_ in curves.values()}
    if len(conditions) != 1:
        raise PlotError(f"{runs}: the codes were run at different points")
    corner, temp, vdd = conditions.pop()

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for code, colour, words in ((CHOSEN, "C0", "assist"), ("00", "C3", "bypass")):
        _, curve_a, curve_b, snm, droop = curves[code]
        label = f"code {code}, {words}\ndroop {droop:.0f} mV, SNM {snm:.1f} mV"
        axes.plot(curve_a["q"], curve_a["qb"], color=colour, label=label)
        axes.plot(curve_b["q"], curve_b["qb"], color=colour)
    axes.set_xlim(0, vdd)
    axes.set_ylim(0, vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title(f"Read butterfly, {condition_text(corners, corner, temp, vdd, '°C')}, nominal devices", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="center left", bbox_to_anchor=(1.04, 0.5), fontsize=8, title="Trim code", title_fontsize=8)
    figure.tight_layout()

    summary = (f"read SNM at {condition_text(corners, corner, temp, vdd)}, nominal devices: "
               f"{curves[CHOSEN][3]:.1f} mV at code {CHOSEN} (droop {curves[CHOSEN][4]:.1f} mV), "
               f"{curves['00'][3]:.1f} mV at code 00 (droop {curves['00'][4]:.1f} mV); runs in {runs}")
    return figure, summary


def margins_trim(arguments, rows, corners):
    series = []
    for folder, row in ((READ_RUNS, "read_snm"), (WRITE_RUNS, "write_margin")):
        runs = arguments.runs / folder
        points = three_sigma(runs, row, arguments.samples, corners).values()
        codes, condition = by_code(list(points), runs / "spec" / "values.csv")
        series.append((row, runs, codes, condition, limit(rows, row, "min")))

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    positions = range(len(CODES))
    axes.axvspan(CODES.index(CHOSEN) - 0.3, CODES.index(CHOSEN) + 0.3, color="0.9", label=f"chosen code {CHOSEN}")
    for (row, _, codes, condition, bar), colour, words in zip(series, ("C0", "C1"), ("read SNM", "write margin")):
        values = [codes[code] for code in CODES]
        axes.plot(positions, values, "o-", color=colour, label=f"{words}, {condition_text(corners, *condition, '°C')}")

        # Labels go above the higher curve and below the lower one, so they stay apart where the curves cross
        for position, code, value in zip(positions, CODES, values):
            higher = value >= max(other[2][code] for other in series)
            axes.annotate(f"{value:.0f}", (position, value), textcoords="offset points", xytext=(0, 6 if higher else -8),
                          ha="center", va="bottom" if higher else "top", fontsize=8, color=colour)
        axes.axhline(bar, color=colour, linestyle="--", linewidth=1, label=f"{words} limit, {bar:g} mV")
    top = max(codes[code] for _, _, codes, _, _ in series for code in CODES)
    axes.set_ylim(0, 1.45 * top)
    axes.set_xticks(list(positions), CODES)
    axes.set_xlabel("Trim code (TRIM1 TRIM0)")
    axes.set_ylabel("Margin (mV)")
    axes.set_title(f"Cell margins against trim code, mean − 3σ of {arguments.samples} mismatch samples", fontsize=10)
    axes.grid(axis="y", alpha=0.3)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    figure.tight_layout()

    parts = []
    for row, runs, codes, condition, bar in series:
        values = "/".join(f"{codes[code]:.1f}" for code in CODES)
        parts.append(f"{row} at {condition_text(corners, *condition)} {values} mV (at least {bar:g}, runs in {runs})")
    window = [code for code in CODES if all(codes[code] >= bar for _, _, codes, _, bar in series)]
    summary = (f"mean minus 3 sigma of {arguments.samples} samples for codes {'/'.join(CODES)}: " + "; ".join(parts)
               + f"; both rows met at code {', '.join(window) or 'none'}")
    return figure, summary


def droop_temperature(arguments, rows, corners):
    lines = {}
    for name in DROOP_RUNS:
        runs = arguments.runs / name
        for folder, point in run_folders(runs, "droop", corners).items():
            if "sample" in point:
                raise PlotError(f"{folder}: a mismatch sample, the droop curves take nominal devices")
            corner, temp, vdd = condition_of(point, folder)
            droops = {code: printed(folder / "run.log", f"droop{code}_mv") for code in CODES}
            lines.setdefault((corner, vdd), []).append((temp, droops))
    temperatures = {tuple(sorted(temp for temp, _ in line)) for line in lines.values()}
    if len(temperatures) != 1 or len(next(iter(temperatures))) < 2:
        raise PlotError(f"the droop runs in {', '.join(DROOP_RUNS)} do not share two or more temperatures")

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    styles = [("-", "o"), ("--", "s"), (":", "^"), ("-.", "v")]
    ordered = sorted(lines, key=lambda key: (key[1], corners[key[0]]["process"]))
    if len(ordered) > len(styles):
        raise PlotError(f"{len(ordered)} droop conditions, at most {len(styles)} can be told apart")
    for (corner, vdd), (style, marker) in zip(ordered, styles):
        line = sorted(lines[corner, vdd], key=lambda entry: entry[0])
        for code, colour in zip(CODES, ("C7", "C2", "C0", "C3")):
            axes.plot([temp for temp, _ in line], [droops[code] for _, droops in line],
                      linestyle=style, marker=marker, markersize=4, color=colour)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("VDD − VWL (mV)")
    axes.set_ylim(top=1.3 * max(droops[code] for line in lines.values() for _, droops in line for code in CODES))
    axes.set_title("Word-line droop against temperature, each trim code", fontsize=10)
    axes.grid(alpha=0.3)
    code_legend = axes.legend(
        [Line2D([], [], color=colour) for colour in ("C7", "C2", "C0", "C3")],
        [f"code {code}" + " (bypass)" * (code == "00") + " (chosen)" * (code == CHOSEN) for code in CODES],
        loc="upper left", fontsize=8)
    axes.add_artist(code_legend)
    axes.legend(
        [Line2D([], [], color="0.3", linestyle=style, marker=marker, markersize=4) for style, marker in styles[: len(ordered)]],
        [f"{corners[corner]['process']}, {vdd:g} V" for corner, vdd in ordered],
        loc="upper left", bbox_to_anchor=(0.3, 1.0), fontsize=8)
    figure.tight_layout()

    every = [droops for line in lines.values() for _, droops in line]
    spans = ", ".join(f"code {code} {min(d[code] for d in every):.1f} to {max(d[code] for d in every):.1f} mV"
                      for code in CODES)
    chosen = "; ".join(
        f"{corners[corner]['process']} {vdd:g} V {min(d[CHOSEN] for _, d in lines[corner, vdd]):.1f} to "
        f"{max(d[CHOSEN] for _, d in lines[corner, vdd]):.1f} mV" for corner, vdd in ordered)
    temps = next(iter(temperatures))
    summary = (f"{temps[0]:g} to {temps[-1]:g} C over {', '.join(f'{t:g}' for t in temps)} C; {spans}; "
               f"code {CHOSEN} by line: {chosen}; runs in "
               + ", ".join(str(arguments.runs / name) for name in DROOP_RUNS))
    return figure, summary


def access_supply(arguments, rows, corners):
    path = arguments.access
    if not path.is_file():
        raise PlotError(f"{path}: missing (make model-sweep writes it)")
    with path.open(newline="") as stream:
        table = csv.DictReader(stream)
        if missing := [column for column in ACCESS_COLUMNS if column not in (table.fieldnames or [])]:
            raise PlotError(f"{path}: no column {', '.join(missing)}")
        entries = list(table)
    lines = {}
    for line_number, entry in enumerate(entries, 2):
        where = f"{path} line {line_number}"
        values = {column: number(entry[column] or "", where) for column in ACCESS_COLUMNS[1:]}
        if not entry["corner"]:
            raise PlotError(f"{where}: no corner")
        lines.setdefault(entry["corner"], []).append((values["vdd_v"], values["access_ns"]))
    if not lines:
        raise PlotError(f"{path}: no data rows")
    bar = limit(rows, "access_time", "max")
    bar_corners = rows["access_time"].get("corners", [])
    if len(bar_corners) != 1 or bar_corners[0] not in corners:
        raise PlotError("the access_time row must name one corner of the configuration")
    bar_corner = corners[bar_corners[0]]
    supplies = [float(corner["vdd"]) for corner in corners.values()]

    # The limit holds at one point only, and the model covers only the supplies of its block runs
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axvspan(min(supplies), max(supplies), color="0.92", label=f"specified supply, {min(supplies):g} to "
                 f"{max(supplies):g} V")
    for corner, line in lines.items():
        line.sort()
        axes.plot([vdd for vdd, _ in line], [access for _, access in line], "o-", markersize=4, label=corner)
    axes.plot([bar_corner["vdd"]], [bar], "kv", markersize=8,
              label=f"limit, at most {bar:g} ns at {bar_corner['process']}, {bar_corner['vdd']:g} V, "
                    f"{bar_corner['temp']:g} C")
    axes.set_ylim(0, 1.15 * max(bar, max(access for line in lines.values() for _, access in line)))
    axes.set_xlim(min(supplies) - 0.1, max(supplies) + 0.1)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Model access time, CLK to Q (ns)")
    axes.set_title("Access time of the real-number model against supply", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()

    corner, (vdd, access) = max(((corner, entry) for corner, line in lines.items() for entry in line),
                                key=lambda item: item[1][1])
    supplies = [vdd for line in lines.values() for vdd, _ in line]
    summary = (f"model at {len(lines)} corners from {min(supplies):g} to {max(supplies):g} V, slowest "
               f"{access:.3f} ns at {corner} {vdd:g} V (limit {bar:g} ns at {bar_corners[0]}); from {path}")
    return figure, summary


PLOTS = {
    "butterfly.png": butterfly,
    "margins_trim.png": margins_trim,
    "droop_temperature.png": droop_temperature,
    "access_supply.png": access_supply,
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves of sram16x16 from signoff sim run folders")
    parser.add_argument("--runs", type=Path, default=Path("build/datasheet"), help="folder of the signoff sim outputs")
    parser.add_argument("--samples", type=int, default=50, help="mismatch samples of the margin runs")
    parser.add_argument("--access", type=Path, default=Path("build/model/access_supply.csv"))
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/sram16x16.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; default: every plot")
    arguments = parser.parse_args()
    if unknown := [name for name in arguments.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}")

    try:
        rows, corners = load_configuration(arguments.config)
    except (PlotError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plots.py: {error}")

    # Every plot is tried, so one missing input does not hide the state of the others
    failed = []
    for name in arguments.plots or PLOTS:
        try:
            figure, summary = PLOTS[name](arguments, rows, corners)
        except (PlotError, MeasureError) as error:
            print(f"plots.py: {name} not drawn: {error}", file=sys.stderr)
            failed.append(name)
            continue
        figure.savefig(arguments.out / name)
        plt.close(figure)
        print(f"{name}: {summary}")
    if failed:
        sys.exit(f"plots.py: {len(failed)} of {len(arguments.plots or PLOTS)} plots failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
