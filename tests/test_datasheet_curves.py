"""Tests of the datasheet curves' inputs."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_curves as curves  # noqa: E402

TEST_INPUT = ROOT / "tests" / "cases" / "model" / "parameters.json"


def simulated_copy(tmp_path, name, corners=None):
    content = json.loads(TEST_INPUT.read_text())
    content["origin"] = "extracted"
    content["run"] = f"test copy {name}"
    if corners is not None:
        content["corners"] = {c: content["corners"][c] for c in corners}
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(content))
    return path


def test_refuses_test_input():
    print("datasheet curves: a test input is refused")
    with pytest.raises(curves.CurveError, match="not from a simulation run"):
        curves.corner_sets([TEST_INPUT])


def test_refuses_no_file():
    with pytest.raises(curves.CurveError, match="no parameter file"):
        curves.corner_sets([])


def test_refuses_corner_twice(tmp_path):
    first = simulated_copy(tmp_path, "first", ["tt"])
    second = simulated_copy(tmp_path, "second", ["tt"])
    with pytest.raises(curves.CurveError, match="corner tt is in more than one file"):
        curves.corner_sets([first, second])


def test_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{\"origin\": \"extracted\", \"run\": ")
    with pytest.raises(Exception):
        curves.corner_sets([path])


def test_refuses_file_without_threshold_source(tmp_path):
    print("datasheet curves: a file that does not say where its threshold sigma comes from is refused")
    path = simulated_copy(tmp_path, "no_source")
    content = json.loads(path.read_text())
    del content["sources"]
    path.write_text(json.dumps(content))
    with pytest.raises(curves.model.ParameterError, match="sources.threshold_sigma"):
        curves.corner_sets([path])


def test_corners_from_separate_files(tmp_path):
    print("datasheet curves: one corner a file, as the model bench writes them")
    paths = [simulated_copy(tmp_path, corner, [corner]) for corner in ("fast", "tt", "slow")]
    sets, runs = curves.corner_sets(paths)
    assert sorted(sets) == ["fast", "slow", "tt"]
    assert runs["fast"] == "test copy fast"
    assert sets["tt"].threshold_sigma_source.startswith("bound: ")
    assert (sets["tt"].dead_fraction, sets["tt"].residue_origin) == (0.054, 0.1425)


def test_corner_order_both_ways():
    assert curves.ordered(["fast", "tt", "slow"]) == ["slow", "tt", "fast"]
    assert curves.ordered(["slow", "tt", "fast"]) == ["slow", "tt", "fast"]
    assert curves.ordered(["cold", "tt"]) == ["tt", "cold"]


def test_read_noise_known_answer(tmp_path):
    print("datasheet curves: read noise by term, known answer")
    sets, _ = curves.corner_sets([simulated_copy(tmp_path, "tt", ["tt"])])
    terms, total = curves.read_noise_terms(sets["tt"])
    assert terms["kTC"] == pytest.approx(88.0, rel=1e-12, abs=0)
    assert terms["follower"] == pytest.approx(30.0, rel=1e-12, abs=0)
    assert total == pytest.approx(math.sqrt(88.0 ** 2 + 30.0 ** 2 + 15.0 ** 2 + 10.0 ** 2), rel=1e-12, abs=0)
