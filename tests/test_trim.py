"""Trim code checks"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "trim.py"
GENERATOR = ROOT / "scripts" / "trim_table.py"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402
import trim_table  # noqa: E402


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_designed_table_shape():
    ratios = trim.CODE_RATIO
    print(f"CODE_RATIO: {len(ratios)} entries from {ratios[0]} to {ratios[-1]}, code 8 = {ratios[8]}")
    assert len(ratios) == 16
    assert ratios[8] == 1.0
    assert all(low < high for low, high in zip(ratios, ratios[1:]))


def test_designed_table_steps_and_span():
    # At most 1 dB of PSD a step, at least 9 dB over the range
    ratios = trim.CODE_RATIO
    steps = [high / low for low, high in zip(ratios, ratios[1:])]
    span = ratios[-1] / ratios[0]
    print(f"steps from {min(steps):.4f} to {max(steps):.4f}, span {span:.3f} ({20 * math.log10(span):.2f} dB)")
    assert min(steps) > 1
    assert max(steps) <= 1.122
    assert span >= 2.82


def test_table_file_says_it_is_generated():
    head = (ROOT / "scripts" / "trim_ratios.py").read_text().splitlines()[0]
    print(f"first line: {head}")
    assert "trim_table.py" in head and "make trim-table" in head and "Do not edit" in head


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
    checks = [(0.40, 0.40, 8), (0.41, 0.40, 8), (0.43, 0.40, 7), (0.40, 0.4128, 9),
              (0.62, 0.40, 0), (0.20, 0.40, 15)]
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


def test_refuses_die_beyond_both_ends():
    ratios = trim.CODE_RATIO
    low_step = ratios[1] / ratios[0]
    high_step = ratios[-1] / ratios[-2]

    # Just inside one end step still trims to the end code
    inside_low = trim.code_for(0.4 / ratios[0] * low_step * 0.999, 0.4)
    inside_high = trim.code_for(0.4 / ratios[-1] / high_step * 1.001, 0.4)
    print(f"inside the end steps: codes {inside_low} and {inside_high}")
    assert (inside_low, inside_high) == (0, 15)

    # Strong die: code 0 still more than a step above the target
    with pytest.raises(trim.OutOfTrimRange) as caught:
        trim.code_for(0.4 / ratios[0] * low_step * 1.001, 0.4)
    print(f"strong die: '{caught.value}'")

    # Weak die: code 15 still more than a step below the target
    with pytest.raises(trim.OutOfTrimRange) as caught:
        trim.code_for(0.4 / ratios[-1] / high_step * 0.999, 0.4)
    print(f"weak die: '{caught.value}'")
    assert issubclass(trim.OutOfTrimRange, ValueError)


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
    assert result.stdout.strip() == "trim_code = 8"

    # Reject a negative amplitude
    result = run_cli("--vpp8", -0.41, "--target", 0.40)
    print(f"CLI with negative vpp8: exit {result.returncode}, '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not result.stdout.strip()


@pytest.mark.parametrize("vpp8", [0.80, 0.10])
def test_cli_rejects_die_out_of_range(vpp8):
    result = run_cli("--vpp8", vpp8, "--target", 0.40)
    print(f"CLI with vpp8 {vpp8}: exit {result.returncode}, '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert "rejected" in result.stderr
    assert not result.stdout.strip()


def sweep_log(currents):
    return "".join(f"ip_code{code}_ua = {value}\n" for code, value in enumerate(currents))


def test_generator_writes_table(tmp_path):
    currents = [70 * 1.075 ** code for code in range(16)]
    log = tmp_path / "run.log"
    log.write_text("Note: header line\n" + sweep_log(currents))
    output = tmp_path / "ratios.py"
    assert trim_table.main(["--log", str(log), "--output", str(output)]) == 0
    namespace = {}
    exec(output.read_text(), namespace)
    ratios = namespace["CODE_RATIO"]
    print(f"generated from a 7.5 % geometric sweep: {ratios[0]} to {ratios[-1]}")
    assert ratios[8] == 1.0
    assert ratios[0] == pytest.approx(1.075 ** -8, abs=1e-4)
    assert output.read_text().startswith("# Generated by scripts/trim_table.py via `make trim-table`")


def garbled_logs():
    good = [70 * 1.075 ** code for code in range(16)]
    swapped = list(good)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    wide = list(good)
    wide[10:] = [value * 1.2 for value in wide[10:]]
    return {
        "empty": "",
        "code missing": sweep_log(good[:15]),
        "not a number": sweep_log(good).replace("ip_code5_ua = ", "ip_code5_ua = nan"),
        "text value": sweep_log(good).replace(f"ip_code9_ua = {good[9]}", "ip_code9_ua = x12"),
        "negative": sweep_log([-value for value in good]),
        "twice": sweep_log(good) + "ip_code2_ua = 80\n",
        "not monotonic": sweep_log(swapped),
        "step over 1 dB": sweep_log(wide),
    }


@pytest.mark.parametrize("case", list(garbled_logs()))
def test_generator_refuses_garbled_sweep(tmp_path, case):
    log = tmp_path / "run.log"
    log.write_text(garbled_logs()[case])
    output = tmp_path / "ratios.py"
    with pytest.raises(trim_table.TableError) as caught:
        trim_table.read_currents(log)
    print(f"{case}: '{caught.value}'")
    assert trim_table.main(["--log", str(log), "--output", str(output)]) != 0
    assert not output.exists()


def test_generator_refuses_missing_sweep(tmp_path):
    missing = tmp_path / "absent.log"
    result = subprocess.run([sys.executable, str(GENERATOR), "--log", str(missing),
                             "--output", str(tmp_path / "ratios.py")],
                            capture_output=True, text=True, timeout=60)
    print(f"missing sweep: exit {result.returncode}, '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert "no code sweep" in result.stderr
    assert not (tmp_path / "ratios.py").exists()
