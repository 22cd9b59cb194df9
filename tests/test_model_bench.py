"""Tests of the model bench's reading and arithmetic."""

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests/cases/model_bench"
Q = bench.ELECTRON


def approx(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtoampere."""
    return pytest.approx(value, rel=rel, abs=0)


def log(name):
    return (CASES / name).read_text()


def report(text):
    print(f"test_model_bench: {text}", flush=True)


# Node and readout runs


def test_node_run_known_answer():
    report("node run: C(V), follower line, lag, READ step and leakage from a written log")
    result = bench.node_results(log("node.log"))
    assert result["node_capacitance"] == [[0.9, 41e-15], [1.05, 40.5e-15], [1.25, 40e-15], [1.45, 39.2e-15],
                                          [1.5, 39e-15]]
    assert result["junction_dark_current"] == approx(1.5e-14)
    assert result["follower_gain"] == approx(0.8)
    assert result["follower_offset"] == approx(-0.43)
    assert result["column_lag"] == approx(85e-9)
    # NODE fell 1 mV with READ: a negative step
    assert result["read_step"] == approx(-1e-3)
    # 1 fC lowered NODE by 25 mV: 40 fF; NODE fell 3 mV over the frame: 4 fA that discharges it
    assert result["frame_capacitance"] == approx(40e-15)
    assert result["node_leakage_current"] == approx(40e-15 * 3e-3 / (29.999e-3 - 10.5e-6))


@pytest.mark.parametrize("name, words", [("node_short_line.log", "follower line"),
                                         ("node_garbled.log", "not a number")])
def test_node_run_bad_input_fails(name, words):
    report(f"node run: {name} must fail")
    with pytest.raises(bench.MeasurementError, match=words):
        bench.node_results(log(name))


def test_node_run_missing_line_fails():
    report("node run: a log without its READ step must fail")
    text = "\n".join(line for line in log("node.log").splitlines() if "read_node" not in line)
    with pytest.raises(bench.MeasurementError, match="read_node"):
        bench.node_results(text)


def test_node_run_rising_charge_fails():
    report("node run: a charge step that raised the node must fail")
    text = log("node.log").replace("node: charged 1e-15 1.215", "node: charged 1e-15 1.265")
    with pytest.raises(bench.MeasurementError, match="did not lower"):
        bench.node_results(text)


# Noise runs


@pytest.mark.parametrize("name", ["noise.log", "noise_reversed.log"])
def test_noise_run_takes_the_worst_level(name):
    report(f"noise run: worst level of {name}")
    result = bench.noise_results(log(name))
    # kTC: 0.3 mV on the 41 fF of the state that .noise ran in, not on the 40 fF at 1.25 V
    assert result["ktc_noise"] == approx(3e-4 * 41e-15 / Q)
    # kT/C of the 39.5 fF at the reset level, 85 C: 87.2 e-
    assert result["reset_capacitance"] == approx(39.5e-15)
    assert result["ktc_formula"] == approx(math.sqrt(1.380649e-23 * 358.15 * 39.5e-15) / Q)
    assert result["ktc_formula"] == pytest.approx(87.23, abs=0.01)
    # the worst level is 1.25 V, 0.1 mV at a gain of 0.8, whatever the order of the levels
    assert result["readout_level"] == 1.25
    parts = result["readout_noise"]
    assert parts["follower"] == approx(6e-5 / 0.8 * 40e-15 / Q, rel=1e-5)
    assert parts["sample"] == approx(8e-5 / 0.8 * 40e-15 / Q, rel=1e-5)
    assert parts["sink"] == 0


@pytest.mark.parametrize("name, words", [("noise_unbalanced.log", "add up"),
                                         ("noise_unfinished.log", "no end")])
def test_noise_run_bad_input_fails(name, words):
    report(f"noise run: {name} must fail")
    with pytest.raises(bench.MeasurementError, match=words):
        bench.noise_results(log(name))


@pytest.mark.parametrize("line, words", [("noise: ktc_capacitance 4.1e-14", "ktc_capacitance"),
                                         ("noise: reset_capacitance 3.95e-14", "reset_capacitance"),
                                         ("noise: temperature 85", "temperature")])
def test_noise_run_missing_ktc_line_fails(line, words):
    report(f"noise run: a log without {words} must fail")
    text = log("noise.log").replace(line + "\n", "")
    with pytest.raises(bench.MeasurementError, match=words):
        bench.noise_results(text)


@pytest.mark.parametrize("line, replacement, words", [
    ("noise: reset_capacitance 3.95e-14", "noise: reset_capacitance nan", "not a number"),
    ("noise: reset_capacitance 3.95e-14", "noise: reset_capacitance 3.95e-14 1.45", "expected a name"),
    ("noise: ktc_capacitance 4.1e-14", "noise: ktc_capacitance 4.1e-11", "kTC state"),
    ("noise: temperature 85", "noise: temperature 27", "not at 85 C"),
    ("noise: ktc_volts 0.0003", "noise: ktc_volts -0.0003", "kTC is")])
def test_noise_run_garbled_ktc_line_fails(line, replacement, words):
    report(f"noise run: {replacement!r} must fail")
    text = log("noise.log").replace(line, replacement)
    assert text != log("noise.log")
    with pytest.raises(bench.MeasurementError, match=words):
        bench.noise_results(text)


def test_readout_parts_count_each_source_once():
    report("noise sources: device totals left out, parts grouped by block")
    values = {"onoise_total": 5e-5,
              "onoise_total.m.xdut.xsink.xm1.mnfet": 4e-5, "onoise_total.m.xdut.xsink.xm1.mnfet.id": 4e-5,
              "onoise_total_r.xdut.xbias.rbody": 3e-5, "onoise_total_r.xdut.xbias.rbody_thermal": 3e-5,
              "onoise_total.m.xsamplen.mnfet": 0.0}
    parts = bench.readout_parts(values)
    assert parts == {"follower": approx(3e-5), "sink": approx(4e-5), "sample": 0.0}


# Channel run


def channel():
    return bench.channel_results(CASES / "channel", [[0.9, 41e-15], [1.5, 39e-15]])


def test_channel_run_known_answer():
    report("channel run: release, reset level, counts, residue and dark compares from a written trace")
    result = channel()
    assert result["dead_release"] == approx(0.05)
    assert result["reset_level"] == approx(1.44)
    # the forced reset's release 30 ns after edge 5, on the written trace's straight line from 1.45 V
    assert result["forced_release"] == approx(0.03)
    assert result["forced_level"] == approx(1.45 - 0.01 * 5.03 / 10.05)
    assert result["count_dead"] == approx(0.03)
    frames = result["frames"]
    assert (frames["middle"]["n"], frames["middle"]["t_last"]) == (3, 21)
    assert frames["middle"]["residue"] == approx(0.55)
    assert (frames["band"]["n"], frames["band"]["t_last"], frames["band"]["clocks"]) == (1, 5, 5)
    assert frames["band"]["residue"] == approx(0.7)
    assert frames["band"]["current"] == approx(4e-9)
    assert (frames["empty"]["n"], frames["empty"]["t_last"]) == (0, 0)
    assert frames["empty"]["residue"] == approx(0.9)
    assert result["vrst_current"] == approx(2.5e-9)
    assert result["vthr_current"] == approx(1.2e-10)
    # compares of 0.3, 0.1 and 0.1 mV on a ramp of 1 mV/us
    assert result["dark_charges"] == [approx(3e-4), approx(1e-4), approx(1e-4)]
    assert result["first_compare_step"] == approx(2e-4)
    # C(V) at NODE's level 50 ns before the second compare, 1.39785 V
    capacitance = 41e-15 - 2e-15 * (1.39785 - 0.9) / 0.6
    assert result["clocked_dark_current"] == approx(capacitance * 1e-4 / 1e-6)


@pytest.mark.parametrize("missing", ["channel_schedule.txt", "channel_trace.txt"])
def test_channel_run_missing_file_fails(tmp_path, missing):
    report(f"channel run: without {missing} it must fail")
    for name in ("channel_schedule.txt", "channel_trace.txt"):
        if name != missing:
            (tmp_path / name).write_text((CASES / "channel" / name).read_text())
    with pytest.raises(bench.MeasurementError, match="missing"):
        bench.channel_results(tmp_path, [[0.9, 41e-15], [1.5, 39e-15]])


def test_channel_run_garbled_count_fails(tmp_path):
    report("channel run: a counter read between counts must fail")
    (tmp_path / "channel_schedule.txt").write_text((CASES / "channel/channel_schedule.txt").read_text())
    trace = (CASES / "channel/channel_trace.txt").read_text().replace(" 3 21 ", " 2.5 21 ")
    (tmp_path / "channel_trace.txt").write_text(trace)
    with pytest.raises(bench.MeasurementError, match="whole count"):
        bench.channel_results(tmp_path, [[0.9, 41e-15], [1.5, 39e-15]])


@pytest.mark.parametrize("dead, step", [("0.06", "0.003"), ("0", "0.003"), ("0.03", "0.02")])
def test_channel_run_count_dead_time_out_of_range_fails(tmp_path, dead, step):
    report(f"channel run: a counts' dead time of {dead} clocks in steps of {step} against a release of 0.05 must fail")
    schedule = (CASES / "channel/channel_schedule.txt").read_text()
    schedule = schedule.replace("count_dead 0.03\n", f"count_dead {dead}\n").replace(
        "count_dead_step 0.003", f"count_dead_step {step}")
    (tmp_path / "channel_schedule.txt").write_text(schedule)
    (tmp_path / "channel_trace.txt").write_text((CASES / "channel/channel_trace.txt").read_text())
    with pytest.raises(bench.MeasurementError, match="dead time"):
        bench.channel_results(tmp_path, [[0.9, 41e-15], [1.5, 39e-15]])


def test_channel_run_short_trace_fails(tmp_path):
    report("channel run: a trace that stops before the schedule's end must fail")
    schedule = (CASES / "channel/channel_schedule.txt").read_text().replace("stop 4.26e-05", "stop 5e-05")
    (tmp_path / "channel_schedule.txt").write_text(schedule)
    (tmp_path / "channel_trace.txt").write_text((CASES / "channel/channel_trace.txt").read_text())
    with pytest.raises(bench.MeasurementError, match="ends at"):
        bench.channel_results(tmp_path, [[0.9, 41e-15], [1.5, 39e-15]])


# Arithmetic


def test_least_squares_known_line():
    report("least squares: slope and intercept of a known line, either sign")
    assert bench.least_squares([0.9, 1.0, 1.2], [0.29, 0.37, 0.53]) == (approx(0.8), approx(-0.43))
    assert bench.least_squares([0.9, 1.0, 1.2], [-0.29, -0.37, -0.53]) == (approx(-0.8), approx(0.43))
    with pytest.raises(bench.MeasurementError):
        bench.least_squares([1.0, 1.0], [0.3, 0.4])


def test_capacitance_table_and_interpolation():
    report("C(V): sorted table, interpolation and held ends")
    table = bench.capacitance_table([(1.45, 39e-15), (0.9, 41e-15)])
    assert table == [[0.9, 41e-15], [1.45, 39e-15]]
    assert bench.model.table_capacitance(table, 1.175) == approx(40e-15)
    assert bench.model.table_capacitance(table, 0.5) == 41e-15
    assert bench.model.table_capacitance(table, 1.6) == 39e-15
    with pytest.raises(bench.MeasurementError, match="twice"):
        bench.capacitance_table([(1.0, 40e-15), (1.0, 41e-15)])
    with pytest.raises(bench.MeasurementError, match="not a node capacitance"):
        bench.capacitance_table([(1.0, 40e-12), (1.2, 41e-15)])


def test_reset_level_takes_the_ramp_back():
    report("reset level: a ramp of 20 mV/us from 1.44 V at the release")
    times = [0.0, 1e-6, 2e-6]
    node = [1.45, 1.44, 1.42]
    assert bench.reset_level(times, node, 1e-6) == approx(1.44)


def test_window_charge_removes_the_ramp():
    report("compare window: a 0.2 mV step on a 1 mV/us ramp, and a rising step")
    times = [0.0, 0.95e-6, 1.4e-6, 2.0e-6]
    falling = [1.4, 1.4 - 0.95e-3, 1.4 - 1.4e-3 - 2e-4, 1.4 - 2.0e-3 - 2e-4]
    assert bench.window_charge(times, falling, 1e-6, 1e-6) == approx(2e-4, rel=1e-6)
    rising = [1.4, 1.4 - 0.95e-3, 1.4 - 1.4e-3 + 2e-4, 1.4 - 2.0e-3 + 2e-4]
    assert bench.window_charge(times, rising, 1e-6, 1e-6) == approx(-2e-4, rel=1e-6)


def test_compare_charges():
    report("dark compares: first-compare step against the later mean")
    assert bench.compare_charges([3e-4, 1e-4, 2e-4]) == (approx(1.5e-4), approx(1.5e-4))
    assert bench.compare_charges([1e-4, 3e-4, 2e-4]) == (approx(-1.5e-4), approx(2.5e-4))
    with pytest.raises(bench.MeasurementError, match="too few"):
        bench.compare_charges([1e-4, 2e-4])


def test_register_value():
    report("counter registers: whole counts only")
    assert bench.register_value("n", 2.999) == 3
    for garbled in (2.5, -1.0):
        with pytest.raises(bench.MeasurementError):
            bench.register_value("n", garbled)


def test_bracket_mid():
    report("threshold bracket: middle, order and width")
    assert bench.bracket_mid(15.9e-15, 16.0e-15) == approx(15.95e-15)
    with pytest.raises(bench.MeasurementError, match="not a bracket"):
        bench.bracket_mid(16.0e-15, 15.9e-15)
    with pytest.raises(bench.MeasurementError, match="wide"):
        bench.bracket_mid(15.5e-15, 16.0e-15)


def test_match_figures_in_both_orders():
    report("match figures: counts and residue, either side larger")
    assert bench.count_match(4, 3) == 1
    assert bench.count_match(3, 4) == 1
    # 4 mV at COL on a span of 0.8 x 0.4 V
    assert bench.residue_match_pct(0.504, 0.500, 0.8, 1.45, 1.05) == approx(1.25)
    assert bench.residue_match_pct(0.500, 0.504, 0.8, 1.45, 1.05) == approx(1.25)
    with pytest.raises(bench.MeasurementError, match="full scale"):
        bench.residue_match_pct(0.5, 0.5, 0.8, 1.05, 1.45)


def test_column_at_sample():
    report("model's COL a lead before the edge: higher by the ramp over the lead")
    # 1 nA on 40 fF falls 25 mV/us; 20 ns earlier NODE stood 0.5 mV higher, COL 0.4 mV at a gain of 0.8
    assert bench.column_at_sample(0.5, 0.8, 1e-9, 40e-15, 20e-9) == approx(0.5004)


# Deck preparation


def test_header_at_sets_the_temperature():
    report("header: temperature line replaced")
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
    assert bench.header_at(header, 85) == "* tt\n.option seed=1\n.temp 85\n.param vdd=1.8\n"
    with pytest.raises(bench.MeasurementError, match=".temp"):
        bench.header_at("* tt\n.param vdd=1.8\n", 85)


def test_subcircuits_takes_the_named_cells():
    report("standard cells: the named subcircuits only")
    library = ".subckt a A Y\nM1 Y A 0 0 n\n.ends\n.subckt b A Y\nM2 Y A 0 0 n\n.ends\n"
    assert bench.subcircuits(library, ["b"]) == ".subckt b A Y\nM2 Y A 0 0 n\n.ends\n"
    with pytest.raises(bench.MeasurementError, match="lack"):
        bench.subcircuits(library, ["c"])


def test_schedule_garbled_fails(tmp_path):
    report("schedule: a line with two values must fail")
    path = tmp_path / "schedule.txt"
    path.write_text("tclk 1e-6\nstop 3e-5 4e-5\n")
    with pytest.raises(bench.MeasurementError, match="expected"):
        bench.read_schedule(path)


# Model run


def test_model_figures_from_a_good_file():
    report("model run: the three figures of a good parameter file")
    figures = bench.model_figures(CASES / "parameters.json", "tt")
    assert set(figures) >= {"dr_db", "dark_limited_dr_db", "snr_min_db"}
    # the specification's range: 7,500 resets of Qthr over kTC and readout in quadrature, printed to 6 digits
    raw = json.loads((CASES / "parameters.json").read_text())["corners"]["tt"]
    floor = math.sqrt(raw["ktc_noise"] ** 2 + sum(part ** 2 for part in raw["readout_noise"].values()))
    assert figures["dr_db"] == approx(20 * math.log10(7500 * raw["qthr"] / Q / floor), rel=1e-5)
    assert figures["dr_db"] > figures["dark_limited_dr_db"]


def test_model_refusal_fails():
    report("model run: a file without its READ step must fail")
    with pytest.raises(bench.MeasurementError, match="refused"):
        bench.model_figures(CASES / "parameters_refused.json", "tt")


def write_rows(path, rows):
    """A configuration of threshold spread rows: (name, corners or None, samples, max in mV)."""
    lines = []
    for name, corners, samples, bound in rows:
        lines += ["[[spec]]", f'name = "{name}"', 'figure = "threshold.vthr_mv"', f"samples = {samples}",
                  'statistic = "sigma"', f"max = {bound}", 'unit = "mV"']
        if corners is not None:
            lines.append("corners = [" + ", ".join(f'"{corner}"' for corner in corners) + "]")
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def test_threshold_sigma_source_takes_the_tightest_bound(tmp_path):
    report("threshold sigma: the tightest bound of the rows at the corner, either order of the files")
    locked = write_rows(tmp_path / "locked.toml", [("threshold_sigma", None, 40, 8)])
    own = write_rows(tmp_path / "own.toml", [("typical", ["tt"], 40, 6.5), ("slow", ["slow"], 20, 7),
                                             ("few", ["fast"], 10, 3)])
    for files in ((locked, own), (own, locked)):
        sigma, source = bench.threshold_sigma_source("tt", files)
        assert sigma == approx(6.5e-3)
        assert source.startswith("bound: the typical row's 6.5 mV") and "40 fixed seeds at tt" in source
        assert bench.threshold_sigma_source("slow", files)[0] == approx(7e-3)
    # a row without corners holds at tt only, and ten seeds are too few to show a bound
    only_locked = bench.threshold_sigma_source("tt", (locked,))
    assert only_locked[0] == approx(8e-3)
    with pytest.raises(bench.MeasurementError, match="corner slow"):
        bench.threshold_sigma_source("slow", (locked,))
    with pytest.raises(bench.MeasurementError, match="corner fast"):
        bench.threshold_sigma_source("fast", (locked, own))


def test_threshold_sigma_source_bad_input_fails(tmp_path):
    report("threshold sigma: a missing file, garbled TOML or a row without a bound must fail")
    with pytest.raises(bench.MeasurementError, match="missing"):
        bench.threshold_sigma_source("tt", (tmp_path / "none.toml",))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(bench.MeasurementError, match="not TOML"):
        bench.threshold_sigma_source("tt", (garbled,))
    unbounded = tmp_path / "unbounded.toml"
    unbounded.write_text('[[spec]]\nname = "x"\nfigure = "threshold.vthr_mv"\nsamples = 40\n'
                         'statistic = "sigma"\nunit = "mV"\n')
    with pytest.raises(bench.MeasurementError, match="no max"):
        bench.threshold_sigma_source("tt", (unbounded,))


def test_threshold_sigma_source_of_the_project():
    report("threshold sigma: the project's rows give a bound at tt, slow and fast")
    for corner in ("tt", "slow", "fast"):
        sigma, source = bench.threshold_sigma_source(corner)
        assert 0 < sigma <= 8e-3
        assert source.startswith("bound: ") and f"at {corner}," in source
