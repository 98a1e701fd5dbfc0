#!/usr/bin/env python3
"""herdcm as its differential half circuit in the gain-2 loop.

Conductances and capacitances are those of one half, gains, cubics and noise
are differential, and every name carries its SI unit.
"""
import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
SWING_V = 1.2
HD3_FREQUENCY_HZ = 2e6

# noise groups, every res_high_po of the bench falling in one of the resistor groups
TRANSISTOR_GROUPS = ("input pair", "stage-one loads", "common-mode loads", "stage-one tail", "stage two", "loop one",
                     "loop two", "setting switches", "test mux")
RESISTOR_GROUPS = ("nulling resistor", "common-mode load resistors", "loop-one resistors", "loop-two resistors",
                   "gain-2 network", "test mux resistors")
NOISE_GROUPS = TRANSISTOR_GROUPS + RESISTOR_GROUPS + ("other",)


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class StageOne:
    gm_s: float
    go_s: float
    c_f: float
    gm_load_s: float


@dataclass(frozen=True)
class StageTwo:
    """c_f excludes loop two's Miller capacitor, which reaches the output as its own
    branch c_loop2_f in series with r_loop2_ohm to CTL2, an AC ground for the half circuit.
    """
    gm_s: float
    go_s: float
    c_f: float
    gm_sink_s: float
    c_loop2_f: float
    r_loop2_ohm: float


@dataclass(frozen=True)
class Compensation:
    """Miller branch of one half, Cgd in parallel with Rz in series with the capacitors.

    cc_f is the fixed capacitor at the nulling resistor's far end, and cs_f the
    switched one beside it, with its switch's rs_ohm in series. A setting that
    leaves the switch open has cs_f = 0. cz_f is the capacitance to ground of
    the switches inside the network, lumped at the nulling resistor's far end.
    """
    cc_f: float
    cgd_f: float
    rz_ohm: float
    cs_f: float = 0.0
    rs_ohm: float = 0.0
    cz_f: float = 0.0


@dataclass(frozen=True)
class Network:
    rin_ohm: float
    rf_ohm: float
    cin_f: float


@dataclass(frozen=True)
class Cubic:
    """Static cubics, differential.

    a1 and a3_per_v2 give vout = a1 vin + a3 vin^3 of the amplifier in the
    gain-2 loop at DC, where the input pair barely moves and stage two sets a3.
    pair_a3_per_v2 is the input pair's own, its differential current over its
    linear term, i = gm1 (vin + pair_a3 vin^3).
    """
    a1: float
    a3_per_v2: float
    pair_a3_per_v2: float


@dataclass(frozen=True)
class Mismatch:
    """Threshold sigma of one device of each pair, from the kit's Pelgrom coefficients."""
    pair_v: float
    load_v: float
    driver_v: float
    sink_v: float


@dataclass(frozen=True)
class CommonMode:
    """Loop two at its operating point.

    error_current_a is what the mirror OTA's outputs disagree by at CTL2 when
    its inputs balance, from their drain voltages and output conductances.
    gm_sense_s is the transconductance from the output common mode to CTL2,
    the split pairs' source resistors included.
    """
    error_current_a: float
    gm_sense_s: float


@dataclass(frozen=True)
class Parameters:
    stage_one: StageOne
    stage_two: StageTwo
    compensation: Compensation
    network: Network
    cubic: Cubic
    mismatch: Mismatch
    common_mode: CommonMode
    temperature_k: float
    noise_v2_per_hz: dict = field(default_factory=dict)


# parameters from and to JSON

def from_dict(data):
    try:
        values = {}
        for item in fields(Parameters):
            if item.name not in data:
                raise ModelError(f"parameter group '{item.name}' is missing")
            group = data[item.name]
            if item.type is float:
                values[item.name] = float(group)
            elif item.type is dict:
                values[item.name] = {key: float(value) for key, value in group.items()}
            else:
                values[item.name] = item.type(**{key: float(value) for key, value in group.items()})
        parameters = Parameters(**values)
    except (TypeError, ValueError, AttributeError) as error:
        raise ModelError(f"parameters: {error}") from None
    check(parameters)
    return parameters


def to_dict(parameters):
    return asdict(parameters)


# the branches may be absent or undamped
MAY_BE_ZERO = ("c_loop2_f", "r_loop2_ohm", "cs_f", "rs_ohm", "cz_f")


def check(parameters):
    for group in (parameters.stage_one, parameters.stage_two, parameters.compensation, parameters.network):
        for item in fields(group):
            value = getattr(group, item.name)
            if item.name in MAY_BE_ZERO:
                if not math.isfinite(value) or value < 0:
                    raise ModelError(f"{type(group).__name__}.{item.name} = {value}, a number of 0 or more is needed")
            elif not math.isfinite(value) or value <= 0:
                raise ModelError(f"{type(group).__name__}.{item.name} = {value}, a positive number is needed")
    for value in asdict(parameters.cubic).values():
        if not math.isfinite(value):
            raise ModelError("the static cubic is not finite")
    if parameters.cubic.a1 <= 0:
        raise ModelError("the static cubic has no positive linear gain")
    for key, value in parameters.noise_v2_per_hz.items():
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"noise of {key} is {value}")


# small signal

def degenerated_load_s(gm_s, gds_s, rs_ohm, gmb_s=0.0, cross=False):
    """Conductance that a pfet with rs_ohm in its source puts on its drain.

    Diode-connected it is (gm + gds) / (1 + (gm + gmb + gds) Rs). Cross-coupled,
    its gate on the other half's node, the gate moves against the drain and gm
    changes sign, (gds - gm) / (1 + (gm + gmb + gds) Rs). gmb counts because the
    body sits on VDD while the source moves.
    """
    drive = gds_s - gm_s if cross else gds_s + gm_s
    return drive / (1 + (gm_s + gmb_s + gds_s) * rs_ohm)


def degenerated_gm_s(gm_s, gds_s, rs_ohm, gmb_s=0.0):
    """Transconductance of a pair device with rs_ohm between its source and the shared tail."""
    return gm_s / (1 + (gm_s + gmb_s + gds_s) * rs_ohm)


def miller_c_f(parameters):
    """Capacitance of the Miller branch well below its zero, both capacitors together."""
    c = parameters.compensation
    return c.cc_f + c.cs_f


def miller_branch(parameters, s):
    """The Miller branch as a pi network, the bridge Y between the nodes and its shunt at each.

    Rz joins node 1 to the middle node, which has Cz to ground and
    Yc = s Cc + s Cs / (1 + s Rs Cs) to the output. Without Cz the shunts
    vanish and Y = s Cgd + Yc / (1 + Rz Yc).
    """
    c = parameters.compensation
    capacitors = s * c.cc_f + s * c.cs_f / (1 + s * c.rs_ohm * c.cs_f)
    middle = s * c.cz_f
    total = 1 + c.rz_ohm * (capacitors + middle)
    return s * c.cgd_f + capacitors / total, middle / total, c.rz_ohm * capacitors * middle / total


def miller_admittance(parameters, s):
    return miller_branch(parameters, s)[0]


def loop2_admittance(parameters, s):
    two = parameters.stage_two
    return s * two.c_loop2_f / (1 + s * two.r_loop2_ohm * two.c_loop2_f)


def node_admittances(parameters, s):
    """G1 and G2 of the two nodes, with the Miller branch's shunts and, in G2, loop two's Miller branch."""
    one, two = parameters.stage_one, parameters.stage_two
    _, shunt_one, shunt_two = miller_branch(parameters, s)
    g1 = one.go_s + s * one.c_f + shunt_one
    g2 = two.go_s + s * two.c_f + loop2_admittance(parameters, s) + shunt_two
    return g1, g2


def open_loop(parameters, frequency_hz):
    """vout / vin of the half circuit from its two node equations.

    Node 1: gm1 vin + G1 v1 + Y (v1 - vo) = 0
    Node 2: gm2 v1 + G2 vo + Y (vo - v1) = 0
    with the Miller branch's bridge Y, G1 = go1 + s C1 and G2 = go2 + s C2 +
    s Cl / (1 + s Rl Cl), each with its shunt from the branch, which gives
    A = gm1 (gm2 - Y) / (G1 G2 + Y (G1 + G2 + gm2)).
    """
    one, two = parameters.stage_one, parameters.stage_two
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    y = miller_admittance(parameters, s)
    g1, g2 = node_admittances(parameters, s)
    return one.gm_s * (two.gm_s - y) / (g1 * g2 + y * (g1 + g2 + two.gm_s))


def polynomials(parameters):
    """Numerator and denominator of A(s) in rising powers of s.

    With Nc / Dc = Yc, Nc = s (Cc + Cs) + s^2 Rs Cc Cs and Dc = 1 + s Rs Cs,
    the branch has T = Dc + Rz Nc + s Rz Cz Dc, and over T its bridge is
    s Cgd T + Nc, its shunts s Cz Dc and s Rz Cz Nc. T divides the
    denominator, and without Cz it is 1 + s Rz Cc.
    """
    one, two, c = parameters.stage_one, parameters.stage_two, parameters.compensation
    P = np.polynomial.Polynomial
    # s in units of 100 Mrad/s, so that the division below stays exact
    unit = 1e8
    cc, cs, cz, cgd, c1, c2, cl = (value * unit for value in (c.cc_f, c.cs_f, c.cz_f, c.cgd_f, one.c_f, two.c_f, two.c_loop2_f))
    nc = P([0, cc + cs, c.rs_ohm * cc * cs])
    dc = P([1, c.rs_ohm * cs])
    tau = dc + c.rz_ohm * nc + P([0, c.rz_ohm * cz]) * dc
    y_tau = P([0, cgd]) * tau + nc
    tau_loop2 = P([1, two.r_loop2_ohm * cl])
    g1 = P([one.go_s, c1]) * tau + P([0, cz]) * dc
    g2 = (P([two.go_s, c2]) * tau_loop2 + P([0, cl])) * tau + P([0, c.rz_ohm * cz]) * nc * tau_loop2
    numerator = one.gm_s * (two.gm_s * tau - y_tau) * tau_loop2
    denominator, _ = divmod(g1 * g2 + y_tau * (g1 * tau_loop2 + g2 + two.gm_s * tau * tau_loop2), tau)
    # with Rl = 0 or without the switched capacitor the top coefficients vanish and would leave roots at infinity
    numerator, denominator = numerator.trim(), denominator.trim()
    scale = unit ** np.arange(max(len(numerator.coef), len(denominator.coef)))
    return P(numerator.coef / scale[:len(numerator.coef)]), P(denominator.coef / scale[:len(denominator.coef)])


def poles_hz(parameters):
    """Magnitudes of the poles, lowest first."""
    _, denominator = polynomials(parameters)
    return np.sort(np.abs(denominator.roots())) / (2 * np.pi)


def dc_gain(parameters):
    one, two = parameters.stage_one, parameters.stage_two
    return (one.gm_s / one.go_s) * (two.gm_s / two.go_s)


def lumped_output_c_f(parameters):
    two = parameters.stage_two
    return two.c_f + two.c_loop2_f


def miller_pole_hz(parameters):
    """Textbook estimate, with loop two's Miller capacitor lumped into C2 and its resistor left out."""
    one, two, c = parameters.stage_one, parameters.stage_two, parameters.compensation
    cm = miller_c_f(parameters) + c.cgd_f
    c2 = lumped_output_c_f(parameters)
    b1 = two.go_s * (one.c_f + cm) + one.go_s * (c2 + cm) + two.gm_s * cm
    return one.go_s * two.go_s / b1 / (2 * np.pi)


def ugf_estimate_hz(parameters):
    c = parameters.compensation
    return parameters.stage_one.gm_s / (miller_c_f(parameters) + c.cgd_f) / (2 * np.pi)


def second_pole_hz(parameters):
    """Textbook estimate, with loop two's Miller capacitor lumped into C2 and its resistor left out."""
    one, two, c = parameters.stage_one, parameters.stage_two, parameters.compensation
    cm = miller_c_f(parameters) + c.cgd_f
    c2 = lumped_output_c_f(parameters)
    return two.gm_s * cm / (one.c_f * c2 + cm * (one.c_f + c2)) / (2 * np.pi)


def nulling_zero_hz(parameters):
    """Left half plane for a positive result, where Rz is above 1/gm2, the switch's own resistance left out."""
    c = parameters.compensation
    offset = c.rz_ohm - 1 / parameters.stage_two.gm_s
    return math.inf if offset == 0 else 1 / (miller_c_f(parameters) * offset) / (2 * np.pi)


def feedback(parameters, frequency_hz):
    n = parameters.network
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return (1 / n.rf_ohm) / (1 / n.rin_ohm + 1 / n.rf_ohm + s * n.cin_f)


def loop_gain(parameters, frequency_hz):
    return feedback(parameters, frequency_hz) * open_loop(parameters, frequency_hz)


def crossover_hz(response, start_hz=1.0, stop_hz=1e11):
    grid = np.logspace(np.log10(start_hz), np.log10(stop_hz), 2001)
    magnitude = np.abs(response(grid))
    if magnitude[0] < 1:
        raise ModelError("gain is below 1 at the lowest frequency, no crossover")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ModelError(f"gain stays above 1 up to {stop_hz:.3g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(response(middle)) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_deg(response, frequency_hz, start_hz=1.0):
    # phase traced from low frequency, so it may run past -180 deg
    grid = np.logspace(np.log10(start_hz), np.log10(frequency_hz), 4001)
    return float(np.degrees(np.unwrap(np.angle(response(grid))))[-1])


def ugf_hz(parameters):
    return crossover_hz(lambda f: open_loop(parameters, f))


def phase_margin_deg(parameters):
    response = lambda f: loop_gain(parameters, f)  # noqa: E731
    return 180 + phase_deg(response, crossover_hz(response))


def closed_loop_gain(parameters, frequency_hz=0.0):
    n = parameters.network
    loop = loop_gain(parameters, frequency_hz)
    return abs(n.rf_ohm / n.rin_ohm * loop / (1 + loop))


# static figures

def offset_sigma_v(parameters):
    """Input-referred offset sigma, each pair's threshold difference referred to the input."""
    one, two, m = parameters.stage_one, parameters.stage_two, parameters.mismatch
    first_stage_gain = one.gm_s / one.go_s
    variance = m.pair_v ** 2 + (one.gm_load_s / one.gm_s * m.load_v) ** 2
    variance += (m.driver_v ** 2 + (two.gm_sink_s / two.gm_s * m.sink_v) ** 2) / first_stage_gain ** 2
    return math.sqrt(2 * variance)


def cm_error_v(parameters):
    """Output common mode less REF2, the loop-two error that stands its mirror OTA off balance."""
    cm = parameters.common_mode
    return abs(cm.error_current_a / cm.gm_sense_s)


def noise_v_per_rthz(parameters, groups=None):
    parts = parameters.noise_v2_per_hz
    return math.sqrt(sum(value for key, value in parts.items() if groups is None or key in groups))


def loop_noise_v_per_rthz(parameters):
    """Input-referred noise of the closed gain-2 loop, the network's own thermal noise added."""
    n = parameters.network
    four_kt = 4 * BOLTZMANN * parameters.temperature_k
    gain = n.rf_ohm / n.rin_ohm
    output = noise_v_per_rthz(parameters) ** 2 * (1 + gain) ** 2
    output += 2 * four_kt * (n.rf_ohm + n.rf_ohm ** 2 / n.rin_ohm)
    return math.sqrt(output) / gain


def output_impedance(parameters, frequency_hz):
    """Open-loop output impedance, the input held, from the same two node equations."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    y = miller_admittance(parameters, s)
    g1, g2 = node_admittances(parameters, s)
    return (g1 + y) / (g1 * g2 + y * (g1 + g2 + parameters.stage_two.gm_s))


def hd3(parameters, output_vpp=SWING_V, frequency_hz=HD3_FREQUENCY_HZ):
    """Third harmonic over the fundamental in the gain-2 loop, for a peak output Vo.

    Stage two: the static cubic taken as a current at the output node,
    go2 a3 Vo^3 / (4 a1^3), into the closed loop's output impedance at 3f,
    Zout / (1 + T). At DC this is the familiar a3 Vo^2 / (4 a1^3 (1 + T)).
    Input pair: its cubic at the error the loop leaves at f, vid = Vo / A(f),
    is an input pair_a3 vid^3 / 4 at 3f, which reaches the output as A / (1 + T).
    The two add as phasors.
    """
    cubic = parameters.cubic
    peak = output_vpp / 2
    frequency = np.asarray(frequency_hz, dtype=float)
    harmonic = 3 * frequency
    closed = 1 / (1 + loop_gain(parameters, harmonic))
    stage_two = parameters.stage_two.go_s * cubic.a3_per_v2 * peak ** 3 / (4 * cubic.a1 ** 3) \
        * output_impedance(parameters, harmonic) * closed
    error = peak / open_loop(parameters, frequency)
    pair = cubic.pair_a3_per_v2 * error ** 3 / 4 * open_loop(parameters, harmonic) * closed
    return np.abs(stage_two + pair) / peak


def hd3_dbc(parameters, output_vpp=SWING_V, frequency_hz=HD3_FREQUENCY_HZ):
    return 20 * np.log10(hd3(parameters, output_vpp, frequency_hz))


def group_noise(shares, gain, group_of):
    """Input-referred noise power of each group at the noise frequency.

    shares holds each device's output noise density in V/rtHz, keyed by its
    .noise name; group_of names the group of a device.
    """
    if not math.isfinite(gain) or gain <= 0:
        raise ModelError(f"noise gain {gain} is not positive")
    groups = {name: 0.0 for name in NOISE_GROUPS}
    for device, density in shares.items():
        groups[group_of(device)] += (density / gain) ** 2
    return groups


def figures(parameters):
    check(parameters)
    return {
        "gain_db": 20 * math.log10(dc_gain(parameters)),
        "ugf_mhz": ugf_hz(parameters) / 1e6,
        "pm_deg": phase_margin_deg(parameters),
        "offset_mv": offset_sigma_v(parameters) * 1e3,
        "noise_nv": noise_v_per_rthz(parameters) * 1e9,
        "cm_error_mv": cm_error_v(parameters) * 1e3,
        "hd3_dbc": float(hd3_dbc(parameters)),
        "closed_loop_gain": closed_loop_gain(parameters),
        "resistor_noise_nv": noise_v_per_rthz(parameters, RESISTOR_GROUPS) * 1e9,
        "loop_noise_nv": loop_noise_v_per_rthz(parameters) * 1e9,
        "miller_pole_khz": miller_pole_hz(parameters) / 1e3,
        "ugf_estimate_mhz": ugf_estimate_hz(parameters) / 1e6,
        "second_pole_mhz": second_pole_hz(parameters) / 1e6,
        "nulling_zero_mhz": nulling_zero_hz(parameters) / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="herdcm model figures from a parameter file.")
    parser.add_argument("parameters", help="JSON file as written by the model bench (parameters.json)")
    args = parser.parse_args(argv)
    try:
        try:
            with open(args.parameters, encoding="utf-8") as handle:
                data = json.load(handle)
        except FileNotFoundError:
            raise ModelError("file not found") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError("not a parameter table")
        values = figures(from_dict(data))
    except ModelError as error:
        print(f"herdcm model: {args.parameters}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
