import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "lef_pins.py")
CASES = os.path.join(HERE, "cases")

# a small abstract typed in here, so that no LEF is kept in the project
MACRO = """\
VERSION 5.7 ;
MACRO herdcm
  CLASS BLOCK ;
  FOREIGN herdcm ;
  ORIGIN 0.000 0.000 ;
  SIZE 100.000 BY 50.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 0.000 40.000 3.000 43.000 ;
    END
  END VDD
  PIN ATB
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 90.000 0.000 90.600 0.600 ;
    END
  END ATB
  PIN OUTP
    DIRECTION OUTPUT ;
    PORT
      LAYER met4 ;
        RECT 99.000 10.000 100.000 11.000 ;
    END
  END OUTP
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 100.000 50.000 ;
  END
END herdcm
END LIBRARY
"""

ABSTRACTS = {
    "macro.lef": MACRO,
    "inner.lef": MACRO.replace("RECT 90.000 0.000 90.600 0.600 ;", "RECT 90.000 5.000 90.600 5.600 ;"),
    "no_layer.lef": MACRO.replace("      LAYER met4 ;\n", ""),
    "truncated.lef": "".join(MACRO.splitlines(keepends=True)[:20]),
}


def run(case, tmp_path, *extra):
    out = tmp_path / "pins.rst"
    if case in ABSTRACTS:
        source = tmp_path / case
        source.write_text(ABSTRACTS[case])
    else:
        source = os.path.join(CASES, case)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(out), *extra],
                            capture_output=True, text=True)
    return result, out


def test_pins_by_side(tmp_path):
    result, out = run("macro.lef", tmp_path)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "100.000 by 50.000 um" in text
    rows = text.split("   * - ")[2:]
    assert [row.split("\n")[0] for row in rows] == ["VDD", "ATB", "OUTP"]
    assert "west\n     - 40.000 to 43.000" in rows[0]
    assert "south\n     - 90.000 to 90.600" in rows[1]
    assert "met4\n     - east\n     - 10.000 to 11.000" in rows[2]


@pytest.mark.parametrize("case, message", [
    ("inner.lef", "pin ATB: pin does not reach the macro's edge"),
    ("no_layer.lef", "pin OUTP lacks a direction, layer or shape"),
    ("truncated.lef", "MACRO herdcm has no END"),
    ("empty.txt", "no MACRO herdcm"),
])
def test_broken_abstract_fails(tmp_path, case, message):
    result, out = run(case, tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert not out.exists()


def test_other_macro_fails(tmp_path):
    result, _ = run("macro.lef", tmp_path, "--macro", "nomacro")
    assert result.returncode == 1
    assert "no MACRO nomacro" in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run("no_such.lef", tmp_path)
    assert result.returncode == 1
