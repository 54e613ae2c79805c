#!/usr/bin/env python3
"""Reference noise figures"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402

F_LOW = 1e3
F_HIGH = 10e9
SYMBOL_TIMES = {50: 20e-9, 1000: 1e-9}
LOG_POINTS = 4000
POINTS_PER_LOBE = 64


def read_bias(path):
    """Return I_P in A from the one number that the deck wrote."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc.strerror})") from None
    if len(fields) != 1:
        raise ValueError(f"{path}: expected one number, found {len(fields)} fields")
    try:
        current = float(fields[0])
    except ValueError:
        raise ValueError(f"{path}: not a number: {fields[0]!r}") from None
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"{path}: I_P must be a positive current, got {current}")
    return current


def read_density(path):
    """Return (f in Hz, S_I in A^2/Hz) from the noise root spectrum that the deck wrote."""
    freqs, root = psd.read_wrdata(path)
    if freqs[0] <= 0 or np.any(root < 0):
        raise ValueError(f"{path}: frequencies and noise densities must be positive")
    if freqs[0] > F_LOW * (1 + 1e-9) or freqs[-1] < F_HIGH * (1 - 1e-9):
        raise ValueError(f"{path}: spectrum spans {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, "
                         f"not {F_LOW:g} to {F_HIGH:g} Hz")
    return freqs, root ** 2


def grid(period=None):
    """Return integration points from F_LOW to F_HIGH, linear and fine enough for the sinc lobes of period."""
    points = [np.geomspace(F_LOW, F_HIGH, LOG_POINTS)]
    if period is not None:
        points.append(np.arange(F_LOW, F_HIGH, 1 / (POINTS_PER_LOBE * period)))
    return np.unique(np.concatenate(points + [[F_HIGH]]))


def interpolate(freqs, density, points):
    """Interpolate S_I between the simulated points on log-log axes, where it is close to straight."""
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(points), np.log(freqs), np.log(floor)))


def total_rms(freqs, density):
    """Return the rms current in A over F_LOW to F_HIGH."""
    points = grid()
    return math.sqrt(np.trapezoid(interpolate(freqs, density, points), points))


def charge_rms(freqs, density, period):
    """Return the rms charge in C of I_P integrated over one symbol of the given period."""
    points = grid(period)

    # Weight by the symbol's window, T_b sinc(pi f T_b) squared
    window = (period * np.sinc(points * period)) ** 2
    return math.sqrt(np.trapezoid(interpolate(freqs, density, points) * window, points))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        current = read_bias(os.path.join(folder, "noise_ip.txt"))
        freqs, density = read_density(os.path.join(folder, "noise_spectrum.txt"))
        print(f"noise_post: I_P {current * 1e6:.3f} uA, {freqs.size} points from {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, "
              f"S_I^0.5 {math.sqrt(density[0]) * 1e12:.3f} pA/Hz^0.5 at the low end, "
              f"{math.sqrt(density[-1]) * 1e12:.3f} at the high end")
        figures = {"ip_noise_na": total_rms(freqs, density) * 1e9}
        for rate, period in SYMBOL_TIMES.items():
            figures[f"vc_noise_ppm_{rate}"] = charge_rms(freqs, density, period) / (current * period) * 1e6
    except ValueError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
