import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_report.py"
CASES = Path(__file__).resolve().parent / "cases"

# where each case file stands in the flow's folders
INTACT = {
    "reports/decode_slack.rpt": "flow_slack_intact.txt",
    "logs/5_2_route.log": "flow_route_intact.txt",
    "reports/5_route_drc.rpt": "empty.txt",
    "reports/drt_antennas.log": "empty.txt",
    "reports/6_drc_count.rpt": "flow_drc_count_intact.txt",
    "reports/6_drc.lyrdb": "flow_drc_intact.txt",
}


def build(tmp_path, replaced=None):
    for target, case in INTACT.items():
        path = tmp_path / target
        path.parent.mkdir(exist_ok=True)
        shutil.copyfile(CASES / case, path)
    for target, text in (replaced or {}).items():
        path = tmp_path / target
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
    return tmp_path


def run(folder):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(folder / "reports"), str(folder / "logs")], capture_output=True, text=True
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def case(name):
    return (CASES / name).read_text()


# figures

def test_intact_run(tmp_path):
    result, figures = run(build(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["slack_ns"] == pytest.approx(38.5544)
    assert figures["violations"] == 0


def test_negative_slack_is_a_figure(tmp_path):
    slack = case("flow_slack_intact.txt").replace("fast_hold_ns = 60.3486", "fast_hold_ns = -0.0123")
    result, figures = run(build(tmp_path, {"reports/decode_slack.rpt": slack}))
    assert result.returncode == 0, result.stderr
    assert figures["slack_ns"] == pytest.approx(-0.0123)


def test_violations_add_up(tmp_path):
    route = case("flow_route_intact.txt")
    route = route.replace("Number of violations = 0.", "Number of violations = 2.")
    route = route.replace("Found 0 net violations.", "Found 1 net violations.")
    database = case("flow_drc_intact.txt").replace(
        " <items>\n", " <items>\n  <item>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
    )
    result, figures = run(
        build(
            tmp_path,
            {
                "logs/5_2_route.log": route,
                "reports/5_route_drc.rpt": "violation type: Short\n",
                "reports/drt_antennas.log": "Net: net1\n",
                "reports/6_drc_count.rpt": "1\n",
                "reports/6_drc.lyrdb": database,
            },
        )
    )
    assert result.returncode == 0, result.stderr
    assert figures["violations"] == 4


# faults

@pytest.mark.parametrize("target", list(INTACT))
def test_missing_report_fails(tmp_path, target):
    result, _ = run(build(tmp_path, {target: None}))
    assert result.returncode == 1
    assert result.stdout == ""
    assert "file not found" in result.stderr


@pytest.mark.parametrize(
    "target, name, fault",
    [
        ("reports/decode_slack.rpt", "flow_slack_truncated.txt", "no fast_setup slack"),
        ("reports/decode_slack.rpt", "flow_slack_garbled.txt", "not a number"),
        ("reports/decode_slack.rpt", "empty.txt", "no outputs count"),
        ("logs/5_2_route.log", "flow_route_truncated.txt", "no routing violation count"),
        ("reports/6_drc_count.rpt", "flow_drc_count_garbled.txt", "not a count"),
        ("reports/6_drc.lyrdb", "flow_drc_truncated.txt", "truncated"),
    ],
)
def test_bad_report_fails(tmp_path, target, name, fault):
    result, _ = run(build(tmp_path, {target: case(name)}))
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert fault in lines[0]


@pytest.mark.parametrize(
    "replaced, fault",
    [
        ({"reports/5_route_drc.rpt": "violation type: Short\n"}, "routing violations, the report disagrees"),
        ({"reports/6_drc_count.rpt": "2\n"}, "the database holds 0"),
        ({"reports/decode_slack.rpt": "outputs = 3\nslow_setup_ns = inf\n"}, "not finite"),
    ],
)
def test_inconsistent_report_fails(tmp_path, replaced, fault):
    result, _ = run(build(tmp_path, replaced))
    assert result.returncode == 1
    assert result.stdout == ""
    assert fault in result.stderr


def test_untimed_output_fails(tmp_path):
    slack = case("flow_slack_intact.txt").replace("slow_hold_endpoints = 3", "slow_hold_endpoints = 2")
    result, _ = run(build(tmp_path, {"reports/decode_slack.rpt": slack}))
    assert result.returncode == 1
    assert "slow_hold times 2 of 3 outputs" in result.stderr
