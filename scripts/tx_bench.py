#!/usr/bin/env python3
"""Transmitter bench"""

import argparse
import json
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402
import trim  # noqa: E402
from spice_session import Session, SpiceError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Tester target at 50 Mpps, 27 C and 1.2 V, at the centre of the corner spread
V_TARGET = 0.21
# Energy scale of the symbol decision at 50 Mpps (J), set from the typical die at code 8 with the
# gate-timed window. Half of it separates a one from a zero, under every trimmed die's pulse.
ENERGY_50 = 2.6e-14
STORES = 2

CLOCK_START = 450e-9
EN_RISE = 170e-9
FIRST_MEASURED = 3
LATENCY = 2
RING = 12e-9
# Largest time step. The error control keeps the steps near 10 ps through the pulses, so the cap
# only sets how fast the quiet power-up and the gaps at 50 Mpps are crossed. A 1 ns cap stopped a
# mismatch sample's trim run on a time step too small at a clock edge.
MAX_STEP = 250e-12
SYMBOLS = {50: 16, 200: 32, 500: 32, 1000: 64}
# Simulator accuracy of the transmitter runs, a trade of accuracy for CI time. Against reltol 1e-4,
# reltol 5e-4 took 39 % fewer time points in a 1 Gpps run at tt (code 9) and 34 % fewer in a
# 50 Mpps run at slow_hot (code 13), and in CI each point cost less CPU than at 3e-4. It moved the
# PSD peak by +0.03 dB at tt and by -0.48 dB at slow_hot, where the pulse energy fell by 10 %, and
# the GPS-band figure by +1.0 dB at 1 Gpps at tt. 2e-4 moved the slow_hot figures by -0.03 dB and
# -1.7 %, and 3e-4 by -0.21 dB and -4.4 %, but its clean-clone CI run took 24.6 minutes on 8 cores.
# The likely cause is that the gear method damps the ladder's ringing more over the longer steps
# of a looser tolerance; this was not checked further.
# KLU gave the same figures as the default sparse solver in a tx run at fast, in 13 % less CPU.
SPICE_OPTIONS = ".options method=gear reltol=5e-4 klu"
# Only nets: device names change once the core is extracted
NODES = ["v(ant)", "i(vsup)", "v(clk)", "v(xdut.send)", "v(xdut.xcore.ip)"]


# Antenna load: pad, ESD diodes, 50 ohm
ANTENNA_LOAD = ["cpad ant 0 150f", "xesdp vdd ant 0 diodevdd_2kv", "xesdn vdd ant 0 diodevss_2kv", "rant ant 0 50"]


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits."""
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


BITS = prbs7(128)


def deck(path, header, netlist):
    """Write the bench deck. Period, code, supply and the all-ones switch are parameters."""
    points, previous = ["0 0"], "0"
    for index, bit in enumerate(BITS):
        launch = f"tstart+({index}+0.25)*tb"
        level = "vsup" if bit else "vsup*ones"
        points += [f"{{{launch}}} {{{previous}}}", f"{{{launch}+50p}} {{{level}}}"]
        previous = level
    data = " ".join(points)
    lines = [
        "* argpulsetrim transmitter bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/argpulsetrim.spice",
        SPICE_OPTIONS,
        f".param tb=20n ones=1 vsup=1.2 tstart={CLOCK_START} code3=1 code2=0 code1=0 code0=0",
        "",
        "* supply ramp and reference",
        "vsup supply 0 pwl(0 0 100n {vsup})",
        "rsup supply vdd 0.2",
        "vvref vref_source 0 0.2",
        "rvref vref_source vref 10k",
        "",
        "* reset, trim write, enable",
        "vreset reset_s 0 pwl(0 0 110n 0 110.05n {vsup})",
        "rreset reset_s reset_n 50",
        "vwe we_s 0 pwl(0 0 130n 0 130.05n {vsup} 140n {vsup} 140.05n 0)",
        "rwe we_s trim_we 50",
    ]
    for bit in range(4):
        lines += [f"vtd{bit} td{bit}_s 0 pwl(0 0 115n 0 115.05n {{vsup*code{bit}}})", f"rtd{bit} td{bit}_s trim_d{bit} 50"]
    lines += [
        f"ven en_s 0 pwl(0 0 {EN_RISE * 1e9:g}n 0 {EN_RISE * 1e9 + 0.05:g}n {{vsup}})",
        "ren en_s en 50",
        "",
        "* symbol clock and OOK data from 50 ohm with 50 ps edges",
        "vclk clk_s 0 pulse(0 {vsup} {tstart} 50p 50p {tb/2-50p} {tb})",
        "rclk clk_s clk 50",
        f"vdata data_s 0 pwl({data})",
        "rdata data_s data 50",
        "",
        "xdut vdd 0 vref clk data en reset_n trim_we trim_d3 trim_d2 trim_d1 trim_d0 ant argpulsetrim",
        *ANTENNA_LOAD,
        ".end",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def crossings(t, v, level, rising=True):
    above = v >= level
    found = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[found]) / (v[found + 1] - v[found])
    return t[found] + fraction * (t[found + 1] - t[found])


def set_run(spice, params, temp):
    """Apply parameters, reset, then set the temperature, which reset would restore to the deck's .temp."""
    for name, value in params.items():
        spice.command(f"alterparam {name}={value:.12g}")
    spice.command("reset")
    spice.command(f"option temp={temp:g}")


def check_temperature(said, temp):
    """Fail unless ngspice reports that the analysis ran at temp."""
    ran = [float(line.split("=")[1].split()[0]) for line in said if line.startswith("Doing analysis at TEMP")]
    if not ran or abs(ran[-1] - temp) > 0.01:
        raise SpiceError(f"the run was at {ran} C, not {temp:g} C")


class Bench:
    def __init__(self, folder, spice=None):
        self.folder = folder
        path = os.path.join(folder, "tx.sp")
        deck(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        self.spice = spice or Session(os.path.join(folder, "ngspice.log"))
        self.spice.load(path)

    def run(self, period, count, ones, code, vdd, temp, start=CLOCK_START):
        """One power-up and count clocked symbols from start; returns the saved vectors."""
        code_bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
        set_run(self.spice, {"tb": period, "ones": ones, "vsup": vdd, "tstart": start, **code_bits}, temp)
        self.spice.command("save " + " ".join(NODES))
        stop = start + (count + LATENCY) * period
        started = time.process_time()
        said = self.spice.command(f"tran {min(period / 20, 50e-12):.4g} {stop:.6g} 0 {MAX_STEP:.4g}")
        check_temperature(said, temp)
        used = time.process_time() - started
        vectors = {name: self.spice.vector(name) for name in ["time"] + NODES}
        np.savez(os.path.join(self.folder, f"run_{1e-6 / period:.0f}_{ones}.npz"), **vectors)
        print(f"tx: {1e-6 / period:.0f} Mpps, code {code}, {count} symbols, {vdd:g} V, {temp:g} C: "
              f"{len(vectors['time'])} points in {used:.0f} s", flush=True)
        return vectors


def edges(vectors, vdd):
    return crossings(vectors["time"], vectors["v(clk)"], vdd / 2)


def tester_figure(bench, vdd_trim=1.2, temp_trim=27.0):
    """Peak-to-peak antenna voltage at code 8, all ones at 50 Mpps, after the third pulse, and the hold current.

    The run ends a symbol after the fifth pulse, so the figure spans the fourth and the fifth, one
    from each store.
    """
    vectors = bench.run(20e-9, FIRST_MEASURED + 2, 1, 8, vdd_trim, temp_trim)
    clock = edges(vectors, vdd_trim)
    current = reference_settle(vectors)[2]
    return trim.peak_to_peak(vectors["time"], vectors["v(ant)"], clock[LATENCY + 3]), current


def lags(period):
    return int(np.ceil(RING / period - 1e-9))


def symbols_needed(rate):
    """Clocked symbols after the latency: settling, history, the measured ones and their tails."""
    period = 1e-6 / rate
    return FIRST_MEASURED + 2 * lags(period) + SYMBOLS[rate] + 1


def measure(vectors, period, count, vdd):
    """PSD, GPS band, power, symbol errors and diagnostics of one clocked run."""
    t, ant = vectors["time"], vectors["v(ant)"]
    clock = edges(vectors, vdd)
    span = lags(period) * period
    skip = FIRST_MEASURED + lags(period)
    total = skip + count + lags(period)
    if len(clock) < LATENCY + total:
        raise SpiceError(f"only {len(clock)} clock edges in the record")

    # Fit each store's responses from the first data edge, the first symbols as history
    bits = BITS[:total]
    start = clock[LATENCY]
    g1, g0, dt = psd.responses(t, ant, start, period, bits, span, stores=STORES, skip=skip)
    freqs, density = psd.ook_psd(g1, g0, dt, period)
    peak, peak_hz = psd.band_peak(freqs, density, 3.1e9, 10.6e9)
    gps, _ = psd.band_peak(freqs, density, 0.96e9, 1.61e9)
    energies = psd.store_energies(g1, g0, dt)
    expected = ENERGY_50 * (period / 20e-9) ** 2
    # Decide the bits with one response for both stores: the two-store fit is not unique per store
    # away from the line frequencies, and the stores' pulses differ by a few percent only
    errors, _ = psd.symbol_errors(t, ant, start, period, bits, expected, span, stores=1, skip=skip)

    # Take power and margins over the measured symbols
    first = LATENCY + skip
    t0 = clock[first]
    window = (t >= t0) & (t < t0 + count * period)
    current = -np.trapezoid(vectors["i(vsup)"][window], t[window]) / (t[window][-1] - t[window][0])
    send = crossings(t, vectors["v(xdut.send)"], vdd / 2, True).tolist() + crossings(t, vectors["v(xdut.send)"], vdd / 2, False).tolist()
    margins = [edge - max([change for change in send if change < edge], default=-1) for edge in clock[first:first + count]]
    headroom = vdd - vectors["v(xdut.xcore.ip)"][window]
    return {"psd_peak": peak, "psd_peak_ghz": peak_hz / 1e9, "gps_psd": gps, "power": current * vdd * 1e3,
            "errors": errors, "send_margin_ps": min(margins) * 1e12, "mirror_headroom_mv": headroom.min() * 1e3,
            "store_imbalance_db": 10 * np.log10(energies.max() / energies.min()),
            "pulse_energy_fj": energies.mean() * 1e15, "freqs_hz": freqs, "psd_dbm": density}


def reference_settle(vectors):
    """Settling of the supply current while HOLD keeps the store dumped and I_P in the away path."""
    t = vectors["time"]
    current = -vectors["i(vsup)"]
    window = (t >= EN_RISE) & (t < CLOCK_START - 1e-9)
    final = current[window][-1]
    outside = window & (np.abs(current - final) > 0.01 * final)
    settle = (t[outside].max() - EN_RISE) if outside.any() else 0.0
    overshoot = max(0.0, current[window].max() / final - 1)
    return settle * 1e9, overshoot * 100, final * 1e6


def running_enable(bench, vdd, temp, rate=200, lead=70e-9, after=400e-9):
    """Pulses sent when EN rises with the clock already running, all ones at code 8."""
    period = 1e-6 / rate
    start = EN_RISE - lead
    count = int(round((lead + after) / period))
    vectors = bench.run(period, count, 1, 8, vdd, temp, start=start)
    t, ant = vectors["time"], vectors["v(ant)"]
    clock = edges(vectors, vdd)

    # Take each symbol's peak-to-peak against the last ten
    swings = []
    for edge in clock[:-1]:
        window = ant[(t >= edge) & (t < edge + period)]
        swings.append((edge, window.max() - window.min()))
    settled = np.median([swing for _, swing in swings[-10:]])
    if not settled > 0:
        raise SpiceError("no settled pulses at the end of the running-enable record")
    sent = [(edge, 20 * np.log10(swing / settled)) for edge, swing in swings if swing > 0.1 * settled]
    if not sent:
        raise SpiceError("no pulse after the enable")
    late = [edge for edge, level in sent if abs(level) > 1.0]
    print(f"tx: running enable, first pulse {(sent[0][0] - EN_RISE) * 1e9:.1f} ns after EN at {sent[0][1]:+.2f} dB", flush=True)
    print(f"running_first_pulse_ns = {(sent[0][0] - EN_RISE) * 1e9:.4g}")
    print(f"running_first_pulse_db = {sent[0][1]:.4f}")
    print(f"running_worst_db = {min(level for _, level in sent):.4f}")
    print(f"running_settle_ns = {((max(late) - EN_RISE) * 1e9 if late else 0.0):.4g}")


def mismatch_sample(header, seed):
    """True when the run draws a mismatch sample: signoff gives a seed, or the header loads mismatch models."""
    with open(header) as stream:
        text = stream.read()
    return bool(seed) or bool(re.search(r"(?im)^\s*\.lib\s.*_(mismatch|stat|mm)\s*$", text))


def worker_rates(rates):
    """Split the rates between two workers, each taking a slow rate with a fast one."""
    ordered = sorted(rates)
    groups = [[], []]
    for index in range((len(ordered) + 1) // 2):
        groups[index % 2] += sorted({ordered[index], ordered[-1 - index]})
    return groups


def measure_rates(bench, rates, code, vdd, temp):
    """Run and measure each rate at the held code; returns the figures by rate."""
    found = {}
    for rate in rates:
        period = 1e-6 / rate
        vectors = bench.run(period, symbols_needed(rate), 0, code, vdd, temp)
        settle, overshoot, final = reference_settle(vectors)
        figures = measure(vectors, period, SYMBOLS[rate], vdd)
        np.savez(os.path.join(bench.folder, f"psd_{rate}.npz"), freqs_hz=figures.pop("freqs_hz"),
                 psd_dbm=figures.pop("psd_dbm"))
        figures.update(hold_settle_ns=settle, hold_overshoot_pct=overshoot, hold_current_ua=final)
        found[rate] = {name: float(value) if name != "errors" else int(value) for name, value in figures.items()}
    return found


def print_figures(found, rates, code, trim_current):
    """Print the hold figures of the first rate, every rate's figures and the sum of the symbol errors."""
    first = found[rates[0]]
    print(f"hold_settle_ns = {first['hold_settle_ns']:.4g}")
    print(f"hold_overshoot_pct = {first['hold_overshoot_pct']:.4g}")
    print(f"hold_current_ua = {first['hold_current_ua']:.4g}")
    # Compare with the trim run: the hold current follows the designed code ratio at 27 C and 1.2 V
    drift = (first["hold_current_ua"] / trim_current / trim.CODE_RATIO[code] - 1) * 100
    print(f"hold_ratio_error_pct = {drift:.3g}")
    for rate in rates:
        figures = found[rate]
        print(f"psd_peak_{rate}_dbm = {figures['psd_peak']:.4f}")
        print(f"psd_peak_{rate}_ghz = {figures['psd_peak_ghz']:.4f}")
        print(f"gps_psd_{rate}_dbm = {figures['gps_psd']:.4f}")
        print(f"power_{rate}_mw = {figures['power']:.4f}")
        print(f"symbol_errors_{rate} = {figures['errors']}")
        print(f"send_margin_{rate}_ps = {figures['send_margin_ps']:.4g}")
        print(f"mirror_headroom_{rate}_mv = {figures['mirror_headroom_mv']:.4g}")
        print(f"store_imbalance_{rate}_db = {figures['store_imbalance_db']:.4f}")
        print(f"pulse_energy_{rate}_fj = {figures['pulse_energy_fj']:.4g}")
    print(f"symbol_errors = {sum(found[rate]['errors'] for rate in rates)}")


def run_workers(groups, code, folder):
    """Measure each group of rates in its own process, session and sub-folder; returns the figures by rate."""
    workers = []
    for rates in groups:
        name = "rates_" + "_".join(map(str, rates))
        subfolder = os.path.join(folder, name)
        os.makedirs(subfolder, exist_ok=True)
        command = [sys.executable, os.path.abspath(__file__), "--worker", "--code", str(code),
                   "--rates", ",".join(map(str, rates))]
        sys.stdout.flush()
        process = subprocess.Popen(command, env=os.environ | {"SIGNOFF_DIR": subfolder}, stdin=subprocess.DEVNULL)
        workers.append((name, subfolder, process))

    # Wait for both, and stop the other one as soon as one fails
    try:
        while True:
            states = [(name, process.poll()) for name, _, process in workers]
            failed = [(name, status) for name, status in states if status not in (None, 0)]
            if failed:
                raise SpiceError(f"worker {failed[0][0]} exited with {failed[0][1]}")
            if all(status == 0 for _, status in states):
                break
            time.sleep(1)
    finally:
        for _, _, process in workers:
            if process.poll() is None:
                process.kill()
                process.wait()

    # Collect the figures that each worker wrote
    found = {}
    for name, subfolder, _ in workers:
        with open(os.path.join(subfolder, "figures.json")) as stream:
            found.update({int(rate): figures for rate, figures in json.load(stream).items()})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transmitter bench")
    parser.add_argument("--rates", default="", help="PRRs in Mpps (default: all at tt, 50 and 1000 elsewhere)")
    parser.add_argument("--running-enable", action="store_true", help="only the case of EN rising with the clock running")
    parser.add_argument("--worker", action="store_true", help="measure the rates at --code and write figures.json")
    parser.add_argument("--code", type=int, help="held trim code of a worker")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rates = [int(rate) for rate in args.rates.split(",") if rate] or ([50, 200, 500, 1000] if corner == "tt" else [50, 1000])

    try:
        if args.worker:
            if args.code is None:
                raise ValueError("a worker needs --code")
            found = measure_rates(Bench(folder), rates, args.code, vdd, temp)
            with open(os.path.join(folder, "figures.json"), "w") as stream:
                json.dump(found, stream, indent=1)
            return 0

        bench = Bench(folder)
        if args.running_enable:
            running_enable(bench, vdd, temp)
            return 0

        # Trim at 27 C and 1.2 V, then hold the code
        vpp8, trim_current = tester_figure(bench)
        code = trim.code_for(vpp8, V_TARGET)
        print(f"tx: tester figure {vpp8 * 1e3:.1f} mVpp at code 8 gives code {code}", flush=True)
        print(f"vpp8_v = {vpp8:.5g}")
        print(f"trim_code = {code}")
        print(f"hold_current_trim_ua = {trim_current:.4g}")

        # Measure a mismatch sample in this session, which alone holds its draw. A corner run draws
        # nothing, so two workers with fresh sessions measure the same circuit.
        sample = mismatch_sample(os.environ["SIGNOFF_HEADER"], os.environ.get("SIGNOFF_SEED", ""))
        if len(rates) > 2 and not sample:
            groups = worker_rates(rates)
            print(f"tx: measuring {' and '.join('/'.join(map(str, group)) for group in groups)} Mpps in two workers",
                  flush=True)
            found = run_workers(groups, code, folder)
        else:
            found = measure_rates(bench, rates, code, vdd, temp)
        print_figures(found, rates, code, trim_current)
    except (SpiceError, ValueError, OSError, KeyError) as error:
        print(f"tx: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
