#!/usr/bin/env python3
"""Pulse amplitude trim"""

import argparse
import math
import sys

import numpy as np

# Designed I_P(code)/I_P(8) of the trim array, from its tt code sweep
CODE_RATIO = [
    0.804, 0.824, 0.846, 0.868, 0.892, 0.917, 0.944, 0.973,
    1.000, 1.032, 1.066, 1.103, 1.142, 1.184, 1.229, 1.278,
]


def code_for(vpp8, target, ratios=CODE_RATIO):
    """Return the code whose vpp8 * ratio is nearest to target in dB, the lower one on a tie."""
    for name, value in (("vpp8", vpp8), ("target", target)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite voltage, got {value}")
    table = np.asarray(ratios, float)
    if table.ndim != 1 or not table.size or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("ratio table must hold positive finite numbers")
    if np.any(np.diff(table) <= 0):
        raise ValueError("ratio table must increase with code")

    # Compare in dB and keep the lowest of equal distances
    distance = np.abs(np.log(vpp8 * table / target))
    return int(np.flatnonzero(distance <= distance.min() + 1e-12)[0])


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
    except ValueError as exc:
        print(f"trim.py: {exc}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
