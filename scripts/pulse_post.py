#!/usr/bin/env python3
"""Pulse bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402

WAVES = ["clk", "send", "dis", "dump", "cs", "ant"]
WARM_UP = 4
FIT_END = 200e-12
MIN_FIT_POINTS = 5


def crossings(t, v, level, rising=True):
    above = v >= level
    if rising:
        found = np.flatnonzero(above[1:] & ~above[:-1])
    else:
        found = np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def load(folder):
    """Read every waveform and check that they share one time axis."""
    waves = {}
    for name in WAVES:
        t, v = psd.read_wrdata(os.path.join(folder, f"pulse_{name}.txt"))
        waves[name] = v
        if name == WAVES[0]:
            time = t
        elif t.shape != time.shape or not np.allclose(t, time, rtol=0, atol=1e-15):
            raise ValueError(f"pulse_{name}.txt does not share the time axis of pulse_{WAVES[0]}.txt")
    return time, waves


def first_between(times, start, stop):
    inside = times[(times > start) & (times < stop)]
    return inside[0] if inside.size else None


def start_voltage(t, cs, dump, fall, vdd):
    """Fit the ramp from the end of the DUMP edge to FIT_END after its 50% point, taken back to that point."""
    after = np.flatnonzero((t > fall) & (dump < 0.1 * vdd))
    if not after.size:
        raise ValueError(f"DUMP does not settle low after {fall * 1e9:.3f} ns")
    begin = t[after[0]]
    window = (t >= begin) & (t <= fall + FIT_END)
    if np.count_nonzero(window) < MIN_FIT_POINTS or fall + FIT_END - begin < 100e-12:
        raise ValueError(f"too few ramp samples after the DUMP edge at {fall * 1e9:.3f} ns")
    slope, intercept = np.polyfit(t[window] - fall, cs[window], 1)
    return intercept, slope


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("pulse_post: SIGNOFF_VDD must hold the supply voltage", file=sys.stderr)
        return 1

    try:
        t, waves = load(folder)
        half = vdd / 2

        # Find the clock edges and the driver events
        clock = crossings(t, waves["clk"], half)
        dis_rise = crossings(t, waves["dis"], 0.05 * vdd)
        dis_high = crossings(t, waves["dis"], half)
        dump_rise = crossings(t, waves["dump"], half)
        dump_fall = crossings(t, waves["dump"], half, rising=False)
        if clock.size < WARM_UP + 3:
            raise ValueError(f"only {clock.size} clock edges in the record")
        period = float(np.median(np.diff(clock)))
        print(f"pulse_post: {clock.size} clock edges, period {period * 1e9:.3f} ns")

        # Measure every window after the warm-up
        bits, starts, levels, gains, slopes = [], [], [], [], []
        errors = 0
        for index in range(WARM_UP, clock.size):
            edge = clock[index]

            # Follow the window from its DUMP pulse, which may end after the next edge
            dump_on = first_between(dump_rise, edge, edge + period)
            if dump_on is None:
                raise ValueError(f"no DUMP pulse after the clock edge at {edge * 1e9:.3f} ns")
            fall = first_between(dump_fall, dump_on, t[-1])
            if fall is None or fall + FIT_END > t[-1]:
                break
            sent = int(np.interp(edge, t, waves["send"]) > half)
            one = first_between(dis_high, edge, fall) is not None
            errors += int(one != bool(sent))
            start, slope = start_voltage(t, waves["cs"], waves["dump"], fall, vdd)
            bits.append(int(one))
            starts.append(start)
            slopes.append(slope)

            # Take V_C as DIS starts to rise, the pulse over one period from there
            if one:
                rise = first_between(dis_rise, edge, fall)
                level = float(np.interp(rise, t, waves["cs"]))
                span = (t >= rise - 50e-12) & (t < rise + period - 50e-12)
                if rise + period - 50e-12 > t[-1]:
                    raise ValueError(f"record ends inside the pulse at {rise * 1e9:.3f} ns")
                antenna = waves["ant"][span]
                levels.append(level)
                gains.append((antenna.max() - antenna.min()) / level)
            print(f"pulse_post: window at {edge * 1e9:.3f} ns, bit {int(one)}, "
                  f"start {start * 1e3:+.3f} mV, ramp {slope * 1e-6:.2f} mV/ns")

        # Check that every pair of symbols was seen
        pairs = {(bits[index - 1], bits[index]) for index in range(1, len(bits))}
        if len(pairs) < 4:
            raise ValueError(f"the measured symbols hold only the pairs {sorted(pairs)}")
        if not levels:
            raise ValueError("no one among the measured symbols")

        # Keep the largest start voltage, with its sign, after each symbol
        bits = np.array(bits)
        starts = np.array(starts)
        after_one = starts[bits == 1]
        after_zero = starts[bits == 0]
        worst_one = after_one[np.argmax(np.abs(after_one))]
        worst_zero = after_zero[np.argmax(np.abs(after_zero))]
    except ValueError as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        return 1

    print(f"pulse_post: {len(bits)} windows, {int(bits.sum())} ones")
    print(f"start_after_one_mv = {worst_one * 1e3:.4f}")
    print(f"start_after_zero_mv = {worst_zero * 1e3:.4f}")
    print(f"vc_1000_mv = {np.mean(levels) * 1e3:.4f}")
    print(f"pulse_gain = {np.mean(gains):.4f}")
    print(f"ramp_slope_mv_ns = {np.mean(slopes) * 1e-6:.3f}")
    print(f"send_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
