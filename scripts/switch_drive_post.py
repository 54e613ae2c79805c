#!/usr/bin/env python3
"""Switch drive bench figures"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import psd  # noqa: E402
import pulse_post  # noqa: E402
import trim_ratios  # noqa: E402

CODES = (15, 1)
PULSES = (370e-9, 390e-9)
PERIOD = 20e-9
STRESS_COLUMNS = ("disa", "dis_na", "dumpa", "dump_na", "csa", "disb", "dis_nb", "dumpb", "dump_nb", "csb", "out")


def pulse_energy(folder, code):
    """In-band antenna energy of the pulses that fire at PULSES, in V^2 s / ohm."""
    t, antenna = psd.read_wrdata(os.path.join(folder, f"switch_drive_{code}_ant.txt"))
    if t[-1] < PULSES[-1] + PERIOD:
        raise ValueError(f"code {code}: the record ends at {t[-1] * 1e9:.1f} ns")
    return float(np.mean([pulse_post.inband_energy(t, antenna, start, PERIOD) for start in PULSES]))


def deck_figures(folder):
    """The overdrive and gate stress that the deck printed for each code."""
    figures = {}
    with open(os.path.join(folder, "run.log")) as stream:
        for line in stream:
            match = re.match(r"^(overdrive|gate_stress)_(\d+) = (\S+)$", line.strip())
            if match:
                figures[(match[1], int(match[2]))] = float(match[3])
    for code in CODES:
        for name in ("overdrive", "gate_stress"):
            if (name, code) not in figures or not math.isfinite(figures[(name, code)]):
                raise ValueError(f"the deck printed no {name} for code {code}")
    return figures


def oxide_stress(folder, code):
    """Largest gate-to-channel voltage of each kind of device on the stores, over both stores."""
    path = os.path.join(folder, f"switch_drive_{code}_stress.txt")
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if table.shape[1] != 2 * len(STRESS_COLUMNS) or len(table) < 100 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected {2 * len(STRESS_COLUMNS)} finite columns, got {table.shape}")
    node = {name: table[:, 2 * index + 1] for index, name in enumerate(STRESS_COLUMNS)}

    # Gate over each terminal, the dump switches' source being VSS
    found = {}
    for store in "ab":
        dis, dis_n, dump, dump_n, cap = (node[f"{name}{store}"] for name in ("dis", "dis_n", "dump", "dump_n", "cs"))
        parts = {
            "out_dummy": dis_n - node["out"],
            "store_dummy": dis_n - cap,
            "discharge": np.maximum(dis - node["out"], dis - cap),
            "dump": np.maximum(dump - cap, dump),
            "dump_dummy": dump_n - cap,
        }
        for name, stress in parts.items():
            found[name] = max(found.get(name, -math.inf), float(stress.max()))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = deck_figures(folder)
        stress = {}
        for code in CODES:
            for name, value in oxide_stress(folder, code).items():
                stress[name] = max(stress.get(name, -math.inf), value)
        high, low = (pulse_energy(folder, code) for code in CODES)
        ratio = trim_ratios.CODE_RATIO[CODES[0]] / trim_ratios.CODE_RATIO[CODES[1]]
    except (OSError, ValueError) as error:
        print(f"switch_drive_post: {error}", file=sys.stderr)
        return 1

    # Compare the energy per V_C^2 of the largest and a small store voltage
    compression = 10 * math.log10(low * ratio ** 2 / high)
    print(f"switch_drive_post: in-band energy {high * 1e15:.4g} fJ at code {CODES[0]}, "
          f"{low * 1e15:.4g} fJ at code {CODES[1]}, current ratio {ratio:.4f}")
    print(f"compression_db = {compression:.4f}")
    print(f"overdrive_v = {figures[('overdrive', CODES[0])]:.4f}")
    print(f"gate_stress_v = {max(figures[('gate_stress', code)] for code in CODES):.4f}")
    for name, value in stress.items():
        print(f"{name}_stress_v = {value:.4f}")
    print(f"switch_gate_stress_v = {max(stress.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
