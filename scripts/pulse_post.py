#!/usr/bin/env python3
"""Pulse bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402

WAVES = ["clk", "send", "disa", "disa_n", "disb", "disb_n", "dumpa", "dumpb",
         "prea_n", "preb_n", "away_n", "csa", "csb", "ip", "out", "ant", "idriver"]
STORES = ["a", "b"]
WARM_UP = 4
FIT_START = 300e-12
FIT_END = 900e-12
MIN_FIT_POINTS = 5
OVERLAP_LEVEL = 0.2
START_LEVEL = 0.8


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


def ramp(t, cs, start, period):
    """Fit the precharge ramp of one store after the steering overlap."""
    window = (t >= start + FIT_START) & (t <= start + min(FIT_END, period - FIT_START))
    if np.count_nonzero(window) < MIN_FIT_POINTS:
        raise ValueError(f"too few ramp samples after the precharge edge at {start * 1e9:.3f} ns")
    slope, _ = np.polyfit(t[window] - start, cs[window], 1)
    return slope


def inband_energy(t, v, start, period):
    """Energy of the antenna voltage over one period in the UWB band, in V^2 s / ohm."""
    dt, count = psd.grid_step(period)
    _, samples = psd.resample(t, v, dt, start=start, stop=start + count * dt)
    samples = samples[:count]
    spectrum = np.fft.rfft(samples) * dt
    freqs = np.fft.rfftfreq(count, dt)
    band = (freqs >= psd.UWB_BAND[0]) & (freqs <= psd.UWB_BAND[1])
    return 2 * np.sum(np.abs(spectrum[band]) ** 2) * (freqs[1] - freqs[0]) / psd.R_LOAD


def overlap_time(t, first, second, level):
    both = (first > level) & (second > level)
    return float(np.sum(np.diff(t)[both[:-1]]))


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

        # Find the clock edges
        clock = crossings(t, waves["clk"], half)
        if clock.size < WARM_UP + 6:
            raise ValueError(f"only {clock.size} clock edges in the record")
        period = float(np.median(np.diff(clock)))
        print(f"pulse_post: {clock.size} clock edges, period {period * 1e9:.3f} ns")

        # Find each store's switch edges once
        edges = {}
        for store in STORES:
            steering = waves[f"pre{store}_n"]
            edges[store] = {
                "dis_high": crossings(t, waves[f"dis{store}"], half),
                "dis_start": crossings(t, waves[f"dis{store}"], 0.05 * vdd),
                "pre_on": crossings(t, steering, half, rising=False),
                "pre_closing": crossings(t, steering, START_LEVEL * vdd, rising=False),
                "dump_on": crossings(t, waves[f"dump{store}"], OVERLAP_LEVEL * vdd),
                "dump_off": crossings(t, waves[f"dump{store}"], OVERLAP_LEVEL * vdd, rising=False),
            }

        # Name the firing store and the bit at every edge after the warm-up
        events = []
        errors = 0
        for index in range(WARM_UP, clock.size - 1):
            edge = clock[index]
            before = edge - 0.1 * period
            low = [store for store in STORES if np.interp(before, t, waves[f"pre{store}_n"]) < half]
            if len(low) != 1:
                raise ValueError(f"{len(low)} stores precharging before the edge at {edge * 1e9:.3f} ns")
            store = low[0]
            sent = int(np.interp(edge, t, waves["send"]) > half)
            one = first_between(edges[store]["dis_high"], edge, edge + period) is not None
            other = "b" if store == "a" else "a"
            stray = first_between(edges[other]["dis_high"], edge, edge + period)
            errors += int(one != bool(sent)) + int(stray is not None)
            events.append((index, edge, store, int(one)))

        # Measure each precharge that follows a firing of the same store
        by_index = {event[0]: event for event in events}
        starts = {0: [], 1: []}
        ratios = {store: [] for store in STORES}
        slopes = []
        fired = {}
        for index, edge, store, bit in events:
            other = "b" if store == "a" else "a"
            if other in fired and index == fired[other][0] + 1:
                pre_fall = first_between(edges[other]["pre_on"], edge, edge + 0.9 * period)
                if pre_fall is None:
                    raise ValueError(f"store {other.upper()} does not start its precharge after {edge * 1e9:.3f} ns")
                if pre_fall + period > t[-1]:
                    break

                # Take the store voltage as its steering switch starts to close
                closing = first_between(edges[other]["pre_closing"], pre_fall - 0.2 * period, pre_fall + 1e-12)
                if closing is None:
                    raise ValueError(f"no steering edge of store {other.upper()} before {pre_fall * 1e9:.3f} ns")
                start = float(np.interp(closing, t, waves[f"cs{other}"]))
                slope = ramp(t, waves[f"cs{other}"], pre_fall, period)
                starts[fired[other][1]].append(start)
                slopes.append(slope)
                print(f"pulse_post: store {other.upper()} precharge at {pre_fall * 1e9:.3f} ns after a "
                      f"{fired[other][1]}, start {start * 1e3:+.3f} mV, ramp {slope * 1e-6:.2f} mV/ns")

                # Take the precharge time from a zero, where the store holds its charge until its dump
                next_event = by_index.get(index + 1)
                if next_event and next_event[3] == 0:
                    dump_on = first_between(edges[other]["dump_on"], next_event[1], next_event[1] + period)
                    if dump_on is None:
                        raise ValueError(f"store {other.upper()} is not dumped after the zero at "
                                         f"{next_event[1] * 1e9:.3f} ns")
                    window = (t >= pre_fall) & (t <= dump_on)
                    held = float(np.max(waves[f"cs{other}"][window]))
                    ratios[other].append((held - start) / (slope * period))
            fired[store] = (index, bit)

        # Check that every pair of symbols was seen on each store
        for store in STORES:
            bits = [event[3] for event in events if event[2] == store]
            pairs = {(bits[index - 1], bits[index]) for index in range(1, len(bits))}
            if len(pairs) < 4:
                raise ValueError(f"store {store.upper()} saw only the pairs {sorted(pairs)}")
            if not ratios[store]:
                raise ValueError(f"no precharge of store {store.upper()} was followed by a zero")
        if not starts[0] or not starts[1]:
            raise ValueError("no precharge start after a one or after a zero")

        # Measure each one: V_C at the closing edge and the in-band energy
        levels = {store: [] for store in STORES}
        energies = {store: [] for store in STORES}
        for index, edge, store, bit in events:
            if not bit:
                continue
            rise = first_between(edges[store]["dis_start"], edge - 0.2 * period, edge + period)
            if rise + period > t[-1]:
                break
            levels[store].append(float(np.interp(rise, t, waves[f"cs{store}"])))
            energies[store].append(inband_energy(t, waves["ant"], rise - 50e-12, period))
        if not levels["a"] or not levels["b"]:
            raise ValueError("a store sent no one")

        # Check DIS against DUMP and DUMP against the next precharge
        overlaps = {}
        for store in STORES:
            overlaps[store] = overlap_time(t, waves[f"dis{store}"], waves[f"dump{store}"], OVERLAP_LEVEL * vdd)
        gaps = []
        for store in STORES:
            dump_off = edges[store]["dump_off"]
            for pre_on in edges[store]["pre_on"]:
                if pre_on < clock[WARM_UP]:
                    continue
                before = dump_off[dump_off < pre_on]
                if before.size:
                    gaps.append(pre_on - before[-1])

        # Take the driver's supply current over the measured symbols
        span = (t >= clock[WARM_UP]) & (t <= clock[-1])
        current = -np.trapezoid(waves["idriver"][span], t[span]) / (t[span][-1] - t[span][0])

        after_one = np.array(starts[1])
        after_zero = np.array(starts[0])
        worst_one = after_one[np.argmax(np.abs(after_one))]
        worst_zero = after_zero[np.argmax(np.abs(after_zero))]
        charge_ratio = np.mean(levels["a"]) / np.mean(levels["b"])
        energy_ratio = np.mean(energies["a"]) / np.mean(energies["b"])
        every = np.array(energies["a"] + energies["b"])
    except ValueError as error:
        print(f"pulse_post: {error}", file=sys.stderr)
        return 1

    print(f"pulse_post: {len(events)} symbols, {sum(event[3] for event in events)} ones")
    print(f"start_after_one_mv = {worst_one * 1e3:.4f}")
    print(f"start_after_zero_mv = {worst_zero * 1e3:.4f}")
    print(f"precharge_a_ratio = {np.mean(ratios['a']):.4f}")
    print(f"precharge_b_ratio = {np.mean(ratios['b']):.4f}")
    print(f"precharge_ratio = {min(np.mean(ratios['a']), np.mean(ratios['b'])):.4f}")
    print(f"dis_dump_overlap_ps = {max(overlaps.values()) * 1e12:.2f}")
    print(f"dump_to_precharge_ps = {min(gaps) * 1e12:.2f}")
    print(f"send_errors = {errors}")
    print(f"vc_1000_mv = {np.mean(levels['a'] + levels['b']) * 1e3:.4f}")
    print(f"vc_ratio_a_b = {charge_ratio:.4f}")
    print(f"energy_ratio_a_b_db = {10 * np.log10(energy_ratio):.3f}")
    print(f"energy_spread_db = {10 * np.log10(every.max() / every.min()):.3f}")
    print(f"pulse_energy_fj = {every.mean() * 1e15:.4g}")
    print(f"ramp_slope_mv_ns = {np.mean(slopes) * 1e-6:.3f}")
    print(f"driver_current_ua = {current * 1e6:.2f}")
    print(f"driver_power_mw = {current * vdd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
