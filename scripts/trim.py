#!/usr/bin/env python3
"""Pulse amplitude trim"""

import argparse
import math
import sys

import numpy as np

from trim_ratios import CODE_RATIO


class OutOfTrimRange(ValueError):
    """No code brings the die within one step of the target, so the die is rejected."""


def code_for(vpp8, target, ratios=CODE_RATIO):
    """Return the code whose vpp8 * ratio is nearest to target in dB, the lower one on a tie.

    Raises OutOfTrimRange when even the end code leaves the die more than the end step away.
    """
    for name, value in (("vpp8", vpp8), ("target", target)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite voltage, got {value}")
    table = np.asarray(ratios, float)
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("ratio table must hold at least two positive finite numbers")
    if np.any(np.diff(table) <= 0):
        raise ValueError("ratio table must increase with code")

    # Compare in dB and keep the lowest of equal distances
    distance = np.abs(np.log(vpp8 * table / target))
    code = int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])

    # Reject a die that even an end code leaves more than one end step away
    low_step = table[1] / table[0]
    high_step = table[-1] / table[-2]
    if vpp8 * table[0] > target * low_step * (1 + 1e-12):
        raise OutOfTrimRange(f"die rejected: code 0 gives {vpp8 * table[0]:.4g} V, more than one step "
                             f"({20 * math.log10(low_step):.2f} dB) above the target {target:.4g} V")
    if vpp8 * table[-1] * high_step * (1 + 1e-12) < target:
        raise OutOfTrimRange(f"die rejected: code {table.size - 1} gives {vpp8 * table[-1]:.4g} V, more than "
                             f"one step ({20 * math.log10(high_step):.2f} dB) below the target {target:.4g} V")
    return code


def peak_to_peak(t, v, t_from):
    """Return the peak-to-peak voltage of the samples at or after t_from."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape:
        raise ValueError("time and voltage must be equally long")
    window = v[t >= t_from]
    if not window.size:
        raise ValueError(f"no samples at or after {t_from} s")
    if not np.all(np.isfinite(window)):
        raise ValueError("NaN or infinite sample in the window")
    return float(window.max() - window.min())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code from the code-8 pulse amplitude")
    parser.add_argument("--vpp8", type=float, required=True, help="measured Vpp at code 8 (V)")
    parser.add_argument("--target", type=float, required=True, help="wanted Vpp (V)")
    args = parser.parse_args(argv)

    try:
        code = code_for(args.vpp8, args.target)
    except OutOfTrimRange as exc:
        print(f"trim.py: {exc}", file=sys.stderr)
        return 2
    except ValueError as exc:
        print(f"trim.py: {exc}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
