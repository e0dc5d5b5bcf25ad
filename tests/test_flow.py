import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agate_ladder import flow
from agate_ladder.extract import closed_forms
from agate_ladder.flow import FlowError, LineSpec

ROOT = Path(__file__).resolve().parent.parent


def test_bench_stops_without_signoff_rc():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_RC"}
    done = subprocess.run([sys.executable, "-m", "agate_ladder", "bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_RC is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("value", ["", "typical", "nokit"])
def test_bench_refuses_other_rc_values(value):
    with pytest.raises(FlowError, match="SIGNOFF_RC"):
        flow.bench_variant({"SIGNOFF_RC": value})


def test_corners_follow_the_kit_extraction():
    assert flow.read_corners() == {"tt": "nominal", "ss": "hrhc", "ff": "lrlc"}


def test_corner_without_rc_fails(tmp_path):
    path = tmp_path / "lines.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(FlowError, match="params.rc"):
        flow.read_corners(path)
    path.write_text('[[corner]]\nname = "tt"\nparams = {rc = "typical"}\n')
    with pytest.raises(FlowError, match="typical"):
        flow.read_corners(path)


def test_sample_files(tmp_path, nominal):
    assert [line.layer for line in flow.read_sample("ci")] == ["met1", "met5", "met5"]
    with pytest.raises(FlowError, match="nosuch"):
        flow.read_sample("nosuch")
    garbled = tmp_path / "sample.toml"
    garbled.write_text("[[ci]]\nlayer = met1\n")
    with pytest.raises(FlowError, match="malformed"):
        flow.read_sample("ci", garbled)
    with pytest.raises(FlowError, match="at least 1.6"):
        LineSpec("met5", 1.5).section(nominal)
    assert LineSpec("met5", 1.6).section(nominal).width_um == 1.6


def test_a_figure_that_is_not_finite_fails(met1, monkeypatch, tmp_path):
    monkeypatch.setattr(closed_forms, "dc_resistance", lambda section: 0.0)
    with pytest.raises(FlowError, match="dc_resistance_error_pct"):
        flow.study(met1, "tt", "nominal", tmp_path)


def test_study_of_met1(met1, tmp_path):
    result = flow.study(met1, "tt", "nominal", tmp_path)
    assert result.cells["I"].flat and result.cells["II"].flat
    assert "loop_inductance_error_pct" not in result.figures
    assert any("thinner than two skin depths" in note for note in result.notes)
    assert result.figures["dc_resistance_error_pct"] < 1
    assert all(np.isfinite(value) for value in result.figures.values())
