#!/usr/bin/env python3
"""Writes the datasheet's plots from recorded results.

Usage: make_plots.py BUILD_FOLDER OUTPUT_FOLDER. BUILD_FOLDER holds the last whole signoff run
(signoff/boas, for the offsets, the model and the loop curves), the records threshold_codes and
column_curve, and the drawn layouts. Each plot that lacks its input stops the script.
"""

import csv
import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (7.0, 3.2)
DPI = 100
CORNER_COLORS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def fail(message):
    print(f"make_plots: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    path = pathlib.Path(path)
    if not path.exists():
        fail(f"{path} is missing; run the target that records it first")
    return path


def values(csv_path, row):
    """(where, value) of every entry of a row in signoff's values.csv."""
    with open(need(csv_path)) as handle:
        entries = [(entry["where"], float(entry["value"])) for entry in csv.DictReader(handle) if entry["row"] == row]
    if not entries:
        fail(f"{csv_path} has no row {row}")
    return entries


def conditions(where):
    """Corner and name=value changes of a signoff 'where', such as 'tt temp=0 vdd=1.62 sample 3'."""
    words = where.split()
    found = {"corner": words[0]}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name] = float(value)
    return found


def columns(path, count):
    """The numeric columns of an ngspice wrdata file, its x column first."""
    rows = []
    for line in need(path).read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    if not rows or any(len(row) != 2 * count for row in rows):
        fail(f"{path}: expected {2 * count} columns on every line")
    return [[row[0] for row in rows]] + [[row[2 * index + 1] for row in rows] for index in range(count)]


def offset_against_temperature(build, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, (row, limit) in zip(axes, (("offset_low", 15), ("offset_high", 150))):
        for where, value in values(build / "signoff/boas/spec/values.csv", row):
            found = conditions(where)
            if "temp" not in found or "vdd" not in found:
                fail(f"{row}: no temperature or supply in '{where}'")
            shift = -1.5 if found["vdd"] < 1.8 else 1.5
            axis.plot(found["temp"] + shift, value, "o" if found["vdd"] < 1.8 else "s", markersize=4,
                      color=CORNER_COLORS.get(found["corner"], "gray"), alpha=0.8)
        for level in (limit, -limit):
            axis.axhline(level, color="red", linewidth=0.8, linestyle="--")
        axis.set_title(f"{row.split('_')[1]} range", fontsize=9)
        axis.set_xlabel("temperature (C); circles 1.62 V, squares 1.98 V", fontsize=8)
        axis.set_ylabel("residual offset (nA)", fontsize=8)
        axis.set_xticks([0, 70])
        axis.tick_params(labelsize=8)
    handles = [plt.Line2D([], [], marker="o", linestyle="", color=color, label=corner)
               for corner, color in CORNER_COLORS.items()]
    axes[1].legend(handles=handles, fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output / "offset_vs_temperature.png")
    plt.close(figure)


def threshold_against_code(build, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    model_log = need(build / "signoff/boas/spec/model/tt/command.log").read_text()
    model = {}
    for line in model_log.splitlines():
        if line.startswith("model_code_") and "=" in line:
            name, value = line.split("=")
            label = name.strip()[len("model_code_"):-len("_na")]
            code = {"m8": -8, "0": 0, "p8": 8}.get(label)
            if code is None:
                fail(f"model bench: unknown figure {name.strip()}")
            model[code] = float(value)
    if sorted(model) != [-8, 0, 8]:
        fail("model bench: not every code's threshold was printed")
    for axis, scale in zip(axes, ("low", "high")):
        entries = values(build / "records/threshold_codes/spec/values.csv", f"threshold_code_{scale}")
        points = sorted((conditions(where)["code"], value) for where, value in entries)
        axis.plot([point[0] for point in points], [point[1] for point in points], "o-", markersize=4,
                  label="transistors")
        if scale == "low":
            axis.plot(sorted(model), [model[code] for code in sorted(model)], "x", color="black", markersize=7,
                      label="model")
            axis.legend(fontsize=7)
        axis.set_title(f"{scale} range, tt", fontsize=9)
        axis.set_xlabel("trim code", fontsize=8)
        axis.set_ylabel("I_P - I_N at the trip point (nA)", fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(output / "threshold_vs_code.png")
    plt.close(figure)


def clamp_loops(build, output):
    figure, axes = plt.subplots(2, 2, figsize=(7.0, 5.0), dpi=DPI, sharex=True)
    for column, (bench, currents) in enumerate((("loop_low", ("0.02", "1")), ("loop_high", ("0.2", "10")))):
        for current in currents:
            frequency, gain, phase = columns(build / f"signoff/boas/spec/{bench}/tt/loop_clamp1_ua{current}.txt", 2)
            axes[0][column].semilogx(frequency, gain, label=f"{current} uA")
            axes[1][column].semilogx(frequency, phase, label=f"{current} uA")
        axes[0][column].set_title(f"clamp P, {bench.split('_')[1]} range, tt", fontsize=9)
        axes[0][column].axhline(0, color="gray", linewidth=0.5)
        axes[0][column].set_ylabel("loop gain (dB)", fontsize=8)
        axes[1][column].set_ylabel("loop phase (deg)", fontsize=8)
        axes[1][column].set_xlabel("frequency (Hz)", fontsize=8)
        axes[0][column].legend(fontsize=7)
        for axis in (axes[0][column], axes[1][column]):
            axis.grid(linewidth=0.3)
            axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(output / "clamp_loops.png")
    plt.close(figure)


def column_voltage(build, output):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, scale in zip(axes, ("low", "high")):
        for corner, color in CORNER_COLORS.items():
            current, voltage = columns(build / f"records/column_curve/spec/column_curve/{corner}/column_{scale}.txt", 1)
            axis.plot([value * 1e6 for value in current], voltage, color=color, label=corner)
        axis.set_title(f"{scale} range, static", fontsize=9)
        axis.set_xlabel("column current (uA)", fontsize=8)
        axis.set_ylabel("column voltage (mV)", fontsize=8)
        axis.grid(linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output / "column_vs_current.png")
    plt.close(figure)


LAYOUT_SCRIPT = """
import sys
import klayout.db as db
import klayout.lay as lay
gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 500)
"""


def layouts(build, output):
    python = os.environ.get("PYTHON_EXE", "python3")
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    need(properties)
    for cell in ("boas_mirror", "boas_integrator", "boas_latch"):
        gds = need(build / f"layout/{cell}.gds")
        result = subprocess.run([python, "-c", LAYOUT_SCRIPT, str(gds), str(properties), str(output / f"{cell}.png")],
                                capture_output=True, text=True)
        if result.returncode != 0 or not (output / f"{cell}.png").exists():
            fail(f"{cell}: layout picture failed\n{result.stdout}{result.stderr}")


def main():
    if len(sys.argv) != 3:
        fail("usage: make_plots.py BUILD_FOLDER OUTPUT_FOLDER")
    build, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    offset_against_temperature(build, output)
    threshold_against_code(build, output)
    clamp_loops(build, output)
    column_voltage(build, output)
    layouts(build, output)


if __name__ == "__main__":
    main()
