"""Tests of the bin edge table."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bin_edges", Path(__file__).parents[1] / "scripts/bin_edges.py")
bin_edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bin_edges)


def scan_log(centre, edge, step, dead, probes):
    lines = [f"centre = {centre}", "qthr_fc = 15.2", "release_delay_clocks = 0.063"]
    for position, clocks in probes:
        lines.append(f"probe position {position} current 3.8e-09 formula 4 clocks {clocks[0]} {clocks[1]}"
                     " delay 0.061 0.062")
    lines += [f"edge_position = {edge}", f"edge_step = {step}", f"edge_dead_clocks = {dead}",
              "release_delay_mean_clocks = 0.062", "release_delay_longest_clocks = 0.07", "simulated_us = 120"]
    return "\n".join(lines) + "\n"


def frame_log(position, n, expected):
    return "\n".join([f"position = {position}", "clocks = 200", "qthr_fc = 15.2", "current_na = 3.85",
                      "formula_clocks = 4", f"n = {n}", f"n_formula = {expected}",
                      f"n_error = {abs(n - expected)}", "t_last = 200", f"clocks_per_reset = {200 / n}",
                      "simulated_us = 244"]) + "\n"


def write(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


LOWER = [(-0.04, (5, 5)), (0.16, (4, 4)), (0.06, (4, 4)), (0.01, (5, 5)), (0.035, (4, 4)), (0.0225, (5, 5)),
         (0.02875, (4, 5))]
UPPER = [(1.0, (4, 4)), (1.2, (3, 3)), (1.1, (3, 3)), (1.05, (4, 3)), (1.025, (4, 4)), (1.0375, (4, 4)),
         (1.04375, (4, 4))]


def make_corner(out, corner, lower_edge=0.0525, upper_edge=1.13):
    write(out / f"spec/bin_scan/{corner}_centre_0.06", scan_log(0.06, lower_edge, 0.005, 0.0555, LOWER))
    write(out / f"spec/bin_scan/{corner}_centre_1.1", scan_log(1.1, upper_edge, 0.06, 0.12, UPPER))


def test_known_scan_gives_its_edges_and_probes(tmp_path):
    make_corner(tmp_path, "tt")
    lower, upper = bin_edges.edges(tmp_path, "tt")
    assert lower["edge_position"] == pytest.approx(0.0525)
    assert upper["edge_position"] == pytest.approx(1.13)
    assert lower["edge_dead_clocks"] == pytest.approx(0.0555)
    assert [probe["position"] for probe in lower["probes"]] == [position for position, _ in LOWER]
    assert lower["probes"][6]["clocks"] == (4, 5)
    assert lower["probes"][6]["delay"] == (0.061, 0.062)


def test_searches_are_told_apart_by_their_side_in_either_order(tmp_path):
    write(tmp_path / "spec/bin_scan/slow_centre_0.06", scan_log(0.06, 1.2, 0.006, 0.1, UPPER))
    write(tmp_path / "spec/bin_scan/slow_centre_1.1", scan_log(1.1, 0.08, 0.005, 0.09, LOWER))
    lower, upper = bin_edges.edges(tmp_path, "slow")
    assert lower["edge_position"] == pytest.approx(0.08)
    assert upper["edge_position"] == pytest.approx(1.2)


def test_corner_names_do_not_mix(tmp_path):
    make_corner(tmp_path, "tt")
    make_corner(tmp_path, "fast", lower_edge=0.0425)
    lower, _ = bin_edges.edges(tmp_path, "fast")
    assert lower["edge_position"] == pytest.approx(0.0425)


def test_confirming_positions_lie_beyond_the_steady_probes():
    probes = [{"position": p, "clocks": c} for p, c in LOWER]
    assert bin_edges.confirm_positions({"folder": "tt", "probes": probes}) == (0.02, 0.04)
    probes = [{"position": -0.04, "clocks": (5, 5)}, {"position": 0.16, "clocks": (4, 4)},
              {"position": 0.06, "clocks": (4, 4)}, {"position": 0.03, "clocks": (5, 5)},
              {"position": 0.045, "clocks": (4, 5)}]
    assert bin_edges.confirm_positions({"folder": "slow", "probes": probes}) == (0.03, 0.06)


def test_table_lists_edges_probes_and_frames(tmp_path):
    for corner in bin_edges.CORNERS:
        make_corner(tmp_path / "scan", corner)
    write(tmp_path / "frames_tt/spec/bin_edges/tt_position_0.06", frame_log(0.06, 50, 50))
    write(tmp_path / "frames_tt/spec/bin_edges/tt_position_0.05", frame_log(0.05, 40, 50))
    write(tmp_path / "frames_slow/spec/bin_edges/slow_position_0.06", frame_log(0.06, 46, 50))
    write(tmp_path / "frames_slow_0.08/spec/bin_edges/slow_position_0.08", frame_log(0.08, 50, 50))
    write(tmp_path / "frames_fast/spec/bin_edges/fast_position_0.04", frame_log(0.04, 50, 50))
    lines = bin_edges.report(tmp_path / "scan", [tmp_path / "frames_tt", tmp_path / "frames_slow",
                                                 tmp_path / "frames_slow_0.08", tmp_path / "frames_fast"])
    assert "| lower | 0.0525 | 0.0050 | 0.0225 | 0.0350 | 0.0555 | 0.0620 | 0.0700 |" in lines
    assert "| 0.0288 | 4 | 4 5 | 0.0610 0.0620 | alternating |" in lines
    assert "| 0.0500 | 200 | 40 | 50 | 10 | 5.000 |" in lines
    assert "| 0.0600 | 200 | 50 | 50 | 0 | 4.000 |" in lines
    assert lines.index("| 0.0500 | 200 | 40 | 50 | 10 | 5.000 |") < lines.index("| 0.0600 | 200 | 50 | 50 | 0 | 4.000 |")
    slow = lines.index("| 0.0600 | 200 | 46 | 50 | 4 | 4.348 |")
    assert lines[slow + 1] == "| 0.0800 | 200 | 50 | 50 | 0 | 4.000 |"
    assert "tt: probes take 4 clocks twice from 0.0350 of the bin up to 1.0437 (the formula's edges at 0 and 1)" \
        in lines
    assert "tt: frames within 1 count at 0.06; missed at 0.05" in lines
    assert "slow: frames within 1 count at 0.08; missed at 0.06" in lines
    assert "fast: frames within 1 count at 0.04; missed at none" in lines


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec/bin_scan/tt_centre_0.06").mkdir(parents=True)
    with pytest.raises(bin_edges.BinEdgeError, match="no run.log"):
        bin_edges.edges(tmp_path, "tt")


def test_missing_upper_search_fails(tmp_path):
    write(tmp_path / "spec/bin_scan/tt_centre_0.06", scan_log(0.06, 0.0525, 0.005, 0.0555, LOWER))
    with pytest.raises(bin_edges.BinEdgeError, match="missing"):
        bin_edges.edges(tmp_path, "tt")


def test_garbled_figure_fails(tmp_path):
    write(tmp_path / "spec/bin_scan/tt_centre_0.06", scan_log(0.06, "nan", 0.005, 0.0555, LOWER))
    with pytest.raises(bin_edges.BinEdgeError, match="not a number"):
        bin_edges.scan_result(tmp_path / "spec/bin_scan/tt_centre_0.06")


def test_run_that_printed_an_error_fails(tmp_path):
    text = scan_log(0.06, 0.0525, 0.005, 0.0555, LOWER) + "Error: bin_scan made no decision within 8 clocks\n"
    write(tmp_path / "spec/bin_scan/tt_centre_0.06", text)
    with pytest.raises(bin_edges.BinEdgeError, match="no decision"):
        bin_edges.scan_result(tmp_path / "spec/bin_scan/tt_centre_0.06")


def test_frame_without_its_count_fails(tmp_path):
    text = frame_log(0.06, 50, 50).replace("n = 50\n", "")
    write(tmp_path / "spec/bin_edges/tt_position_0.06", text)
    with pytest.raises(bin_edges.BinEdgeError, match="no n"):
        bin_edges.frame_result(tmp_path / "spec/bin_edges/tt_position_0.06")


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert bin_edges.main(["table", str(tmp_path / "absent")]) == 1
    assert "Error: bin edges" in capsys.readouterr().out
    assert bin_edges.main(["positions", str(tmp_path / "absent"), "tt"]) == 1


def test_command_line_prints_the_confirming_positions(tmp_path, capsys):
    make_corner(tmp_path, "slow")
    assert bin_edges.main(["positions", str(tmp_path), "slow"]) == 0
    assert capsys.readouterr().out == "0.02,0.04\n"
    assert bin_edges.main(["positions", str(tmp_path), "slow", "inside"]) == 0
    assert capsys.readouterr().out == "0.04\n"


def test_band_holds_the_steady_probes_nearest_the_edge():
    lower = {"folder": "tt_centre_0.06", "probes": [{"position": p, "clocks": c} for p, c in LOWER]}
    upper = {"folder": "tt_centre_1.1", "probes": [{"position": p, "clocks": c} for p, c in UPPER]}
    assert bin_edges.band(lower) == (0.0225, 0.035)
    assert bin_edges.band(upper) == (1.04375, 1.1)


def test_band_with_alternating_or_equal_ends_fails():
    probes = [{"position": -0.04, "clocks": (5, 4)}, {"position": 0.16, "clocks": (4, 4)}]
    with pytest.raises(bin_edges.BinEdgeError, match="alternating"):
        bin_edges.band({"folder": "tt", "probes": probes})
    probes = [{"position": -0.04, "clocks": (4, 4)}, {"position": 0.16, "clocks": (4, 4)}]
    with pytest.raises(bin_edges.BinEdgeError, match="inside and inside"):
        bin_edges.band({"folder": "tt", "probes": probes})


def test_band_with_overlapping_steady_probes_fails():
    probes = [{"position": -0.04, "clocks": (5, 5)}, {"position": 0.16, "clocks": (4, 4)},
              {"position": 0.06, "clocks": (5, 5)}, {"position": 0.01, "clocks": (4, 4)}]
    with pytest.raises(bin_edges.BinEdgeError, match="overlap"):
        bin_edges.band({"folder": "tt", "probes": probes})


def test_table_with_a_corner_lacking_frames_fails(tmp_path):
    for corner in bin_edges.CORNERS:
        make_corner(tmp_path / "scan", corner)
    write(tmp_path / "frames_tt/spec/bin_edges/tt_position_0.06", frame_log(0.06, 50, 50))
    with pytest.raises(bin_edges.BinEdgeError, match="slow: no 200-clock frame"):
        bin_edges.report(tmp_path / "scan", [tmp_path / "frames_tt"])


def test_table_with_a_missing_frame_folder_fails(tmp_path):
    for corner in bin_edges.CORNERS:
        make_corner(tmp_path / "scan", corner)
    with pytest.raises(bin_edges.BinEdgeError, match="missing"):
        bin_edges.report(tmp_path / "scan", [tmp_path / "frames_slow"])
