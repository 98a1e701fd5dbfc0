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


def test_written_file_loads_as_given(tmp_path):
    limits = dict(LIMITS, models={"no_liberty": 'an "analog" block'})
    design = dict(DESIGN, spec=[dict(DESIGN["spec"][0], about='C:\\runs "tt"')])
    config = tomllib.loads(crossings.crossing_config(limits, design, tmp_path))
    assert config["kind"] == "models"
    assert config["kit"] == "sky130"
    assert config["models"] == limits["models"]
    assert config["corner"] == crossings.CROSSINGS
    assert config["library"] == DESIGN["library"]
    assert config["bench"] == [{"name": "open_loop", "deck": "benches/open_loop.sp"}]
    own = {key: part for key, part in design["spec"][0].items() if key != "corners"}
    assert config["spec"] == [LIMITS["spec"][0], own]


def test_every_crossing_is_off_the_locked_corners():
    for corner in crossings.CROSSINGS:
        assert corner["process"] in ("ss", "ff", "sf", "fs")
        assert corner["vdd"] in (1.62, 1.98)
        assert corner["temp"] in (-40, 125)
        assert corner.get("res") == corner.get("cap")
        assert set(corner) <= {"name", "process", "vdd", "temp", "res", "cap"}
    assert len({corner["name"] for corner in crossings.CROSSINGS}) == len(crossings.CROSSINGS)


def test_skewed_crossings_have_nominal_passives():
    skewed = {corner["name"]: corner for corner in crossings.CROSSINGS if corner["process"] in ("sf", "fs")}
    assert sorted(skewed) == ["fs_cold", "fs_hot", "sf_cold", "sf_hot"]
    for name, corner in skewed.items():
        assert name.startswith(corner["process"] + "_")
        assert corner["vdd"] == 1.62
        assert corner["temp"] == (125 if name.endswith("_hot") else -40)
        assert "res" not in corner and "cap" not in corner
    assert len(crossings.CROSSINGS) == 11


def test_lock_corners_and_extra_bench(tmp_path):
    text = crossings.crossing_config(dict(LIMITS, spec=[]), dict(DESIGN, bench=[], spec=[]), tmp_path, [("headroom", "benches/headroom.sp")], True)
    config = tomllib.loads(text)
    assert config["corner"][0]["name"] == "tt"
    assert len(config["corner"]) == len(crossings.CROSSINGS) + 1
    assert config["bench"] == [{"name": "headroom", "deck": "benches/headroom.sp"}]


def test_main_writes_a_configuration(tmp_path):
    limits = tmp_path / "limits.toml"
    design = tmp_path / "design.toml"
    limits.write_text('kind = "models"\nkit = "sky130"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    design.write_text('[library]\ncells = ["herdcm_core"]\n\n[[cell]]\nname = "herdcm_core"\nschematic = "cells/a.spice"\n')
    out = tmp_path / "out" / "crossings.toml"
    arguments = ["--limits", limits, "--design", design, "--out", out, "--no-rows", "--lock-corners", "--bench", "headroom=benches/headroom.sp"]
    assert crossings.main([str(argument) for argument in arguments]) == 0
    config = tomllib.loads(out.read_text())
    assert [corner["name"] for corner in config["corner"]] == ["tt"] + [corner["name"] for corner in crossings.CROSSINGS]
    assert config["bench"] == [{"name": "headroom", "deck": "benches/headroom.sp"}]
    assert "spec" not in config


def test_no_row_on_a_crossing_bench_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.crossing_config(LIMITS, dict(DESIGN, bench=[{"name": "offset", "deck": "x.sp"}], spec=[]), tmp_path)


def test_main_refuses_a_bad_bench_argument(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--out", str(tmp_path / "x.toml"), "--bench", "headroom"])
