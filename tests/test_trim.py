"""Trim code checks"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim.py"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_designed_table_shape():
    ratios = trim.CODE_RATIO
    print(f"CODE_RATIO: {len(ratios)} entries from {ratios[0]} to {ratios[-1]}, code 8 = {ratios[8]}")
    assert len(ratios) == 16
    assert ratios[8] == 1.0
    assert all(low < high for low, high in zip(ratios, ratios[1:]))


def test_nearest_code_in_both_orders():
    table = [0.8, 0.9, 1.0, 1.1]
    for target, expected in ((0.86, 1), (0.84, 0), (1.04, 2), (1.06, 3)):
        code = trim.code_for(1.0, target, table)
        print(f"vpp8 1.0 V, target {target} V: code {code}, expected {expected}")
        assert code == expected


def test_nearest_in_db_not_in_volts():
    # 1.45 V lies nearer 1 V than 2 V but above their geometric mean
    table = [1.0, 2.0]
    code = trim.code_for(1.0, 1.45, table)
    print(f"target 1.45 V between 1 V and 2 V: code {code}")
    assert code == 1
    assert trim.code_for(1.0, 1.40, table) == 0

    # Equal distances in dB go to the lower code
    tie = trim.code_for(1.0, 2.0, [1.0, 4.0])
    print(f"target 2 V between 1 V and 4 V: code {tie}")
    assert tie == 0


def test_default_table_codes():
    checks = [(0.40, 0.40, 8), (0.41, 0.40, 7), (0.40, 0.4128, 9),
              (0.80, 0.40, 0), (0.20, 0.40, 15)]
    for vpp8, target, expected in checks:
        code = trim.code_for(vpp8, target)
        print(f"vpp8 {vpp8} V, target {target} V: code {code}, expected {expected}")
        assert code == expected


@pytest.mark.parametrize("vpp8, target, ratios", [
    (0.0, 0.4, trim.CODE_RATIO),
    (-0.4, 0.4, trim.CODE_RATIO),
    (math.nan, 0.4, trim.CODE_RATIO),
    (math.inf, 0.4, trim.CODE_RATIO),
    (0.4, 0.0, trim.CODE_RATIO),
    (0.4, 0.4, [1.0, 0.9, 1.1]),
    (0.4, 0.4, [0.9, 1.0, 1.0]),
    (0.4, 0.4, [-1.0, 1.0]),
])
def test_code_for_rejects_bad_input(vpp8, target, ratios):
    with pytest.raises(ValueError) as caught:
        trim.code_for(vpp8, target, ratios)
    print(f"vpp8 {vpp8}, target {target}, table {ratios[:3]}: '{caught.value}'")


def test_peak_to_peak_after_start():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    v[t < 2e-9] *= 5
    swing = trim.peak_to_peak(t, v, 2e-9)
    print(f"peak to peak after 2 ns: {swing:.4f} V, full record {np.ptp(v):.4f} V")
    assert swing == pytest.approx(0.4, rel=1e-3)
    with pytest.raises(ValueError):
        trim.peak_to_peak(t, v, 11e-9)


def test_cli():
    result = run_cli("--vpp8", 0.41, "--target", 0.40)
    print(f"CLI: exit {result.returncode}, '{result.stdout.strip()}'")
    assert result.returncode == 0
    assert result.stdout.strip() == "trim_code = 7"

    # Reject a negative amplitude
    result = run_cli("--vpp8", -0.41, "--target", 0.40)
    print(f"CLI with negative vpp8: exit {result.returncode}, '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not result.stdout.strip()
