#!/usr/bin/env python3
"""OOK pulse spectrum"""

import argparse
import math
import sys

import numpy as np

R_LOAD = 50.0
MAX_STEP = 2e-12
MAX_SAMPLES_PER_SYMBOL = 1_000_000
MIN_POINTS = 10
UWB_BAND = (3.1e9, 10.6e9)
GPS_BAND = (0.96e9, 1.61e9)


def read_wrdata(path):
    """Return (t, v) from the first two columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as exc:
        raise ValueError(f"{path}: cannot read ({exc.strerror})") from None

    # Parse every line strictly
    rows = []
    numbers = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise ValueError(f"{path}:{number}: expected time and value columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        rows.append(values[:2])
        numbers.append(number)

    # Check the record as a whole
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise ValueError(f"{path}:{numbers[bad[0]]}: NaN or infinite sample")
    if len(data) < MIN_POINTS:
        raise ValueError(f"{path}: only {len(data)} points, at least {MIN_POINTS} needed")
    back = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if back.size:
        raise ValueError(f"{path}:{numbers[back[0] + 1]}: time does not increase")
    return data[:, 0], data[:, 1]


def resample(t, v, dt, start=None, stop=None):
    """Return (grid, values) on a uniform grid with step dt by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else min(float(stop), t[-1])
    if not (dt > 0 and math.isfinite(dt)):
        raise ValueError(f"step must be positive, got {dt}")
    if not (math.isfinite(start) and t[0] <= start < stop):
        raise ValueError(f"grid start {start} s lies outside the record [{t[0]}, {t[-1]}] s")
    count = int(math.floor((stop - start) / dt + 1e-6)) + 1
    grid = start + dt * np.arange(count)
    return grid, np.interp(grid, t, v)


def parse_bits(bits):
    """Return bits (a '0101' string or a sequence of 0 and 1) as an int array."""
    if isinstance(bits, str):
        if not bits or set(bits) - {"0", "1"}:
            raise ValueError(f"bits must be a string of 0 and 1, got '{bits[:40]}'")
        return np.array([int(bit) for bit in bits])
    array = np.asarray(bits)
    if array.ndim != 1 or not array.size or not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    return array.astype(int)


def grid_step(period, max_step=MAX_STEP):
    """Return (dt, samples per symbol) with dt <= max_step dividing the period exactly."""
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"period must be positive, got {period}")
    count = math.ceil(period / max_step - 1e-9)
    if count > MAX_SAMPLES_PER_SYMBOL:
        raise ValueError(f"period {period} s is too long for a {max_step} s step")
    return period / count, count


def responses(t, v, t0, period, bits, span, stores=1, skip=0, max_step=MAX_STEP):
    """Return (g1, g0, dt): least-squares responses to a one and a zero, span long.

    Symbol k starts at t0 + k * period and fires store k % stores. The first
    skip symbols are known history: their tails enter the fit, but their own
    windows are not fitted. With stores > 1, g1 and g0 have one row a store.
    """
    bits = parse_bits(bits)
    if not (isinstance(stores, int) and stores >= 1):
        raise ValueError(f"stores must be a positive integer, got {stores}")
    if not (isinstance(skip, int) and 0 <= skip < len(bits)):
        raise ValueError(f"skip must lie in [0, {len(bits)}), got {skip}")
    dt, per_symbol = grid_step(period, max_step)
    if not (span > 0 and math.isfinite(span) and math.isfinite(t0)):
        raise ValueError(f"span must be positive and t0 finite, got span={span}, t0={t0}")
    length = max(1, int(round(span / dt)))
    lags = -(-length // per_symbol)

    # Resample from the first symbol edge
    needed = max(len(bits) * per_symbol, (len(bits) - 1) * per_symbol + length)
    _, samples = resample(t, v, dt, start=t0, stop=t0 + needed * dt)

    # Keep the symbols whose whole span lies in the record
    fitted = min(len(bits), (samples.size - length) // per_symbol + 1)
    columns = (lags + 1) * stores
    if fitted - skip < 2 * columns:
        raise ValueError(f"{max(fitted - skip, 0)} symbols have their whole span in the record, "
                         f"at least {2 * columns} needed for a span of {lags} periods")
    rows = samples[skip * per_symbol:fitted * per_symbol].reshape(fitted - skip, per_symbol)

    # Build the design matrix: the part that a one adds, for each lag and
    # store, and the background that every symbol slot carries, for each store
    index = np.arange(skip, fitted)
    design = np.zeros((fitted - skip, columns))
    for lag in range(lags):
        source = index - lag
        known = source >= 0
        for store in range(stores):
            hit = known & (source % stores == store)
            design[hit, lag * stores + store] = bits[source[hit]]
    for store in range(stores):
        design[index % stores == store, lags * stores + store] = 1.0

    # Solve per sample phase
    # Phases past the end of the span have one lag less than the others.
    delta = np.zeros((stores, lags * per_symbol))
    background = np.zeros((stores, per_symbol))
    split = length - (lags - 1) * per_symbol
    for used, first, last in ((lags, 0, split), (lags - 1, split, per_symbol)):
        if first >= last:
            continue
        keep = list(range(used * stores)) + list(range(lags * stores, columns))
        matrix = design[:, keep]
        solution, _, rank, singular = np.linalg.lstsq(matrix, rows[:, first:last], rcond=None)
        if rank < len(keep) or singular[-1] < 1e-9 * singular[0]:
            raise ValueError(f"bits too few or too poorly mixed to separate a span of {lags} periods")
        for lag in range(used):
            offset = lag * per_symbol
            delta[:, offset + first:offset + last] = solution[lag * stores:(lag + 1) * stores]
        background[:, first:last] = solution[used * stores:]

    # Carry the background as a zero response one period long
    g0 = np.zeros((stores, max(length, per_symbol)))
    g0[:, :per_symbol] = background
    g1 = g0.copy()
    g1[:, :length] += delta[:, :length]
    if stores == 1:
        return g1[0], g0[0], dt
    return g1, g0, dt


def spectrum(g, dt, f_first, f_step, count):
    """Return the Fourier transform (V*s) of samples g at f_first + n * f_step."""
    # Import here because scipy.signal takes about a second to load, which
    # the CLI should not spend before it has checked its input.
    from scipy.signal import czt

    a = np.exp(2j * np.pi * f_first * dt)
    w = np.exp(-2j * np.pi * f_step * dt)
    return dt * czt(np.asarray(g, float), m=count, w=w, a=a)


def ook_psd(g1, g0, dt, period, p=0.5, r_load=R_LOAD, bin_hz=1e6, f_max=12e9):
    """Return (bin centres in Hz, one-sided OOK PSD in dBm per bin).

    g1 and g0 may hold one row a store, symbol k firing store k % stores, so
    the process repeats every stores * period and a difference between the
    stores shows as lines between the multiples of the symbol rate.
    """
    g1 = np.atleast_2d(np.asarray(g1, float))
    g0 = np.atleast_2d(np.asarray(g0, float))
    if g1.ndim != 2 or g1.shape != g0.shape or not g1.size:
        raise ValueError("g1 and g0 must be non-empty and equally long")
    if not 0 <= p <= 1:
        raise ValueError(f"p must lie in [0, 1], got {p}")
    stores = g1.shape[0]
    frame = stores * period
    bins = int(math.floor(f_max / bin_hz + 1e-9))
    centres = bin_hz * np.arange(1, bins + 1)

    # Integrate the continuous part by the midpoint rule
    # Long responses vary faster with frequency, so the bin is split finer for them.
    steps = max(1, math.ceil(8 * g1.shape[1] * dt * bin_hz))
    f_step = bin_hz / steps
    density = np.zeros(bins * steps)
    for store in range(stores):
        difference = spectrum(g1[store] - g0[store], dt, centres[0] - bin_hz / 2 + f_step / 2, f_step, bins * steps)
        density += 2 * p * (1 - p) * np.abs(difference) ** 2 / (r_load * frame)
    power = density.reshape(bins, steps).sum(axis=1) * f_step

    # Add the lines at multiples of the frame rate
    # A line on a bin edge belongs to the upper bin, hence the small positive guard.
    count = int(math.floor((centres[-1] + bin_hz / 2) * frame))
    if count:
        rate = 1 / frame
        lines_hz = rate * np.arange(1, count + 1)
        mean = np.zeros(count, complex)
        for store in range(stores):
            shift = np.exp(-2j * np.pi * lines_hz * store * period)
            mean += shift * ((1 - p) * spectrum(g0[store], dt, rate, rate, count)
                             + p * spectrum(g1[store], dt, rate, rate, count))
        lines = 2 * np.abs(mean) ** 2 / (r_load * frame ** 2)
        index = np.floor(lines_hz / bin_hz + 0.5 + 1e-9).astype(int) - 1
        inside = (index >= 0) & (index < bins)
        np.add.at(power, index[inside], lines[inside])
    return centres, 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def store_energies(g1, g0, dt, r_load=R_LOAD):
    """Return the energy (J) that a one adds over a zero, for each store."""
    g1 = np.atleast_2d(np.asarray(g1, float))
    g0 = np.atleast_2d(np.asarray(g0, float))
    return np.sum((g1 - g0) ** 2, axis=1) * dt / r_load


def band_peak(freqs, psd_dbm, f_low, f_high):
    """Return (highest PSD, its bin centre) over the bins centred in [f_low, f_high]."""
    freqs = np.asarray(freqs, float)
    psd_dbm = np.asarray(psd_dbm, float)
    inside = np.flatnonzero((freqs >= f_low) & (freqs <= f_high))
    if not inside.size:
        raise ValueError(f"no bin between {f_low} and {f_high} Hz")
    best = inside[np.argmax(psd_dbm[inside])]
    return float(psd_dbm[best]), float(freqs[best])


def symbol_errors(t, v, t0, period, bits, expected_energy, span, stores=1, skip=0, r_load=R_LOAD):
    """Return (errors, decided bits) from the energy of each symbol window.

    The energy is the integral of v^2 / r_load in joules over
    [t_k, t_k + min(period, span)), after the tails of the earlier decided
    symbols are removed.  A one is decided above half of expected_energy.
    The first skip symbols are history: taken as sent, neither decided nor
    counted.
    """
    bits = parse_bits(bits)
    if not (expected_energy > 0 and math.isfinite(expected_energy)):
        raise ValueError(f"expected energy must be positive, got {expected_energy}")
    g1, g0, dt = responses(t, v, t0, period, bits, span, stores, skip)
    g1 = np.atleast_2d(g1)
    g0 = np.atleast_2d(g0)
    per_symbol = int(round(period / dt))
    window = min(per_symbol, g1.shape[1])

    # Resample over every decision window
    _, residual = resample(t, v, dt, start=t0, stop=t0 + (len(bits) * per_symbol + g1.shape[1]) * dt)
    if (len(bits) - 1) * per_symbol + window > residual.size:
        raise ValueError("record ends before the window of the last symbol")

    # Decide symbol by symbol
    decided = []
    for index in range(len(bits)):
        start = index * per_symbol
        if index < skip:
            one = bool(bits[index])
        else:
            energy = np.sum(residual[start:start + window] ** 2) * dt / r_load
            one = energy > expected_energy / 2
            decided.append(int(one))
        stop = min(start + g1.shape[1], residual.size)
        store = index % len(g1)
        residual[start:stop] -= (g1 if one else g0)[store][:stop - start]
    errors = int(np.count_nonzero(np.array(decided) != bits[skip:]))
    return errors, decided


def main(argv=None):
    parser = argparse.ArgumentParser(description="OOK PSD of an ngspice wrdata record")
    parser.add_argument("wavefile", help="wrdata file, time and antenna voltage")
    parser.add_argument("--t0", type=float, required=True, help="first symbol edge (s)")
    parser.add_argument("--period", type=float, required=True, help="symbol period (s)")
    parser.add_argument("--bits", required=True, help="sent bits, e.g. 0110")
    parser.add_argument("--span", type=float, help="response length (s), one period if omitted")
    args = parser.parse_args(argv)

    try:
        t, v = read_wrdata(args.wavefile)
        span = args.period if args.span is None else args.span
        g1, g0, dt = responses(t, v, args.t0, args.period, args.bits, span)
        freqs, psd = ook_psd(g1, g0, dt, args.period)
        peak, peak_freq = band_peak(freqs, psd, *UWB_BAND)
        gps, _ = band_peak(freqs, psd, *GPS_BAND)
    except ValueError as exc:
        print(f"psd.py: {exc}", file=sys.stderr)
        return 1

    print(f"psd_peak_dbm = {peak:.3f}")
    print(f"psd_peak_ghz = {peak_freq / 1e9:.4f}")
    print(f"gps_psd_dbm = {gps:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
