import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import headroom  # noqa: E402

NAMES = headroom.FIGURES
SHIFTS = ("-0.1", "0.0", "0.1")
DECK = ROOT / "benches" / "headroom.sp"

# least of each group over the three shifts of tests/cases/headroom_ss_cold.txt, read off by hand
SS_COLD = {
    "0": [54.431, 288.31, 874.86, 941.34, 753.32, 664.84, 14.535, 458.19, 192.35, 113.24, 198.18, 736.65, 545.13],
    "1": [42.849, 291.75, 854.61, 941.57, 753.17, 664.46, 14.369, 458.04, 165.88, 113.25, 198.17, 737.76, 545.13],
}


def line(corner, shift, values, wide="0.0"):
    return f"headroom {corner} cm_shift={shift} wide={wide}: " + ", ".join(f"{name}={value}" for name, value in zip(NAMES, values))


def flat(corner, value=300, shifts=SHIFTS, wide="0.0", **changes):
    values = [changes.get(name, value) for name in NAMES]
    return "\n".join(line(corner, shift, values, wide) for shift in shifts)


def even(value=300, **changes):
    return dict(dict.fromkeys(NAMES, value), **changes)


def test_bench_prints_every_group():
    deck = DECK.read_text()
    printed = [text for text in deck.splitlines() if text.startswith("print ")]
    assert len(printed) == 1
    assert tuple(printed[0].split()[1:]) == NAMES
    for device in ("xm3", "xm4", "xm5", "xm6", "xmdp", "xmdn", "xmxp", "xmxn", "xloop1.xmos", "xloop1.xmno", "xloop2.xmos", "xloop2.xmno"):
        assert f".{device}.m" in deck
    for loop in ("xloop1", "xloop2"):
        for device in ("xma1", "xma2", "xmb1", "xmb2"):
            assert f"{loop}.{device}.m" in deck


def test_bench_takes_the_switched_fingers_in_the_wide_setting_only():
    lines = DECK.read_text().splitlines()
    assert ".csparam setting={wide}" in lines
    inside = []
    depth = 0
    for text in lines:
        if text.startswith("if setting > 0.5"):
            depth += 1
        elif text == "end":
            depth -= 1
        elif depth:
            inside.append(text)
        else:
            assert "w.msky130" not in text, text
    assert depth == 0
    for group, device in (
        ("tail", "xota.xmtw"),
        ("stage2_p", "xota.xm5w"),
        ("stage2_n", "xota.xm6w"),
        ("sink_p", "xota.xm9w"),
        ("sink_n", "xota.xm10w"),
        ("replica_source", "xloop1.xmrsw"),
    ):
        folded = [text for text in inside if text.strip().startswith(f"let {group} = least({group}, ")]
        assert len(folded) == 1
        assert f"@m.xdut.xcore.{device}.m" in folded[0]


@pytest.mark.parametrize("wide", ["0", "1"])
def test_known_answer_from_a_run(wide):
    text = (CASES / "headroom_ss_cold.txt").read_text()
    worst = headroom.parse(text, "ss_cold", wide)
    assert worst == dict(zip(NAMES, SS_COLD[wide]))


def test_least_over_the_shifts_in_either_order():
    rows = [
        [54, 400, 700, 740, 830, 663, 14, 460, 197, 214, 222, 738, 545],
        [109, 346, 690, 745, 835, 660, 20, 458, 194, 214, 225, 737, 545],
        [165, 288, 680, 742, 831, 670, 15, 459, 192, 210, 221, 739, 540],
    ]
    text = "\n".join(line("ss_cold", shift, values) for shift, values in zip(SHIFTS, rows))
    worst = headroom.parse(text, "ss_cold", "0")
    assert worst == dict(zip(NAMES, [54, 288, 680, 740, 830, 660, 14, 458, 192, 210, 221, 737, 540]))
    reverse = headroom.parse("\n".join(reversed(text.splitlines())), "ss_cold", "0")
    assert reverse == worst


def test_settings_are_read_apart():
    text = flat("tt", 300, wide="0.0", tail_mv=80) + "\n" + flat("tt", 200, wide="1.0", tail_mv=40)
    assert headroom.parse(text, "tt", "0") == even(300, tail_mv=80)
    assert headroom.parse(text, "tt", "1") == even(200, tail_mv=40)


def test_missing_setting_fails():
    with pytest.raises(ValueError, match="at wide=1"):
        headroom.parse(flat("tt", wide="0.0"), "tt", "1")


def test_line_without_setting_fails():
    text = flat("tt").replace(" wide=0.0", "")
    with pytest.raises(ValueError, match="wide missing"):
        headroom.parse(text, "tt", "0")


def test_negative_margin_is_kept():
    assert headroom.parse(flat("tt", tail_mv=-5), "tt", "0")["tail_mv"] == -5


def test_other_corner_is_ignored():
    with pytest.raises(ValueError, match="ss_cold"):
        headroom.parse(flat("tt"), "ss_cold", "0")
    text = flat("tt", 400) + "\n" + flat("ss_cold", 100)
    assert headroom.parse(text, "tt", "0")["pair_mv"] == 400


def test_missing_shift_fails():
    with pytest.raises(ValueError, match="expected cm_shift"):
        headroom.parse(flat("tt", shifts=("-0.1", "0.1")), "tt", "0")


def test_repeated_shift_fails():
    text = flat("tt") + "\n" + line("tt", "0.1", [300] * len(NAMES))
    with pytest.raises(ValueError, match="read twice"):
        headroom.parse(text, "tt", "0")


def test_stray_shift_fails():
    with pytest.raises(ValueError, match="expected cm_shift"):
        headroom.parse(flat("tt", shifts=("-0.1", "0.0", "0.1", "0.2")), "tt", "0")


@pytest.mark.parametrize("wide", ["0.0", "1.0"])
@pytest.mark.parametrize("name", ["tail_mv", "load_mv", "cm_load_mv", "stage2_mv", "sink_mv", "loop1_output_mv", "replica_source_mv"])
def test_missing_group_fails(name, wide):
    text = "\n".join(
        f"headroom tt cm_shift={shift} wide={wide}: " + ", ".join(f"{other}=300" for other in NAMES if other != name) for shift in SHIFTS
    )
    with pytest.raises(ValueError, match=name):
        headroom.parse(text, "tt", wide[0])


def test_group_missing_from_the_known_answer_fails():
    text = (CASES / "headroom_ss_cold.txt").read_text()
    cut = text.replace(", cm_load_mv=941.6,", ",", 1)
    assert cut != text
    assert headroom.parse(cut, "ss_cold", "0") == dict(zip(NAMES, SS_COLD["0"]))
    with pytest.raises(ValueError, match="cm_load_mv missing at cm_shift=0 wide=1"):
        headroom.parse(cut, "ss_cold", "1")


@pytest.mark.parametrize("reading", ["nan", "abc", ""])
def test_unreadable_figure_fails(reading):
    text = flat("tt").replace("loop2_pair_mv=300", f"loop2_pair_mv={reading}", 1)
    with pytest.raises(ValueError, match="loop2_pair_mv"):
        headroom.parse(text, "tt", "0")


def test_simulator_error_on_a_shift_fails():
    text = flat("tt", shifts=("-0.1", "0.1")) + "\nheadroom tt cm_shift=0.0 wide=0.0: ngspice: Error: no such vector"
    with pytest.raises(ValueError, match="cannot read"):
        headroom.parse(text, "tt", "0")


def test_shortfall_is_listed_in_either_order():
    low = even(load_mv=40, loop2_pair_mv=12)
    rows = [("tt", even()), ("ss_cold", low)]
    for order in (rows, rows[::-1]):
        lines, short = headroom.report(order, 50)
        listed = [text for text in lines if text.startswith("headroom:")]
        assert sorted(listed) == [
            "headroom: load_mv at ss_cold has 40.0 mV, below 50 mV",
            "headroom: loop2_pair_mv at ss_cold has 12.0 mV, below 50 mV",
        ]
        assert not short


def test_least_option_moves_the_list():
    rows = [("tt", even(sink_mv=120))]
    assert not [text for text in headroom.report(rows, 50)[0] if text.startswith("headroom:")]
    listed = [text for text in headroom.report(rows, 150)[0] if text.startswith("headroom:")]
    assert listed == ["headroom: sink_mv at tt has 120.0 mV, below 150 mV"]


def test_wide_shortfall_gives_the_specified_figure():
    specified = [("ss_cold", even(loop1_tail_mv=14.5)), ("tt", even())]
    wide = [("ss_cold", even(loop1_tail_mv=14.4, tail_mv=29)), ("tt", even())]
    lines, short = headroom.report(wide, 30, specified)
    assert [text for text in lines if text.startswith("headroom:")] == [
        "headroom: tail_mv at ss_cold has 29.0 mV, below 30 mV (300.0 mV in the specified setting)",
        "headroom: loop1_tail_mv at ss_cold has 14.4 mV, below 30 mV (14.5 mV in the specified setting)",
    ]
    assert not short


@pytest.mark.parametrize("value", [0, -3])
def test_vds_at_or_below_vdsat_fails(value):
    rows = [("ff_cold", even(stage2_mv=value))]
    lines, short = headroom.report(rows, 50)
    assert short
    assert f"headroom: stage2_mv at ff_cold has VDS at or below VDSAT ({value:.1f} mV)" in lines


def test_table_lists_every_corner_and_group():
    rows = [("tt", dict(zip(NAMES, range(100, 100 + len(NAMES))))), ("ss_cold", even())]
    lines, _ = headroom.report(rows, 50)
    assert lines[0] == "| corner | " + " | ".join(NAMES) + " |"
    assert lines[2] == "| tt | " + " | ".join(str(value) for value in range(100, 100 + len(NAMES))) + " |"
    assert lines[3].startswith("| ss_cold | 300 |")
    assert len(lines) == 4


class Run:
    def __init__(self, stdout, returncode=0):
        self.stdout = stdout
        self.stderr = ""
        self.returncode = returncode


def test_a_table_for_each_setting(monkeypatch, capsys):
    commands = []
    text = (CASES / "headroom_ss_cold.txt").read_text()

    def run(command, **_):
        commands.append(command)
        return Run(text)

    monkeypatch.setattr(headroom.subprocess, "run", run)
    assert headroom.main([str(CASES / "headroom_ss_cold.toml"), "-j", "2"]) == 0
    assert len(commands) == 1
    command = commands[0]
    assert command[:6] == ["signoff", "sim", str(CASES / "headroom_ss_cold.toml"), "headroom", "--corner", "ss_cold"]
    assert "--schematic" in command
    assert ["--at", "cm_shift=-0.1,0,0.1"] == command[command.index("--at") : command.index("--at") + 2]
    assert "wide=0,1" in command
    assert command[-2:] == ["-j", "2"]

    printed = capsys.readouterr().out.splitlines()
    assert printed.count("specified setting (wide=0)") == 1
    assert printed.count("wide setting (wide=1)") == 1
    start = printed.index("specified setting (wide=0)")
    middle = printed.index("wide setting (wide=1)")
    assert start < middle
    specified = [text for text in printed[start:middle] if text.startswith("| ss_cold |")]
    wide = [text for text in printed[middle:] if text.startswith("| ss_cold |")]
    assert specified == ["| ss_cold | " + " | ".join(f"{value:.0f}" for value in SS_COLD["0"]) + " |"]
    assert wide == ["| ss_cold | " + " | ".join(f"{value:.0f}" for value in SS_COLD["1"]) + " |"]
    assert [text for text in printed[start:middle] if text.startswith("headroom:")] == [
        "headroom: loop1_tail_mv at ss_cold has 14.5 mV, below 50 mV"
    ]
    assert [text for text in printed[middle:] if text.startswith("headroom:")] == [
        "headroom: loop1_tail_mv at ss_cold has 14.4 mV, below 30 mV (14.5 mV in the specified setting)"
    ]


def test_least_wide_option(monkeypatch, capsys):
    text = (CASES / "headroom_ss_cold.txt").read_text()
    monkeypatch.setattr(headroom.subprocess, "run", lambda command, **_: Run(text))
    assert headroom.main([str(CASES / "headroom_ss_cold.toml"), "--least", "10", "--least-wide", "50"]) == 0
    printed = capsys.readouterr().out.splitlines()
    listed = [text for text in printed if text.startswith("headroom:")]
    assert listed == [
        "headroom: tail_mv at ss_cold has 42.8 mV, below 50 mV (54.4 mV in the specified setting)",
        "headroom: loop1_tail_mv at ss_cold has 14.4 mV, below 50 mV (14.5 mV in the specified setting)",
    ]


@pytest.mark.parametrize("stdout, returncode", [("", 0), ("", 1), ("headroom ss_cold cm_shift=0.0 wide=0.0: tail_mv=1", 0)])
def test_a_run_that_gives_no_table_fails(monkeypatch, capsys, stdout, returncode):
    monkeypatch.setattr(headroom.subprocess, "run", lambda command, **_: Run(stdout, returncode))
    assert headroom.main([str(CASES / "headroom_ss_cold.toml")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "headroom: ss_cold" in captured.err


def test_one_setting_missing_from_a_run_fails(monkeypatch, capsys):
    text = "\n".join(line for line in (CASES / "headroom_ss_cold.txt").read_text().splitlines() if "wide=1.0" not in line)
    monkeypatch.setattr(headroom.subprocess, "run", lambda command, **_: Run(text))
    assert headroom.main([str(CASES / "headroom_ss_cold.toml")]) == 1
    assert "at wide=1" in capsys.readouterr().err
