import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cm_error.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import cm_error  # noqa: E402

HALF = 0.9
DIFFERENTIAL = 0.2


def write_sweep(path, sweep, error, half=HALF, scale_name="v-sweep"):
    # outputs carry a differential part that must cancel in the common mode
    sweep = np.asarray(sweep, float)
    error = np.asarray(error, float) * np.ones_like(sweep)
    half = np.asarray(half, float) * np.ones_like(sweep)
    outp = half + error + DIFFERENTIAL / 2
    outn = half + error - DIFFERENTIAL / 2
    lines = [f" {scale_name:<15s} outp            outn            half"]
    lines += [f" {a: .8e} {b: .8e} {c: .8e} {d: .8e}" for a, b, c, d in zip(sweep, outp, outn, half)]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp(sweep, low_error, high_error, outside=0.3):
    """Linear error from low_error at HALF - 0.1 V to high_error at HALF + 0.1 V, large outside."""
    sweep = np.asarray(sweep)
    error = low_error + (high_error - low_error) * (sweep - (HALF - 0.1)) / 0.2
    return np.where(np.abs(sweep - HALF) > 0.1 + 1e-9, outside, error)


def run(*args, cwd=None, env=None):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, cwd=cwd, env=env
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def grid(start=0.5, stop=1.3, step=0.005):
    return np.round(np.arange(start, stop + step / 2, step), 9)


# figures

@pytest.mark.parametrize(
    "low_error, high_error, expected",
    [
        (-0.015, 0.005, 15.0),
        (0.005, -0.015, 15.0),
        (0.004, 0.012, 12.0),
        (0.012, 0.004, 12.0),
        (0.010, 0.010, 10.0),
        (-0.010, -0.010, 10.0),
    ],
)
def test_worst_point_in_window(tmp_path, low_error, high_error, expected):
    sweep = grid()
    path = write_sweep(tmp_path / "cm.txt", sweep, ramp(sweep, low_error, high_error))
    result, figures = run(f"cm_tt={path}")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == ["cm_tt"]
    assert figures["cm_tt"] == pytest.approx(expected, abs=1e-4)


def test_window_edges_between_samples():
    # a 30 mV step puts neither window edge on a sample, so the edges are interpolated
    sweep = grid(0.51, 1.29, 0.03)
    assert not np.any(np.isclose(sweep, HALF - 0.1)) and not np.any(np.isclose(sweep, HALF + 0.1))
    error = 0.002 + 0.05 * (sweep - HALF)
    value = cm_error.measure(sweep, HALF + error, HALF + error, np.full(sweep.size, HALF))
    assert value == pytest.approx(7.0, abs=1e-6)


def test_peak_inside_window(tmp_path):
    sweep = grid()
    error = np.where(np.isclose(sweep, 0.92), -0.0075, 0.001)
    error = np.where(np.abs(sweep - HALF) > 0.1 + 1e-9, 0.05, error)
    path = write_sweep(tmp_path / "cm.txt", sweep, error)
    result, figures = run(f"cm={path}")
    assert result.returncode == 0, result.stderr
    assert figures["cm"] == pytest.approx(7.5, abs=1e-4)


def test_several_files_keep_their_order(tmp_path):
    sweep = grid()
    first = write_sweep(tmp_path / "a.txt", sweep, ramp(sweep, 0.003, -0.001), scale_name="vcm")
    second = write_sweep(tmp_path / "b.txt", sweep, ramp(sweep, -0.001, -0.020))
    third = write_sweep(tmp_path / "c.txt", sweep, 0.0)
    result, figures = run(f"cm_ss={first}", f"cm_ff={second}", f"cm_tt={third}")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["cm_ss", "cm_ff", "cm_tt"]
    assert figures["cm_ss"] == pytest.approx(3.0, abs=1e-4)
    assert figures["cm_ff"] == pytest.approx(20.0, abs=1e-4)
    assert figures["cm_tt"] == pytest.approx(0.0, abs=1e-4)


def test_other_supply(tmp_path):
    sweep = grid(0.6, 1.1)
    half = 0.825
    error = np.where(np.abs(sweep - half) <= 0.1 + 1e-9, 0.004 * (sweep > half), 0.1)
    path = write_sweep(tmp_path / "cm.txt", sweep, error, half=half)
    result, figures = run(f"cm={path}")
    assert result.returncode == 0, result.stderr
    assert figures["cm"] == pytest.approx(4.0, abs=1e-4)


# coverage

def test_sweep_within_tolerance_is_accepted(tmp_path):
    sweep = np.linspace(0.8005, 0.9995, 41)
    path = write_sweep(tmp_path / "cm.txt", sweep, 0.002)
    result, figures = run(f"cm={path}")
    assert result.returncode == 0, result.stderr
    assert figures["cm"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(0.802, 1.3), (0.5, 0.998), (0.85, 0.95)])
def test_short_sweep_fails(tmp_path, start, stop):
    sweep = np.linspace(start, stop, 81)
    path = write_sweep(tmp_path / "cm.txt", sweep, 0.002)
    result, figures = run(f"cm={path}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "sweep does not cover" in result.stderr


# faults

def test_varying_half_fails(tmp_path):
    sweep = grid()
    path = write_sweep(tmp_path / "cm.txt", sweep, 0.0, half=0.9 + 0.01 * (sweep - 0.9))
    result, _ = run(f"cm={path}")
    assert result.returncode == 1
    assert "half varies" in result.stderr


def test_one_bad_file_prints_nothing(tmp_path):
    sweep = grid()
    good = write_sweep(tmp_path / "good.txt", sweep, 0.001)
    result, _ = run(f"cm_tt={good}", f"cm_ss={CASES / 'cm_garbled.txt'}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cm_garbled.txt" in result.stderr


@pytest.mark.parametrize("argument", ["cm", "=x.txt", "cm=", "two words=x.txt"])
def test_malformed_argument_is_refused(argument):
    result, _ = run(argument)
    assert result.returncode != 0
    assert result.stdout == ""


def test_duplicate_names_are_refused(tmp_path):
    path = write_sweep(tmp_path / "cm.txt", grid(), 0.0)
    result, _ = run(f"cm={path}", f"cm={path}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_relative_path_under_signoff_dir(tmp_path):
    write_sweep(tmp_path / "cm.txt", grid(), ramp(grid(), 0.001, 0.006))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run("cm=cm.txt", cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures["cm"] == pytest.approx(6.0, abs=1e-4)


# static bad files

def test_intact_case_passes():
    result, figures = run(f"cm={CASES / 'cm_intact.txt'}")
    assert result.returncode == 0, result.stderr
    assert figures["cm"] == pytest.approx(12.0, abs=1e-3)


@pytest.mark.parametrize(
    "name, fault",
    [
        ("cm_truncated.txt", "truncated"),
        ("cm_garbled.txt", "not a number"),
        ("cm_missing_column.txt", "missing column 'half'"),
        ("cm_header_only.txt", "no data rows"),
        ("empty.txt", "empty"),
        ("loop_intact.txt", "missing columns 'outp', 'outn', 'half'"),
        ("missing.txt", "file not found"),
    ],
)
def test_bad_case(name, fault):
    result, _ = run(f"cm={CASES / name}")
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert name in lines[0]
    assert fault in lines[0]


# signed figures

@pytest.mark.parametrize(
    "low_error, high_error, expected",
    [
        (-0.015, 0.005, -15.0),
        (0.005, -0.015, -15.0),
        (0.015, -0.005, 15.0),
        (-0.005, 0.015, 15.0),
        (-0.010, -0.004, -10.0),
    ],
)
def test_signed_keeps_the_sign_of_the_largest_deviation(tmp_path, low_error, high_error, expected):
    sweep = grid()
    path = write_sweep(tmp_path / "cm.txt", sweep, ramp(sweep, low_error, high_error))
    result, figures = run("error_mv=" + str(path), "--signed", "signed_mv=" + str(path))
    assert result.returncode == 0, result.stderr
    assert figures["error_mv"] == pytest.approx(abs(expected), abs=1e-6)
    assert figures["signed_mv"] == pytest.approx(expected, abs=1e-6)


def test_signed_name_must_differ(tmp_path):
    sweep = grid()
    path = write_sweep(tmp_path / "cm.txt", sweep, ramp(sweep, 0.001, 0.002))
    result, figures = run("error_mv=" + str(path), "--signed", "error_mv=" + str(path))
    assert result.returncode != 0
    assert figures == {}


def test_signed_bad_file_prints_nothing(tmp_path):
    sweep = grid()
    good = write_sweep(tmp_path / "good.txt", sweep, ramp(sweep, 0.001, 0.002))
    short = write_sweep(tmp_path / "short.txt", grid(0.85, 0.95), 0.001)
    result, figures = run("error_mv=" + str(good), "--signed", "signed_mv=" + str(short))
    assert result.returncode != 0
    assert figures == {}
