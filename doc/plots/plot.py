#!/usr/bin/env python3
# ==============================================================================
# plot.py                            Datasheet plots from the plot testbenches
# ==============================================================================
"""Reads the loop gain and power-up waveforms that the stability and start-up
testbenches write, and draws the PNG plots beside this script."""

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
    shown = [index for index, value in enumerate(time) if value <= 80e-6]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    micro = [time[index] * 1e6 for index in shown]
    axis.plot(micro, [vin[index] for index in shown], label="VIN")
    axis.plot(micro, [gate[index] for index in shown], label="pass gate")
    axis.plot(micro, [vout[index] for index in shown], label="VOUT")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(stability_runs, startup_runs):
    loop_folders = sorted(Path(stability_runs).glob("tt_*"))
    powerup_folders = sorted(Path(startup_runs).glob("tt_*"))
    if not loop_folders or len(powerup_folders) != 1:
        raise SystemExit(f"expected loop runs in {stability_runs} and one power-up run in {startup_runs}")
    labels = [(folder.name.replace("tt_", "").replace("_", " "), folder) for folder in loop_folders]
    loop_plot(labels, HERE / "loop_gain_tt.png")
    powerup_plot(powerup_folders[0], HERE / "powerup_tt.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
