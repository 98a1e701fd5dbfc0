import math
import os
import re
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

DECK = """res_high_po thermal noise against 4kTR
.lib {library} tt
.temp {temp}
IRN 0 rn dc 10n ac 1
XRN rn 0 0 {device}
.control
set num_threads=1
op
print v(rn)/10n
noise v(rn) IRN lin 1 1e6 1e6
setplot noise1
print onoise_spectrum
.endc
.end
"""


def simulate(tmp_path, device, temp):
    deck = tmp_path / "resistor.sp"
    deck.write_text(DECK.format(library=LIBRARY, device=device, temp=temp))
    env = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("v(rn)/10n", "onoise_spectrum"):
        assert name in values, f"ngspice printed no {name}:\n{result.stdout[-2000:]}"
    return values["v(rn)/10n"], values["onoise_spectrum"]


@pytest.mark.parametrize(
    "device, temp, ohms",
    [
        # a unit of the gain-2 network, about 20 kOhm
        ("sky130_fd_pr__res_high_po w=1 l=60.4", 27, 20e3),
        ("sky130_fd_pr__res_high_po w=1 l=60.4", 125, 20e3),
        # the nulling resistor as Magic extracts it
        ("sky130_fd_pr__res_high_po_1p41 l=2.5", 27, 850),
    ],
)
def test_res_high_po_makes_4ktr(tmp_path, device, temp, ohms):
    assert LIBRARY.is_file(), f"no SKY130 library at {LIBRARY}"
    resistance, density = simulate(tmp_path, device, temp)
    assert resistance == pytest.approx(ohms, rel=0.1)
    expected = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
    assert density == pytest.approx(expected, rel=0.01)
