import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "decode_bench.py"
CASES = Path(__file__).resolve().parent / "cases"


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
        ("decode_no_finish.txt", "did not reach $finish"),
        ("decode_no_checks.txt", "made no check"),
    ],
)
def test_bad_log_fails(name, fault):
    result, _ = run("--log", CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert fault in lines[0]


# icarus

def copy_project(tmp_path):
    for part in ("rtl/herdcm_decode.sv", "benches/herdcm_decode_tb.sv", "scripts/decode_bench.py", "scripts/wrdata.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / part, tmp_path / part)
    return tmp_path


def test_rtl_passes(tmp_path):
    project = copy_project(tmp_path)
    result, figures = run("--work", tmp_path / "work", script=project / "scripts" / "decode_bench.py")
    assert result.returncode == 0, result.stderr
    assert figures == {"checks": 29, "failures": 0, "unknown_outputs": 0}


def test_broken_rtl_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "rtl" / "herdcm_decode.sv").write_text("module herdcm_decode (\n")
    result, _ = run("--work", tmp_path / "work", script=project / "scripts" / "decode_bench.py")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "iverilog exits" in result.stderr
