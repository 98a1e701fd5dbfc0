import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "phase_margin.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import phase_margin  # noqa: E402
import wrdata  # noqa: E402

F1 = 1e4
F2 = 1.5e7
ZO = 5e3
RI = 1e4
CI = 50e-15


def write_wrdata(path, columns):
    names, blocks = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values)
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*blocks)]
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


# unilateral loop model

def injection_runs(gain, output_impedance, input_impedance):
    """Solve both injection runs node by node.

    Node x is the return side, a source -gain * v(y) behind output_impedance.
    Node y is the forward side, loaded by input_impedance. The unknowns are
    v(x), v(y) and the current from x to y through the series source.
    """
    size = len(gain)
    vret, vfwd, ifwd = (np.empty(size, complex) for _ in range(3))
    for k in range(size):
        zo, zi, a = output_impedance[k], input_impedance[k], gain[k]
        nodal = np.array([[1 / zo, a / zo, 1], [0, 1 / zi, -1], [-1, 1, 0]], complex)
        vret[k], vfwd[k], _ = np.linalg.solve(nodal, [0, 0, 1])
        _, _, ifwd[k] = np.linalg.solve(nodal, [1, 0, 0])
    return {"vret": vret, "vfwd": vfwd, "iret": 1 - ifwd, "ifwd": ifwd}


def two_pole(frequency, dc_gain, f1=F1, f2=F2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_answer(dc_gain, f1=F1, f2=F2):
    p1, p2 = 2 * np.pi * f1, 2 * np.pi * f2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - dc_gain**2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(omega / p1) + np.arctan(omega / p2))
    return margin, omega / (2 * np.pi) / 1e6


def loop_columns(frequency, loop):
    s = 2j * np.pi * frequency
    output_impedance = np.full(frequency.size, ZO, complex)
    input_impedance = 1 / (1 / RI + s * CI)
    gain = loop * (input_impedance + output_impedance) / input_impedance
    runs = injection_runs(gain, output_impedance, input_impedance)
    return [("frequency", frequency)] + [(name, runs[name]) for name in ("vret", "vfwd", "iret", "ifwd")]


def sweep(start=1e3, stop=1e9, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def shaped(frequency, gain_points, phase_points):
    # |T| in dB and phase in deg, straight in log frequency between the given points
    log_frequency = np.log10(frequency)
    gain_db = np.interp(log_frequency, *zip(*gain_points))
    phase = np.interp(log_frequency, *zip(*phase_points))
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def on_line(x, points):
    return float(np.interp(x, *zip(*points)))


def figures_of(tmp_path, frequency, loop, name="loop.txt"):
    path = write_wrdata(tmp_path / name, loop_columns(frequency, loop))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    return figures


# formula

def test_double_injection_matches_return_ratio():
    generator = np.random.default_rng(7)
    size = 200
    gain = generator.normal(size=size) * 100 + 1j * generator.normal(size=size) * 100
    output_impedance = np.exp(generator.uniform(0, 12, size)) * np.exp(1j * generator.uniform(-1.5, 1.5, size))
    input_impedance = np.exp(generator.uniform(0, 12, size)) * np.exp(1j * generator.uniform(-1.5, 1.5, size))
    runs = injection_runs(gain, output_impedance, input_impedance)

    loop = phase_margin.double_injection(runs["vret"], runs["vfwd"], runs["iret"], runs["ifwd"])
    expected = gain * input_impedance / (input_impedance + output_impedance)
    np.testing.assert_allclose(loop, expected, rtol=1e-9)


def test_model_loads_the_loop():
    # the voltage run alone must be visibly wrong, or the test model would not exercise the formula
    frequency = sweep()
    columns = dict(loop_columns(frequency, two_pole(frequency, 1000)))
    voltage_only = phase_margin.measure(frequency, -columns["vret"] / columns["vfwd"])
    margin, crossover = two_pole_answer(1000)
    assert abs(voltage_only["pm_deg"] - margin) > 10
    assert abs(voltage_only["crossover_mhz"] / crossover - 1) > 0.1


# figures

def test_two_pole_loop(tmp_path):
    frequency = sweep()
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert list(figures) == ["pm_deg", "crossover_mhz", "loop_gain_db", "inband_pm_deg", "gain_margin_db", "rolloff_db"]

    margin, crossover = two_pole_answer(1000)
    assert margin == pytest.approx(60.07, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=1e-3)
    expected_db = 20 * np.log10(abs(two_pole(frequency[:1], 1000)[0]))
    assert figures["loop_gain_db"] == pytest.approx(expected_db, abs=0.01)

    # the phase falls all the way, so the least in-band phase is the crossover's own
    assert figures["inband_pm_deg"] == pytest.approx(figures["pm_deg"], abs=1e-4)
    rolloff = 20 * np.log10(abs(two_pole(np.array([10 * crossover * 1e6]), 1000)[0]))
    assert figures["rolloff_db"] == pytest.approx(rolloff, abs=0.02)


def test_double_gain_moves_crossover_and_lowers_margin(tmp_path):
    frequency = sweep()
    results = {}
    for dc_gain in (1000, 2000):
        path = write_wrdata(tmp_path / f"loop_{dc_gain}.txt", loop_columns(frequency, two_pole(frequency, dc_gain)))
        result, figures = run(path)
        assert result.returncode == 0, result.stderr
        margin, crossover = two_pole_answer(dc_gain)
        assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
        assert figures["crossover_mhz"] == pytest.approx(crossover, rel=1e-3)
        results[dc_gain] = figures

    assert results[2000]["crossover_mhz"] > 1.5 * results[1000]["crossover_mhz"]
    assert results[2000]["pm_deg"] < results[1000]["pm_deg"] - 10
    assert results[2000]["loop_gain_db"] - results[1000]["loop_gain_db"] == pytest.approx(6.02, abs=0.01)


def test_margin_below_zero_is_unwrapped(tmp_path):
    # three equal poles put the phase past -180 deg before the crossover
    frequency = sweep(1e2, 1e8)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 1e4
    loop = 27 / (1 + s / pole) ** 3
    omega = pole * np.sqrt(27 ** (2 / 3) - 1)
    margin = 180 - 3 * np.degrees(np.arctan(omega / pole))
    assert margin < -10

    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, loop))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(omega / (2 * np.pi) / 1e6, rel=1e-3)


def test_measure_on_exact_loop():
    frequency = sweep()
    figures = phase_margin.measure(frequency, two_pole(frequency, 1000))
    margin, crossover = two_pole_answer(1000)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(crossover, rel=1e-3)


# margins beyond the crossover

def test_conditionally_stable_loop(tmp_path):
    # three poles, then two zeros: the phase dips to -242 deg with |T| near 75 dB and recovers to -90 deg
    pole, zero, dc_gain = 1e3, 1e5, 1e7
    frequency = sweep(10, 1e8)
    s = 2j * np.pi * frequency
    loop = dc_gain * (1 + s / (2 * np.pi * zero)) ** 2 / (1 + s / (2 * np.pi * pole)) ** 3

    least = np.sqrt(pole * zero * (3 * zero - 2 * pole) / (2 * zero - 3 * pole))
    least_phase = -3 * np.degrees(np.arctan(least / pole)) + 2 * np.degrees(np.arctan(least / zero))
    least_gain = dc_gain * (1 + (least / zero) ** 2) / (1 + (least / pole) ** 2) ** 1.5
    assert 20 * np.log10(least_gain) > 30

    # |T| = 1 as a cubic in (f / pole)^2
    ratio = (pole / zero) ** 2
    roots = np.roots([1, 3 - dc_gain**2 * ratio**2, 3 - 2 * dc_gain**2 * ratio, 1 - dc_gain**2])
    crossover = pole * np.sqrt(max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root)))
    margin = 180 - 3 * np.degrees(np.arctan(crossover / pole)) + 2 * np.degrees(np.arctan(crossover / zero))

    figures = figures_of(tmp_path, frequency, loop)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["pm_deg"] > 75
    assert figures["inband_pm_deg"] == pytest.approx(180 + least_phase, abs=0.05)
    assert figures["inband_pm_deg"] < -60

    # the phase never comes back to -180 deg above the crossover
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(abs(loop[-1])), abs=1e-4)


@pytest.mark.parametrize("first, second", [(-200, -230), (-230, -200)])
def test_least_inband_phase_in_either_order(tmp_path, first, second):
    frequency = sweep(1e2, 1e9)
    gain_points = [(2, 100), (7, 0), (9, -40)]
    phase_points = [(2, -10), (3, -90), (3.75, -90), (4, first), (4.25, -90), (4.75, -90), (5, second), (5.25, -90), (9, -90)]
    figures = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points))
    assert figures["crossover_mhz"] == pytest.approx(10, rel=1e-9)
    assert figures["pm_deg"] == pytest.approx(90, abs=1e-6)
    assert figures["inband_pm_deg"] == pytest.approx(-50, abs=1e-6)


def test_inband_dip_above_the_gain_is_ignored(tmp_path):
    # the same dip once |T| has fallen below 1 leaves the in-band margin at the crossover's
    frequency = sweep(1e2, 1e9)
    gain_points = [(2, 100), (7, 0), (9, -40)]
    phase_points = [(2, -10), (3, -90), (7.25, -90), (7.5, -230), (7.75, -90), (9, -90)]
    figures = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points))
    assert figures["inband_pm_deg"] == pytest.approx(90, abs=1e-6)


def test_flat_loop_above_the_crossover(tmp_path):
    # a zero levels |T| at -0.5 dB above the crossover, a pole past the sweep bends it a little
    dc_gain, pole, far_pole = 1000, 1e4, 2e9
    zero = dc_gain * pole / 10 ** (-0.5 / 20)
    frequency = sweep(1e2, 1e9)

    def loop_at(f):
        s = 2j * np.pi * f
        return dc_gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * far_pole)))

    # |T| = 1 as a quadratic in f^2
    a = 1 / (pole * far_pole) ** 2
    b = 1 / pole**2 + 1 / far_pole**2 - dc_gain**2 / zero**2
    c = dc_gain**2 - 1
    crossover = np.sqrt(2 * c / (b + np.sqrt(b * b + 4 * a * c)))
    assert abs(loop_at(crossover)) == pytest.approx(1, abs=1e-9)
    rolloff = 20 * np.log10(abs(loop_at(10 * crossover)))

    loop = loop_at(frequency)
    decade = (frequency >= crossover) & (frequency <= 10 * crossover)
    assert np.all(np.abs(20 * np.log10(np.abs(loop[decade]))) < 1)

    figures = figures_of(tmp_path, frequency, loop)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert figures["rolloff_db"] == pytest.approx(rolloff, abs=0.01)
    assert -1 < figures["rolloff_db"] < 0


def test_doubled_gain_lifts_the_rolloff_by_6_db(tmp_path):
    # |T| falls at 20 dB a decade to a shelf, where both crossovers' tenfold frequencies land
    frequency = sweep(1e2, 1e9)
    phase_points = [(2, -10), (3, -90), (9, -90)]
    results = {}
    for lift in (0, 20 * np.log10(2)):
        gain_points = [(2, 100 + lift), (7.75, -15 + lift), (9, -15 + lift)]
        results[lift] = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points), f"loop_{lift:.0f}.txt")

    low, high = results[0], results[20 * np.log10(2)]
    assert low["crossover_mhz"] == pytest.approx(10, rel=1e-9)
    assert high["crossover_mhz"] == pytest.approx(20, rel=1e-9)
    assert low["rolloff_db"] == pytest.approx(-15, abs=1e-6)
    assert high["rolloff_db"] - low["rolloff_db"] == pytest.approx(6.0206, abs=1e-4)


def test_rolloff_is_read_in_log_frequency(tmp_path):
    # two points a decade, so reading in linear frequency would miss the straight 20 dB a decade
    frequency = sweep(1e2, 1e9, per_decade=2)
    gain_points = [(2, 97), (9, -43)]
    phase_points = [(2, -10), (3, -90), (9, -90)]
    figures = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points))
    assert figures["crossover_mhz"] == pytest.approx(10**6.85 / 1e6, rel=1e-6)
    assert figures["rolloff_db"] == pytest.approx(-20, abs=1e-6)


def test_third_pole_gain_margin(tmp_path):
    # the phase of three real poles reaches -180 deg where the imaginary part of the denominator vanishes
    poles = (F1, F2, 1e8)
    frequency = sweep()
    s = 2j * np.pi * frequency
    shape = 1 / np.prod([1 + s / (2 * np.pi * pole) for pole in poles], axis=0)
    products = poles[0] * poles[1] + poles[1] * poles[2] + poles[0] * poles[2]
    phase_crossing = np.sqrt(products)
    denominator = 1 - phase_crossing**2 * sum(poles) / np.prod(poles)

    results = {}
    for dc_gain in (1000, 2000):
        figures = figures_of(tmp_path, frequency, dc_gain * shape, f"loop_{dc_gain}.txt")
        margin = 20 * np.log10(abs(denominator) / dc_gain)
        assert margin > 6
        assert figures["gain_margin_db"] == pytest.approx(margin, abs=0.05)
        assert figures["crossover_mhz"] * 1e6 < phase_crossing
        results[dc_gain] = figures

    assert results[1000]["gain_margin_db"] - results[2000]["gain_margin_db"] == pytest.approx(6.0206, abs=1e-4)


def test_gain_margin_at_the_sweep_end(tmp_path):
    # two poles never reach -180 deg, so the margin is read at the last point
    frequency = sweep()
    loop = two_pole(frequency, 1000)
    figures = figures_of(tmp_path, frequency, loop)
    assert figures["gain_margin_db"] == pytest.approx(-20 * np.log10(abs(loop[-1])), abs=1e-4)
    assert figures["gain_margin_db"] > 30


@pytest.mark.parametrize("first, second", [(-10, -30), (-30, -10)])
def test_first_phase_crossing_in_either_order(tmp_path, first, second):
    # the phase falls through -180 deg at 10^7.25 Hz and again at 10^8.25 Hz, where |T| is first and second dB
    frequency = sweep(1e2, 1e9)
    gain_points = [(2, 80), (6, 0), (7, first), (7.5, first), (8, second), (8.5, second), (9, second - 20)]
    phase_points = [(2, -10), (3, -90), (7, -90), (7.5, -270), (7.75, -90), (8, -90), (8.5, -270), (9, -270)]
    figures = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points))
    assert figures["crossover_mhz"] == pytest.approx(1, rel=1e-9)
    assert figures["gain_margin_db"] == pytest.approx(-first, abs=1e-6)


def test_phase_crossing_below_the_crossover_is_ignored(tmp_path):
    # a pass of -180 deg where |T| is 40 dB is the conditional one, not the gain margin
    frequency = sweep(1e2, 1e9)
    gain_points = [(2, 80), (6, 0), (7, -12), (7.5, -12), (9, -30)]
    phase_points = [(2, -10), (3, -90), (3.75, -90), (4, -200), (4.25, -90), (7, -90), (7.5, -270), (9, -270)]
    figures = figures_of(tmp_path, frequency, shaped(frequency, gain_points, phase_points))
    assert figures["inband_pm_deg"] == pytest.approx(-20, abs=1e-6)
    assert figures["gain_margin_db"] == pytest.approx(12, abs=1e-6)


def test_double_frequency_doubles_the_crossover_alone(tmp_path):
    results = {}
    for scale in (1, 2):
        frequency = sweep(1e3 * scale, 1e9 * scale)
        s = 2j * np.pi * frequency
        loop = 1000 / ((1 + s / (2 * np.pi * F1 * scale)) * (1 + s / (2 * np.pi * F2 * scale)) * (1 + s / (2 * np.pi * 1e8 * scale)))
        results[scale] = figures_of(tmp_path, frequency, loop, f"loop_{scale}.txt")
    assert results[2]["crossover_mhz"] == pytest.approx(2 * results[1]["crossover_mhz"], rel=1e-9)
    for name in ("pm_deg", "loop_gain_db", "inband_pm_deg", "gain_margin_db", "rolloff_db"):
        assert results[2][name] == pytest.approx(results[1][name], abs=1e-6)


# wrong loops

def test_sign_flipped_loop_fails(tmp_path):
    frequency = sweep()
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, -two_pole(frequency, 1000)))
    result, figures = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "positive feedback" in result.stderr
    assert str(path) in result.stderr


def test_swapped_voltage_columns_give_no_answer(tmp_path):
    frequency = sweep()
    columns = dict(loop_columns(frequency, two_pole(frequency, 1000)))
    columns["vret"], columns["vfwd"] = columns["vfwd"], columns["vret"]
    path = write_wrdata(tmp_path / "loop.txt", list(columns.items()))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_swapped_current_columns_give_no_answer(tmp_path):
    frequency = sweep()
    columns = dict(loop_columns(frequency, two_pole(frequency, 1000)))
    columns["iret"], columns["ifwd"] = columns["ifwd"], columns["iret"]
    path = write_wrdata(tmp_path / "loop.txt", list(columns.items()))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_unstable_opened_loop_fails(tmp_path):
    frequency = sweep()
    s = 2j * np.pi * frequency
    unstable = 1000 / ((1 - s / (2 * np.pi * F1)) * (1 + s / (2 * np.pi * F2)))
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, unstable))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "unstable pole" in result.stderr


def test_gain_below_unity_fails(tmp_path):
    frequency = sweep()
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, two_pole(frequency, 0.5)))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no unity-gain crossover" in result.stderr
    assert "lowest frequency" in result.stderr


def test_sweep_ending_before_crossover_fails(tmp_path):
    frequency = sweep(1e3, 1e6)
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "stays above 1" in result.stderr


def test_sign_flipped_conditional_loop_fails(tmp_path):
    frequency = sweep(10, 1e8)
    s = 2j * np.pi * frequency
    loop = 1e7 * (1 + s / (2 * np.pi * 1e5)) ** 2 / (1 + s / (2 * np.pi * 1e3)) ** 3
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, -loop))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "positive feedback" in result.stderr


def test_sweep_short_of_ten_times_the_crossover_fails(tmp_path):
    # the two-pole loop crosses at 8.6 MHz
    frequency = sweep(1e3, 5e7)
    path = write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    result, _ = run(path)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "ten times" in lines[0]
    assert str(path) in lines[0]

    frequency = sweep(1e3, 1e8)
    path = write_wrdata(tmp_path / "loop_long.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    result, _ = run(path)
    assert result.returncode == 0, result.stderr


def test_zero_forward_response_fails(tmp_path):
    frequency = sweep()
    columns = dict(loop_columns(frequency, two_pole(frequency, 1000)))
    columns["vfwd"] = np.zeros(frequency.size, complex)
    path = write_wrdata(tmp_path / "loop.txt", list(columns.items()))
    result, _ = run(path)
    assert result.returncode == 1
    assert "not finite" in result.stderr


# paths

def test_default_path_under_signoff_dir(tmp_path):
    frequency = sweep()
    write_wrdata(tmp_path / "loop.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result, figures = run(cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert figures["pm_deg"] == pytest.approx(two_pole_answer(1000)[0], abs=0.05)


def test_relative_path_from_current_directory(tmp_path):
    frequency = sweep()
    write_wrdata(tmp_path / "ac.txt", loop_columns(frequency, two_pole(frequency, 1000)))
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result, _ = run("ac.txt", cwd=tmp_path, env=env)
    assert result.returncode == 0, result.stderr

    result, _ = run(cwd=tmp_path, env=env)
    assert result.returncode == 1
    assert "loop.txt" in result.stderr
    assert "file not found" in result.stderr


# reader

def test_reader_pairs_complex_columns(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text(
        " frequency  frequency  VRET  VRET  gain\n"
        " 1.0e3 0.0  1.0 -2.0  5.0\n"
        " 2.0e3 0.0  3.0  4.0  6.0\n"
    )
    data = wrdata.read(path, real_columns=("frequency", "gain"), complex_columns=("vret",))
    assert list(data) == ["frequency", "vret", "gain"]
    np.testing.assert_array_equal(data["frequency"], [1e3, 2e3])
    np.testing.assert_array_equal(data["vret"], [1 - 2j, 3 + 4j])
    assert data["gain"].dtype == float


def test_reader_finds_voltage_names(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" time  v(outp)\n 0 1.5\n 1e-9 1.25\n")
    data = wrdata.read(path, real_columns=("outp",))
    np.testing.assert_array_equal(data["outp"], [1.5, 1.25])


@pytest.mark.parametrize(
    "text, fault",
    [
        (" frequency vret vret vret\n 1 1 1 1\n 2 1 1 1\n", "repeated 3 times"),
        (" frequency vret vfwd vret\n 1 1 1 1\n 2 1 1 1\n", "appears twice"),
        (" frequency vret\n 1 1\n 1 1\n", "does not increase"),
        (" frequency vret\n 1 1\n 2 nan\n", "non-finite"),
        (" frequency vret\n 1 1\n", "at least 2"),
        (" frequency vret\n 1 1\n 2\n", "field count 1, the header has 2 columns"),
        (" 1 2\n 3 4\n 5 6\n", "not a row of column names"),
        (" frequency frequency vret\n 1 0.5 1\n 2 0 1\n", "imaginary part"),
    ],
)
def test_reader_faults(tmp_path, text, fault):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wrdata.InputError, match=fault):
        wrdata.read(path, complex_columns=("vret",))


# static bad files

def test_intact_case_passes():
    result, figures = run(CASES / "loop_intact.txt")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"pm_deg", "crossover_mhz", "loop_gain_db", "inband_pm_deg", "gain_margin_db", "rolloff_db"}


@pytest.mark.parametrize(
    "name, fault",
    [
        ("loop_truncated.txt", "truncated"),
        ("loop_garbled.txt", "not a number"),
        ("loop_missing_column.txt", "missing column 'ifwd'"),
        ("loop_header_only.txt", "no data rows"),
        ("empty.txt", "empty"),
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
