"""Tests of the per-frame model."""

import copy
import dataclasses
import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "model"))
spec = importlib.util.spec_from_file_location("ricora_model", ROOT / "model/ricora_model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
spec = importlib.util.spec_from_file_location("frame_table", ROOT / "model/frame_table.py")
frame_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(frame_table)

CASES = ROOT / "tests/cases/model"
PARAMETERS = CASES / "parameters.json"
Q = model.ELECTRON
PERIOD = 1e-6
TINT = 30000


def approx(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtocoulomb."""
    return pytest.approx(value, rel=rel, abs=0)


def content():
    return json.loads(PARAMETERS.read_text())


def corner(name, **changes):
    """A corner of the test input, changed as given."""
    data = content()
    data["corners"][name].update(changes)
    return model.parameters(data, name)


def plain(**changes):
    """A corner with a constant 40 fF, no dark current and no first-compare part, changed as given."""
    raw = copy.deepcopy(content()["corners"]["tt"])
    raw.update({"node_capacitance": [[0.9, 40e-15], [1.45, 40e-15]], "qthr": 16e-15, "dead_fraction": 0.05,
                "follower_gain": 0.8, "follower_offset": -0.3, "read_step": -0.001, "first_compare_step": 0.0,
                "clocked_dark_current": 0.0, "junction_dark_current": 0.0, "node_leakage_current": 0.0})
    raw.update(changes)
    return model.parameters({"origin": "test", "run": "test", "corners": {"plain": raw}}, "plain")


def write(tmp_path, data, name="parameters.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def run_model(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model/ricora_model.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# Section 2: conventional sensor

def test_section_2_snr_where_shot_noise_dominates():
    # 90,000 e- and 120 e-: 90,000^2 / (90,000 + 14,400) = 77,586, 48.90 dB
    current = 90000 * Q / 30e-3
    assert model.conventional_snr_db(current, 30e-3, 120) == pytest.approx(48.898, abs=0.002)


def test_section_2_snr_where_readout_dominates():
    # 600 e- and 120 e-: 600^2 / (600 + 14,400) = 24, 13.80 dB
    current = 600 * Q / 30e-3
    assert model.conventional_snr_db(current, 30e-3, 120) == pytest.approx(13.802, abs=0.002)


def test_frame_without_reset_is_section_2_with_ktc_and_readout():
    p = plain()
    current = 2000 * Q / (TINT * PERIOD)
    result = model.frame(current, p, TINT)
    assert result.n == 0
    floor = math.hypot(p.ktc_noise, model.readout_electrons(p))
    assert result.snr_db == pytest.approx(model.conventional_snr_db(current, TINT * PERIOD, floor), abs=1e-9)


# Dynamic range and kTC

def test_range_of_90000_electrons_over_120_electrons_with_7500_resets():
    assert model.dynamic_range_db(90000, 120, 30000) == pytest.approx(135.0, abs=0.01)


def test_range_of_a_corner_combines_ktc_and_readout():
    # 96 e- of kTC and 72 e- of readout make 120 e-
    p = plain(qthr=90000 * Q, node_capacitance=[[0.9, 90000 * Q / 0.4], [1.45, 90000 * Q / 0.4]], ktc_noise=96.0,
              readout_noise={"follower": 72.0, "sink": 0.0, "sample": 0.0})
    assert model.dr_db(p) == pytest.approx(135.0, abs=0.01)


def test_dark_limited_range_adds_dark_shot_noise():
    # 1 pA over 30 ms is 187,245 e-; with 120 e- the floor is 449.0 e-: 123.54 dB
    p = plain(qthr=90000 * Q, node_capacitance=[[0.9, 90000 * Q / 0.4], [1.45, 90000 * Q / 0.4]], ktc_noise=96.0,
              readout_noise={"follower": 72.0, "sink": 0.0, "sample": 0.0}, junction_dark_current=1e-12)
    assert model.dark_limited_dr_db(p) == pytest.approx(123.54, abs=0.01)
    assert model.dr_db(p) == pytest.approx(135.0, abs=0.01)


def test_ktc_of_40_ff_at_85_c():
    assert model.ktc_electrons(40e-15, 85) == pytest.approx(87.8, abs=0.05)
    assert round(model.ktc_electrons(40e-15, 85)) == 88


# Counts against k = ceil(Qthr/(I T) + d')

@pytest.mark.parametrize("k", [4, 10, 40])
@pytest.mark.parametrize("side", [1.001, 0.999])
def test_counts_on_both_sides_of_a_bin_edge(k, side):
    p = plain()
    current = p.qthr / ((k - p.dead_fraction) * PERIOD) * side
    expected_k = math.ceil(p.qthr / (current * PERIOD) + p.dead_fraction)
    assert expected_k == (k if side > 1 else k + 1)
    result = model.frame(current, p, TINT)
    assert result.n == (TINT - 1) // expected_k
    assert result.t_last == result.n * expected_k


def test_counts_take_the_dark_current_with_the_photocurrent():
    # 1.8 pA of dark current in all, a tenth of the current at k = 1000
    p = plain(junction_dark_current=2e-12, clocked_dark_current=-0.5e-12, node_leakage_current=0.3e-12)
    total = p.qthr / ((1000 - p.dead_fraction) * PERIOD)
    result = model.frame(total * 1.0001 - 1.8e-12, p, TINT)
    assert (result.n, result.t_last) == (29, 29000)
    result = model.frame(total * 0.9999 - 1.8e-12, p, TINT)
    assert (result.n, result.t_last) == (29, 29029)


def test_first_compare_part_moves_the_bin_edge_down():
    # a positive step takes charge at the first compare, so the node trips one clock sooner
    step = 0.002
    p = plain(first_compare_step=step)
    edge = (p.qthr - step * 40e-15) / ((10 - p.dead_fraction) * PERIOD)
    assert model.frame(edge * 1.001, p, TINT).t_last % 10 == 0
    assert model.frame(edge * 0.999, p, TINT).t_last % 11 == 0
    assert plain().qthr / ((10 - 0.05) * PERIOD) > edge * 1.001


def test_first_compare_part_waits_for_the_second_edge():
    # the first compare decides before it takes its charge, so a node short of Qthr at edge 1 trips at 2
    step = 0.01
    p = plain(first_compare_step=step)
    current = p.qthr / ((1 - p.dead_fraction) * PERIOD) * 0.99
    assert (p.qthr - step * 40e-15) / (current * PERIOD) + p.dead_fraction < 1
    result = model.frame(current, p, 101)
    assert (result.n, result.t_last) == (50, 100)


def test_counter_saturates_at_8191():
    p = plain()
    result = model.frame(p.qthr / (2.5 * PERIOD), p, TINT)
    assert (result.n, result.t_last, result.over_range) == (8191, 8191 * 3, True)
    assert not model.frame(p.qthr / (3.9 * PERIOD), p, TINT).over_range


# Residue, estimate and bound

def test_residue_at_col_known_answer():
    # 0.1 nA for 99.95 clocks on 40 fF: 0.249875 V; the READ step lowers NODE by 1 mV more
    p = plain()
    result = model.frame(1e-10, p, 100)
    assert result.n == 0
    assert result.residue_node_v == pytest.approx(1.45 - 0.249875 - 0.001, abs=1e-9)
    assert result.residue_col_v == pytest.approx(0.8 * 1.199125 - 0.3, abs=1e-9)
    assert result.residue_charge == approx(40e-15 * (0.249875 + 0.001), rel=1e-9)
    assert result.estimate == approx(1e-10, rel=1e-9)


def test_read_step_left_out_after_a_reset_inside_read():
    # k = 33: the last reset at edge 99 comes after READ at edge 96, which wipes the step
    p = plain()
    current = p.qthr / ((33 - p.dead_fraction) * PERIOD) * 1.0001
    result = model.frame(current, p, 100)
    assert (result.n, result.t_last) == (3, 99)
    assert result.residue_node_v == pytest.approx(1.45 - current * 0.95 * PERIOD / 40e-15, abs=1e-9)
    assert result.terms["read_step"].error == 0


@pytest.mark.parametrize("current", [3e-14, 4e-13, 2e-12, 7e-11, 1.3e-9, 3.9e-9])
def test_estimate_returns_the_photocurrent_inside_its_bound(current):
    p = corner("tt", first_compare_step=0.0)
    result = model.frame(current, p, TINT)
    assert result.photocurrent_estimate == approx(current, rel=1e-9)
    low, high = result.photocurrent_bound
    assert low <= current <= high


def test_estimate_with_first_compare_part_and_dark_current():
    p = model.load(PARAMETERS, "fast")
    for current in (1e-13, 5e-12, 2e-10):
        assert model.frame(current, p, TINT).photocurrent_estimate == approx(current, rel=1e-9)


def test_bound_as_residue_bench():
    p = plain(dead_fraction=0.0)
    assert model.bound(p, 5, 200, 201) == (approx(16e-15 / 40e-6), approx(16e-15 / 39e-6))
    assert model.bound(p, 0, 0, 201) == (0.0, approx(16e-15 / 200e-6))
    # d' = 0.05 at k = 40 and k = 4; at k = 1 the bound has no top
    p = plain()
    assert model.bound(p, 5, 200, 201) == (approx(16e-15 / 39.95e-6), approx(16e-15 / 38.95e-6))
    assert model.bound(p, 10, 40, 100) == (approx(16e-15 / 3.95e-6), approx(16e-15 / 2.95e-6))
    assert model.bound(p, 0, 0, 201) == (0.0, approx(16e-15 / 199.95e-6))
    assert model.bound(p, 8, 8, 10)[1] == math.inf


# Node capacitance

def linear():
    """C of 40 fF at 1.45 V rising to 44 fF at 0.95 V."""
    return plain(node_capacitance=[[0.95, 44e-15], [1.45, 40e-15]], qthr=16.64e-15)


def test_charge_through_a_linear_capacitance():
    p = linear()
    assert model.capacitance(p, 1.05) == approx(43.2e-15)
    assert model.charge_below_reset(p, 1.05) == approx(0.4 * (40e-15 + 43.2e-15) / 2)
    assert model.node_voltage(p, 16.64e-15) == pytest.approx(1.05, abs=1e-12)
    # held at the ends: above vrst the node gives 40 fF
    assert model.charge_below_reset(p, 1.5) == approx(-0.05 * 40e-15)
    assert model.node_voltage(p, -2e-15) == pytest.approx(1.5, abs=1e-12)


def test_capacitance_nonlinearity_known_answer():
    # node at 1.25 V: 8.16 fC through C(V), 8.32 fC at the swing's mean of 41.6 fF
    p = linear()
    charge = model.charge_below_reset(p, 1.25)
    assert charge == approx(8.16e-15)
    current = charge / ((100 - p.dead_fraction) * PERIOD)
    result = model.frame(current, dataclasses.replace(p, read_step=0.0), 100)
    assert result.residue_node_v == pytest.approx(1.25, abs=1e-9)
    assert result.terms["capacitance_nonlinearity"].error == approx(0.16e-15 / ((100 - 0.05) * PERIOD), rel=1e-6)
    # constant C: no error
    assert model.frame(current, plain(read_step=0.0), 100).terms["capacitance_nonlinearity"].error == pytest.approx(0, abs=1e-20)


def test_corrections_have_their_signs():
    p = plain()
    result = model.frame(1e-10, p, 100)
    seconds = (100 - 0.05) * PERIOD
    # gain 0.8 read as 1 reads 80 % of the swing, 0.249875 V and the 1 mV step
    charge = 1e-10 * seconds
    assert result.terms["follower_gain_offset"].error == approx(40e-15 * (0.8 * 0.250875 - 0.001 - 0.249875) / seconds)
    # a falling READ step left in reads more charge
    assert result.terms["read_step"].error == approx(40e-15 * 0.001 / seconds, rel=1e-6)
    # d' left out spreads the charge over a longer time
    assert result.terms["dead_fraction"].error == approx(charge / (100 * PERIOD) - 1e-10, rel=1e-6)
    assert result.terms["dead_fraction"].error < 0


# Section 6 terms

def test_section_6_terms_known_answers():
    p = plain(threshold_sigma=0.005)
    current = p.qthr / ((10 - p.dead_fraction) * PERIOD) * 1.001
    result = model.frame(current, p, TINT)
    n, seconds = 2999, TINT * PERIOD
    assert result.n == n
    terms = result.terms
    assert terms["shot_noise"].variance == approx(Q * current / seconds)
    assert terms["reset_ktc"].variance == approx((n + 1) * (Q * p.ktc_noise / seconds) ** 2)
    assert terms["readout"].variance == approx((Q * model.readout_electrons(p) / seconds) ** 2)
    assert terms["comparator_offset"].variance == approx((n * 0.005 * 40e-15 / seconds) ** 2)
    assert terms["comparator_offset"].kind == model.PATTERN
    expected = sum(terms[name].variance for name in ("shot_noise", "reset_ktc", "readout", "comparator_offset",
                                                     "junction_dark_shot"))
    assert result.noise_variance == approx(expected)
    assert result.snr_db == approx(10 * math.log10(current ** 2 / expected))


def test_offset_takes_c_at_the_threshold():
    # 43.2 fF at 1.05 V, not the 40 fF at the reset level
    p = dataclasses.replace(linear(), threshold_sigma=0.005)
    result = model.frame(p.qthr / ((10 - p.dead_fraction) * PERIOD) * 1.001, p, TINT)
    assert result.terms["comparator_offset"].variance == approx((2999 * 0.005 * 43.2e-15 / (TINT * PERIOD)) ** 2)


def test_compare_charge_known_answer():
    # 0.5 pA of compares and a 2 mV first compare on 40 fF over 99.95 clocks
    p = plain(clocked_dark_current=0.5e-12, first_compare_step=0.002)
    result = model.frame(1e-10, p, 100)
    seconds = (100 - 0.05) * PERIOD
    assert result.terms["compare_charge"].error == approx(0.5e-12 + 0.002 * 40e-15 / seconds)
    assert result.photocurrent_estimate == approx(1e-10, rel=1e-9)


def test_readout_parts_add_in_quadrature():
    p = plain(readout_noise={"follower": 30.0, "sink": 40.0, "sample": 0.0})
    assert model.readout_electrons(p) == approx(50.0)


def test_junction_dark_shot_takes_both_leakages():
    p = plain(junction_dark_current=3e-12, node_leakage_current=-1e-12)
    result = model.frame(1e-13, p, TINT)
    assert result.terms["junction_dark_shot"].variance == approx(Q * 4e-12 / (TINT * PERIOD))
    assert result.terms["junction_dark"].error == approx(2e-12)


def test_every_term_is_named():
    result = model.frame(1e-11, model.load(PARAMETERS, "tt"), TINT)
    assert set(result.terms) == {"shot_noise", "reset_ktc", "readout", "comparator_offset", "junction_dark_shot",
                                 "capacitance_nonlinearity", "follower_gain_offset", "dead_fraction", "read_step",
                                 "compare_charge", "junction_dark"}


# Worst corner and term, in both orders

def two_corners(first_ktc, second_ktc):
    data = content()
    data["corners"] = {"a": data["corners"]["tt"] | {"ktc_noise": first_ktc},
                       "b": data["corners"]["tt"] | {"ktc_noise": second_ktc}}
    return data


def test_worst_corner_in_both_orders():
    assert model.worst_corner(two_corners(150.0, 80.0))[0] == "a"
    assert model.worst_corner(two_corners(80.0, 150.0))[0] == "b"


def test_least_in_both_orders():
    assert model.least([("x", 2.0), ("y", 1.0)]) == ("y", 1.0)
    assert model.least([("y", 1.0), ("x", 2.0)]) == ("y", 1.0)


def test_dominant_term_in_both_orders():
    small, large = model.Term(model.NOISE, 1.0, 0.0), model.Term(model.PATTERN, 3.0, 0.0)
    assert model.dominant_term({"first": small, "second": large}) == "second"
    assert model.dominant_term({"second": large, "first": small}) == "second"
    assert model.dominant_term({"first": large, "second": small}) == "first"
    # a correction is applied, so it never dominates
    correction = model.Term(model.CORRECTION, 100.0, 10.0)
    assert model.dominant_term({"first": small, "fix": correction}) == "first"


def test_snr_minimum_at_the_first_point_and_inside_the_sweep():
    # readout alone: the SNR rises with the current, least at one well, the sweep's first point
    quiet = plain(threshold_sigma=0.0, ktc_noise=1.0, readout_noise={"follower": 1000.0, "sink": 0.0, "sample": 0.0})
    well = quiet.qthr / (TINT * PERIOD)
    current, value = model.snr_min_db(quiet, per_decade=200)
    assert current == approx(well, rel=1e-12)
    assert value == approx(model.snr_db(well, quiet, TINT))
    # offset: one well holds no reset; the first reset brings the offset in, just inside the sweep
    offset = plain(threshold_sigma=0.01)
    current, value = model.snr_min_db(offset, per_decade=200)
    assert current == approx(offset.qthr / ((TINT - 1 - offset.dead_fraction) * PERIOD), rel=1e-9)
    sweep = [model.snr_db(point, offset, TINT) for point in model.log_sweep(well, 100 * well, 200)]
    assert value < min(sweep)
    assert sweep[0] > sweep[-1] > value
    # one reset of 16 fC against 0.4 fC of offset, with shot, kTC and readout: about 32 dB
    signal = current * TINT * PERIOD / Q
    noise = signal + 2 * offset.ktc_noise ** 2 + model.readout_electrons(offset) ** 2 + (0.01 * 40e-15 / Q) ** 2
    assert value == pytest.approx(10 * math.log10(signal ** 2 / noise), abs=1e-9)
    assert 31 < value < 33


# Refused inputs

@pytest.mark.parametrize("term", sorted(model.CHECKS))
def test_a_missing_term_is_refused(tmp_path, term):
    data = content()
    del data["corners"]["tt"][term]
    path = write(tmp_path, data)
    with pytest.raises(model.ParameterError, match=term):
        model.load(path, "tt")
    result = run_model(path, "--corner", "tt")
    assert result.returncode != 0 and term in result.stdout


@pytest.mark.parametrize("term, value", [
    ("qthr", "15.85e-15 C"), ("qthr", True), ("follower_gain", True), ("qthr", None), ("vrst", float("nan")), ("ktc_noise", -5.0),
    ("dead_fraction", 0.7), ("follower_gain", 0.0), ("threshold_sigma", 8.0), ("junction_dark_current", -1e-12),
    ("node_capacitance", [[1.05, 40e-15]]), ("node_capacitance", [[0.9, -40e-15], [1.45, 40e-15]]),
    ("node_capacitance", [[0.9, 40e-15], [0.9, 41e-15], [1.45, 40e-15]]), ("node_capacitance", "40 fF"),
    ("readout_noise", 35.0), ("readout_noise", {"follower": 30.0, "sink": 15.0}),
    ("readout_noise", {"follower": 30.0, "sink": "15", "sample": 10.0}), ("clock_period", 0.0)])
def test_a_garbled_value_is_refused(tmp_path, term, value):
    data = content()
    data["corners"]["tt"][term] = value
    path = write(tmp_path, data)
    with pytest.raises(model.ParameterError, match=term):
        model.load(path, "tt")
    result = run_model(path, "--corner", "tt")
    assert result.returncode != 0 and "Error" in result.stdout


def test_terms_that_disagree_are_refused(tmp_path):
    for changes, word in (({"qthr": 20e-15}, "qthr"), ({"vthr": 1.5}, "vrst"),
                          ({"node_capacitance": [[1.1, 40e-15], [1.45, 40e-15]]}, "node_capacitance")):
        data = content()
        data["corners"]["tt"].update(changes)
        with pytest.raises(model.ParameterError, match=word):
            model.load(write(tmp_path, data), "tt")


def test_an_unknown_term_is_refused(tmp_path):
    data = content()
    data["corners"]["tt"]["ktc_nosie"] = 88.0
    with pytest.raises(model.ParameterError, match="ktc_nosie"):
        model.load(write(tmp_path, data), "tt")


def test_an_unknown_corner_is_refused():
    with pytest.raises(model.ParameterError, match="not in the file"):
        model.load(PARAMETERS, "ss_cold")
    result = run_model(PARAMETERS, "--corner", "ss_cold")
    assert result.returncode != 0 and "not in the file" in result.stdout


@pytest.mark.parametrize("current", [-1e-12, "1e-9", float("nan"), None, True])
def test_a_negative_or_non_numeric_current_is_refused(current):
    with pytest.raises(model.ParameterError, match="photocurrent"):
        model.frame(current, model.load(PARAMETERS, "tt"), TINT)


@pytest.mark.parametrize("clocks", [4, 40000, 300.0])
def test_a_frame_outside_the_timer_is_refused(clocks):
    with pytest.raises(model.ParameterError, match="frame"):
        model.frame(1e-12, model.load(PARAMETERS, "tt"), clocks)


@pytest.mark.parametrize("change", [{"origin": "typed"}, {"run": ""}, {"corners": {}}])
def test_a_file_without_its_origin_is_refused(tmp_path, change):
    data = content() | change
    with pytest.raises(model.ParameterError):
        model.load(write(tmp_path, data), "tt")


def test_a_missing_or_broken_file_is_refused(tmp_path):
    assert run_model(tmp_path / "none.json", "--corner", "tt").returncode != 0
    broken = tmp_path / "broken.json"
    broken.write_text('{"origin": "test", ')
    result = run_model(broken, "--corner", "tt")
    assert result.returncode != 0 and "not JSON" in result.stdout


def test_case_files_are_refused():
    for name, word in (("missing_term.json", "threshold_sigma"), ("garbled_value.json", "ktc_noise")):
        result = run_model(CASES / name, "--corner", "tt")
        assert result.returncode != 0 and word in result.stdout


# Command line and table

def test_command_line_prints_the_three_figures():
    result = run_model(PARAMETERS, "--corner", "tt")
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(figures) == ["dr_db", "dark_limited_dr_db", "snr_min_db"]
    assert float(figures["dr_db"]) == pytest.approx(137.88, abs=0.01)
    assert float(figures["dark_limited_dr_db"]) < float(figures["dr_db"])


def test_table_covers_the_range(tmp_path):
    data = content()
    data["corners"] = {"tt": data["corners"]["tt"]}
    table, summary = frame_table.write_table(data, tmp_path)
    lines = table.read_text().splitlines()
    header = lines[0].split(",")
    rows = [dict(zip(header, line.split(","))) for line in lines[1:]]
    p = model.load(PARAMETERS, "tt")
    # from the dark floor to 4 clocks a reset
    assert int(rows[-1]["t_last"]) // int(rows[-1]["n"]) == 4
    assert int(rows[0]["n"]) == 0
    assert float(rows[0]["current_a"]) == approx(Q * model.dark_floor_electrons(p, TINT) / (TINT * PERIOD), rel=1e-5)
    assert all(abs(float(row["estimate_error_pct"])) < 1e-6 for row in rows)
    assert "tt.dr_db = 137.88" in summary.read_text()


def test_table_refuses_test_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/frame_table.py"), str(PARAMETERS), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not from a simulation run" in result.stdout
    assert not (tmp_path / "frame.csv").exists()


def test_make_target_needs_a_parameter_file():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "model-frame"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "MODEL_PARAMETERS" in result.stdout + result.stderr
