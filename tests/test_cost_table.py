"""Tests of the bench cost table."""

import importlib.util
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cost_table", Path(__file__).parents[1] / "scripts/cost_table.py")
cost_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost_table)


def make_run(folder, start, end, text="simulated_us = 40\n"):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(text)
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_known_costs_add_up_by_bench_and_corner(tmp_path):
    make_run(tmp_path / "spec/count/tt", 1000, 1300)
    make_run(tmp_path / "spec/count/slow", 1000, 1150, "simulated_us = 60\n")
    make_run(tmp_path / "spec/threshold/tt_sample_1", 1000, 1010, "simulated_us = 14\n")
    make_run(tmp_path / "spec/threshold/tt_sample_2", 1000, 1030, "simulated_us = 16\n")
    rows = cost_table.table(tmp_path)
    assert rows == [("count", "slow", 1, 60.0, 150.0), ("count", "tt", 1, 40.0, 300.0),
                    ("threshold", "tt", 2, 30.0, 40.0)]


def test_corner_names():
    assert cost_table.corner_of("tt") == "tt"
    assert cost_table.corner_of("slow_temp_85") == "slow"
    assert cost_table.corner_of("tt_sample_12") == "tt"


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "spec/count/tt", 1000, 1300)
    (tmp_path / "spec/count/tt/run.log").unlink()
    with pytest.raises(cost_table.CostError, match="no run.log"):
        cost_table.run_cost(tmp_path / "spec/count/tt")


def test_a_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path / "spec/count/tt", 1300, 1000)
    with pytest.raises(cost_table.CostError, match="older"):
        cost_table.run_cost(tmp_path / "spec/count/tt")


def test_two_simulated_figures_fail(tmp_path):
    make_run(tmp_path / "spec/count/tt", 1000, 1300, "simulated_us = 40\nsimulated_us = 41\n")
    with pytest.raises(cost_table.CostError, match="2 times"):
        cost_table.run_cost(tmp_path / "spec/count/tt")


def test_an_empty_run_folder_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert cost_table.main([str(tmp_path)]) == 1
    assert "holds no run" in capsys.readouterr().out
