"""OOK spectrum checks"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "psd.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import psd  # noqa: E402

R_LOAD = 50.0
BIN_HZ = 1e6
TOLERANCE_DB = 0.2


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def make_record(one, zero, t0, period, bits, span, t_end, step=1.2e-12, seed=1):
    # Jitter the time step as ngspice does
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(t_end / step * 1.2) + 10))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t_end]

    # Superpose one response per symbol
    v = np.zeros_like(t)
    for index, bit in enumerate(bits):
        edge = t0 + index * period
        first, last = np.searchsorted(t, [edge, edge + span])
        v[first:last] += (one if bit else zero)(t[first:last] - edge)
    return t, v


def monocycle(amplitude, tau, centre):
    return lambda x: amplitude * (x - centre) / tau * np.exp(-0.5 * ((x - centre) / tau) ** 2)


def monocycle_spectrum(amplitude, tau, centre, f):
    shape = -2j * np.pi * f * tau ** 2 * np.sqrt(2 * np.pi) * np.exp(-2 * (np.pi * f * tau) ** 2)
    return amplitude * shape * np.exp(-2j * np.pi * f * centre)


def damped_sine(amplitude, tau, f_ring):
    return lambda x: amplitude * np.exp(-x / tau) * np.sin(2 * np.pi * f_ring * x)


def damped_sine_spectrum(amplitude, tau, f_ring, length, f):
    upper = 1 / tau + 2j * np.pi * (f - f_ring)
    lower = 1 / tau + 2j * np.pi * (f + f_ring)
    return amplitude / 2j * ((1 - np.exp(-upper * length)) / upper
                             - (1 - np.exp(-lower * length)) / lower)


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def bin_value(freqs, psd_dbm, f):
    index = int(round(f / BIN_HZ)) - 1
    assert freqs[index] == pytest.approx(f)
    return psd_dbm[index]


def ook_bin(g1, g0, p, period, with_line):
    continuum = 2 * p * (1 - p) * abs(g1 - g0) ** 2 / (R_LOAD * period) * BIN_HZ
    line = 2 * abs((1 - p) * g0 + p * g1) ** 2 / (R_LOAD * period ** 2)
    return dbm(continuum + line if with_line else continuum)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_sinusoid_power():
    period, f_sine, amplitude, t0 = 2e-9, 4e9, 0.2, 0.5e-9
    bits = prbs7(32)
    sine = lambda x: amplitude * np.sin(2 * np.pi * f_sine * x)

    # Fit a record that is one unbroken sinusoid
    t, v = make_record(sine, sine, t0, period, bits, period, t0 + 32 * period)
    g1, g0, dt = psd.responses(t, v, t0, period, bits, period)
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period)
    expected = dbm(amplitude ** 2 / (2 * R_LOAD))
    found = bin_value(freqs, psd_dbm, f_sine)
    total = 10 * np.log10(np.sum(10 ** (psd_dbm / 10)))
    print(f"sinusoid {f_sine / 1e9} GHz: bin {found:.3f} dBm, total {total:.3f} dBm, "
          f"analytic {expected:.3f} dBm")
    assert abs(found - expected) < TOLERANCE_DB
    assert abs(total - expected) < TOLERANCE_DB

    # Check the transform on its own
    samples = sine(np.arange(1000) * period / 1000)
    magnitude = abs(psd.spectrum(samples, period / 1000, f_sine, 1.0, 1)[0])
    error_db = 20 * np.log10(magnitude / (amplitude * period / 2))
    print(f"spectrum() at {f_sine / 1e9} GHz: {magnitude:.4e} V*s, error {error_db:.4f} dB")
    assert abs(error_db) < TOLERANCE_DB


def test_monocycle_lines_and_continuum():
    period, t0, p = 5e-9, 1e-9, 0.5
    pulse = (0.25, 1 / (2 * np.pi * 6.5e9), 0.5e-9)
    bits = prbs7(32)
    t, v = make_record(monocycle(*pulse), lambda x: 0 * x, t0, period, bits, period,
                       t0 + 33 * period)
    g1, g0, dt = psd.responses(t, v, t0, period, bits, period)
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period, p=p)

    # Compare lines and continuum bins with the analytic transform
    for f, with_line in ((3.0e9, True), (4.4e9, True), (6.4e9, True), (8.0e9, True),
                         (10.0e9, True), (3.1e9, False), (5.3e9, False), (6.5e9, False),
                         (9.7e9, False)):
        expected = ook_bin(monocycle_spectrum(*pulse, f), 0, p, period, with_line)
        found = bin_value(freqs, psd_dbm, f)
        kind = "line" if with_line else "continuum"
        print(f"monocycle {kind} at {f / 1e9:.1f} GHz: {found:.3f} dBm, analytic {expected:.3f} dBm")
        assert abs(found - expected) < TOLERANCE_DB


def test_ringing_pulse_at_high_rate():
    period, t0, span = 1e-9, 0.3e-9, 5e-9
    ring = (0.3, 1e-9, 7e9)
    bits = prbs7(64)
    t, v = make_record(damped_sine(*ring), lambda x: 0 * x, t0, period, bits, span,
                       t0 + 64 * period)

    # Recover the generating pulse
    g1, g0, dt = psd.responses(t, v, t0, period, bits, span)
    reference = damped_sine(*ring)(np.arange(g1.size) * dt)
    error = np.linalg.norm(g1 - reference) / np.linalg.norm(reference)
    print(f"ringing pulse over 5 periods: g1 error {100 * error:.3f} %, "
          f"largest |g0| {np.abs(g0).max():.2e} V")
    assert error < 0.01
    assert np.abs(g0).max() < 0.01 * np.abs(reference).max()

    # Compare the band peak with the analytic line at 7 GHz
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period)
    peak, peak_freq = psd.band_peak(freqs, psd_dbm, 3.1e9, 10.6e9)
    expected = ook_bin(damped_sine_spectrum(*ring, span, 7e9), 0, 0.5, period, True)
    print(f"ringing pulse peak {peak:.3f} dBm at {peak_freq / 1e9} GHz, analytic {expected:.3f} dBm")
    assert peak_freq == 7e9
    assert abs(peak - expected) < TOLERANCE_DB

    # Show that averaging windowed pulses misses the peak
    per_symbol = round(period / dt)
    _, samples = psd.resample(t, v, dt, start=t0)
    windows = [(samples[k * per_symbol:k * per_symbol + g1.size], bit)
               for k, bit in enumerate(bits) if k * per_symbol + g1.size <= samples.size]
    naive_one = np.mean([window for window, bit in windows if bit], axis=0)
    naive_zero = np.mean([window for window, bit in windows if not bit], axis=0)
    naive, _ = psd.band_peak(*psd.ook_psd(naive_one, naive_zero, dt, period), 3.1e9, 10.6e9)
    print(f"naive windowed average peak {naive:.3f} dBm, off by {naive - expected:.2f} dB")
    assert abs(naive - expected) > 1.0


def test_zero_symbols_carry_small_pulse():
    period, t0, p = 2e-9, 0.2e-9, 0.3
    one = (0.3, 25e-12, 0.4e-9)
    zero = (0.09, 35e-12, 0.7e-9)
    bits = prbs7(32, state=0x35)
    t, v = make_record(monocycle(*one), monocycle(*zero), t0, period, bits, period,
                       t0 + 32 * period)
    g1, g0, dt = psd.responses(t, v, t0, period, bits, period)
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period, p=p)

    # Lines follow (1-p)G0 + pG1, the continuum G1 - G0
    largest_swap = 0.0
    for f, with_line in ((2.0e9, True), (4.5e9, True), (6.0e9, True), (8.5e9, True),
                         (3.25e9, False), (5.75e9, False), (7.1e9, False)):
        spectrum_one = monocycle_spectrum(*one, f)
        spectrum_zero = monocycle_spectrum(*zero, f)
        expected = ook_bin(spectrum_one, spectrum_zero, p, period, with_line)
        swapped = ook_bin(spectrum_zero, spectrum_one, p, period, with_line)
        largest_swap = max(largest_swap, abs(swapped - expected))
        found = bin_value(freqs, psd_dbm, f)
        kind = "line" if with_line else "continuum"
        print(f"nonzero g0, {kind} at {f / 1e9:.2f} GHz: {found:.3f} dBm, "
              f"analytic {expected:.3f} dBm, roles swapped {swapped:.3f} dBm")
        assert abs(found - expected) < TOLERANCE_DB
    assert largest_swap > 1.0


def test_line_on_bin_edge():
    dt, period, p = 2e-12, 400e-9, 0.5
    tau, centre = 20e-12, 0.2e-9
    g1 = np.exp(-0.5 * ((np.arange(200) * dt - centre) / tau) ** 2)
    g0 = np.zeros_like(g1)
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period, p=p, f_max=20e6)
    flat = tau * np.sqrt(2 * np.pi)

    # Lines at 2.5 and 7.5 MHz belong to the upper bin
    for f, with_line in ((2e6, False), (3e6, True), (5e6, True), (7e6, False), (8e6, True)):
        expected = ook_bin(flat, 0, p, period, with_line)
        found = bin_value(freqs, psd_dbm, f)
        print(f"bin {f / 1e6:.0f} MHz with line {with_line}: {found:.3f} dBm, analytic {expected:.3f} dBm")
        assert abs(found - expected) < TOLERANCE_DB


def test_band_peak_order_and_edges():
    freqs = np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e9
    rising = np.array([-50.0, -40.0, -30.0, -20.0, -10.0])
    falling = rising[::-1]
    checks = [
        (rising, 0.5e9, 6e9, (-10.0, 5e9)),
        (falling, 0.5e9, 6e9, (-10.0, 1e9)),
        (rising, 2e9, 4e9, (-20.0, 4e9)),
        (falling, 2e9, 4e9, (-20.0, 2e9)),
        (falling, 2.5e9, 3.5e9, (-30.0, 3e9)),
    ]
    for values, low, high, expected in checks:
        found = psd.band_peak(freqs, values, low, high)
        print(f"band_peak {values} in [{low / 1e9}, {high / 1e9}] GHz: {found}")
        assert found == expected
    with pytest.raises(ValueError):
        psd.band_peak(freqs, rising, 5.5e9, 6e9)


RATE = 1e-9
RING = (0.3, 1.5e-9, 6e9)
RING_SPAN = 3e-9


def ring_energy():
    x = np.linspace(0, RATE, 200001)
    return np.trapezoid(damped_sine(*RING)(x) ** 2, x) / R_LOAD


def test_symbol_errors_clean_record():
    bits = prbs7(64)
    t0 = 0.4e-9
    t, v = make_record(damped_sine(*RING), lambda x: 0 * x, t0, RATE, bits, RING_SPAN,
                       t0 + 64 * RATE + RING_SPAN)
    errors, decided = psd.symbol_errors(t, v, t0, RATE, bits, ring_energy(), RING_SPAN)
    print(f"clean record: {errors} errors, decided {''.join(map(str, decided[:16]))}..., "
          f"sent {''.join(map(str, bits[:16]))}...")
    assert errors == 0
    assert decided == list(bits)
    assert list(bits) != list(bits[::-1]) and list(bits[1:]) != list(bits[:-1])

    # Show that the tails alone would turn zeros into ones
    dt, per_symbol = psd.grid_step(RATE)
    _, samples = psd.resample(t, v, dt, start=t0)
    energies = [np.sum(samples[k * per_symbol:(k + 1) * per_symbol] ** 2) * dt / R_LOAD
                for k in range(64)]
    naive = sum(int(energy > ring_energy() / 2) != bit for energy, bit in zip(energies, bits))
    print(f"without tail removal: {naive} errors")
    assert naive > 0


def test_symbol_errors_missing_pulse():
    bits = prbs7(64)
    t0 = 0.4e-9
    missing = 20 + int(np.argmax(bits[20:]))
    sent = bits.copy()
    sent[missing] = 0
    t, v = make_record(damped_sine(*RING), lambda x: 0 * x, t0, RATE, sent, RING_SPAN,
                       t0 + 64 * RATE + RING_SPAN)
    errors, decided = psd.symbol_errors(t, v, t0, RATE, bits, ring_energy(), RING_SPAN)
    wrong = [index for index, (bit, guess) in enumerate(zip(bits, decided)) if bit != guess]
    print(f"pulse {missing} missing: {errors} errors at {wrong}")
    assert errors == 1
    assert wrong == [missing]


def test_symbol_errors_zeros_with_pulses():
    bits = prbs7(64)
    t0 = 0.4e-9
    t, v = make_record(damped_sine(*RING), damped_sine(*RING), t0, RATE, bits, RING_SPAN,
                       t0 + 64 * RATE + RING_SPAN)
    errors, decided = psd.symbol_errors(t, v, t0, RATE, bits, ring_energy(), RING_SPAN)
    zeros = int(np.count_nonzero(bits == 0))
    print(f"zeros carry pulses: {errors} errors for {zeros} zeros")
    assert errors == zeros
    assert decided == [1] * 64


def test_resample_uniform_grid():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    v = np.array([0.0, 1.0, 0.0, 5.0])
    grid, values = psd.resample(t, v, 0.5e-9)
    print(f"resample: {grid.size} points, values {values}")
    assert np.allclose(grid, np.arange(9) * 0.5e-9)
    assert np.allclose(values, [0.0, 0.5, 1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0])


def test_read_wrdata_takes_first_vector():
    t, v = psd.read_wrdata(CASES / "two_vectors.txt")
    print(f"two vectors: {t.size} points, first values {v[:5]}")
    assert t.size == 12
    assert np.allclose(t, np.arange(12) * 1e-10)
    assert np.allclose(v[:5], [-0.02, -0.01, 0.0, 0.01, 0.02])


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt", "truncated.txt",
                                  "nonincreasing.txt", "nan.txt", "short.txt"])
def test_broken_wave_file(name):
    path = CASES / name
    with pytest.raises(ValueError) as caught:
        psd.read_wrdata(path)
    result = run_cli(path, "--t0", 0, "--period", 2e-9, "--bits", "0110")
    print(f"{name}: '{caught.value}', CLI exit {result.returncode}, stderr '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not any(line.startswith("Error") for line in result.stdout.splitlines())


def test_record_too_short_or_bits_unmixed():
    period, t0 = 2e-9, 0.2e-9
    pulse = monocycle(0.3, 25e-12, 0.4e-9)
    bits = prbs7(32)
    t, v = make_record(pulse, lambda x: 0 * x, t0, period, bits, period, t0 + 32 * period)
    cases = [
        ("record shorter than one span", t[t < t0 + 0.5 * period], v[t < t0 + 0.5 * period],
         bits, period),
        ("all ones", t, v, [1] * 32, period),
        ("six bits for a span of five periods", t, v, bits[:6], 5 * period),
        ("first edge after the record", t, v, bits, period),
    ]
    for label, times, values, pattern, span in cases:
        start = t[-1] + 1e-9 if label.startswith("first edge") else t0
        with pytest.raises(ValueError) as caught:
            psd.responses(times, values, start, period, pattern, span)
        print(f"{label}: '{caught.value}'")
    with pytest.raises(ValueError):
        psd.symbol_errors(t, v, t0, period, "01x1", 1e-12, period)


def test_cli_reports_peak(tmp_path):
    period, t0 = 2e-9, 0.2e-9
    pulse = monocycle(0.3, 25e-12, 0.4e-9)
    bits = prbs7(32)
    t, v = make_record(pulse, lambda x: 0 * x, t0, period, bits, period,
                       t0 + 32 * period, step=3e-12)
    wave = tmp_path / "wave.txt"
    np.savetxt(wave, np.column_stack([t, v]), fmt=" %.10e")
    text = "".join(map(str, bits))
    result = run_cli(wave, "--t0", t0, "--period", period, "--bits", text)
    print(f"CLI exit {result.returncode}: {result.stdout.strip()!r}")
    assert result.returncode == 0
    reported = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups()
                    for line in result.stdout.splitlines())
    assert set(reported) == {"psd_peak_dbm", "psd_peak_ghz", "gps_psd_dbm"}

    # Repeat the chain in process
    g1, g0, dt = psd.responses(*psd.read_wrdata(wave), t0, period, text, period)
    freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period)
    peak, peak_freq = psd.band_peak(freqs, psd_dbm, 3.1e9, 10.6e9)
    gps, _ = psd.band_peak(freqs, psd_dbm, 0.96e9, 1.61e9)
    print(f"in process: peak {peak:.3f} dBm at {peak_freq / 1e9} GHz, GPS {gps:.3f} dBm")
    assert float(reported["psd_peak_dbm"]) == pytest.approx(peak, abs=1e-3)
    assert float(reported["psd_peak_ghz"]) == pytest.approx(peak_freq / 1e9, abs=1e-4)
    assert float(reported["gps_psd_dbm"]) == pytest.approx(gps, abs=1e-3)
    assert gps < peak


def make_two_store_record(pulses, t0, period, bits, span, t_end):
    # Symbol k fires store k % 2, each store with its own pulse
    t, v = make_record(lambda x: 0 * x, lambda x: 0 * x, t0, period, bits, span, t_end)
    for store, pulse in enumerate(pulses):
        picked = [bit if index % 2 == store else 0 for index, bit in enumerate(bits)]
        v += make_record(pulse, lambda x: 0 * x, t0, period, picked, span, t_end)[1]
    return t, v


def test_two_stores_lines_at_half_rate():
    period, t0, p = 2e-9, 0.3e-9, 0.5
    store_a = (0.3, 1 / (2 * np.pi * 6.5e9), 0.5e-9)
    store_b = (0.24, 1 / (2 * np.pi * 6.5e9), 0.52e-9)
    bits = prbs7(64)
    frame = 2 * period

    for order in ((store_a, store_b), (store_b, store_a)):
        pulses = [monocycle(*pulse) for pulse in order]
        t, v = make_two_store_record(pulses, t0, period, bits, period, t0 + 65 * period)
        g1, g0, dt = psd.responses(t, v, t0, period, bits, period, stores=2)
        energies = psd.store_energies(g1, g0, dt)
        analytic = [np.sum(pulse(np.arange(g1.shape[1]) * dt) ** 2) * dt / R_LOAD for pulse in pulses]
        print(f"store energies {energies} J, analytic {analytic} J")
        assert np.allclose(energies, analytic, rtol=0.01)

        # Odd lines of the two-symbol frame carry the difference of the stores
        freqs, psd_dbm = psd.ook_psd(g1, g0, dt, period, p=p)
        for n in (13, 14, 25, 26, 35, 36):
            f = n / frame
            spectra = [monocycle_spectrum(*pulse, f) for pulse in order]
            mean = p * (spectra[0] + (-1) ** n * spectra[1])
            continuum = p * (1 - p) * (abs(spectra[0]) ** 2 + abs(spectra[1]) ** 2) / (R_LOAD * period) * BIN_HZ
            expected = dbm(2 * abs(mean) ** 2 / (R_LOAD * frame ** 2) + continuum)
            found = bin_value(freqs, psd_dbm, f)
            print(f"two stores, line {n} at {f / 1e9:.2f} GHz: {found:.3f} dBm, analytic {expected:.3f} dBm")
            assert abs(found - expected) < TOLERANCE_DB

    # One store alone would average the difference away
    g1, g0, dt = psd.responses(t, v, t0, period, bits, period)
    freqs, single = psd.ook_psd(g1, g0, dt, period, p=p)
    odd = bin_value(freqs, single, 13 / frame)
    print(f"one-store fit at the odd line: {odd:.3f} dBm")
    assert odd < bin_value(freqs, psd_dbm, 13 / frame) - 10


def test_history_tails_enter_the_fit():
    period, span = 1e-9, 5e-9
    ring = (0.3, 1e-9, 7e9)
    bits = prbs7(80, state=0x35)
    history = 6
    assert bits[:history].sum() >= 2
    t_first = 0.3e-9
    t, v = make_record(damped_sine(*ring), lambda x: 0 * x, t_first, period, bits, span,
                       t_first + 80 * period)

    # Fit from the seventh symbol, with the six before as history
    reference = damped_sine(*ring)(np.arange(int(round(span / 2e-12))) * 2e-12)
    g1, g0, dt = psd.responses(t, v, t_first, period, bits, span, skip=history)
    error = np.linalg.norm(g1[:reference.size] - reference) / np.linalg.norm(reference)
    print(f"with history: g1 error {100 * error:.3f} %")
    assert error < 0.01

    # Without history the same window hides tails of unknown symbols
    start = t_first + history * period
    g1, g0, dt = psd.responses(t, v, start, period, bits[history:], span)
    blind = np.linalg.norm(g1[:reference.size] - reference) / np.linalg.norm(reference)
    print(f"without history: g1 error {100 * blind:.3f} %")
    assert blind > 2 * error


def test_two_store_symbol_errors():
    bits = prbs7(64)
    t0 = 0.4e-9
    pulses = [damped_sine(*RING), damped_sine(0.25, 1.5e-9, 6e9)]
    missing = 21 + 2 * int(np.argmax(bits[21::2]))
    sent = bits.copy()
    sent[missing] = 0
    t, v = make_two_store_record(pulses, t0, RATE, sent, RING_SPAN, t0 + 64 * RATE + RING_SPAN)
    errors, decided = psd.symbol_errors(t, v, t0, RATE, bits, ring_energy(), RING_SPAN, stores=2, skip=4)
    wrong = [index + 4 for index, (bit, guess) in enumerate(zip(bits[4:], decided)) if bit != guess]
    print(f"two stores, pulse {missing} of store B missing: {errors} errors at {wrong}")
    assert errors == 1
    assert wrong == [missing]
