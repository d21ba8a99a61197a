"""Bitline waveform, TM step and access time pictures of the datasheet."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from khurep import datasheet  # noqa: E402

WAVE_COLUMNS = ("time", "v(wl)", "v(rwl)", "v(rbl)", "v(sae)", "v(rd)", "v(rdb)", "v(q)")
WAVE_CORNERS = ("slow", "typ", "fast")
WAVE_WINDOW = (5.8e-9, 9.0e-9)
MIN_POINTS = 50

# Access time of the whole-macro pattern on the schematic alone, from the CI run of commit
# bd9607e as the README recorded it, before the access-path changes and the drawn core.
SCHEMATIC_ACCESS = {"run": "schematic, CI run of commit bd9607e",
                    "typ": 2.26, "slow": 3.74, "fast": 1.47, "sf": 2.52, "fs": 3.05}


# READERS
def read_waves(path):
    """Columns of one bitline_wave.txt by name."""
    path = Path(path)
    if not path.is_file():
        raise datasheet.DatasheetError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != WAVE_COLUMNS:
        raise datasheet.DatasheetError(f"{path}: the header is not {' '.join(WAVE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(WAVE_COLUMNS):
            raise datasheet.DatasheetError(
                f"{path}:{number}: {len(fields)} fields where {len(WAVE_COLUMNS)} were expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise datasheet.DatasheetError(f"{path}:{number}: a field is not a number") from None
    data = np.array(rows).reshape(-1, len(WAVE_COLUMNS))
    if len(data) < MIN_POINTS:
        raise datasheet.DatasheetError(f"{path}: {len(data)} points, at least {MIN_POINTS} are needed")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise datasheet.DatasheetError(f"{path}: time does not increase or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(WAVE_COLUMNS)}


def footer(figure, text, width):
    figure.text(0.01, 0.01, textwrap.fill(text, width), fontsize=7, color="0.3", ha="left", va="bottom")


def finish_bars(figure, axes, limits, label, top, note, out):
    """Limit lines, corner axis and footer of a bar chart by corner, written to out."""
    positions = np.arange(len(datasheet.CORNERS))
    for value, text in limits:
        axes.axhline(value, color="tab:red", linewidth=0.8, linestyle="--")
        axes.text(positions[-1] + 0.45, value, text, fontsize=7, va="bottom", ha="right", color="tab:red")
    axes.set_xticks(positions, datasheet.CORNERS)
    axes.set_ylabel(label, fontsize=8)
    axes.set_ylim(0, top)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(axis="y", linewidth=0.3)
    footer(figure, note, 90)
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(out, dpi=80)
    plt.close(figure)


# BITLINE AND SAE
def plot_waves(waves_dir, run, out):
    figure, axes = plt.subplots(2, len(WAVE_CORNERS), figsize=(9, 4.6), sharex=True)
    for column, corner in enumerate(WAVE_CORNERS):
        folder = Path(waves_dir) / "spec" / "bitline_wave" / corner
        waves = read_waves(folder / "bitline_wave.txt")
        bl_diff = datasheet.read_bench_log(folder / "run.log", ("bl_diff_mv",))["bl_diff_mv"]
        keep = (waves["time"] >= WAVE_WINDOW[0]) & (waves["time"] <= WAVE_WINDOW[1])
        time = waves["time"][keep] * 1e9
        top, bottom = axes[0, column], axes[1, column]
        for name, label, style in (("v(wl)", "wl", "-"), ("v(rwl)", "rwl", "--"), ("v(rbl)", "rbl", "-"),
                                   ("v(sae)", "sae", "-")):
            top.plot(time, waves[name][keep], linewidth=0.9, linestyle=style, label=label)
        bottom.plot(time, waves["v(rd)"][keep], linewidth=0.9, label="rd")
        bottom.plot(time, waves["v(rdb)"][keep], linewidth=0.9, label="rdb")
        bottom.plot(time, waves["v(sae)"][keep], linewidth=0.6, color="0.6", label="sae")
        top.set_title(f"{corner}, bl_diff {bl_diff:.0f} mV", fontsize=9)
        bottom.set_xlabel("time (ns)", fontsize=8)
        for axes_one in (top, bottom):
            axes_one.tick_params(labelsize=7)
            axes_one.grid(linewidth=0.3)
    axes[0, 0].set_ylabel("V", fontsize=8)
    axes[1, 0].set_ylabel("read pair (V)", fontsize=8)
    axes[0, 0].legend(fontsize=6, loc="center left")
    axes[1, 0].legend(fontsize=6, loc="lower left")
    footer(figure, f"bitline_wave bench (bitline.sp with waveforms), {run}", 150)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out, dpi=80)
    plt.close(figure)


# TM STEPS
def plot_tm_steps(values, run, out):
    step_min = datasheet.values_by_corner(values, "tm_step_min")
    step_max = datasheet.values_by_corner(values, "tm_step_max")
    if any(value is None for value in step_min + step_max):
        raise datasheet.DatasheetError("values.csv lacks a TM step at some corner")
    positions = np.arange(len(datasheet.CORNERS))
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.bar(positions - 0.2, step_min, width=0.4, label="smallest step")
    axes.bar(positions + 0.2, step_max, width=0.4, label="largest step")
    finish_bars(figure, axes, ((60, "60 ps"), (250, "250 ps")), "enable advance of one TM step (ps)", 280,
                f"tm_screen on the extracted replica path, {run}", out)


# ACCESS TIME
def model_access(signoff):
    """Model access time at each corner, from the model bench's own log in the signoff run."""
    found = []
    for corner in datasheet.CORNERS:
        log = Path(signoff) / "khurep" / "spec" / "model" / corner / "command.log"
        found.append(datasheet.read_bench_log(log, ("model_access_ns",))["model_access_ns"])
    return found


def plot_access(values, model, run, out):
    access = datasheet.values_by_corner(values, "access_time")
    if any(value is None for value in access):
        raise datasheet.DatasheetError("values.csv lacks the access time at some corner")
    positions = np.arange(len(datasheet.CORNERS))
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.bar(positions - 0.27, [SCHEMATIC_ACCESS[corner] for corner in datasheet.CORNERS], width=0.27,
             color="0.7", label=SCHEMATIC_ACCESS["run"])
    axes.bar(positions, access, width=0.27, color="tab:blue", label="extracted core")
    axes.bar(positions + 0.27, model, width=0.27, color="tab:orange", label="model")
    finish_bars(figure, axes, ((4.0, "4 ns"),), "read access time, clock to Q (ns)", 4.6,
                f"macro pattern and model bench, {run}", out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khurep.plot_datasheet")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--waves", default="build/datasheet/bitline_wave")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        report_path = Path(args.signoff) / "khurep" / "report.json"
        report = datasheet.read_report(report_path)
        run = datasheet.run_name(report_path, report, Path(args.root))
        values = datasheet.read_values(Path(args.signoff) / "khurep" / "spec" / "values.csv")
        waves_file = Path(args.waves) / "spec" / "bitline_wave" / "slow" / "bitline_wave.txt"
        waves_run = datasheet.bench_run_name(Path(args.root), waves_file)
        plot_waves(args.waves, waves_run, out / "datasheet_bitline_waves.png")
        plot_tm_steps(values, run, out / "datasheet_tm_steps.png")
        plot_access(values, model_access(args.signoff), run, out / "datasheet_access_time.png")
    except datasheet.DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
