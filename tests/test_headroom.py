import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402

NAMES = headroom.FIGURES


def line(corner, shift, values):
    return f"headroom {corner} cm_shift={shift}: " + ", ".join(f"{name}={value}" for name, value in zip(NAMES, values))


def test_least_over_the_shifts_in_either_order():
    text = "\n".join(
        [
            line("ss_cold", "-0.1", [54, 400, 14, 214, 663, 545]),
            line("ss_cold", "0.0", [109, 346, 20, 214, 660, 545]),
            line("ss_cold", "0.1", [165, 288, 15, 210, 670, 540]),
        ]
    )
    worst = headroom.parse(text, "ss_cold")
    assert worst == {"tail_mv": 54, "pair_mv": 288, "loop1_tail_mv": 14, "loop2_tail_mv": 210, "sink_mv": 660, "replica_source_mv": 540}
    reverse = headroom.parse("\n".join(reversed(text.splitlines())), "ss_cold")
    assert reverse == worst


def test_negative_margin_is_kept():
    text = "\n".join(line("tt", shift, [-5, 1, 1, 1, 1, 1]) for shift in ("-0.1", "0.0", "0.1"))
    assert headroom.parse(text, "tt")["tail_mv"] == -5


def test_other_corner_is_ignored():
    text = "\n".join(line("tt", shift, [1, 1, 1, 1, 1, 1]) for shift in ("-0.1", "0.0", "0.1"))
    with pytest.raises(ValueError):
        headroom.parse(text, "ss_cold")


def test_missing_shift_fails():
    text = "\n".join(line("tt", shift, [1, 1, 1, 1, 1, 1]) for shift in ("-0.1", "0.1"))
    with pytest.raises(ValueError):
        headroom.parse(text, "tt")


def test_missing_figure_fails():
    text = "\n".join(line("tt", shift, [1, 1, 1, 1, 1]) for shift in ("-0.1", "0.0", "0.1"))
    with pytest.raises(ValueError):
        headroom.parse(text, "tt")
