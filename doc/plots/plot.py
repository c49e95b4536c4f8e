#!/usr/bin/env python3
# ==============================================================================
# plot.py                            Datasheet plots from the plot testbenches
# ==============================================================================
"""Reads the waveforms and logs that the testbenches write, and draws the
PNG plots beside this script."""

import argparse
import re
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


def voltage_and_current(time, voltages, current, target, stop):
    """Voltages above, a supply current in mA below, from 0 to stop."""
    shown = [index for index, value in enumerate(time) if value <= stop]
    micro = [time[index] * 1e6 for index in shown]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    for label, values in voltages:
        upper.plot(micro, [values[index] for index in shown], label=label)
    lower.plot(micro, [-current[index] * 1e3 for index in shown], color="black")
    upper.set_ylabel("V")
    lower.set_ylabel("VIN current (mA)")
    lower.set_xlabel("time (us)")
    upper.legend(fontsize=8)
    upper.grid(True, linewidth=0.3)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def powerup_plot(folder, target):
    time, vin, _, vout, _, gate, _, current = columns(folder / "powerup.txt", 4)
    voltage_and_current(time, [("VIN", vin), ("pass gate", gate), ("VOUT", vout)], current,
                        target, 300e-6)


def short_plot(folder, target):
    time, vout, _, current = columns(folder / "short.txt", 2)
    voltage_and_current(time, [("VOUT", vout)], current, target, 260e-6)


def knee_plot(folders, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for label, folder in folders:
        _, vout, _, load = columns(folder / "knee.txt", 2)
        axis.plot([value * 1e3 for value in load], vout, label=label)
    axis.axhline(1.62, color="grey", linewidth=0.5)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def psrr_plot(folders, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for label, folder in folders:
        frequency, rejection = columns(folder / "psrr.txt", 1)
        axis.semilogx(frequency, rejection, label=label)
    axis.axhline(40, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def load_current_ma(time):
    """The testbench's PWL load: 1 mA, 50 mA from 201 us, released at 261 us."""
    points = [(0.0, 1.0), (200e-6, 1.0), (201e-6, 50.0), (260e-6, 50.0), (261e-6, 0.0)]
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 <= time < t1:
            return i0 + (i1 - i0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def loadstep_plot(transistor_folder, model_file, target):
    time, vout = columns(transistor_folder / "loadstep.txt", 1)
    shown = [index for index, value in enumerate(time) if 195e-6 <= value <= 300e-6]
    figure, (current, voltage) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5),
                                              gridspec_kw={"height_ratios": [1, 2]})
    micro = [time[index] * 1e6 for index in shown]
    current.plot(micro, [load_current_ma(time[index]) for index in shown], color="black")
    voltage.plot(micro, [vout[index] for index in shown], label="transistors")
    if model_file is not None:
        model_time, model_vout = columns(model_file, 1)
        kept = [index for index, value in enumerate(model_time) if 195e-6 <= value <= 300e-6]
        voltage.plot([model_time[index] * 1e6 for index in kept], [model_vout[index] for index in kept],
                     linestyle="--", label="model")
    current.set_ylabel("load (mA)")
    voltage.set_ylabel("VOUT (V)")
    voltage.set_xlabel("time (us)")
    voltage.legend(fontsize=8)
    current.grid(True, linewidth=0.3)
    voltage.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


RATIO = re.compile(r"^ratio_(\d+) = (\S+)$", re.M)


def trim_plot(ladder_log, target, reference=1.2):
    ratios = {int(code): float(value) for code, value in RATIO.findall(ladder_log.read_text())}
    if sorted(ratios) != list(range(32)):
        raise SystemExit(f"{ladder_log}: expected ratio_0 to ratio_31")
    codes = list(range(32))
    output = [reference / ratios[code] for code in codes]
    # steps relative to the nominal output, as the ladder testbench takes them
    steps = [100 * (output[code + 1] - output[code]) / output[16] for code in codes[:-1]]
    figure, (level, step) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    level.plot(codes, output, marker=".")
    level.axhline(1.8, color="grey", linewidth=0.5)
    step.plot([code + 0.5 for code in codes[:-1]], steps, marker=".")
    step.axhline(0.39, color="grey", linewidth=0.5)
    step.axhline(0.41, color="grey", linewidth=0.5)
    level.set_ylabel("VOUT at 1.2 V ref (V)")
    step.set_ylabel("step (%)")
    step.set_xlabel("trim code")
    level.grid(True, linewidth=0.3)
    step.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def tt_folders(path):
    return sorted(Path(path).glob("tt*"))


def main(arguments):
    loop_folders = tt_folders(arguments.loop)
    powerup_folders = tt_folders(arguments.powerup)
    psrr_folders = tt_folders(arguments.psrr)
    step_folders = tt_folders(arguments.loadstep)
    ladder_folders = tt_folders(arguments.ladder)
    short_folders = tt_folders(arguments.short)
    knee_folders = tt_folders(arguments.knee)
    if not loop_folders or not psrr_folders:
        raise SystemExit("expected loop and supply rejection runs at tt")
    for name, found in (("power-up", powerup_folders), ("load step", step_folders), ("ladder", ladder_folders),
                        ("short", short_folders)):
        if len(found) != 1:
            raise SystemExit(f"expected one {name} run at tt, found {len(found)}")

    def label(folder):
        return folder.name.replace("tt_", "").replace("_", " ")

    loop_plot([(label(folder), folder) for folder in loop_folders], HERE / "loop_gain_tt.png")
    powerup_plot(powerup_folders[0], HERE / "powerup_tt.png")
    psrr_plot([(label(folder), folder) for folder in psrr_folders], HERE / "psrr_tt.png")
    model_file = Path(arguments.model) if arguments.model else None
    loadstep_plot(step_folders[0], model_file, HERE / "loadstep_tt.png")
    trim_plot(ladder_folders[0] / "run.log", HERE / "trim_steps_tt.png")
    short_plot(short_folders[0], HERE / "short_tt.png")
    if not knee_folders:
        raise SystemExit("expected knee runs at tt")
    knee_plot([(label(folder).replace("vdd ", "VIN = ") + " V", folder) for folder in knee_folders],
              HERE / "limit_knee_tt.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    for name in ("loop", "powerup", "psrr", "loadstep", "ladder", "short", "knee"):
        parser.add_argument(f"--{name}", required=True)
    parser.add_argument("--model", help="the model's VOUT waveform on the same load step")
    main(parser.parse_args())
