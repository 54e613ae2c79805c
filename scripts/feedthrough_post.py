#!/usr/bin/env python3
"""Feedthrough bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402

SETTLE = 8
PERIODS = 20


def rising_edges(t, v, level):
    above = v >= level
    found = np.flatnonzero(above[1:] & ~above[:-1])
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def line_peak(folder, run, vdd):
    """PSD peak in the UWB band of the antenna voltage, one period averaged over PERIODS."""
    t_clock, clock = psd.read_wrdata(os.path.join(folder, f"feedthrough_{run}_clk.txt"))
    t, antenna = psd.read_wrdata(os.path.join(folder, f"feedthrough_{run}_ant.txt"))
    edges = rising_edges(t_clock, clock, vdd / 2)
    if edges.size < SETTLE + PERIODS + 1:
        raise ValueError(f"{run}: only {edges.size} clock edges, {SETTLE + PERIODS + 1} needed")

    # Average one period over the settled symbols
    t0 = edges[SETTLE]
    period = (edges[SETTLE + PERIODS] - t0) / PERIODS
    dt, per_symbol = psd.grid_step(period)
    if t0 + PERIODS * period > t[-1]:
        raise ValueError(f"{run}: antenna record ends before {PERIODS} settled periods")
    _, samples = psd.resample(t, antenna, dt, start=t0, stop=t0 + PERIODS * per_symbol * dt)
    if samples.size < PERIODS * per_symbol:
        raise ValueError(f"{run}: antenna record ends before {PERIODS} settled periods")
    average = samples[:PERIODS * per_symbol].reshape(PERIODS, per_symbol).mean(axis=0)

    # Every symbol is a one, so only the lines remain
    freqs, density = psd.ook_psd(average, np.zeros_like(average), dt, period, p=1.0)
    peak, peak_hz = psd.band_peak(freqs, density, *psd.UWB_BAND)
    swing = average.max() - average.min()
    print(f"feedthrough_post: {run}, period {period * 1e9:.4f} ns, {swing * 1e3:.3f} mVpp, "
          f"peak {peak:.2f} dBm/MHz at {peak_hz / 1e9:.3f} GHz")
    return peak, peak_hz


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("feedthrough_post: SIGNOFF_VDD must hold the supply voltage", file=sys.stderr)
        return 1

    try:
        signal, signal_hz = line_peak(folder, "on", vdd)
        feedthrough, feedthrough_hz = line_peak(folder, "off", vdd)
    except ValueError as error:
        print(f"feedthrough_post: {error}", file=sys.stderr)
        return 1

    print(f"signal_peak_dbm = {signal:.3f}")
    print(f"signal_peak_ghz = {signal_hz / 1e9:.3f}")
    print(f"feedthrough_peak_dbm = {feedthrough:.3f}")
    print(f"feedthrough_peak_ghz = {feedthrough_hz / 1e9:.3f}")
    print(f"feedthrough_margin_db = {signal - feedthrough:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
