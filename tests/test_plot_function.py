import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_function.py"
PNG = b"\x89PNG\r\n\x1a\n"


def write_run(path, stop_us, columns=("time", "outp", "outn", "atb", "srcp", "srcn")):
    rows = [" ".join(columns)]
    for step in range(int(stop_us * 20) + 1):
        time = step * 50e-9
        source = 0.15 * math.sin(2 * math.pi * 1e6 * time)
        values = {
            "time": time,
            "outp": 0.9 + 2 * source,
            "outn": 0.9 - 2 * source,
            "atb": 0.6 + 0.1 * int(time / 25e-6),
            "srcp": 0.9 + source,
            "srcn": 0.9 - source,
        }
        rows.append(" ".join(f"{values[name]:.9e}" for name in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def plot(data, image):
    return subprocess.run([sys.executable, str(SCRIPT), str(data), str(image)], capture_output=True, text=True)


def test_whole_run_is_drawn(tmp_path):
    image = tmp_path / "function_tt.png"
    result = plot(write_run(tmp_path / "function.txt", 100), image)
    assert result.returncode == 0, result.stderr
    assert image.read_bytes().startswith(PNG)


def test_short_run_fails(tmp_path):
    image = tmp_path / "function_tt.png"
    result = plot(write_run(tmp_path / "function.txt", 60), image)
    assert result.returncode == 1
    assert "does not cover 73 to 81 us" in result.stderr
    assert not image.exists()


def test_missing_source_fails(tmp_path):
    image = tmp_path / "function_tt.png"
    result = plot(write_run(tmp_path / "function.txt", 100, ("time", "outp", "outn", "atb")), image)
    assert result.returncode == 1
    assert "missing columns 'srcp', 'srcn'" in result.stderr
