import json
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "herdcm.py"
BENCH = ROOT / "model" / "bench.py"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import herdcm  # noqa: E402
import netlist  # noqa: E402


def run(script, *args, env=None):
    result = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def typical():
    return herdcm.from_dict(json.loads((CASES / "model_tt.json").read_text()))


def one_pole(gm1_s=0.5e-3, cc_f=1e-12, gm2_s=0.1, c2_f=1e-18):
    """Output conductances, C1 and Cgd far below the rest, Rz = 1/gm2 for no zero and no loop-two branch.

    With the defaults the second pole is far too, so the crossover is gm1 / Cc alone.
    """
    base = typical()
    return replace(
        base,
        stage_one=replace(base.stage_one, gm_s=gm1_s, go_s=gm1_s * 1e-5, c_f=1e-18),
        stage_two=replace(base.stage_two, gm_s=gm2_s, go_s=gm2_s * 1e-5, c_f=c2_f, c_loop2_f=0.0, r_loop2_ohm=0.0),
        compensation=herdcm.Compensation(cc_f=cc_f, cgd_f=1e-21, rz_ohm=1 / gm2_s),
        network=replace(base.network, cin_f=1e-21),
    )


# unity-gain frequency

def test_one_pole_crossover_is_gm_over_cc():
    parameters = one_pole()
    assert herdcm.ugf_hz(parameters) == pytest.approx(0.5e-3 / (2 * math.pi * 1e-12), rel=1e-4)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_gm_moves_ugf_by_its_factor(factor):
    base = herdcm.ugf_hz(one_pole())
    moved = herdcm.ugf_hz(one_pole(gm1_s=0.5e-3 * factor))
    assert moved / base == pytest.approx(factor, rel=1e-4)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_cc_moves_ugf_by_its_inverse(factor):
    base = herdcm.ugf_hz(one_pole())
    moved = herdcm.ugf_hz(one_pole(cc_f=1e-12 * factor))
    assert base / moved == pytest.approx(factor, rel=1e-4)


def test_typical_estimates_bracket_the_crossover():
    parameters = typical()
    ugf = herdcm.ugf_hz(parameters)
    assert herdcm.second_pole_hz(parameters) < ugf < herdcm.ugf_estimate_hz(parameters)
    # the Miller pole also carries the output conductances' share of the node capacitances
    gain_bandwidth = herdcm.dc_gain(parameters) * herdcm.miller_pole_hz(parameters)
    assert 0.8 * herdcm.ugf_estimate_hz(parameters) < gain_bandwidth < herdcm.ugf_estimate_hz(parameters)


def test_poles_and_zeros_of_the_polynomials():
    parameters = typical()
    numerator, denominator = herdcm.polynomials(parameters)
    frequency = np.array([1e3, 1e6, 3e7])
    s = 2j * np.pi * frequency
    np.testing.assert_allclose(numerator(s) / denominator(s), herdcm.open_loop(parameters, frequency), rtol=1e-9)
    poles = herdcm.poles_hz(parameters)
    assert poles[0] == pytest.approx(herdcm.miller_pole_hz(parameters), rel=0.02)
    # two nodes, the nulling branch and loop two's branch
    assert len(poles) == 4


# first-stage common-mode load and loop two's branch

@pytest.mark.parametrize("cross, expected", [(False, 20.5e-6), (True, -19.5e-6)])
def test_degenerated_load(cross, expected):
    # gm + gmb + gds = 50 uS on 20 kOhm halves the undegenerated gm + gds or gds - gm
    assert herdcm.degenerated_load_s(40e-6, 1e-6, 20e3, gmb_s=9e-6, cross=cross) == pytest.approx(expected)


def test_undegenerated_load_is_gm_plus_gds_or_gds_less_gm():
    assert herdcm.degenerated_load_s(40e-6, 1e-6, 0.0) == pytest.approx(41e-6)
    assert herdcm.degenerated_load_s(40e-6, 1e-6, 0.0, cross=True) == pytest.approx(-39e-6)


def test_matched_diode_and_cross_pfet_leave_only_gds():
    diode = herdcm.degenerated_load_s(40e-6, 1e-6, 27e3, gmb_s=9e-6)
    cross = herdcm.degenerated_load_s(40e-6, 1e-6, 27e3, gmb_s=9e-6, cross=True)
    assert diode + cross == pytest.approx(2e-6 / (1 + 50e-6 * 27e3))


def test_degenerated_pair_device():
    assert herdcm.degenerated_gm_s(120e-6, 2e-6, 20e3, gmb_s=28e-6) == pytest.approx(30e-6)


def lumped(parameters):
    two = parameters.stage_two
    return replace(parameters, stage_two=replace(two, c_f=two.c_f + two.c_loop2_f, c_loop2_f=0.0, r_loop2_ohm=0.0))


def test_loop_two_branch_without_resistor_is_a_lumped_capacitor():
    base = typical()
    branch = replace(base, stage_two=replace(base.stage_two, r_loop2_ohm=0.0))
    frequency = np.array([1e3, 1e6, 3e7, 3e8])
    np.testing.assert_allclose(herdcm.open_loop(branch, frequency), herdcm.open_loop(lumped(base), frequency), rtol=1e-12)
    np.testing.assert_allclose(herdcm.output_impedance(branch, frequency),
                               herdcm.output_impedance(lumped(base), frequency), rtol=1e-12)
    np.testing.assert_allclose(herdcm.poles_hz(branch), herdcm.poles_hz(lumped(base)), rtol=1e-9)
    assert herdcm.ugf_hz(branch) == pytest.approx(herdcm.ugf_hz(lumped(base)), rel=1e-9)


def test_loop_two_branch_at_its_corner_frequency():
    # with the Miller branch and stage one out of the way the output sees go2, C2 and Cl in series with Rl
    base = typical()
    parameters = replace(base, compensation=replace(base.compensation, cc_f=1e-30, cgd_f=1e-30))
    two = parameters.stage_two
    corner_hz = 1 / (2 * math.pi * two.r_loop2_ohm * two.c_loop2_f)
    expected = two.go_s + 2j * math.pi * corner_hz * two.c_f + (1 + 1j) / (2 * two.r_loop2_ohm)
    assert 1 / herdcm.output_impedance(parameters, corner_hz) == pytest.approx(expected, rel=1e-9)


def test_loop_two_resistor_costs_the_output_capacitance_above_its_corner():
    # well above 1 / (Rl Cl) the branch is Rl alone, so the crossover moves as if Cl were gone
    base = typical()
    damped = replace(base, stage_two=replace(base.stage_two, r_loop2_ohm=1e9))
    bare = replace(base, stage_two=replace(base.stage_two, c_loop2_f=0.0, r_loop2_ohm=0.0))
    assert herdcm.ugf_hz(damped) == pytest.approx(herdcm.ugf_hz(bare), rel=1e-3)
    assert herdcm.ugf_hz(bare) != pytest.approx(herdcm.ugf_hz(lumped(base)), rel=1e-2)


# wide setting's Miller network

def with_compensation(parameters, **values):
    return replace(parameters, compensation=replace(parameters.compensation, **values))


def test_switched_capacitor_without_resistance_is_one_capacitor():
    base = typical()
    c = base.compensation
    split = with_compensation(base, cc_f=0.66e-12, cs_f=c.cc_f - 0.66e-12, rs_ohm=0.0)
    frequency = np.array([1e3, 1e6, 3e7, 3e8])
    np.testing.assert_allclose(herdcm.open_loop(split, frequency), herdcm.open_loop(base, frequency), rtol=1e-12)
    np.testing.assert_allclose(herdcm.poles_hz(split), herdcm.poles_hz(base), rtol=1e-6)
    assert herdcm.nulling_zero_hz(split) == pytest.approx(herdcm.nulling_zero_hz(base))


def test_switched_capacitor_behind_a_large_resistance_drops_out():
    # a parked switch, its capacitor's pole far below the crossover
    base = with_compensation(typical(), cc_f=0.66e-12)
    parked = with_compensation(base, cs_f=0.17e-12, rs_ohm=1e12)
    assert herdcm.ugf_hz(parked) == pytest.approx(herdcm.ugf_hz(base), rel=1e-4)
    assert len(herdcm.poles_hz(parked)) == len(herdcm.poles_hz(base)) + 1


# the switched capacitor adds its own pole; Cz, Cc and C2 close a loop of capacitors, so Cz
# adds none
@pytest.mark.parametrize(
    "network",
    [dict(cc_f=0.66e-12, cs_f=0.17e-12, rs_ohm=1e3), dict(cz_f=50e-15, cs_f=0.17e-12, rs_ohm=1e3)],
    ids=["switched_capacitor", "capacitance_inside"],
)
def test_polynomials_of_the_switched_network(network):
    base = with_compensation(typical(), **network)
    numerator, denominator = herdcm.polynomials(base)
    frequency = np.array([1e3, 1e6, 3e7, 1e9])
    s = 2j * np.pi * frequency
    np.testing.assert_allclose(numerator(s) / denominator(s), herdcm.open_loop(base, frequency), rtol=1e-6)
    assert len(herdcm.poles_hz(base)) == 5


def test_capacitance_inside_the_network_without_resistor_joins_node_one():
    base = typical()
    inside = with_compensation(base, rz_ohm=1e-9, cz_f=50e-15)
    moved = replace(with_compensation(base, rz_ohm=1e-9), stage_one=replace(base.stage_one, c_f=base.stage_one.c_f + 50e-15))
    frequency = np.array([1e3, 1e6, 3e7, 3e8])
    np.testing.assert_allclose(herdcm.open_loop(inside, frequency), herdcm.open_loop(moved, frequency), rtol=1e-6)


@pytest.mark.parametrize("rz_ohm, cc_f, gm2_s, zero_hz", [
    (3000.0, 0.66e-12, 7.5e-3, 84.120e6),  # wide
    (850.0, 0.83e-12, 3.75e-3, 328.72e6),  # specified
])
def test_nulling_zero_of_each_setting(rz_ohm, cc_f, gm2_s, zero_hz):
    # gm2 = Y at s = -1 / (Cc (Rz - 1/gm2)) with Cgd out of the way
    base = typical()
    parameters = replace(with_compensation(base, rz_ohm=rz_ohm, cc_f=cc_f, cgd_f=0.0),
                         stage_two=replace(base.stage_two, gm_s=gm2_s))
    assert herdcm.nulling_zero_hz(parameters) == pytest.approx(zero_hz, rel=1e-4)
    numerator, _ = herdcm.polynomials(parameters)
    assert min(abs(numerator.roots() + 2 * math.pi * zero_hz)) < 1e-4 * 2 * math.pi * zero_hz


def test_doubled_stage_two_gm_moves_the_crossover():
    # second pole at gm1 / (2 pi Cc): the crossover is 0.786 of it, and 0.910 with gm2 doubled
    gm1, cc, c2 = 0.5e-3, 1e-12, 1e-12
    unity_hz = gm1 / (2 * math.pi * cc)
    gm2 = 2 * math.pi * unity_hz * (c2 + 1e-18 * (1 + c2 / cc))
    specified = one_pole(gm1_s=gm1, cc_f=cc, gm2_s=gm2, c2_f=c2)
    wide = one_pole(gm1_s=gm1, cc_f=cc, gm2_s=2 * gm2, c2_f=c2)
    assert herdcm.ugf_hz(specified) == pytest.approx(0.78615 * unity_hz, rel=1e-3)
    assert herdcm.ugf_hz(wide) == pytest.approx(0.91018 * unity_hz, rel=1e-3)
    # a stage-two gm summed over the fixed fingers alone would fail the 10 % row
    assert herdcm.ugf_hz(wide) / herdcm.ugf_hz(specified) > 1.1


# phase margin

def two_pole_margin(unity_hz, pole_hz, feedback):
    # crossover of feedback * wu / (s (1 + s / p2)), the Miller pole far below
    ratio = feedback * unity_hz / pole_hz
    crossing = math.sqrt((math.sqrt(1 + 4 * ratio ** 2) - 1) / 2)
    return 90 - math.degrees(math.atan(crossing)), crossing * pole_hz


@pytest.mark.parametrize("ratio", [1 / 3, 3.0])
def test_second_pole_sets_the_margin(ratio):
    # ratio is the loop's one-pole crossover over p2, and above 1 the pole sits below the crossover
    gm1, cc, c2 = 0.5e-3, 1e-12, 1e-12
    network = typical().network
    feedback = (1 / network.rf_ohm) / (1 / network.rin_ohm + 1 / network.rf_ohm)
    unity_hz = gm1 / (2 * math.pi * cc)
    pole_hz = feedback * unity_hz / ratio
    parameters = one_pole(gm1_s=gm1, cc_f=cc, gm2_s=2 * math.pi * pole_hz * (c2 + 1e-18 * (1 + c2 / cc)), c2_f=c2)
    assert herdcm.second_pole_hz(parameters) == pytest.approx(pole_hz, rel=1e-3)

    margin, crossing_hz = two_pole_margin(unity_hz, pole_hz, feedback)
    assert herdcm.phase_margin_deg(parameters) == pytest.approx(margin, abs=0.2)
    assert herdcm.crossover_hz(lambda f: herdcm.loop_gain(parameters, f)) == pytest.approx(crossing_hz, rel=2e-3)


def test_second_pole_below_the_crossover_costs_margin():
    network = typical().network
    feedback = (1 / network.rf_ohm) / (1 / network.rin_ohm + 1 / network.rf_ohm)
    beyond, _ = two_pole_margin(1, feedback / 3, feedback)
    below, _ = two_pole_margin(1, feedback * 3, feedback)
    assert beyond < 45 < 70 < below


def test_margin_past_180_is_not_folded():
    # three coincident poles put the loop past -180 deg at its crossover
    base = typical()
    parameters = replace(base, compensation=replace(base.compensation, cc_f=1e-15, cgd_f=1e-18))
    assert herdcm.phase_margin_deg(parameters) < 0


# distortion

@pytest.mark.parametrize("pair_a3", [0.0, None])
def test_double_cubic_raises_hd3_by_6_db(pair_a3):
    # with the pair's own cubic zero, or doubled along with the static one
    base = typical()
    if pair_a3 is not None:
        base = replace(base, cubic=replace(base.cubic, pair_a3_per_v2=pair_a3))
    doubled = replace(base, cubic=replace(base.cubic, a3_per_v2=2 * base.cubic.a3_per_v2,
                                          pair_a3_per_v2=2 * base.cubic.pair_a3_per_v2))
    assert herdcm.hd3_dbc(doubled) - herdcm.hd3_dbc(base) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_hd3_at_low_frequency_is_the_static_cubic_over_the_loop():
    parameters = typical()
    parameters = replace(parameters, cubic=replace(parameters.cubic, pair_a3_per_v2=0.0))
    cubic = parameters.cubic
    loop = herdcm.loop_gain(parameters, 0.0)
    expected = abs(cubic.a3_per_v2) * 0.6 ** 2 / (4 * cubic.a1 ** 3) / abs(1 + loop)
    assert herdcm.hd3(parameters, frequency_hz=1.0) == pytest.approx(expected, rel=1e-6)


def test_hd3_follows_the_closed_loop_output_impedance_at_3f():
    parameters = typical()
    parameters = replace(parameters, cubic=replace(parameters.cubic, pair_a3_per_v2=0.0))
    ratio = herdcm.hd3(parameters, frequency_hz=2e6) / herdcm.hd3(parameters, frequency_hz=1.0)
    closed = [abs(herdcm.output_impedance(parameters, f) / (1 + herdcm.loop_gain(parameters, f))) for f in (6e6, 3.0)]
    assert ratio == pytest.approx(closed[0] / closed[1], rel=1e-9)
    assert herdcm.output_impedance(parameters, 0.0).real == pytest.approx(1 / parameters.stage_two.go_s)


def test_pair_cubic_alone_grows_with_frequency():
    # the loop leaves the pair an error of Vo / A(f), so its share rises 60 dB a decade before the loop closes
    parameters = typical()
    parameters = replace(parameters, cubic=replace(parameters.cubic, a3_per_v2=0.0))
    low, high = herdcm.hd3_dbc(parameters, frequency_hz=0.2e6), herdcm.hd3_dbc(parameters, frequency_hz=0.4e6)
    assert high - low == pytest.approx(60 * math.log10(2), abs=1.0)


def test_half_the_swing_lowers_hd3_by_12_db():
    parameters = typical()
    assert herdcm.hd3_dbc(parameters, output_vpp=0.6) == pytest.approx(herdcm.hd3_dbc(parameters) - 20 * math.log10(4))


def test_more_loop_gain_lowers_the_stage_two_share():
    base = typical()
    base = replace(base, cubic=replace(base.cubic, pair_a3_per_v2=0.0))
    faster = replace(base, stage_one=replace(base.stage_one, gm_s=2 * base.stage_one.gm_s))
    assert herdcm.hd3_dbc(faster) < herdcm.hd3_dbc(base) - 3


# static figures

def test_closed_loop_gain_and_offset():
    parameters = typical()
    network = parameters.network
    loop = herdcm.dc_gain(parameters) * network.rin_ohm / (network.rin_ohm + network.rf_ohm)
    assert herdcm.closed_loop_gain(parameters) == pytest.approx(network.rf_ohm / network.rin_ohm * loop / (1 + loop))
    pair_only = replace(parameters, mismatch=herdcm.Mismatch(pair_v=1e-3, load_v=0, driver_v=0, sink_v=0))
    assert herdcm.offset_sigma_v(pair_only) == pytest.approx(math.sqrt(2) * 1e-3)


def test_loop_noise_adds_the_network():
    parameters = typical()
    network = parameters.network
    four_kt = 4 * herdcm.BOLTZMANN * parameters.temperature_k
    quiet = replace(parameters, noise_v2_per_hz={"input pair": 0.0})
    resistors = math.sqrt(2 * four_kt * (network.rf_ohm + network.rf_ohm ** 2 / network.rin_ohm))
    assert herdcm.loop_noise_v_per_rthz(quiet) == pytest.approx(resistors / (network.rf_ohm / network.rin_ohm))


# command line

def test_intact_parameters_print_every_figure():
    result, figures = run(MODEL, CASES / "model_tt.json")
    assert result.returncode == 0, result.stderr
    for name in ("gain_db", "ugf_mhz", "pm_deg", "offset_mv", "noise_nv", "cm_error_mv", "hd3_dbc"):
        assert math.isfinite(figures[name])
    assert figures["gain_db"] == pytest.approx(67.45, abs=0.05)


@pytest.mark.parametrize(
    "name, fault",
    [
        ("model_truncated.json", "not JSON"),
        ("model_garbled.json", "could not convert"),
        ("model_missing_group.json", "'cubic' is missing"),
        ("model_negative.json", "a positive number is needed"),
        ("missing.json", "file not found"),
    ],
)
def test_bad_parameters_fail(name, fault):
    result, _ = run(MODEL, CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr
    assert fault in result.stderr


# model bench on recorded decks' outputs

RESISTOR_OHM_PER_SQUARE = 2000.0
MIM_F_PER_UM2 = 2e-15
VOLTAGES = {
    "vdd": 1.8, "inp": 0.9, "inn": 0.9, "outp": 0.9, "outn": 0.9, "xcore.vo1p": 0.95, "xcore.vo1n": 0.95,
    "xcore.xota_tail": 0.3, "ctl1": 0.8, "ctl2": 0.6, "xcore.xloop1_sense": 1.0, "xcore.xloop1_taila": 0.2,
    "xcore.xloop1_tailb": 0.2, "xcore.xloop2_sense": 1.0, "xcore.xloop2_taila": 0.2,
    "xcore.xloop2_tailb": 0.2, "xcore.xloop2_nmir": 0.58, "xcore.xloop2_sa1": 0.25, "xcore.xloop2_sb1": 0.25,
    "xcore.xota_sdp": 1.76, "xcore.xota_sdn": 1.76, "xcore.xota_sxp": 1.75, "xcore.xota_sxn": 1.75,
}
OPERATING = {
    "gm": {"x1": 4.5e-4, "x2": 4.5e-4, "x3": 2.6e-4, "x4": 2.6e-4, "x5": 3.7e-3, "x6": 3.7e-3,
           "x7": 2e-3, "x8": 2e-3, "x12": 1e-4, "x13": 1e-4, "x21": 2e-5, "x22": 2e-5, "x23": 3e-5, "x24": 3e-5},
    "gds": {"x1": 5e-6, "x2": 5e-6, "x3": 1e-6, "x4": 1e-6, "x5": 1e-4, "x6": 1e-4,
            "x7": 1.4e-5, "x8": 1.4e-5, "x14": 2e-7, "x15": 1e-7,
            "x21": 5e-7, "x22": 5e-7, "x23": 6e-7, "x24": 6e-7},
    "gmbs": {"x12": 2e-5, "x13": 2e-5, "x21": 5e-6, "x22": 5e-6, "x23": 7e-6, "x24": 7e-6},
    "cgg": 1e-14, "cgso": 1e-15, "cgdo": 1e-15, "cgd": -1e-16, "cdd": 2e-15, "css": 3e-15,
    "capbd": 4e-15, "capbs": 5e-15, "id": 3e-5,
}
A1, A3 = 1500.0, -8e7
PAIR_A3 = -14.0
NOISE_GAIN = 100.0


def square_ohm(model, length):
    width = 1.0 if model.endswith("res_high_po") else float(model.rsplit("_", 1)[1].replace("p", "."))
    return RESISTOR_OHM_PER_SQUARE * length / width


def setting_operating(wide):
    """Switched fingers on and switches closed as the setting has them, the rest off."""
    on, off = (1.0, 1e-12) if wide else (1e-12, 1.0)
    return {
        "gm": {"x51": 3.7e-3 * on, "x61": 3.7e-3 * on, "x71": 2e-3 * on, "x81": 2e-3 * on},
        "gds": {"x51": 1e-4 if wide else 1e-8, "x61": 1e-4 if wide else 1e-8, "x71": 1.4e-5 * on, "x81": 1.4e-5 * on,
                "x52": 2e-3 if wide else 5e-7, "x53": 2e-3 if wide else 5e-7,
                "x62": 2e-3 if wide else 5e-7, "x63": 2e-3 if wide else 5e-7,
                "x192": 6e-4 * off, "x193": 4e-4 * off, "x202": 6e-4 * off, "x203": 4e-4 * off,
                "x172": 5e-4 * off, "x173": 5e-4 * off, "x182": 5e-4 * off, "x183": 5e-4 * off},
    }, {"xcore.won": 1.8 * on if wide else 0.0}


def write_logs(directory, wide=None, ota=""):
    # stages: every probe the deck asks for, a schematic's inner nets as the extracted names
    operating, voltages = OPERATING, dict(VOLTAGES)
    if wide is not None:
        switched, levels = setting_operating(wide)
        operating = {key: dict(value, **switched.get(key, {})) if isinstance(value, dict) else value
                     for key, value in OPERATING.items()}
        voltages.update(levels)
    lines = []
    for expression in re.findall(r"^print (\S+)$", (directory / "stages.sp").read_text(), re.M):
        match = re.fullmatch(r"@m\.xcore\.(?:\w+\.)*?(x\d+)\.m\S+\[(\w+)\]", expression)
        if match:
            device, parameter = match.groups()
            table = operating[parameter]
            value = table.get(device, 1e-9) if isinstance(table, dict) else table
        else:
            node = re.fullmatch(r"v\((\S+)\)", expression).group(1)
            if node.startswith("xcore."):
                node = "xcore." + node[len("xcore."):].replace(".", "_")
            value = voltages.get(node, 0.9)
        lines.append(f"{expression} = {value:.6e}")
    lines += ["gain_low            =  6.000000e+01", "ugf                 =  4.999998e+07"]
    (directory / "stages.log").write_text("\n".join(lines) + "\n")

    frequency = np.logspace(3, 9, 241)
    gain = 1000 / (1 + 1j * frequency / 5e4)
    rows = [" frequency gain gain"] + [f" {f:.8e} {g.real:.8e} {g.imag:.8e}" for f, g in zip(frequency, gain)]
    (directory / "open_loop.txt").write_text("\n".join(rows) + "\n")

    # one device of each size, from the sheet figures above
    deck = (directory / "devices.sp").read_text()
    lines = []
    for index, model, size in re.findall(r"^XR(\d+) \S+ 0 0 (\S+) (.*)$", deck, re.M):
        length = float(re.search(r"l=(\S+)", size).group(1))
        lines.append(f"v(r{index})/(-i(vr{index})) = {square_ohm(model, length):.8e}")
    for index, width, length in re.findall(r"^XC(\d+) \S+ 0 \S+ w=(\S+) l=(\S+)$", deck, re.M):
        lines.append(f"imag(i(vc{index}))/(-2*pi*1e6) = {MIM_F_PER_UM2 * float(width) * float(length):.8e}")
    resistance = 20e3
    lines += [f"v(rn)/10n = {resistance:.8e}",
              f"onoise_spectrum = {math.sqrt(4 * herdcm.BOLTZMANN * 300.15 * resistance):.8e}"]
    (directory / "devices.log").write_text("\n".join(lines) + "\n")

    # noise: six devices of the core, one of the network
    core = "xcore." + ota
    shares = {f"onoise.m.{core}x1.msky130_fd_pr__nfet_01v8_lvt": 8e-7, f"onoise.m.{core}x2.msky130_fd_pr__nfet_01v8_lvt": 8e-7,
              f"onoise.m.{core}x3.msky130_fd_pr__pfet_01v8": 4e-7, f"onoise_r.{core}x19.x0.rbody": 1e-8,
              "onoise_r.xnet.xrinp.rbody": 2e-8, f"onoise.m.{core}x23.msky130_fd_pr__pfet_01v8": 1e-7,
              f"onoise_r.{core}x36.x0.rbody": 3e-8}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    lines = [f"{key} = {value:.8e}" for key, value in shares.items()]
    lines += [f"{key}.id = {value:.8e}" for key, value in shares.items() if ".m." in key]
    lines += [f"onoise_spectrum = {total:.8e}", f"inoise_spectrum = {total / NOISE_GAIN:.8e}"]
    (directory / "noise.log").write_text("\n".join(lines) + "\n")

    vout = np.linspace(-0.8, 0.8, 161)
    vin = vout / A1 - A3 / A1 ** 4 * vout ** 3
    rows = [" time vout vin vo1"] + [f" {t:.8e} {o:.8e} {i:.8e} {o / -25:.8e}"
                                     for t, o, i in zip(np.linspace(2e-6, 42e-6, 161), vout, vin)]
    (directory / "transfer.txt").write_text("\n".join(rows) + "\n")
    (directory / "transfer.log").write_text("No. of Data Rows : 161\n")

    vid = np.linspace(-0.1, 0.1, 101)
    di = 4.5e-4 * (vid + PAIR_A3 * vid ** 3)
    rows = [" v-sweep di"] + [f" {v:.8e} {i:.8e}" for v, i in zip(vid, di)]
    (directory / "pair.txt").write_text("\n".join(rows) + "\n")
    (directory / "pair.log").write_text("No. of Data Rows : 101\n")
    return total


def bench_folder(tmp_path, core, wide=None):
    (tmp_path / "cells.spice").write_text((CASES / core).read_text())
    (tmp_path / "models_global.spice").write_text(
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    (tmp_path / "header.spice").write_text(f"* tt\n.include {tmp_path / 'models_global.spice'}\n.temp 27\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="27")
    env.pop("SIGNOFF_WIDE", None)
    if wide is not None:
        env["SIGNOFF_WIDE"] = f"{wide:.1f}"

    # the first pass writes the decks and finds no output
    result, _ = run(BENCH, "--reuse", env=env)
    assert result.returncode == 1
    assert "stages.log is missing" in result.stderr
    total = write_logs(tmp_path, wide, "" if wide is None else "xota.")
    return tmp_path, env, total


@pytest.fixture
def bench_run(tmp_path):
    return bench_folder(tmp_path, "model_core.spice")


def test_bench_assembles_the_half_circuit(bench_run):
    directory, env, total = bench_run
    result, figures = run(BENCH, "--reuse", env=env)
    assert result.returncode == 0, result.stderr
    parameters = json.loads((directory / "parameters.json").read_text())

    # common-mode load, both sources on 28 kOhm: (gm + gds) / (1 + (gm + gmb + gds) Rs), gm negative for the cross pfet
    source = 2 * square_ohm("sky130_fd_pr__res_high_po_0p35", 2.45)
    assert source == pytest.approx(square_ohm("sky130_fd_pr__res_high_po_0p35", 4.9))
    diode = (2e-5 + 5e-7) / (1 + (2e-5 + 5e-6 + 5e-7) * source)
    cross = (6e-7 - 3e-5) / (1 + (3e-5 + 7e-6 + 6e-7) * source)
    tap = square_ohm("sky130_fd_pr__res_high_po_0p35", 270) + square_ohm("sky130_fd_pr__res_high_po_0p35", 108) / 2
    network = 3 * square_ohm("sky130_fd_pr__res_high_po", 60.4)
    go1 = 5e-6 + 1e-6 + diode + cross
    go2 = 1e-4 + 1.4e-5 + 1 / network + 1 / tap
    assert parameters["stage_one"]["gm_s"] == pytest.approx(4.5e-4)
    assert parameters["stage_one"]["go_s"] == pytest.approx(go1)
    assert parameters["stage_two"]["go_s"] == pytest.approx(go2)
    # loop two's Miller capacitor with the wire beside it on one half, and its series resistor
    assert parameters["stage_two"]["c_loop2_f"] == pytest.approx(MIM_F_PER_UM2 * 900 + 1e-14 / 2)
    assert parameters["stage_two"]["r_loop2_ohm"] == pytest.approx(square_ohm("sky130_fd_pr__res_high_po_0p35", 0.875))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.5e-4 / go1 * 3.7e-3 / go2))

    compensation = parameters["compensation"]
    assert compensation["cc_f"] == pytest.approx(MIM_F_PER_UM2 * 400)
    assert compensation["rz_ohm"] == pytest.approx(square_ohm("sky130_fd_pr__res_high_po_1p41", 2.5))
    # gate to drain of stage two, overlap less the intrinsic part, and the wire between vo1 and out
    assert compensation["cgd_f"] == pytest.approx(1.1e-15 + 1e-14)

    assert parameters["cubic"]["a1"] == pytest.approx(A1, rel=1e-9)
    assert parameters["cubic"]["a3_per_v2"] == pytest.approx(A3, rel=1e-6)
    assert parameters["cubic"]["pair_a3_per_v2"] == pytest.approx(PAIR_A3, rel=1e-6)
    assert figures["noise_nv"] == pytest.approx(total / NOISE_GAIN * 1e9, rel=1e-5)
    assert parameters["noise_v2_per_hz"]["input pair"] == pytest.approx(2 * (8e-7 / NOISE_GAIN) ** 2, rel=1e-6)
    assert parameters["noise_v2_per_hz"]["common-mode loads"] == pytest.approx((1e-7 / NOISE_GAIN) ** 2, rel=1e-6)
    assert parameters["noise_v2_per_hz"]["common-mode load resistors"] == pytest.approx((3e-8 / NOISE_GAIN) ** 2, rel=1e-6)
    # mirror outputs 0.4 V and 20 mV from their references, over both split pairs degenerated by 21 kOhm
    split = square_ohm("sky130_fd_pr__res_high_po_0p35", 3.675)
    gm_sense = 2 * 1e-4 / (1 + (1e-4 + 2e-5 + 1e-9) * split)
    assert figures["cm_error_mv"] == pytest.approx((2e-7 * 0.4 - 1e-7 * 0.02) / gm_sense * 1e3, rel=1e-5)
    assert figures["offset_mv"] > math.sqrt(2) * 5.456e-3 / math.sqrt(20) * 1e3
    assert figures["transistor_ugf_mhz"] == pytest.approx(50.0, rel=1e-5)
    assert figures["ugf_error_pct"] == pytest.approx(abs(figures["ugf_mhz"] / 50.0 - 1) * 100, rel=1e-4)
    assert figures["resistor_noise_ratio"] == pytest.approx(1, rel=1e-6)


@pytest.mark.parametrize("wide", [0, 1])
def test_bench_takes_the_switched_parts_of_its_setting(tmp_path, wide):
    directory, env, _ = bench_folder(tmp_path, "model_core_wide.spice", wide)
    assert (directory / "stages.sp").read_text().count(f".param wide={wide}\n") == 1
    assert ".param wide=" not in (directory / "stages.sp").read_text().replace(f".param wide={wide}\n", "")
    result, figures = run(BENCH, "--reuse", env=env)
    assert result.returncode == 0, result.stderr
    parameters = json.loads((directory / "parameters.json").read_text())
    stages = json.loads((directory / "stages.json").read_text())

    # stage two and the sinks doubled in the wide setting, a missed finger is a factor of 2
    assert parameters["stage_two"]["gm_s"] == pytest.approx(3.7e-3 * (1 + wide))
    assert figures["gm2_ms"] == pytest.approx(3.7 * (1 + wide))
    assert parameters["stage_two"]["gm_sink_s"] == pytest.approx(2e-3 * (1 + wide))
    # parked fingers still load the output, and their open gate switches the first stage
    assert stages["stage_two"]["go_driver_s"] == pytest.approx(1e-4 * (1 + wide) + 1e-8 * (1 - wide))
    assert stages["stage_one"]["go_gate_switch_s"] == pytest.approx(1e-9 if wide else 1e-6)

    # nulling resistor with its section shorted by the switch, and the switched capacitor
    fixed = square_ohm("sky130_fd_pr__res_high_po_1p41", 2.5)
    section = square_ohm("sky130_fd_pr__res_high_po_1p41", 6)
    compensation = parameters["compensation"]
    assert compensation["cc_f"] == pytest.approx(MIM_F_PER_UM2 * 324)
    if wide:
        assert compensation["rz_ohm"] == pytest.approx(fixed + section, rel=1e-6)
        assert compensation["cs_f"] == 0
        assert stages["stage_two"]["c_parked_miller_f"] > 0
    else:
        assert compensation["rz_ohm"] == pytest.approx(fixed + 1 / (1 / section + 1e-3))
        assert compensation["cs_f"] == pytest.approx(MIM_F_PER_UM2 * 81)
        assert compensation["rs_ohm"] == pytest.approx(1e3)
        assert stages["stage_two"]["c_parked_miller_f"] == 0
    assert compensation["cz_f"] > 0
    assert figures["cc_pf"] == pytest.approx((compensation["cc_f"] + compensation["cs_f"]) * 1e12)
    assert parameters["noise_v2_per_hz"]["common-mode load resistors"] == pytest.approx((3e-8 / NOISE_GAIN) ** 2, rel=1e-6)


def test_switches_are_not_taken_for_the_amplifier():
    roles = netlist.find_roles(netlist.read_cell(CASES / "model_core_wide.spice", "herdcm_core"))
    names = {role: [device.name for device in roles["p"][role]]
             for role in ("pair", "load", "driver", "sink", "driver_switched", "sink_switched", "driver_switch", "rz_switch")}
    assert names == {"pair": ["xota.x1"], "load": ["xota.x3"], "driver": ["xota.x5"], "sink": ["xota.x7"],
                     "driver_switched": ["xota.x51"], "sink_switched": ["xota.x71"],
                     "driver_switch": ["xota.x52", "xota.x53"], "rz_switch": ["xota.x192", "xota.x193"]}
    assert [device.name for device in roles["tail"]] == ["xota.x9"]
    assert [device.name for device in roles["tail_switched"]] == ["xota.x91"]
    assert roles["setting"] == ("won", "woff")


def test_schematic_nets_keep_their_simulation_path():
    core = netlist.read_cell(CASES / "model_core_wide.spice", "herdcm_core")
    assert core.paths["xota_tail"] == "xota.tail"
    assert "vo1p" not in core.paths
    driver = next(device for device in core.mos if device.name == "xota.x5")
    assert driver.probe("xcore") == "@m.xcore.xota.x5.msky130_fd_pr__pfet_01v8"


def test_bench_refuses_a_setting_that_the_core_does_not_hold(tmp_path):
    directory, env, _ = bench_folder(tmp_path, "model_core_wide.spice", 1)
    garble(directory / "stages.log", r"^v\(xcore\.won\) = .*$", "v(xcore.won) = 0.000000e+00")
    result, _ = run(BENCH, "--reuse", env=env)
    assert result.returncode == 1
    assert "won sits at 0.00 VDD in the setting wide=1" in result.stderr


@pytest.mark.parametrize("core, setting, fault", [
    ("model_core_wide.spice", "0.5", "SIGNOFF_WIDE is '0.5', 0 or 1 expected"),
    ("model_core.spice", "1.0", "herdcm_core has no WIDE port"),
])
def test_bench_fails_on_a_bad_setting(tmp_path, core, setting, fault):
    directory, env, _ = bench_folder(tmp_path, core)
    result, _ = run(BENCH, "--reuse", env=dict(env, SIGNOFF_WIDE=setting))
    assert result.returncode == 1
    assert fault in result.stderr


def cut(path, fraction=0.5):
    text = path.read_text()
    path.write_text(text[: int(len(text) * fraction)])


def garble(path, pattern, replacement):
    text = path.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.M)
    assert changed != text
    path.write_text(changed)


@pytest.mark.parametrize(
    "damage, fault",
    [
        (lambda d: (d / "noise.log").unlink(), "noise.log is missing"),
        (lambda d: (d / "transfer.txt").unlink(), "transfer.txt: file not found"),
        (lambda d: (d / "pair.txt").unlink(), "pair.txt: file not found"),
        (lambda d: cut(d / "stages.log"), "not printed"),
        (lambda d: cut(d / "transfer.txt", 0.7), "truncated"),
        (lambda d: cut(d / "open_loop.txt", 0.02), "open_loop.txt: last row has no line end"),
        (lambda d: garble(d / "devices.log", r"= (\d)\.", r"= \1x."), "not printed"),
        (lambda d: garble(d / "transfer.txt", r"^ (2\.00000000e-06) (\S+)", r" \1 1.2.3"), "not a number"),
        (lambda d: garble(d / "stages.log", r"^ugf .*$", "ugf = 3.1e7"), "the measure says"),
        (lambda d: garble(d / "noise.log", r"^onoise.m.xcore.x3\S+ = .*\n", ""), "do not add up"),
        (lambda d: garble(d / "stages.log", r"^gain_low.*$", "Error: no such vector gain_low"), "no such vector"),
        (lambda d: garble(d / "cells.spice", r"^X5 .*\n", ""), "stage-two driver"),
        (lambda d: garble(d / "cells.spice", r"^X22 .*\n", ""), "no pfet_01v8 with gate vo1n and drain or source on vo1n"),
        (lambda d: garble(d / "cells.spice", r"^X23 .*\n", ""), "common-mode load cross pfet, half p"),
        (lambda d: garble(d / "cells.spice", r"^X36 .*\n", ""), "from xota_sdp to vdd (common-mode load diode source"),
        (lambda d: garble(d / "cells.spice", r" xota_sxn VDD ", " VDD VDD "), "common-mode load cross pfet of half n has its source on vdd"),
        (lambda d: garble(d / "cells.spice", r"^X41 .*\n", ""), "from xloop2_milp to ctl2 (loop-two Miller resistor)"),
        (lambda d: garble(d / "cells.spice", r"^X33 .*\n", ""), "between xloop2_milp and outp"),
        (lambda d: garble(d / "cells.spice", r"^X44 .*\n", ""), "from xloop2_sb1 to a tail (loop-two split pair"),
    ],
)
def test_bench_fails_on_bad_output(bench_run, damage, fault):
    directory, env, _ = bench_run
    damage(directory)
    result, _ = run(BENCH, "--reuse", env=env)
    assert result.returncode == 1
    assert result.stdout == ""
    assert fault in result.stderr


def test_bench_needs_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result, _ = run(BENCH, env=env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
