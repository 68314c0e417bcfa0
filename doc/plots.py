#!/usr/bin/env python3
"""Datasheet plots of laclna, from review/curves.tcl's data and the model's compression run."""

import csv
import math
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import FormatStrFormatter, NullFormatter

CORNERS = ("tt", "slow_hot", "fast_cold")
MODES = ("hg", "lg")
MODE_NAMES = {"hg": "high gain", "lg": "low gain"}
COLOURS = {"tt": "black", "slow_hot": "tab:red", "fast_cold": "tab:blue"}
STYLES = {"hg": "-", "lg": "--"}
BAND_GHZ = (2.4, 2.4835)
COMPRESSION_HEADER = ["mode", "pin_dbm", "transistor_gain_db", "model_gain_db"]

# file, columns after frequency, and the span in GHz that the decks sweep
CURVES = {
    "sparams": (["s11_db", "s21_db", "s22_db"], (2.0, 2.9)),
    "mu": (["mu"], (0.1, 10.0)),
    "nf": (["nf_db"], (2.3, 2.6)),
}


class DataError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise DataError(f"cannot read {path}: it is not text") from None


def read_curve(path, names, span):
    """Columns of an ngspice wrdata file, by vector name, with frequency in GHz."""
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines or lines[0][1] != ["frequency", *names]:
        raise DataError(f"{path} does not start with the columns frequency {' '.join(names)}")
    if len(lines) == 1:
        raise DataError(f"{path} has no data rows")

    rows = []
    for number, fields in lines[1:]:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) + 1 or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} is not {len(names) + 1} finite numbers")
        rows.append(values)

    data = np.array(rows)
    ghz = data[:, 0] / 1e9
    if np.any(np.diff(ghz) <= 0):
        raise DataError(f"{path} is not in increasing frequency")
    if not (math.isclose(ghz[0], span[0], rel_tol=1e-6) and math.isclose(ghz[-1], span[1], rel_tol=1e-6)):
        raise DataError(f"{path} runs from {ghz[0]:g} to {ghz[-1]:g} GHz, not {span[0]:g} to {span[1]:g} GHz")
    curve = {"ghz": ghz}
    for index, name in enumerate(names, 1):
        curve[name] = data[:, index]
    return curve


def read_curves(folder):
    run = read_text(folder / "run.txt").strip()
    if not run:
        raise DataError(f"{folder / 'run.txt'} names no run")
    curves = {}
    for corner in CORNERS:
        for mode in MODES:
            for kind, (names, span) in CURVES.items():
                curves[corner, mode, kind] = read_curve(folder / corner / f"{kind}_{mode}.txt", names, span)
    return run, curves


def read_compression(path):
    """Transistor points and model curve of each mode, as (pin, gain) arrays."""
    lines = read_text(path).splitlines()
    rows = list(csv.reader(lines))
    if not rows or [field.strip() for field in rows[0]] != COMPRESSION_HEADER:
        raise DataError(f"{path} does not start with the header {','.join(COMPRESSION_HEADER)}")

    if not any(any(field.strip() for field in fields) for fields in rows[1:]):
        raise DataError(f"{path} has no data rows")

    points = {(mode, kind): [] for mode in MODES for kind in ("transistor", "model")}
    for number, fields in enumerate(rows[1:], 2):
        if not any(field.strip() for field in fields):
            continue
        fields = [field.strip() for field in fields]
        if len(fields) != 4 or fields[0] not in MODES:
            raise DataError(f"{path} line {number} is not a row of mode hg or lg and three values")
        try:
            pin = float(fields[1])
            gains = [float(field) if field else None for field in fields[2:]]
        except ValueError:
            raise DataError(f"{path} line {number} holds a value that is no number") from None
        if not math.isfinite(pin) or all(gain is None for gain in gains) or \
                any(gain is not None and not math.isfinite(gain) for gain in gains):
            raise DataError(f"{path} line {number} needs a finite input power and at least one finite gain")
        for kind, gain in zip(("transistor", "model"), gains):
            if gain is not None:
                points[fields[0], kind].append((pin, gain))

    for (mode, kind), values in points.items():
        if len(values) < (2 if kind == "model" else 1):
            raise DataError(f"{path} has too few {kind} rows in {MODE_NAMES[mode]}")
        points[mode, kind] = np.array(sorted(values))
    return points


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="dimgray", ha="left", va="bottom")


def legend_handles():
    handles = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="gray", linestyle=STYLES[mode], label=MODE_NAMES[mode]) for mode in MODES]
    return handles


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    plt.close(figure)


def draw_sparams(curves, run, path):
    figure, axes = plt.subplots(2, 2, figsize=(6, 4), sharex=True)
    panels = ((axes[0, 0], "s21_db", "S21 (dB)"), (axes[0, 1], "s11_db", "S11 (dB)"), (axes[1, 0], "s22_db", "S22 (dB)"))
    for axis, name, label in panels:
        axis.axvspan(*BAND_GHZ, color="0.92")
        for corner in CORNERS:
            for mode in MODES:
                curve = curves[corner, mode, "sparams"]
                axis.plot(curve["ghz"], curve[name], color=COLOURS[corner], linestyle=STYLES[mode], linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[1, 0].set_xlabel("frequency (GHz)", fontsize=8)
    axes[0, 1].tick_params(labelbottom=True)
    axes[0, 1].set_xlabel("frequency (GHz)", fontsize=8)
    axes[1, 1].axis("off")
    axes[1, 1].legend(handles=legend_handles(), loc="center", fontsize=7, frameon=False)
    figure.suptitle("laclna S-parameters", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Extracted layout of lna_core, run {run} (review/curves_sp.sp), band 2.400 to 2.4835 GHz shaded")
    save(figure, path)


def draw_single(curves, run, path, kind, name, label, title, bench, log_x=False, log_y=False, limit=None):
    figure, axis = plt.subplots(figsize=(6, 4))
    if not log_x:
        axis.axvspan(*BAND_GHZ, color="0.92")
    if limit is not None:
        axis.axhline(limit, color="0.5", linewidth=0.8)
    for corner in CORNERS:
        for mode in MODES:
            curve = curves[corner, mode, kind]
            axis.plot(curve["ghz"], curve[name], color=COLOURS[corner], linestyle=STYLES[mode], linewidth=1)
    if log_x:
        axis.set_xscale("log")
    if log_y:
        # mu peaks above 10 near the band, and the margin above 1 must stay readable
        axis.set_yscale("log")
        axis.set_yticks([1, 1.2, 1.5, 2, 5, 10, 20])
        axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel(label, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(handles=legend_handles(), fontsize=7, ncol=2)
    axis.set_title(title, fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Extracted layout of lna_core, run {run} ({bench})")
    save(figure, path)


def draw_compression(points, run, path):
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(6, 4))
    for mode, colour in zip(MODES, ("tab:red", "tab:blue")):
        model = points[mode, "model"]
        transistor = points[mode, "transistor"]
        for axis, offset in ((power_axis, 1), (gain_axis, 0)):
            axis.plot(model[:, 0], model[:, 1] + offset*model[:, 0], color=colour, linewidth=1,
                      label=f"{MODE_NAMES[mode]}, model")
            axis.plot(transistor[:, 0], transistor[:, 1] + offset*transistor[:, 0], "o", color=colour,
                      markersize=3, fillstyle="none", label=f"{MODE_NAMES[mode]}, transistors")
    power_axis.set_ylabel("output power (dBm)", fontsize=8)
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    for axis in (power_axis, gain_axis):
        axis.set_xlabel("input power (dBm)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    gain_axis.legend(fontsize=6.5)
    figure.suptitle("laclna compression", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"Points from the transistors (extracted lna_core), curves from the model, model bench at {run}")
    save(figure, path)


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 doc/plots.py CURVES_FOLDER MODEL_RUN OUTPUT_FOLDER", file=sys.stderr)
        return 2
    curves_folder, model_run, output = (Path(argument) for argument in arguments)

    # every input is read before anything is drawn
    try:
        run, curves = read_curves(curves_folder)
        compression = read_compression(model_run / "compression.csv")
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    draw_sparams(curves, run, output / "sparams.png")
    draw_single(curves, run, output / "nf.png", "nf", "nf_db", "NF (dB)",
                "laclna noise figure, 50-ohm source", "review/curves_noise.sp")
    draw_single(curves, run, output / "mu.png", "mu", "mu", "mu",
                "laclna stability factor mu", "review/curves_sp.sp", log_x=True, log_y=True, limit=1)
    draw_compression(compression, model_run.name, output / "compression.png")
    for name in ("sparams", "nf", "mu", "compression"):
        print(f"plots: {output / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
