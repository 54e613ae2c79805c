#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402
import trim  # noqa: E402
import tx_bench  # noqa: E402
from spice_session import Session, SpiceError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "argpulsetrim_model.sv")
SWEEP = os.path.join(ROOT, "model", "model_sweep.sv")

# Spectrum grid of the parameter file (Hz)
GRID = (0.25e9, 10e6, 1176)
# Response window after the firing edge, past the trap's ringing (s)
WINDOW = 20e-9
STEP = 1e-12
# Single-pulse runs at three of the specification's PRRs: a one follows LEAD zeros and a second
# one gap(rate) symbols later, so that each store fires once. The run ends TAIL after the second
# one's response window.
LEAD = {50: 3, 500: 3, 1000: 4}
TAIL = 1e-9
HOLD_END = 300e-9
CLOCK_START = 310e-9
PRR_COUNT = 24
# Stopped-clock guard of the driver at tt
T_GUARD = 43e-9

STORE_PORTS = "prea_n preb_n away_n disa disa_n disb disb_n dumpa dumpa_n dumpb dumpb_n"
WIRES = [("send", 5), ("hold", 5), ("ref_en", 5), ("trim3", 3), ("trim2", 3), ("trim1", 3), ("trim0", 3),
         ("prea_n", 8), ("preb_n", 8), ("away_n", 8), ("disa", 15), ("disa_n", 15), ("disb", 15), ("disb_n", 15),
         ("dumpa", 15), ("dumpa_n", 15), ("dumpb", 15), ("dumpb_n", 15), ("out", 20)]


def code_deck(path, header):
    """The reference alone, its current taken by the store's away switch."""
    lines = [
        "* precharge reference code sweep",
        f".include {header}",
        f".include {ROOT}/cells/precharge_reference.spice",
        ".options method=gear reltol=1e-4",
        ".param vsup=1.2 code=8",
        "vsup vdd 0 {vsup}",
        "vvref vref_source 0 0.2",
        "rvref vref_source vref 10k",
        "ven ref_en 0 {vsup}",
    ]
    for bit in range(4):
        lines.append(f"vtrim{bit} trim{bit} 0 {{vsup*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    lines += [
        "xref vdd 0 vref ref_en trim3 trim2 trim1 trim0 ip precharge_reference",
        "xsteer dummy 0 ip vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u",
        "vdummy dummy 0 0",
        ".end",
    ]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def block_deck(path, header, netlist):
    """Driver, core and ladder with SEND high for one symbol; ipon=0 keeps the reference off and the window bias on."""
    lines = [
        "* argpulsetrim single pulse",
        f".include {header}",
        f".include {netlist}",
        tx_bench.SPICE_OPTIONS,
        f".param tb=20n vsup=1.2 ipon=1 lead=3 gap=1 tstart={CLOCK_START} code3=1 code2=0 code1=0 code0=0",
        "vsup supply 0 pwl(0 0 20n {vsup})",
        "rsup supply vdd 0.2",
        "vvref vref_source 0 0.2",
        "rvref vref_source vref 10k",
        "ven en_s 0 pwl(0 0 30n 0 30.05n {vsup*ipon})",
        "ren en_s ref_en 50",
        "ven_driver en_driver_s 0 pwl(0 0 30n 0 30.05n {vsup})",
        "ren_driver en_driver_s driver_en 50",
    ]
    for bit in range(4):
        lines += [f"vtd{bit} td{bit}_s 0 {{vsup*code{bit}}}", f"rtd{bit} td{bit}_s trim{bit} 50"]
    lines += [
        f"vhold hold_s 0 pwl(0 {{vsup}} {HOLD_END * 1e9:g}n {{vsup}} {HOLD_END * 1e9 + 0.05:g}n 0)",
        "rhold hold_s hold 50",
        "vclk clk_s 0 pulse(0 {vsup} {tstart} 50p 50p {tb/2-50p} {tb})",
        "rclk clk_s clk 50",
        "* SEND for the symbol after lead zeros and for the one gap symbols later, as two sources in series",
        "vsend send_s send_mid pwl(0 0 {tstart+(lead-0.5)*tb} 0 {tstart+(lead-0.5)*tb+50p} {vsup}"
        " {tstart+(lead+0.5)*tb} {vsup} {tstart+(lead+0.5)*tb+50p} 0)",
        "vsend2 send_mid 0 pwl(0 0 {tstart+(lead+gap-0.5)*tb} 0 {tstart+(lead+gap-0.5)*tb+50p} {vsup}"
        " {tstart+(lead+gap+0.5)*tb} {vsup} {tstart+(lead+gap+0.5)*tb+50p} 0)",
        "rsend send_s send 50",
        f"xdriver clk send hold vdd 0 driver_en {STORE_PORTS} pulse_driver",
        f"xcore vdd 0 vref ref_en trim3 trim2 trim1 trim0 out {STORE_PORTS} lmpc_core",
        "xfilter out ant 0 shaping_filter",
    ]
    # Load the nets between the blocks as the macro does
    for index, (net, femto) in enumerate(WIRES, 1):
        lines.append(f"xw{index} {net} 0 cparasitic c={femto}f")
    lines += [*tx_bench.ANTENNA_LOAD, ".end"]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def code_sweep(spice, folder, vdd, temp):
    """I_P for every code at the corner's supply and temperature."""
    path = os.path.join(folder, "codes.sp")
    code_deck(path, os.environ["SIGNOFF_HEADER"])
    spice.load(path)
    currents = []
    for code in range(16):
        tx_bench.set_run(spice, {"vsup": vdd, "code": code}, temp)
        tx_bench.check_temperature(spice.command("op"), temp)
        currents.append(abs(float(spice.vector("i(vdummy)")[0])))
    currents = np.array(currents)
    if not np.all(np.diff(currents) > 0):
        raise SpiceError(f"I_P does not rise with the code: {np.round(currents * 1e6, 2)} uA")
    print(f"model: I_P {currents[0] * 1e6:.1f} to {currents[-1] * 1e6:.1f} uA over the codes", flush=True)
    return currents


def store_nodes():
    """The stores' nets: flattened by the extraction, hierarchical in the schematic."""
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        drawn = "xstore_csa" in stream.read()
    return [f"v(xcore.xstore_cs{name})" if drawn else f"v(xcore.xstore.cs{name})" for name in "ab"]


def gap(rate):
    """Symbols from the first one to the second: odd, so that the other store fires, and at least
    WINDOW long, so that the two responses do not overlap."""
    symbols = math.ceil(WINDOW * rate * 1e6 - 1e-9)
    return symbols if symbols % 2 else symbols + 1


def single_pulse(spice, stores, rate, code, ipon, vdd, temp):
    """One run of the blocks; returns (t, v(ant), the higher store voltage, the two firing edges, the two
    edges before the first), the edges of each pair from different stores."""
    period = 1e-6 / rate
    lead, later = LEAD[rate], gap(rate)
    bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
    tx_bench.set_run(spice, {"tb": period, "vsup": vdd, "ipon": ipon, "lead": lead, "gap": later, **bits}, temp)
    spice.command(f"save v(ant) v(clk) {' '.join(stores)}")
    stop = CLOCK_START + (lead + later) * period + WINDOW + TAIL
    started = time.process_time()
    said = spice.command(f"tran {min(period / 20, 20e-12):.4g} {stop:.6g} 0 {tx_bench.MAX_STEP:.4g}")
    tx_bench.check_temperature(said, temp)
    t = spice.vector("time")
    clock = tx_bench.crossings(t, spice.vector("v(clk)"), vdd / 2)
    if len(clock) < lead + later + 1:
        raise SpiceError(f"only {len(clock)} clock edges in the single-pulse run")
    print(f"model: single pulse at {rate} Mpps, I_P {'on' if ipon else 'off'}: {len(t)} points in "
          f"{time.process_time() - started:.0f} s", flush=True)
    stored = np.maximum(*(spice.vector(store) for store in stores))
    return t, spice.vector("v(ant)"), stored, (clock[lead], clock[lead + later]), (clock[lead - 1], clock[lead - 2])


def window(t, v, start):
    """Samples of the response in [start, start + WINDOW)."""
    return psd.resample(t, v, STEP, start=start, stop=start + WINDOW - STEP / 2)[1]


def grid_spectrum(samples):
    """Spectrum (V s) of window samples on the parameter file's grid."""
    return psd.spectrum(samples, STEP, GRID[0], GRID[1], GRID[2])


def store_peak(t, cs, edge):
    """Store voltage when the discharge switch closes, the highest point around the edge."""
    near = (t >= edge - 0.4e-9) & (t <= edge + 0.3e-9)
    return float(cs[near].max())


def block_runs(spice, folder, code, vdd, temp):
    """Single pulses at 50, 500 and 1000 Mpps with I_P on and off, one from each store.

    The PSD lines at multiples of the PRR see the mean of the two stores' pulses, so H, V_C and
    the fixed pulses are the means over both stores.
    """
    path = os.path.join(folder, "single.sp")
    block_deck(path, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    spice.load(path)
    stores = store_nodes()
    found = {}
    for rate in LEAD:
        on = single_pulse(spice, stores, rate, code, 1, vdd, temp)
        off = single_pulse(spice, stores, rate, code, 0, vdd, temp)
        voltages, responses, swings = [], [], []
        for edge_on, edge_off in zip(on[3], off[3]):
            v_c = store_peak(on[0], on[2], edge_on)
            if not v_c > 0.005:
                raise SpiceError(f"the store reached only {v_c * 1e3:.2f} mV at {rate} Mpps")
            with_current, without = window(on[0], on[1], edge_on), window(off[0], off[1], edge_off)
            responses.append((grid_spectrum(with_current) - grid_spectrum(without)) / v_c)
            voltages.append(v_c)

            # Peak-to-peak of the part that V_C adds, per volt
            size = min(len(with_current), len(without))
            swings.append(np.ptp(with_current[:size] - without[:size]) / v_c)
        v_c, swing = float(np.mean(voltages)), float(np.mean(swings))
        found[rate] = {"v_c": v_c, "h": np.mean(responses, axis=0), "off": off, "swing": swing}
        print(f"model: {rate} Mpps, V_C {voltages[0] * 1e3:.2f} and {voltages[1] * 1e3:.2f} mV, "
              f"{swings[0]:.3f} and {swings[1]:.3f} Vpp per volt", flush=True)
        print(f"vpp_per_volt_{rate} = {swing:.5g}")
        print(f"store_swing_ratio_{rate}_db = {20 * np.log10(swings[0] / swings[1]):.4f}")

    # Compression of the large pulses against the small ones
    spread = abs(20 * np.log10(found[max(LEAD)]["swing"] / found[min(LEAD)]["swing"]))
    print(f"swing_per_volt_spread_db = {spread:.4f}")

    # Take the fixed pulses of a one and a zero from the 50 Mpps run without I_P, each the mean of both stores
    t, ant, _, ones, zeros = found[50]["off"]
    fixed_one = np.mean([grid_spectrum(window(t, ant, edge)) for edge in ones], axis=0)
    fixed_zero = np.mean([grid_spectrum(window(t, ant, edge)) for edge in zeros], axis=0)
    return found, fixed_one, fixed_zero


def write_parameters(path, corner, currents, code, found, fixed_one, fixed_zero, settle):
    """Parameter file of the model: C_S and the lost precharge time from the two store voltages."""
    high, middle, low = found[50], found[500], found[1000]
    period_high, period_low = 1 / 50e6, 1 / 1000e6
    current = currents[code]

    # V_C = I_P (T_b - t_lost) / C_S at both rates
    c_s = current * (period_high - period_low) / (high["v_c"] - low["v_c"])
    t_lost = period_high - high["v_c"] * c_s / current
    lines = [f"# argpulsetrim model parameters at {corner}, written by scripts/model_bench.py",
             f"c_s {c_s:.6g}", f"t_lost {t_lost:.6g}", f"t_settle {settle:.6g}", f"t_guard {T_GUARD:.6g}",
             f"v_high {high['v_c']:.6g}", f"v_mid {middle['v_c']:.6g}", f"v_low {low['v_c']:.6g}"]
    lines += [f"i_p {code} {value:.6g}" for code, value in enumerate(currents)]
    lines.append(f"grid {GRID[0]:.6g} {GRID[1]:.6g}")
    for k in range(GRID[2]):
        values = (high["h"][k], middle["h"][k], low["h"][k], fixed_one[k], fixed_zero[k])
        lines.append("g " + " ".join(f"{value.real:.5e} {value.imag:.5e}" for value in values))
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    print(f"model: C_S {c_s * 1e12:.3f} pF, {t_lost * 1e12:.0f} ps lost from each precharge, wrote {path}",
          flush=True)
    print(f"c_s_pf = {c_s * 1e12:.5g}")
    print(f"t_lost_ps = {t_lost * 1e12:.5g}")
    return c_s, t_lost


def run_model(folder, params, code):
    """PSD peak of the model against PRR, from Icarus."""
    binary = os.path.join(folder, "model_sweep.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, MODEL, SWEEP], check=True)
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={params}", f"+code={code}", f"+count={PRR_COUNT}"],
                            capture_output=True, text=True, check=True)
    pattern = re.compile(r"^model: prr_mpps (\S+) code (\d+) v_c_mv (\S+) psd_peak_dbm (\S+)$")
    rows = []
    for line in result.stdout.splitlines():
        match = pattern.match(line.strip())
        if match:
            rows.append((float(match[1]), float(match[3]), float(match[4])))
    if len(rows) != PRR_COUNT + 1 or not all(math.isfinite(value) for row in rows for value in row):
        raise SpiceError(f"the model printed {len(rows)} of {PRR_COUNT + 1} PRRs:\n{result.stdout[-2000:]}")
    return rows


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        spice = Session(os.path.join(folder, "ngspice.log"))
        currents = code_sweep(spice, folder, vdd, temp)

        # Trim as the tester does, then run the transistors at 200 Mpps
        bench = tx_bench.Bench(folder, spice)
        vpp8, _ = tx_bench.tester_figure(bench)
        code = trim.code_for(vpp8, tx_bench.V_TARGET)
        print(f"model: tester figure {vpp8 * 1e3:.1f} mVpp at code 8 gives code {code}", flush=True)
        print(f"trim_code = {code}")
        period = 1 / 200e6
        vectors = bench.run(period, tx_bench.symbols_needed(200), 0, code, vdd, temp)
        settle = tx_bench.reference_settle(vectors)[0] * 1e-9
        transistors = tx_bench.measure(vectors, period, tx_bench.SYMBOLS[200], vdd)["psd_peak"]
        print(f"transistor_psd_200_dbm = {transistors:.4f}")

        # Take the model's parameters from the blocks at the corner
        found, fixed_one, fixed_zero = block_runs(spice, folder, code, vdd, temp)
        params = os.path.join(folder, "model_params.txt")
        write_parameters(params, corner, currents, code, found, fixed_one, fixed_zero, settle)

        rows = run_model(folder, params, code)
    except (SpiceError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1

    # Compare at 200 Mpps and take the spread over the sweep
    sweep, at_200 = rows[:-1], rows[-1]
    with open(os.path.join(folder, "model_prr.csv"), "w") as stream:
        stream.write("prr_mpps,psd_peak_dbm\n")
        stream.writelines(f"{rate:.4f},{peak:.4f}\n" for rate, _, peak in sweep)
    peaks = [peak for _, _, peak in sweep]
    print(f"model: {at_200[2]:.2f} dBm/MHz at 200 Mpps against {transistors:.2f} from the transistors", flush=True)
    print(f"model_psd_200_dbm = {at_200[2]:.4f}")
    print(f"model_psd_50_dbm = {sweep[0][2]:.4f}")
    print(f"model_psd_1000_dbm = {sweep[-1][2]:.4f}")
    print(f"psd_error_200_db = {abs(at_200[2] - transistors):.4f}")
    print(f"prr_variation_db = {max(peaks) - min(peaks):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
