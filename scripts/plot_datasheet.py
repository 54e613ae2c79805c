#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = "build/signoff/argpulsetrim/spec"
CORNERS = ["tt", "slow", "slow_hot", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "slow_hot": "tab:orange", "fast": "tab:green"}
RATES = [50, 1000]
PRR_TICKS = [50, 100, 200, 500, 1000]
SIZE = (7.0, 4.2)
DPI = 100
F_MAX = 12e9

# FCC indoor UWB emission limit, 47 CFR 15.517 (GHz, dBm/MHz)
FCC_MASK = [(0.96, 1.61, -75.3), (1.61, 1.99, -53.3), (1.99, 3.1, -51.3), (3.1, 10.6, -41.3),
            (10.6, 12.0, -51.3)]
UWB_LIMIT = -41.3
FLOOR = -54.0
UWB_BAND = (3.1, 10.6)
PSD_RANGE = (-110.0, -35.0)


class InputError(ValueError):
    """A run folder's input is missing or unreadable."""


def shown(path):
    """Return path relative to the project when it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def load_psd(run, corner, rate):
    # The tx bench at tt measures its rates in worker sub-folders (rates_*)
    folder = Path(run) / "tx" / corner
    found = [folder / f"psd_{rate}.npz"] + sorted(folder.glob(f"rates_*/psd_{rate}.npz"))
    found = [path for path in found if path.is_file()]
    if len(found) != 1:
        raise InputError(f"{len(found)} PSD files for {rate} Mpps under {folder}, one expected")
    path = found[0]
    try:
        with np.load(path) as data:
            freqs = np.asarray(data["freqs_hz"], float)
            density = np.asarray(data["psd_dbm"], float)
    except (OSError, ValueError, KeyError) as exc:
        raise InputError(f"{path}: cannot read freqs_hz and psd_dbm ({exc})") from None
    if freqs.ndim != 1 or freqs.shape != density.shape or freqs.size < 2:
        raise InputError(f"{path}: freqs_hz and psd_dbm must be equally long vectors")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(density))):
        raise InputError(f"{path}: NaN or infinite bin")
    if np.any(np.diff(freqs) <= 0) or freqs[-1] < 0.99 * F_MAX:
        raise InputError(f"{path}: bins must rise to {F_MAX / 1e9:g} GHz, "
                         f"found {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz")
    return freqs, density


def load_prr(run, corner):
    path = Path(run) / "model" / corner / "model_prr.csv"
    if not path.is_file():
        raise InputError(f"no PRR sweep at {path}")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise InputError(f"{path}: cannot read ({exc})") from None
    if not rows or [field.strip() for field in rows[0]] != ["prr_mpps", "psd_peak_dbm"]:
        raise InputError(f"{path}: header must be prr_mpps,psd_peak_dbm")

    # Parse every row strictly
    points = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            rate, peak = (float(field) for field in row)
        except ValueError:
            raise InputError(f"{path}:{number}: expected two numbers, got {','.join(row)[:60]!r}") from None
        if not (math.isfinite(rate) and math.isfinite(peak) and rate > 0):
            raise InputError(f"{path}:{number}: PRR must be positive and the peak finite")
        points.append((rate, peak))
    if len(points) < 2:
        raise InputError(f"{path}: at least two PRR points needed, found {len(points)}")
    points.sort()
    return np.array(points).T


def load_currents(run, corner):
    path = Path(run) / "reference_codes" / corner / "run.log"
    try:
        return np.array(trim_table.read_currents(path))
    except trim_table.TableError as exc:
        raise InputError(str(exc)) from None


def caption(figure, run, title):
    figure.suptitle(title, fontsize=11)
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")


def draw_mask(axes):
    freqs, levels = [], []
    for low, high, level in FCC_MASK:
        freqs += [low, high]
        levels += [level, level]
    axes.plot(freqs, levels, color="black", linewidth=1.2)
    axes.plot(UWB_BAND, [FLOOR, FLOOR], color="black", linewidth=1.0, linestyle="--")


def plot_mask(spectra, run, path):
    figure, panels = plt.subplots(1, len(RATES), figsize=SIZE, dpi=DPI, sharey=True)
    for axes, rate in zip(panels, RATES):
        for corner in CORNERS:
            freqs, density = spectra[(corner, rate)]
            axes.plot(freqs / 1e9, density, color=COLOURS[corner], linewidth=0.5, label=corner,
                      zorder=3 if corner == "tt" else 2)
        draw_mask(axes)
        axes.set_title(f"{rate} Mpps", fontsize=10)
        axes.set_xlim(0, F_MAX / 1e9)
        axes.set_ylim(*PSD_RANGE)
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("PSD (dBm/MHz)")
    handles, labels = panels[0].get_legend_handles_labels()
    handles += [plt.Line2D([], [], color="black"), plt.Line2D([], [], color="black", linestyle="--")]
    labels += ["FCC indoor mask", f"{FLOOR:g} dBm/MHz floor"]
    panels[1].legend(handles, labels, loc="lower center", fontsize=7, framealpha=0.9)
    caption(figure, run, "Transmitter PSD after trim against the FCC indoor mask")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_prr(sweeps, run, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        rates, peaks = sweeps[corner]
        axes.plot(rates, peaks, color=COLOURS[corner], marker="o", markersize=3, linewidth=1.0, label=corner)
    axes.axhline(UWB_LIMIT, color="black", linewidth=1.0, label="FCC limit, 3.1 to 10.6 GHz")
    axes.axhline(FLOOR, color="black", linewidth=1.0, linestyle="--", label=f"{FLOOR:g} dBm/MHz floor")
    axes.set_xscale("log")
    axes.set_xticks(PRR_TICKS)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.set_xlabel("PRR (Mpps)")
    axes.set_ylabel("PSD peak (dBm/MHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    caption(figure, run, "PSD peak in 3.1 to 10.6 GHz against PRR, model")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_trim(currents, run, path):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(trim_table.CODES)
    for corner in CORNERS:
        axes.plot(codes, currents[corner], color=COLOURS[corner], marker="o", markersize=3, linewidth=1.0,
                  label=corner)
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("$I_P$ (µA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    caption(figure, run, "Precharge current $I_P$ against trim code")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a run folder")
    parser.add_argument("run", nargs="?", default=RUN_DIR, help=f"run folder (default {RUN_DIR})")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files (default doc)")
    parser.add_argument("--label", help="the run as the plots name it (default: the run folder)")
    args = parser.parse_args(argv)

    # Read every input before anything is drawn
    try:
        if not Path(args.run).is_dir():
            raise InputError(f"no run folder at {args.run}")
        spectra = {(corner, rate): load_psd(args.run, corner, rate) for corner in CORNERS for rate in RATES}
        sweeps = {corner: load_prr(args.run, corner) for corner in CORNERS}
        currents = {corner: load_currents(args.run, corner) for corner in CORNERS}
    except InputError as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        return 1

    # Draw the plots
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, data in [("psd_mask.png", plot_mask, spectra), ("psd_prr.png", plot_prr, sweeps),
                             ("trim_current.png", plot_trim, currents)]:
        path = out / name
        draw(data, args.label or f"run {shown(args.run)}", path)
        print(f"plot_datasheet: wrote {shown(path)} from {shown(args.run)} "
              f"({path.stat().st_size / 1e3:.0f} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
