import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARTS = (
    "verilog/herdcm.v",
    "benches/herdcm_view_tb.sv",
    "scripts/view_bench.py",
    "scripts/decode_bench.py",
    "scripts/wrdata.py",
)


def copy_project(tmp_path):
    for part in PARTS:
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / part, tmp_path / part)
    return tmp_path


def run(project, *args, env=None):
    script = project / "scripts" / "view_bench.py"
    result = subprocess.run(
        [sys.executable, str(script), "--work", str(project / "work"), *args],
        capture_output=True, text=True, env=env,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result, figures


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("args", [(), ("--power-pins",)], ids=["no_power_pins", "power_pins"])
def test_view_passes(tmp_path, args):
    result, figures = run(copy_project(tmp_path), *args)
    assert result.returncode == 0, result.stderr
    assert figures == {"checks": 40, "failures": 0, "unknown_outputs": 0}


def test_swapped_codes_fail(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "verilog" / "herdcm.v", "wire on_ctl1 = ~TEST1 &  TEST0;", "wire on_ctl1 =  TEST1 & ~TEST0;")
    result, figures = run(project)
    assert result.returncode == 1
    assert figures["failures"] > 0
    assert "checks failed" in result.stderr


def test_unclipped_outputs_fail(tmp_path):
    project = copy_project(tmp_path)
    edit(project / "verilog" / "herdcm.v", "level > SUPPLY ? SUPPLY", "level > 9.0 ? 9.0")
    result, figures = run(project)
    assert result.returncode == 1
    assert figures["failures"] == 2


@pytest.mark.parametrize("part, old, new, message", [
    ("verilog/herdcm.v", None, "module herdcm (\n", "iverilog exits"),
    ("benches/herdcm_view_tb.sv", '$display("failures = %0d", failures);', "", "no failures"),
    ("benches/herdcm_view_tb.sv", "    $finish;", '    $fatal(1, "stopped");', None),
], ids=["broken_view", "missing_summary", "crash"])
def test_run_without_summary_fails(tmp_path, part, old, new, message):
    project = copy_project(tmp_path)
    if old is None:
        (project / part).write_text(new)
    else:
        edit(project / part, old, new)
    result, figures = run(project)
    assert result.returncode == 1
    assert figures == {}
    if message is not None:
        assert message in result.stderr


def test_missing_tool_fails(tmp_path):
    project = copy_project(tmp_path)
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    result, figures = run(project, env=env)
    assert result.returncode == 1
    assert figures == {}
    assert "iverilog is not on the path" in result.stderr
