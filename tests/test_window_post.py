"""Driver window figure checks"""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "window_post.py"

CORNER_VDD = 1.08
CORNER_TEMP = -40.0
RAMP = 40e-12
PERIOD = 1e-9
FIRST_EDGE = 2e-9
CLOCK_HIGH = 400e-12
SWITCH_LEVEL = 0.4
BITS = "1111" + "11100111100111" + "0"
WARM_UP = 4
PS = 1e-12
FEMTOSECOND = 1e-15


@dataclass
class Window:
    """Edge times of one store's ones, between half-supply points."""
    start: float = 320 * PS
    width: float = 220 * PS
    delay: float = 140 * PS
    open_margin: float = 250 * PS
    narrow_one: int = -1
    narrow_by: float = 0.0

    def width_of(self, count):
        return self.width - (self.narrow_by if count == self.narrow_one else 0.0)


@dataclass
class Run:
    vdd: float
    temp: float
    a: Window = field(default_factory=Window)
    b: Window = field(default_factory=Window)
    bits: str = BITS


def edges(transitions, vdd, end):
    """Breakpoints of a trapezoid waveform from (half-supply time, rising) pairs."""
    times, values = [0.0], [0.0]
    for center, rising in sorted(transitions):
        before, after = (0.0, vdd) if rising else (vdd, 0.0)
        times += [center - RAMP / 2, center + RAMP / 2]
        values += [before, after]
    times.append(end)
    values.append(values[-1])
    return np.array(times), np.array(values)


def write_run(path, run, temp_column=None, supply_column=None):
    """Write one run as the deck writes it, with every corner of every waveform on the time axis."""
    end = FIRST_EDGE + (len(run.bits) + 0.5) * PERIOD
    transitions = {name: [] for name in ("clk", "disa", "disb", "dumpa", "dumpb")}
    counts = {"a": 0, "b": 0}
    for index, bit in enumerate(run.bits):
        edge = FIRST_EDGE + index * PERIOD
        transitions["clk"] += [(edge, True), (edge + CLOCK_HIGH, False)]
        store = "a" if index % 2 == 0 else "b"
        window = getattr(run, store)
        if bit == "1":
            rise = edge + window.start
            width = window.width_of(counts[store]) if index >= WARM_UP else window.width
            transitions[f"dis{store}"] += [(rise, True), (rise + width, False)]
            transitions[f"dump{store}"] += [(rise + window.delay, True), (rise + width + window.open_margin, False)]
            if index >= WARM_UP:
                counts[store] += 1
        else:
            transitions[f"dump{store}"] += [(edge + 500 * PS, True), (edge + 700 * PS, False)]

    shapes = {name: edges(found, run.vdd, end) for name, found in transitions.items()}
    # Snap the corners to 1 fs, or two that differ by rounding alone print as one time
    time = np.unique(np.round(np.concatenate([shape[0] for shape in shapes.values()]) / FEMTOSECOND)) * FEMTOSECOND
    columns = {f"v({name})": np.interp(time, *shape) for name, shape in shapes.items()}
    columns["v(driver_supply)"] = np.full_like(time, run.vdd if supply_column is None else supply_column)
    columns["v(temperature)"] = np.full_like(time, run.temp if temp_column is None else temp_column)
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments=" ")


def write_pair(folder, corner=None, nominal=None):
    write_run(folder / "window_corner.txt", corner or Run(CORNER_VDD, CORNER_TEMP))
    write_run(folder / "window_nominal.txt",
              nominal or Run(1.2, 27.0, Window(width=200 * PS, delay=125 * PS), Window(width=200 * PS, delay=125 * PS)))


def run_post(folder, vdd=CORNER_VDD, temp=CORNER_TEMP):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60, env=environment)
    print(done.stdout, done.stderr)
    return done


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def overlap(window, width):
    """DIS falling through the switch level less DUMP rising through it, for trapezoid edges."""
    return width - window.delay + RAMP * (1 - 2 * SWITCH_LEVEL / CORNER_VDD)


def test_known_window(tmp_path):
    write_pair(tmp_path)
    found = figures_of(run_post(tmp_path))
    print(f"known window: {found}")
    assert found["dis_width_ps"] == pytest.approx(220, abs=0.01)
    assert found["dis_width_a_ps"] == pytest.approx(220, abs=0.01)
    assert found["dis_width_b_ps"] == pytest.approx(220, abs=0.01)
    assert found["dump_delay_ps"] == pytest.approx(140, abs=0.01)
    assert found["dis_dump_overlap_ps"] == pytest.approx(overlap(Window(), 220 * PS) / PS, abs=0.01)
    assert found["dis_open_margin_ps"] == pytest.approx(250, abs=0.01)
    assert found["window_start_ps"] == pytest.approx(320, abs=0.01)
    assert found["dis_width_drift_pct"] == pytest.approx(10.0, abs=0.001)
    assert found["dump_delay_drift_pct"] == pytest.approx(12.0, abs=0.001)
    assert found["window_drift_pct"] == pytest.approx(12.0, abs=0.001)
    assert found["window_store_skew_ps"] == pytest.approx(0, abs=0.01)
    assert found["dis_width_nominal_ps"] == pytest.approx(200, abs=0.01)


def test_negative_delay_and_margin(tmp_path):
    # DUMP rises before DIS and lets go first, so both figures turn negative
    early = Window(delay=-30 * PS, open_margin=-20 * PS)
    write_pair(tmp_path, Run(CORNER_VDD, CORNER_TEMP, early, early))
    found = figures_of(run_post(tmp_path))
    assert found["dump_delay_ps"] == pytest.approx(-30, abs=0.01)
    assert found["dis_open_margin_ps"] == pytest.approx(-20, abs=0.01)


@pytest.mark.parametrize("narrow", ["a", "b"])
def test_worse_store(tmp_path, narrow):
    wide = "b" if narrow == "a" else "a"
    windows = {narrow: Window(width=200 * PS, delay=150 * PS, open_margin=230 * PS),
               wide: Window(width=240 * PS, delay=135 * PS, open_margin=260 * PS)}
    write_pair(tmp_path, Run(CORNER_VDD, CORNER_TEMP, windows["a"], windows["b"]))
    found = figures_of(run_post(tmp_path))
    print(f"store {narrow.upper()} narrower: {found}")
    assert found[f"dis_width_{narrow}_ps"] == pytest.approx(200, abs=0.01)
    assert found[f"dis_width_{wide}_ps"] == pytest.approx(240, abs=0.01)
    assert found["dis_width_ps"] == pytest.approx(200, abs=0.01)
    assert found[f"dump_delay_{wide}_ps"] == pytest.approx(135, abs=0.01)
    assert found["dump_delay_ps"] == pytest.approx(135, abs=0.01)
    assert found["dis_dump_overlap_ps"] == pytest.approx(overlap(windows[narrow], 200 * PS) / PS, abs=0.01)
    assert found["dis_open_margin_ps"] == pytest.approx(230, abs=0.01)
    assert found["window_store_skew_ps"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("store", ["a", "b"])
def test_smallest_overlap_of_one(tmp_path, store):
    # One narrow one among five sets the overlap and moves the mean by a fifth of its step
    windows = {"a": Window(), "b": Window()}
    windows[store] = Window(narrow_one=2, narrow_by=50 * PS)
    write_pair(tmp_path, Run(CORNER_VDD, CORNER_TEMP, windows["a"], windows["b"]))
    found = figures_of(run_post(tmp_path))
    assert found[f"dis_width_{store}_ps"] == pytest.approx(210, abs=0.01)
    assert found["dis_width_ps"] == pytest.approx(210, abs=0.01)
    assert found["dis_dump_overlap_ps"] == pytest.approx(overlap(Window(), 170 * PS) / PS, abs=0.01)
    assert found["dis_open_margin_ps"] == pytest.approx(250, abs=0.01)


@pytest.mark.parametrize("larger", ["dis_width", "dump_delay"])
def test_largest_drift(tmp_path, larger):
    # The corner window is narrower than the nominal one, so both drifts are negative
    if larger == "dis_width":
        corner, expected = Window(width=170 * PS, delay=120 * PS), (-15.0, -4.0)
    else:
        corner, expected = Window(width=190 * PS, delay=100 * PS), (-5.0, -20.0)
    write_pair(tmp_path, Run(CORNER_VDD, CORNER_TEMP, corner, corner))
    found = figures_of(run_post(tmp_path))
    assert found["dis_width_drift_pct"] == pytest.approx(expected[0], abs=0.001)
    assert found["dump_delay_drift_pct"] == pytest.approx(expected[1], abs=0.001)
    assert found["window_drift_pct"] == pytest.approx(max(map(abs, expected)), abs=0.001)


def expect_failure(done, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", ["window_corner.txt", "window_nominal.txt"])
def test_missing_file(tmp_path, name):
    write_pair(tmp_path)
    (tmp_path / name).unlink()
    expect_failure(run_post(tmp_path), "cannot read")


@pytest.mark.parametrize("damage, words", [
    (lambda lines: lines[:40] + [lines[40].replace("e-", "x-", 1)] + lines[41:], "not a number"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:], "columns"),
    (lambda lines: [lines[0].replace("v(disb)", "v(disc)")] + lines[1:], "no column v(disb)"),
    (lambda lines: lines[1:], "header"),
    (lambda lines: lines[:30] + [lines[29]] + lines[30:], "time does not increase"),
    (lambda lines: lines[:5], "points"),
    (lambda lines: [], "empty"),
])
def test_garbled_file(tmp_path, damage, words):
    write_pair(tmp_path)
    path = tmp_path / "window_nominal.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    expect_failure(run_post(tmp_path), words)


def test_nan_sample(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "window_corner.txt"
    lines = path.read_text().splitlines()
    fields = lines[60].split()
    fields[2] = "nan"
    lines[60] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run_post(tmp_path), "NaN")


@pytest.mark.parametrize("run, temp", [("corner", 27.0), ("nominal", CORNER_TEMP), ("nominal", 27.5)])
def test_wrong_temperature(tmp_path, run, temp):
    write_pair(tmp_path)
    kept = Run(CORNER_VDD, CORNER_TEMP) if run == "corner" else Run(1.2, 27.0)
    write_run(tmp_path / f"window_{run}.txt", kept, temp_column=temp)
    expect_failure(run_post(tmp_path), f"not {kept.temp:g} C")


def test_wrong_supply(tmp_path):
    # The nominal run left at the corner's supply, as a lost alterparam would leave it
    write_pair(tmp_path)
    write_run(tmp_path / "window_nominal.txt", Run(1.2, 27.0), supply_column=CORNER_VDD)
    expect_failure(run_post(tmp_path), "not 1.2 V")


@pytest.mark.parametrize("silent", ["a", "b"])
def test_no_ones_on_store(tmp_path, silent):
    # Ones only on the other store's symbols
    first = 0 if silent == "b" else 1
    bits = "".join(bit if index % 2 == first else "0" for index, bit in enumerate(BITS))
    write_pair(tmp_path, Run(CORNER_VDD, CORNER_TEMP, bits=bits))
    expect_failure(run_post(tmp_path), f"store {silent.upper()} sent 0 ones")


def test_missing_corner_setting(tmp_path):
    write_pair(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(CORNER_VDD)}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60, env=environment)
    expect_failure(done, "SIGNOFF_TEMP")
