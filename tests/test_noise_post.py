"""Reference noise figure checks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import sici

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise_post.py"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_post  # noqa: E402

WHITE = 5e-12
CURRENT = 100e-6


def white_record(folder, root=WHITE, points_per_decade=20):
    """Write a flat spectrum from 1 kHz to 10 GHz and a bias, as the deck writes them."""
    freqs = np.logspace(3, 10, 7 * points_per_decade + 1)
    np.savetxt(folder / "noise_spectrum.txt", np.column_stack([freqs, np.full_like(freqs, root)]))
    (folder / "noise_ip.txt").write_text(f"{CURRENT}\n")
    return freqs


def window_integral(period, low, high):
    """Exact integral of (T sinc(pi f T))^2 from low to high, from Si(2x) - sin(x)^2/x with x = pi f T."""
    def primitive(f):
        x = math.pi * f * period
        return sici(2 * x)[0] - math.sin(x) ** 2 / x
    return period / math.pi * (primitive(high) - primitive(low))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          timeout=60, env=environment)


def test_white_total(tmp_path):
    freqs = white_record(tmp_path)
    _, density = noise_post.read_density(tmp_path / "noise_spectrum.txt")
    found = noise_post.total_rms(freqs, density)
    expected = WHITE * math.sqrt(10e9 - 1e3)
    print(f"white total: {found * 1e9:.4f} nA, exact {expected * 1e9:.4f} nA")
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("period", [20e-9, 1e-9])
def test_white_charge(tmp_path, period):
    freqs = white_record(tmp_path)
    _, density = noise_post.read_density(tmp_path / "noise_spectrum.txt")
    found = noise_post.charge_rms(freqs, density, period)
    expected = WHITE * math.sqrt(window_integral(period, 1e3, 10e9))
    bound = WHITE * math.sqrt(period / 2)
    print(f"T_b {period * 1e9:g} ns: {found * 1e18:.4f} aC, exact {expected * 1e18:.4f} aC, "
          f"whole-line bound {bound * 1e18:.4f} aC")
    assert found == pytest.approx(expected, rel=1e-4)
    assert found < bound


def test_script_prints_figures(tmp_path):
    white_record(tmp_path)
    done = run_post(tmp_path)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert set(figures) == {"ip_noise_na", "vc_noise_ppm_50", "vc_noise_ppm_1000"}
    expected = WHITE * math.sqrt(window_integral(1e-9, 1e3, 10e9)) / (CURRENT * 1e-9) * 1e6
    assert float(figures["vc_noise_ppm_1000"]) == pytest.approx(expected, rel=1e-3)


def test_interpolation_follows_flicker(tmp_path):
    # S_I falls as 1/f, so the total is known in closed form even from 10 points a decade
    freqs = np.logspace(3, 10, 71)
    density = 1e-18 / freqs
    found = noise_post.total_rms(freqs, density)
    expected = math.sqrt(1e-18 * math.log(10e9 / 1e3))
    print(f"1/f total: {found * 1e9:.5f} nA, exact {expected * 1e9:.5f} nA")
    assert found == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("case", ["no spectrum", "no bias", "garbled spectrum", "garbled bias",
                                  "short band", "negative bias"])
def test_bad_input_fails(tmp_path, case):
    white_record(tmp_path)
    spectrum = tmp_path / "noise_spectrum.txt"
    bias = tmp_path / "noise_ip.txt"
    if case == "no spectrum":
        spectrum.unlink()
    elif case == "no bias":
        bias.unlink()
    elif case == "garbled spectrum":
        lines = spectrum.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        spectrum.write_text("\n".join(lines) + "\n")
    elif case == "garbled bias":
        bias.write_text("ip = 1e-4\n")
    elif case == "short band":
        np.savetxt(spectrum, np.column_stack([np.logspace(3, 9, 61), np.full(61, WHITE)]))
    elif case == "negative bias":
        bias.write_text("-1e-4\n")
    done = run_post(tmp_path)
    print(f"{case}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "noise_post:" in done.stderr
    assert " = " not in done.stdout
