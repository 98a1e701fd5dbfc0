import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "offset.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import offset  # noqa: E402

COMMON = 0.9
STOP = 20e-6


def settling(time, final, initial=0.05, tau=0.5e-6):
    return final + (initial - final) * np.exp(-time / tau)


def write_transient(path, time, difference):
    outp = COMMON + difference / 2
    outn = COMMON - difference / 2
    lines = [" time            outp            outn"]
    lines += [f" {t: .8e} {p: .8e} {n: .8e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args, cwd=None, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=cwd, env=env
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def uniform(stop=STOP, points=2001):
    return np.linspace(0, stop, points)


# figures

@pytest.mark.parametrize(
    "difference_mv, options, expected",
    [
        (9.0, [], 3.0),
        (-9.0, [], -3.0),
        (18.0, [], 6.0),
        (9.0, ["--noise-gain", "6"], 1.5),
        (9.0, ["--noise-gain", "1.5"], 6.0),
        (9.0, ["--stop-us", "20"], 3.0),
        (9.0, ["--stop-us", "20.01"], 3.0),
    ],
)
def test_known_offset(tmp_path, difference_mv, options, expected):
    time = uniform()
    path = write_transient(tmp_path / "offset.txt", time, settling(time, difference_mv / 1000))
    result, figures = run(path, *options)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == ["offset_mv"]
    assert figures["offset_mv"] == pytest.approx(expected, abs=1e-4)


def test_outp_above_outn_is_positive(tmp_path):
    time = uniform()
    outp = np.full(time.size, 1.004)
    outn = np.full(time.size, 0.998)
    lines = [" time outn outp"] + [f" {t:.8e} {n:.8e} {p:.8e}" for t, n, p in zip(time, outn, outp)]
    path = tmp_path / "swapped_order.txt"
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-4)


def test_only_the_last_tenth_counts(tmp_path):
    # a different level up to 85 % of the run must not leak into the average
    time = uniform()
    difference = np.where(time < 0.85 * STOP, 0.1, 0.009)
    path = write_transient(tmp_path / "offset.txt", time, difference)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-4)


def test_time_weighted_mean():
    # 500 samples at 9.0 mV from 18 to 19 us and two at 9.3 mV after it, over a 2 us window
    time = np.concatenate((np.linspace(0, 17.9e-6, 50), np.linspace(18e-6, 19e-6, 500), [19.5e-6, 20e-6]))
    difference = np.where(time <= 19e-6, 0.0090, 0.0093)
    expected = (0.0090 * 1.0 + (0.0090 + 0.0093) / 2 * 0.5 + 0.0093 * 0.5) / 2.0
    assert offset.window_mean(time, difference, 18e-6, 20e-6) == pytest.approx(expected, rel=1e-9)

    value = offset.measure(time, COMMON + difference / 2, COMMON - difference / 2)
    assert value == pytest.approx(1000 * expected / 3, rel=1e-9)
    assert abs(value - 1000 * np.mean(difference[time >= 18e-6]) / 3) > 0.03


def test_small_ripple_is_settled(tmp_path):
    time = uniform()
    difference = settling(time, 0.009) + 50e-6 * np.sin(2 * np.pi * 5e6 * time)
    path = write_transient(tmp_path / "offset.txt", time, difference)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.01)


def test_start_time_other_than_zero():
    time = np.linspace(10e-6, 30e-6, 201)
    difference = np.where(time < 27e-6, -0.05, -0.0045)
    assert offset.measure(time, difference, 0 * time) == pytest.approx(-1.5, abs=1e-6)


# faults

@pytest.mark.parametrize("stop_us", ["40", "20.05"])
def test_truncated_run_fails(tmp_path, stop_us):
    time = uniform()
    path = write_transient(tmp_path / "offset.txt", time, settling(time, 0.009))
    result, _ = run(path, "--stop-us", stop_us)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "truncated" in result.stderr


@pytest.mark.parametrize(
    "difference",
    [
        lambda time: settling(time, 0.009, initial=1.0, tau=10e-6),
        lambda time: 0.009 + 1e4 * (time - 0.95 * STOP),
    ],
    ids=["slow_tail", "ramp"],
)
def test_unsettled_run_fails(tmp_path, difference):
    time = uniform()
    path = write_transient(tmp_path / "offset.txt", time, difference(time))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "not settled" in result.stderr


@pytest.mark.parametrize("slope, settled", [(1.0e3, True), (1.2e3, False)])
def test_drift_limit(slope, settled):
    # a slope in V/s across the 1 us window moves the half means apart by slope * 0.5 us,
    # against a limit of 5 % of 9 mV plus 0.1 mV = 0.55 mV
    time = np.linspace(0, 10e-6, 1001)
    difference = 0.009 + slope * (time - 9.5e-6)
    if settled:
        assert offset.measure(time, difference, 0 * time, 1.0) == pytest.approx(9.0, abs=1e-6)
    else:
        with pytest.raises(offset.InputError, match="not settled"):
            offset.measure(time, difference, 0 * time, 1.0)


def test_sparse_window_fails():
    time = np.array([0, 5e-6, 8e-6, 10e-6])
    with pytest.raises(offset.InputError, match="fewer than 2"):
        offset.measure(time, np.zeros(4), np.zeros(4))


@pytest.mark.parametrize("options", [["--noise-gain", "0"], ["--noise-gain", "-3"], ["--stop-us", "x"]])
def test_bad_option_is_refused(tmp_path, options):
    time = uniform()
    path = write_transient(tmp_path / "offset.txt", time, settling(time, 0.009))
    result, _ = run(path, *options)
    assert result.returncode != 0
    assert result.stdout == ""


# paths

def test_default_path_under_signoff_dir(tmp_path):
    time = uniform()
    write_transient(tmp_path / "offset.txt", time, settling(time, 0.009))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run(cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(3.0, abs=1e-4)


# static bad files

def test_intact_case_passes():
    result, figures = run(CASES / "offset_intact.txt", "--stop-us", "10")
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(-2.0, abs=1e-4)


@pytest.mark.parametrize(
    "name, fault",
    [
        ("offset_truncated.txt", "truncated"),
        ("offset_garbled.txt", "not a number"),
        ("offset_missing_column.txt", "missing column 'outn'"),
        ("offset_header_only.txt", "no data rows"),
        ("empty.txt", "empty"),
        ("cm_intact.txt", "missing column 'time'"),
        ("missing.txt", "file not found"),
    ],
)
def test_bad_case(name, fault):
    result, _ = run(CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert name in lines[0]
    assert fault in lines[0]
