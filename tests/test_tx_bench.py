"""Transmitter bench checks"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402
import tx_bench  # noqa: E402
from spice_session import SpiceError  # noqa: E402


def figures(psd_peak, errors, hold_current):
    return {"psd_peak": psd_peak, "psd_peak_ghz": 4.5, "gps_psd": -90.0, "power": 1.0, "errors": errors,
            "send_margin_ps": 100.0, "mirror_headroom_mv": 200.0, "store_imbalance_db": 0.1,
            "pulse_energy_fj": 20.0, "hold_settle_ns": 170.0, "hold_overshoot_pct": 5.0,
            "hold_current_ua": hold_current}


def printed(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return [name for name, _ in pairs], dict(pairs)


def test_corner_header_draws_nothing():
    found = tx_bench.mismatch_sample(CASES / "header_tt.spice", "")
    print(f"tt corner header without a seed: sample {found}")
    assert found is False


def test_sample_is_seen_from_header_or_seed():
    # Either sign alone marks a sample
    from_header = tx_bench.mismatch_sample(CASES / "header_tt_sample.spice", "")
    from_seed = tx_bench.mismatch_sample(CASES / "header_tt.spice", "3")
    print(f"mismatch sections: sample {from_header}, seed 3: sample {from_seed}")
    assert from_header is True
    assert from_seed is True


def test_missing_header_fails():
    with pytest.raises(OSError):
        tx_bench.mismatch_sample(CASES / "no_such_header.spice", "")


@pytest.mark.parametrize("rates", [[50, 200, 500, 1000], [1000, 500, 200, 50]])
def test_workers_pair_slow_with_fast_rates(rates):
    groups = tx_bench.worker_rates(rates)
    print(f"{rates} -> {groups}")
    assert groups == [[50, 1000], [200, 500]]


def test_odd_rate_goes_to_second_worker():
    groups = tx_bench.worker_rates([200, 1000, 50])
    print(f"three rates -> {groups}")
    assert groups == [[50, 1000], [200]]


def test_figures_follow_rate_order_and_errors_add(capsys):
    # Unequal values, so a swapped rate or a wrong first run shows
    found = {1000: figures(-44.5, 2, 300.0), 50: figures(-47.25, 0, 150.0), 200: figures(-46.0, 1, 400.0)}
    code = 11
    trim_current = 150.0 / trim.CODE_RATIO[code] / 1.02
    tx_bench.print_figures(found, [50, 200, 1000], code, trim_current)
    names, values = printed(capsys.readouterr().out)
    print(f"printed {len(names)} figures, symbol errors {values['symbol_errors']}")
    peaks = [name for name in names if name.startswith("psd_peak_") and name.endswith("_dbm")]
    assert peaks == ["psd_peak_50_dbm", "psd_peak_200_dbm", "psd_peak_1000_dbm"]
    assert values["psd_peak_1000_dbm"] == "-44.5000"
    assert values["symbol_errors_200"] == "1"
    assert values["symbol_errors"] == "3"
    assert values["hold_current_ua"] == "150"
    assert values["hold_ratio_error_pct"] == "2"
    assert len(names) == len(set(names))


def test_missing_rate_fails():
    found = {50: figures(-47.0, 0, 150.0)}
    with pytest.raises(KeyError):
        tx_bench.print_figures(found, [50, 1000], 8, 150.0)


def test_failed_worker_fails_the_bench(tmp_path, monkeypatch, capfd):
    # A worker that cannot read its supply stops before any simulation
    monkeypatch.setenv("SIGNOFF_VDD", "not-a-voltage")
    with pytest.raises(SpiceError, match="worker rates_200_500 exited with 1"):
        tx_bench.run_workers([[200, 500]], 11, str(tmp_path))
    said = capfd.readouterr()
    print(f"worker said: {said.err.strip().splitlines()[-1]}")
    assert "not-a-voltage" in said.err
