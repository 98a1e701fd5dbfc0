import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "lef_pins.py")
CASES = os.path.join(HERE, "cases")


def run(case, tmp_path, *extra):
    out = tmp_path / "pins.rst"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(out), *extra],
                            capture_output=True, text=True)
    return result, out


def test_pins_by_side(tmp_path):
    result, out = run("lef_pins_macro.lef", tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "100.000 by 50.000 um" in text
    rows = text.split("   * - ")[2:]
    assert [row.split("\n")[0] for row in rows] == ["VDD", "ATB", "OUTP"]
    assert "west\n     - 40.000 to 43.000" in rows[0]
    assert "south\n     - 90.000 to 90.600" in rows[1]
    assert "met4\n     - east\n     - 10.000 to 11.000" in rows[2]


@pytest.mark.parametrize("case, message", [
    ("lef_pins_inner.lef", "pin ATB: pin does not reach the macro's edge"),
    ("lef_pins_no_layer.lef", "pin OUTP lacks a direction, layer or shape"),
    ("lef_pins_truncated.lef", "MACRO herdcm has no END"),
    ("empty.txt", "no MACRO herdcm"),
])
def test_broken_abstract_fails(tmp_path, case, message):
    result, out = run(case, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_other_macro_fails(tmp_path):
    result, _ = run("lef_pins_macro.lef", tmp_path, "--macro", "nomacro")
    assert result.returncode == 1
    assert "no MACRO nomacro" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run("no_such.lef", tmp_path)
    assert result.returncode == 1
