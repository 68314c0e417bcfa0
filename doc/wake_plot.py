#!/usr/bin/env python3
"""Wake-up plot of laclna: supply current and tone gain from EN's rising edge, from review/wake_curve.tcl's data."""

import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": "black", "slow_cold": "tab:blue"}
EDGE_S = 12e-6
TONE_HZ = 2.44e9
POINTS_PER_PERIOD = 32
COLUMNS = ["time", "i(vsup)", "v(src)", "v(rfout)"]


def read_wake(path):
    """Time from the edge, supply current and per-period gain of one corner's run."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path} holds a field that is not a number") from None
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 4*POINTS_PER_PERIOD:
        raise ValueError(f"{path} holds too few rows")
    # wrdata prints few digits of time, so the step comes from the whole span
    step = (data[-1, 0] - data[0, 0])/(len(data) - 1)
    if abs(step*TONE_HZ*POINTS_PER_PERIOD - 1) > 1e-6:
        raise ValueError(f"{path} is not linearized at {POINTS_PER_PERIOD} points a tone period")

    # fundamental of the source EMF and the output over each whole period
    periods = len(data)//POINTS_PER_PERIOD
    block = data[:periods*POINTS_PER_PERIOD].reshape(periods, POINTS_PER_PERIOD, 4)
    times = data[0, 0] + step*np.arange(periods*POINTS_PER_PERIOD).reshape(periods, POINTS_PER_PERIOD)
    phase = 2*np.pi*TONE_HZ*times
    source = np.abs(np.mean(block[:, :, 2]*np.exp(-1j*phase), axis=1))
    output = np.abs(np.mean(block[:, :, 3]*np.exp(-1j*phase), axis=1))
    gain_db = 20*np.log10(np.maximum(2*output/source, 1e-12))
    middle_us = (times[:, POINTS_PER_PERIOD//2] - EDGE_S)*1e6
    return (data[:, 0] - EDGE_S)*1e6, -data[:, 1]*1e3, middle_us, gain_db


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 doc/wake_plot.py CURVES_FOLDER OUTPUT_PNG", file=sys.stderr)
        return 2
    folder, output = Path(arguments[0]), Path(arguments[1])
    try:
        runs = {corner: read_wake(folder / f"wake_{corner}.txt") for corner in CORNERS}
    except ValueError as error:
        print(f"wake_plot: {error}", file=sys.stderr)
        return 1

    figure, (current_axis, gain_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, colour in CORNERS.items():
        time_us, current_ma, period_us, gain_db = runs[corner]
        current_axis.plot(time_us, current_ma, color=colour, linewidth=0.8, label=corner)
        gain_axis.plot(period_us, gain_db, color=colour, linewidth=0.8, label=corner)
    current_axis.set_ylabel("supply current (mA)", fontsize=8)
    gain_axis.set_ylabel("tone gain (dB)", fontsize=8)
    gain_axis.set_xlabel("time from EN's rising edge (us)", fontsize=8)
    gain_axis.axhline(11, color="0.5", linewidth=0.8)
    gain_axis.axvline(1, color="0.5", linewidth=0.8, linestyle=":")
    gain_axis.set_ylim(-20, 20)
    for axis in (current_axis, gain_axis):
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("laclna wake-up after a power-down, high gain, -40 dBm tone", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, "Schematic netlists, review/wake_curve.sp (make plots); 11 dB line, tone window of the wake row at 1 us",
                fontsize=6.5, color="dimgray", ha="left", va="bottom")
    figure.savefig(output, dpi=100, metadata={"Software": "doc/wake_plot.py"})
    print(f"wake_plot: {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
