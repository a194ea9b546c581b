#!/usr/bin/env python3
"""Plots for the datasheet, made from the benches' CSV outputs.

    plots.py lock phase_error.csv lock_transient.png "run that made it"
    plots.py tuning tuning.csv tuning_curves.png
    plots.py phase-noise phase_noise.csv phase_noise.png "run that made it"
"""
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOCK_LIMIT_PS = 60.0
JUDGED_CYCLES = 10
NOISE_SOURCES = ("oscillator", "pump", "filter", "dividers")
NOISE_BAND_HZ = (10e3, 62.5e6)


def read_rows(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in columns if name not in (reader.fieldnames or [])]
            if missing:
                raise ValueError(f"{path}: missing columns {', '.join(missing)}")
            rows = [{name: float(row[name]) for name in columns} for row in reader]
    except OSError as error:
        raise ValueError(str(error)) from error
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return rows


def lock_plot(source, target, run):
    rows = read_rows(source, ["cycle", "error_ps", "model_ps"])
    cycles = [row["cycle"] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(cycles, [row["error_ps"] for row in rows], "o-", markersize=3, label="transistors")
    axes.plot(cycles, [row["model_ps"] for row in rows], "x--", markersize=3, linewidth=0.8, label="model")
    axes.axhline(LOCK_LIMIT_PS, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-LOCK_LIMIT_PS, color="gray", linestyle="--", linewidth=0.8)
    axes.axvspan(cycles[-1] - JUDGED_CYCLES + 0.5, cycles[-1] + 0.5, color="0.9")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps), fb - ref")
    axes.set_title(run, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def tuning_plot(source, target):
    rows = read_rows(source, ["band", "vctrl_v", "f_ghz"])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((row["vctrl_v"], row["f_ghz"]) for row in rows if int(row["band"]) == band)
        axes.plot([p[0] for p in points], [p[1] for p in points], "-", linewidth=1, label=str(band))
    axes.axhspan(3.9, 4.1, color="0.92")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.legend(title="band", fontsize=6, ncol=1, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def phase_noise_plot(source, target, run):
    """One 2 GHz phase's L(f) by source: the model bench's 4 GHz table less 6 dB."""
    rows = read_rows(source, ["offset_hz", *NOISE_SOURCES, "total"])
    offsets = [row["offset_hz"] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for name in (*NOISE_SOURCES, "total"):
        levels = [10 * math.log10(max(row[name] / 4, 1e-30)) for row in rows]
        axes.semilogx(offsets, levels, "k-" if name == "total" else "-", linewidth=1.4 if name == "total" else 0.9,
                      label=name)
    axes.axvspan(*NOISE_BAND_HZ, color="0.93")
    axes.set_ylim(-190, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) of one 2 GHz phase (dBc/Hz)")
    axes.set_title("estimate from simulated sensitivities and device noise, integrated over the shaded band\n" + run,
                   fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    kinds = {"lock": (lock_plot, 5), "tuning": (tuning_plot, 4), "phase-noise": (phase_noise_plot, 5)}
    if len(argv) < 2 or argv[1] not in kinds or len(argv) != kinds[argv[1]][1]:
        sys.exit(__doc__)
    if argv[1] in ("lock", "phase-noise") and not argv[4].strip():
        sys.exit(f"plots: the {argv[1]} plot needs the run that made it")
    try:
        kinds[argv[1]][0](*argv[2:])
    except (ValueError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
