import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

LIMITS = {
    "kind": "models",
    "kit": "sky130",
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
    "spec": [
        {"name": "dc_gain", "figure": "open_loop.gain_db", "min": 60},
        {"name": "offset_sigma", "figure": "offset.offset_mv", "max": 3, "samples": 50},
        {"name": "power", "figure": "power.power_mw", "max": 1.6, "corners": ["tt"]},
    ],
}
DESIGN = {
    "library": {"cells": ["herdcm_core"]},
    "cell": [{"name": "herdcm_core", "schematic": ["cells/a.spice", "cells/b.spice"], "layout": "build/core.gds"}],
    "bench": [{"name": "open_loop", "deck": "benches/open_loop.sp"}, {"name": "offset", "deck": "benches/offset.sp"}],
    "spec": [{"name": "own", "figure": "open_loop.ugf_mhz", "min": 40, "at": {"code": [0, 1]}, "corners": ["ss_hot"]}],
}


def test_crossing_corners_and_rows(tmp_path):
    config = tomllib.loads(crossings.crossing_config(LIMITS, DESIGN, tmp_path))
    assert [corner["name"] for corner in config["corner"]] == [corner["name"] for corner in crossings.CROSSINGS]
    assert [row["name"] for row in config["spec"]] == ["dc_gain", "own"]
    assert "corners" not in config["spec"][1]
    assert config["spec"][1]["at"] == {"code": [0, 1]}
    assert [bench["name"] for bench in config["bench"]] == ["open_loop"]
    assert config["cell"][0]["schematic"] == [str(tmp_path / "cells/a.spice"), str(tmp_path / "cells/b.spice")]
    assert config["cell"][0]["layout"] == str(tmp_path / "build/core.gds")


def test_every_crossing_is_off_the_locked_corners():
    for corner in crossings.CROSSINGS:
        assert corner["process"] in ("ss", "ff")
        assert corner["vdd"] in (1.62, 1.98)
        assert corner["temp"] in (-40, 125)
        assert corner["res"] == corner["cap"]
    assert len({corner["name"] for corner in crossings.CROSSINGS}) == len(crossings.CROSSINGS)


def test_lock_corners_and_extra_bench(tmp_path):
    text = crossings.crossing_config(dict(LIMITS, spec=[]), dict(DESIGN, bench=[], spec=[]), tmp_path, [("headroom", "benches/headroom.sp")], True)
    config = tomllib.loads(text)
    assert config["corner"][0]["name"] == "tt"
    assert len(config["corner"]) == len(crossings.CROSSINGS) + 1
    assert config["bench"] == [{"name": "headroom", "deck": "benches/headroom.sp"}]


def test_no_row_on_a_crossing_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.crossing_config(LIMITS, dict(DESIGN, bench=[{"name": "offset", "deck": "x.sp"}], spec=[]), tmp_path)


def test_main_refuses_a_bad_bench_argument(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--out", str(tmp_path / "x.toml"), "--bench", "headroom"])
