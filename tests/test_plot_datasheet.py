import shutil
import struct
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

IMAGES = ["open_loop.png", "loop_gain.png", "output_cm.png", "step.png", "noise.png"]

# bench, run folder, file written by the bench, typed case
FILES = [
    ("open_loop", "tt", "open_loop.txt", "datasheet_open_loop.txt"),
    ("loop_diff", "tt_code_0", "loop.txt", "loop_intact.txt"),
    ("loop_cm1", "tt_code_0", "loop.txt", "loop_intact.txt"),
    ("loop_cm2", "tt_code_0", "loop.txt", "loop_intact.txt"),
    ("output_cm", "tt_code_0", "output_cm.txt", "datasheet_output_cm.txt"),
    ("output_cm", "tt_code_0", "swing.txt", "datasheet_swing.txt"),
    ("step", "tt", "step.txt", "datasheet_step.txt"),
    ("noise", "tt", "noise.txt", "datasheet_noise.txt"),
]


def build(base, layout="run", replace=None):
    """Lay the typed cases out as a run leaves them and return the spec folders."""
    replace = replace or {}
    roots = set()
    for bench, folder, name, case in FILES:
        spec = base / "build" / "signoff" / ("herdcm" if layout == "run" else f"herdcm.sim.{bench}") / "spec"
        run = spec / bench / folder
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "datasheet_cells.spice", run / "cells.spice")
        case = replace.get((bench, name), case)
        if case is not None:
            shutil.copy(CASES / case, run / name)
        roots.add(spec)
    return sorted(roots)


def run(roots, out, *options):
    command = [sys.executable, str(SCRIPT), *map(str, roots), "--out", str(out), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def assert_fails(result, out, *words):
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0]
    assert not out.exists() or not any(out.iterdir())


# intact sets

def test_intact_set_draws_every_plot(tmp_path):
    out = tmp_path / "doc"
    result = run(build(tmp_path), out, "--corners", "tt")
    assert result.returncode == 0, result.stderr
    for image in IMAGES:
        width, height = png_size(out / image)
        assert width <= 700 and height <= 450


def test_sim_folders_together(tmp_path):
    out = tmp_path / "doc"
    roots = build(tmp_path, layout="sim")
    assert len(roots) == 7
    result = run(roots, out, "--corners", "tt")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(IMAGES)


def test_other_rows_are_left_alone(tmp_path):
    roots = build(tmp_path)
    spec = roots[0]
    for folder in ("tt_cm_shift_-0.1_code_0", "tt_code_1", "tt_sample_1"):
        (spec / "loop_diff" / folder).mkdir()
        shutil.copy(CASES / "loop_garbled.txt", spec / "loop_diff" / folder / "loop.txt")
    result = run(roots, tmp_path / "doc", "--corners", "tt")
    assert result.returncode == 0, result.stderr


def test_repeated_nominal_run_reads_the_bare_folder(tmp_path):
    roots = build(tmp_path)
    spec = roots[0]
    (spec / "loop_diff" / "tt_cm_shift_0_code_0").mkdir()
    shutil.copy(CASES / "loop_garbled.txt", spec / "loop_diff" / "tt_cm_shift_0_code_0" / "loop.txt")
    result = run(roots, tmp_path / "doc", "--corners", "tt")
    assert result.returncode == 0, result.stderr


# broken sets

def test_missing_file_fails(tmp_path):
    out = tmp_path / "doc"
    result = run(build(tmp_path, replace={("noise", "noise.txt"): None}), out, "--corners", "tt")
    assert_fails(result, out, "noise/tt/noise.txt", "file not found")


def test_truncated_file_fails(tmp_path):
    out = tmp_path / "doc"
    roots = build(tmp_path, replace={("noise", "noise.txt"): "datasheet_noise_truncated.txt"})
    result = run(roots, out, "--corners", "tt")
    assert_fails(result, out, "noise/tt/noise.txt", "truncated")


def test_garbled_file_fails(tmp_path):
    out = tmp_path / "doc"
    result = run(build(tmp_path, replace={("step", "step.txt"): "datasheet_step_garbled.txt"}), out, "--corners", "tt")
    assert_fails(result, out, "step/tt/step.txt", "not a number")


def test_garbled_loop_fails(tmp_path):
    out = tmp_path / "doc"
    result = run(build(tmp_path, replace={("loop_cm2", "loop.txt"): "loop_truncated.txt"}), out, "--corners", "tt")
    assert_fails(result, out, "loop_cm2/tt_code_0/loop.txt", "truncated")


def test_two_bare_runs_at_one_corner_fail(tmp_path):
    out = tmp_path / "doc"
    roots = build(tmp_path)
    (roots[0] / "loop_cm1" / "tt_code_0.0").mkdir()
    shutil.copy(CASES / "loop_intact.txt", roots[0] / "loop_cm1" / "tt_code_0.0" / "loop.txt")
    result = run(roots, out, "--corners", "tt")
    assert_fails(result, out, "more than one run at tt")


def test_missing_corner_fails(tmp_path):
    out = tmp_path / "doc"
    result = run(build(tmp_path), out)
    assert_fails(result, out, "no run at ss_hot")


def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "doc"
    roots = build(tmp_path)
    (roots[0] / "step" / "tt" / "cells.spice").unlink()
    result = run(roots, out, "--corners", "tt")
    assert_fails(result, out, "cells.spice")


def test_bench_under_two_roots_fails(tmp_path):
    out = tmp_path / "doc"
    roots = build(tmp_path / "first") + build(tmp_path / "second")
    result = run(roots, out, "--corners", "tt")
    assert_fails(result, out, "open_loop is found under both")


def test_no_run_folder_fails(tmp_path):
    out = tmp_path / "doc"
    result = run([tmp_path / "nothing"], out, "--corners", "tt")
    assert_fails(result, out, "no open_loop folder")


# folder names

@pytest.mark.parametrize(
    "folder, corner, nominal",
    [
        ("tt", "tt", True),
        ("tt_code_0", "tt", True),
        ("ss_hot_code_0.0", "ss_hot", True),
        ("tt_cm_shift_0_code_0", "tt", True),
        ("tt_code_1", "tt", False),
        ("tt_cm_shift_-0.1_code_0", "tt", False),
        ("tt_sample_1", "tt", False),
        ("ss_hot_code_0", "ss", False),
        ("ff_hot", "ff_cold", False),
        ("tt_code", "tt", False),
    ],
)
def test_nominal_folder(folder, corner, nominal):
    # matplotlib warns on import about pyparsing's renamed functions, which is none of this script's doing
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", DeprecationWarning)
        import plot_datasheet
    assert plot_datasheet.is_nominal(folder, corner) is nominal


@pytest.mark.parametrize(
    "folder, wide, nominal",
    [
        ("tt_wide_1", True, True),
        ("tt_wide_1.0", True, True),
        ("tt_cm_shift_0_code_0_wide_1", True, True),
        ("tt_wide_1", False, False),
        ("tt", True, False),
        ("tt_wide_0", False, True),
        ("tt_cfb_2_code_0_wide_1", True, False),
        ("tt_code_3_wide_1", True, False),
    ],
)
def test_setting_of_folder(folder, wide, nominal):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", DeprecationWarning)
        import plot_datasheet
    assert plot_datasheet.is_nominal(folder, "tt", wide) is nominal
