import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "decode_bench.py"
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "decode_codes_swapped.patch"


def run(*args, script=SCRIPT):
    result = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result, figures


# logs

@pytest.mark.parametrize(
    "name, expected",
    [
        ("decode_intact.txt", {"checks": 29, "failures": 0, "unknown_outputs": 0}),
        ("decode_failing.txt", {"checks": 29, "failures": 2, "unknown_outputs": 1}),
    ],
)
def test_log_case(name, expected):
    result, figures = run("--log", CASES / name)
    assert result.returncode == 0, result.stderr
    assert figures == expected


@pytest.mark.parametrize(
    "name, fault",
    [
        ("decode_truncated.txt", "no unknown_outputs"),
        ("decode_garbled.txt", "is not 'name = count'"),
        ("empty.txt", "no checks, failures, unknown_outputs"),
        ("missing.txt", "cannot read"),
    ],
)
def test_bad_log_fails(name, fault):
    result, _ = run("--log", CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert fault in lines[0]


def test_no_finish_fails(tmp_path):
    log = tmp_path / "simulation.log"
    log.write_text("checks = 29\nfailures = 0\nunknown_outputs = 0\n")
    result, _ = run("--log", log)
    assert result.returncode == 1
    assert "did not reach $finish" in result.stderr


def test_no_check_fails(tmp_path):
    log = tmp_path / "simulation.log"
    log.write_text("checks = 0\nfailures = 0\nunknown_outputs = 0\n$finish called at 0 (1ps)\n")
    result, _ = run("--log", log)
    assert result.returncode == 1
    assert "made no check" in result.stderr


# icarus

def copy_project(tmp_path):
    for part in ("rtl/herdcm_decode.sv", "benches/herdcm_decode_tb.sv", "scripts/decode_bench.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / part, tmp_path / part)
    return tmp_path


def test_rtl_passes(tmp_path):
    project = copy_project(tmp_path)
    result, figures = run("--work", tmp_path / "work", script=project / "scripts" / "decode_bench.py")
    assert result.returncode == 0, result.stderr
    assert figures == {"checks": 29, "failures": 0, "unknown_outputs": 0}


def test_swapped_codes_fail(tmp_path):
    project = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=project, check=True)
    result, figures = run("--work", tmp_path / "work", script=project / "scripts" / "decode_bench.py")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_broken_rtl_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "rtl" / "herdcm_decode.sv").write_text("module herdcm_decode (\n")
    result, _ = run("--work", tmp_path / "work", script=project / "scripts" / "decode_bench.py")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iverilog exits" in result.stderr
