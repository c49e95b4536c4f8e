#!/usr/bin/env python3
# ==============================================================================
# plot.py                            Datasheet plots from the plot testbenches
# ==============================================================================
"""Reads the wrdata files of doc/plots/*.sp and writes the PNG plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def columns(path, count):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 * count:
            raise SystemExit(f"{path}: expected {2 * count} columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def loop_plot(folders, target):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for label, folder in folders:
        frequency, magnitude, _, angle = columns(folder / "loop.txt", 2)
        gain.semilogx(frequency, magnitude, label=label)
        phase.semilogx(frequency, angle, label=label)
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def powerup_plot(folder, target):
    time, vin, _, vout, _, gate = columns(folder / "powerup.txt", 3)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    micro = [value * 1e6 for value in time]
    axis.plot(micro, vin, label="VIN")
    axis.plot(micro, gate, label="pass gate")
    axis.plot(micro, vout, label="VOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(runs):
    runs = Path(runs)
    loop_folders = sorted((runs / "loop").glob("tt_*"))
    if not loop_folders:
        raise SystemExit(f"no loop runs under {runs}")
    labels = [(folder.name.replace("tt_", "").replace("_", " "), folder) for folder in loop_folders]
    loop_plot(labels, HERE / "loop_gain_tt.png")
    powerup_plot(runs / "powerup" / "tt", HERE / "powerup_tt.png")


if __name__ == "__main__":
    main(sys.argv[1])
