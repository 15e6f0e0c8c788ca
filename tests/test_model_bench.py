import json
import sys
import types
from pathlib import Path

import pytest

from model import bench
from model import figures

ROOT = Path(__file__).resolve().parents[1]
PLAN = ROOT / "tests/cases/model_params_plan.json"
FIGURES = {"jitter_ps": 0.5, "frac_spur_dbc": -50.0, "jtf_peaking_db": 0.9, "bandwidth_mhz": 2.0, "lms_settle_us": 1.5}


def test_missing_characterisation_fails(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model.characterise", None)
    assert bench.main([]) == 1
    assert "model.characterise is missing" in capsys.readouterr().err


def test_prints_the_figures_of_the_characterised_corner(monkeypatch, capsys):
    seen = {}

    def measure(environment):
        seen["corner"] = environment.get("SIGNOFF_CORNER")
        return bench.file_parameters(PLAN)

    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setitem(sys.modules, "model.characterise", types.SimpleNamespace(measure=measure))
    monkeypatch.setattr(figures, "corner_figures", lambda params, report=None: dict(FIGURES))
    assert bench.main([]) == 0
    assert seen["corner"] == "slow"
    lines = capsys.readouterr().out.split("\n")
    assert lines[:5] == [f"{name} = {value:.4g}" for name, value in FIGURES.items()]


def test_characterisation_error_fails(monkeypatch):
    def measure(environment):
        raise RuntimeError("ngspice failed")

    monkeypatch.setitem(sys.modules, "model.characterise", types.SimpleNamespace(measure=measure))
    assert bench.main([]) == 1


def test_missing_key_in_the_inputs_fails(tmp_path, capsys):
    params = json.loads(PLAN.read_text())
    del params["adc_lsb"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(params))
    assert bench.main(["--params", str(path)]) == 1
    assert "adc_lsb" in capsys.readouterr().err


def test_garbled_inputs_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(PLAN.read_text()[:200])
    assert bench.main(["--params", str(path)]) == 1


def test_corner_inputs_are_left_in_the_run_folder(monkeypatch, tmp_path):
    import numpy as np

    params = bench.file_parameters(PLAN)
    params["dtc_inl"] = np.array(params["dtc_inl"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sys.modules, "model.characterise", types.SimpleNamespace(measure=lambda environment: params))
    monkeypatch.setattr(figures, "corner_figures", lambda params, report=None: dict(FIGURES))
    assert bench.main([]) == 0
    kept = bench.file_parameters(tmp_path / "model_params.json")
    assert kept["dtc_inl"] == list(params["dtc_inl"])
    assert kept["kvp"] == params["kvp"]
