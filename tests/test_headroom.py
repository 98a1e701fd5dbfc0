import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402

NAMES = headroom.FIGURES
SHIFTS = ("-0.1", "0.0", "0.1")


def line(corner, shift, values):
    return f"headroom {corner} cm_shift={shift}: " + ", ".join(f"{name}={value}" for name, value in zip(NAMES, values))


def flat(corner, value=300, shifts=SHIFTS, **changes):
    values = [changes.get(name, value) for name in NAMES]
    return "\n".join(line(corner, shift, values) for shift in shifts)


def test_the_bench_prints_every_group_in_order():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    printed = next(line for line in deck.splitlines() if line.startswith("print "))
    assert tuple(printed.split()[1:]) == NAMES


def test_bench_prints_every_group():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    printed = [text for text in deck.splitlines() if text.startswith("print ")]
    assert len(printed) == 1
    assert tuple(printed[0].split()[1:]) == NAMES
    for device in ("xm3", "xm4", "xm5", "xm6", "xloop1.xmos", "xloop1.xmno", "xloop2.xmos", "xloop2.xmno"):
        assert f".{device}.m" in deck
    for loop in ("xloop1", "xloop2"):
        for device in ("xma1", "xma2", "xmb1", "xmb2"):
            assert f"{loop}.{device}.m" in deck


def test_least_over_the_shifts_in_either_order():
    rows = [
        [54, 400, 700, 830, 663, 14, 460, 197, 214, 222, 738, 545],
        [109, 346, 690, 835, 660, 20, 458, 194, 214, 225, 737, 545],
        [165, 288, 680, 831, 670, 15, 459, 192, 210, 221, 739, 540],
    ]
    text = "\n".join(line("ss_cold", shift, values) for shift, values in zip(SHIFTS, rows))
    worst = headroom.parse(text, "ss_cold")
    assert worst == dict(zip(NAMES, [54, 288, 680, 830, 660, 14, 458, 192, 210, 221, 737, 540]))
    reverse = headroom.parse("\n".join(reversed(text.splitlines())), "ss_cold")
    assert reverse == worst


def test_negative_margin_is_kept():
    assert headroom.parse(flat("tt", tail_mv=-5), "tt")["tail_mv"] == -5


def test_other_corner_is_ignored():
    with pytest.raises(ValueError, match="ss_cold"):
        headroom.parse(flat("tt"), "ss_cold")
    text = flat("tt", 400) + "\n" + flat("ss_cold", 100)
    assert headroom.parse(text, "tt")["pair_mv"] == 400


def test_missing_shift_fails():
    with pytest.raises(ValueError, match="expected cm_shift"):
        headroom.parse(flat("tt", shifts=("-0.1", "0.1")), "tt")


def test_repeated_shift_fails():
    text = flat("tt") + "\n" + line("tt", "0.1", [300] * len(NAMES))
    with pytest.raises(ValueError, match="read twice"):
        headroom.parse(text, "tt")


def test_stray_shift_fails():
    with pytest.raises(ValueError, match="expected cm_shift"):
        headroom.parse(flat("tt", shifts=("-0.1", "0.0", "0.1", "0.2")), "tt")


@pytest.mark.parametrize("name", ["tail_mv", "load_mv", "loop1_output_mv", "replica_source_mv"])
def test_missing_figure_fails(name):
    text = "\n".join(
        f"headroom tt cm_shift={shift}: " + ", ".join(f"{other}=300" for other in NAMES if other != name) for shift in SHIFTS
    )
    with pytest.raises(ValueError, match=name):
        headroom.parse(text, "tt")


@pytest.mark.parametrize("reading", ["nan", "abc", ""])
def test_unreadable_figure_fails(reading):
    text = flat("tt").replace("loop2_pair_mv=300", f"loop2_pair_mv={reading}", 1)
    with pytest.raises(ValueError, match="loop2_pair_mv"):
        headroom.parse(text, "tt")


def test_simulator_error_on_a_shift_fails():
    text = flat("tt", shifts=("-0.1", "0.1")) + "\nheadroom tt cm_shift=0.0: ngspice: Error: no such vector"
    with pytest.raises(ValueError, match="cannot read"):
        headroom.parse(text, "tt")


def test_shortfall_is_listed_in_either_order():
    low = dict(zip(NAMES, [300] * len(NAMES)), load_mv=40, loop2_pair_mv=12)
    rows = [("tt", dict(zip(NAMES, [300] * len(NAMES)))), ("ss_cold", low)]
    for order in (rows, rows[::-1]):
        lines, short = headroom.report(order, 50)
        listed = [text for text in lines if text.startswith("headroom:")]
        assert sorted(listed) == [
            "headroom: load_mv at ss_cold has 40.0 mV, below 50 mV",
            "headroom: loop2_pair_mv at ss_cold has 12.0 mV, below 50 mV",
        ]
        assert not short


def test_least_option_moves_the_list():
    rows = [("tt", dict(zip(NAMES, [300] * len(NAMES)), sink_mv=120))]
    assert not [text for text in headroom.report(rows, 50)[0] if text.startswith("headroom:")]
    listed = [text for text in headroom.report(rows, 150)[0] if text.startswith("headroom:")]
    assert listed == ["headroom: sink_mv at tt has 120.0 mV, below 150 mV"]


@pytest.mark.parametrize("value", [0, -3])
def test_vds_at_or_below_vdsat_fails(value):
    rows = [("ff_cold", dict(zip(NAMES, [300] * len(NAMES)), stage2_mv=value))]
    lines, short = headroom.report(rows, 50)
    assert short
    assert f"headroom: stage2_mv at ff_cold has VDS at or below VDSAT ({value:.1f} mV)" in lines


def test_table_lists_every_corner_and_group():
    rows = [("tt", dict(zip(NAMES, range(100, 100 + len(NAMES))))), ("ss_cold", dict(zip(NAMES, [300] * len(NAMES))))]
    lines, _ = headroom.report(rows, 50)
    assert lines[0] == "| corner | " + " | ".join(NAMES) + " |"
    assert lines[2] == "| tt | " + " | ".join(str(value) for value in range(100, 100 + len(NAMES))) + " |"
    assert lines[3].startswith("| ss_cold | 300 |")
    assert len(lines) == 4
