#!/usr/bin/env python3
"""Driver window figures"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pulse_post import crossings  # noqa: E402

RECORDS = {"corner": "window_corner.txt", "nominal": "window_nominal.txt"}
COLUMNS = ["v(clk)", "v(disa)", "v(disb)", "v(dumpa)", "v(dumpb)", "v(driver_supply)", "v(temperature)"]
STORES = ["a", "b"]
NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27.0
WARM_UP = 4
MIN_ONES = 4
MIN_POINTS = 10
SWITCH_LEVEL = 0.4
OPEN_FRACTION = 0.2
TEMP_TOLERANCE = 0.01
SUPPLY_TOLERANCE = 1e-3


def first_between(times, start, stop=math.inf):
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def read_record(path):
    """Return {name: samples} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc.strerror})") from None

    # Check the header
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}:1: expected a header line starting with 'time'")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}:1: no column {', '.join(missing)}")

    # Parse every row strictly
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinite sample")
        rows.append(values)

    # Check the record as a whole
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: only {len(rows)} points, at least {MIN_POINTS} needed")
    data = np.array(rows)
    back = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if back.size:
        raise ValueError(f"{path}:{back[0] + 3}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def check_conditions(record, path, vdd, temp):
    """Fail unless the run was at the supply and temperature it stands for."""
    ran = record["v(temperature)"]
    if np.max(np.abs(ran - temp)) > TEMP_TOLERANCE:
        raise ValueError(f"{path}: the run was at {np.median(ran):g} C, not {temp:g} C")
    supply = record["v(driver_supply)"]
    if np.max(np.abs(supply - vdd)) > SUPPLY_TOLERANCE:
        raise ValueError(f"{path}: the supply was {np.median(supply):g} V, not {vdd:g} V")


def measure(record, path, vdd):
    """Time the window of every one after the warm-up; returns per-store lists and all ones."""
    t = record["time"]
    half = vdd / 2
    open_level = OPEN_FRACTION * vdd

    # Find the clock edges at the pin
    clock = crossings(t, record["v(clk)"], half)
    if clock.size < WARM_UP + 2:
        raise ValueError(f"{path}: only {clock.size} rising clock edges, at least {WARM_UP + 2} needed")

    # Find each store's switch edges once
    edges = {}
    for store in STORES:
        dis = record[f"v(dis{store})"]
        dump = record[f"v(dump{store})"]
        edges[store] = {
            "dis_rise": crossings(t, dis, half),
            "dis_fall": crossings(t, dis, half, rising=False),
            "dis_off": crossings(t, dis, SWITCH_LEVEL, rising=False),
            "dis_open": crossings(t, dis, open_level, rising=False),
            "dump_rise": crossings(t, dump, half),
            "dump_on": crossings(t, dump, SWITCH_LEVEL),
            "dump_open": crossings(t, dump, open_level, rising=False),
        }

    # Time every symbol that lies wholly in the record
    ones = {store: [] for store in STORES}
    zeros = {store: 0 for store in STORES}
    for edge, following in zip(clock[WARM_UP:-1], clock[WARM_UP + 1:]):
        where = f"{path}: symbol at {edge * 1e9:.3f} ns"
        fired = [store for store in STORES if first_between(edges[store]["dis_rise"], edge, following) is not None]
        dumped = [store for store in STORES if first_between(edges[store]["dump_rise"], edge, following) is not None]
        if len(fired) > 1:
            raise ValueError(f"{where}: both stores fire")
        if not fired:
            if not dumped:
                raise ValueError(f"{where}: no store is dumped")
            for store in dumped:
                zeros[store] += 1
            continue

        # Take the edges of the firing store
        store = fired[0]
        own = edges[store]
        dis_rise = first_between(own["dis_rise"], edge, following)
        dump_rise = first_between(own["dump_rise"], edge, following)
        dump_on = first_between(own["dump_on"], edge, following)
        if dump_rise is None or dump_on is None:
            raise ValueError(f"{where}: store {store.upper()} fires but is not dumped")
        dis_fall = first_between(own["dis_fall"], dis_rise)
        dis_off = first_between(own["dis_off"], dis_rise)
        dis_open = first_between(own["dis_open"], dis_rise)
        dump_open = first_between(own["dump_open"], dump_on)
        if None in (dis_fall, dis_off, dis_open, dump_open):
            raise ValueError(f"{where}: the record ends before the window of store {store.upper()} closes")
        ones[store].append({
            "width": dis_fall - dis_rise,
            "delay": dump_rise - dis_rise,
            "overlap": dis_off - dump_on,
            "open_margin": dump_open - dis_open,
            "start": dis_rise - edge,
        })

    for store in STORES:
        if len(ones[store]) < MIN_ONES:
            raise ValueError(f"{path}: store {store.upper()} sent {len(ones[store])} ones, "
                             f"at least {MIN_ONES} needed")
    return ones, zeros


def summarize(ones):
    """Figures of one run in seconds; the worse store is the one with the shorter window."""
    every = ones["a"] + ones["b"]
    width = {store: float(np.mean([one["width"] for one in ones[store]])) for store in STORES}
    delay = {store: float(np.mean([one["delay"] for one in ones[store]])) for store in STORES}
    return {
        "width": width,
        "delay": delay,
        "dis_width": min(width.values()),
        "dump_delay": min(delay.values()),
        "overlap": min(one["overlap"] for one in every),
        "open_margin": min(one["open_margin"] for one in every),
        "start": float(np.mean([one["start"] for one in every])),
        "skew": max(abs(width["a"] - width["b"]), abs(delay["a"] - delay["b"])),
    }


def run_figures(folder, key, vdd, temp):
    path = os.path.join(folder, RECORDS[key])
    record = read_record(path)
    check_conditions(record, path, vdd, temp)
    ones, zeros = measure(record, path, vdd)
    figures = summarize(ones)
    counts = ", ".join(f"store {store.upper()} {len(ones[store])} ones and {zeros[store]} zeros" for store in STORES)
    print(f"window_post: {key} run at {vdd:g} V and {temp:g} C, {counts}")
    print(f"window_post: {key} run DIS width {figures['dis_width'] * 1e12:.2f} ps, "
          f"dump delay {figures['dump_delay'] * 1e12:.2f} ps")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("window_post: SIGNOFF_VDD and SIGNOFF_TEMP must hold the corner's supply and temperature",
              file=sys.stderr)
        return 1

    try:
        corner = run_figures(folder, "corner", vdd, temp)
        nominal = run_figures(folder, "nominal", NOMINAL_VDD, NOMINAL_TEMP)
    except ValueError as error:
        print(f"window_post: {error}", file=sys.stderr)
        return 1

    # Compare the corner with 27 C and 1.2 V
    width_drift = 100 * (corner["dis_width"] / nominal["dis_width"] - 1)
    delay_drift = 100 * (corner["dump_delay"] / nominal["dump_delay"] - 1)

    ps = 1e12
    print(f"dis_width_ps = {corner['dis_width'] * ps:.2f}")
    print(f"dis_width_a_ps = {corner['width']['a'] * ps:.2f}")
    print(f"dis_width_b_ps = {corner['width']['b'] * ps:.2f}")
    print(f"dump_delay_ps = {corner['dump_delay'] * ps:.2f}")
    print(f"dump_delay_a_ps = {corner['delay']['a'] * ps:.2f}")
    print(f"dump_delay_b_ps = {corner['delay']['b'] * ps:.2f}")
    print(f"dis_dump_overlap_ps = {corner['overlap'] * ps:.2f}")
    print(f"dis_open_margin_ps = {corner['open_margin'] * ps:.2f}")
    print(f"window_start_ps = {corner['start'] * ps:.2f}")
    print(f"window_drift_pct = {max(abs(width_drift), abs(delay_drift)):.3f}")
    print(f"dis_width_drift_pct = {width_drift:.3f}")
    print(f"dump_delay_drift_pct = {delay_drift:.3f}")
    print(f"window_store_skew_ps = {corner['skew'] * ps:.2f}")
    print(f"dis_width_nominal_ps = {nominal['dis_width'] * ps:.2f}")
    print(f"dump_delay_nominal_ps = {nominal['dump_delay'] * ps:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
