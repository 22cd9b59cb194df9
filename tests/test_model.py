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
SOURCES = {"threshold_sigma": "bound: typed-in test value; no mismatch run"}


def approx(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any femtocoulomb."""
    return pytest.approx(value, rel=rel, abs=0)


def report(text):
    print(f"test_model: {text}", flush=True)


def content():
    return json.loads(PARAMETERS.read_text())


def follow_release(raw, changes):
    """The forced reset and the counts follow the self-reset's release and level, unless a test says otherwise."""
    for name, source in (("forced_release", "dead_fraction"), ("count_dead_fraction", "dead_fraction"),
                         ("forced_level", "vrst")):
        if name not in changes:
            raw[name] = raw[source]


def corner(name, **changes):
    """A corner of the test input, changed as given."""
    data = content()
    raw = data["corners"][name]
    raw.update(changes)
    follow_release(raw, changes)
    return model.parameters(data, name)


def plain(**changes):
    """A corner with a constant 40 fF, no dark current and no first-compare part, changed as given.

    The release d = 0.05 and the residue's origin d' = 0.15 differ, so a test sees which one a step takes.
    """
    raw = copy.deepcopy(content()["corners"]["tt"])
    raw.update({"node_capacitance": [[0.9, 40e-15], [1.45, 40e-15]], "qthr": 16e-15, "dead_fraction": 0.05,
                "residue_origin": 0.15, "follower_gain": 0.8, "follower_offset": -0.3, "read_step": -0.001,
                "first_compare_step": 0.0, "clocked_dark_current": 0.0, "junction_dark_current": 0.0,
                "node_leakage_current": 0.0})
    raw.update(changes)
    follow_release(raw, changes)
    return model.parameters({"origin": "test", "run": "test", "sources": SOURCES, "corners": {"plain": raw}},
                            "plain")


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


def test_dark_limited_range_adds_dark_shot_noise_without_a_reset():
    # 0.3 pA trips after 48,065 clocks, so no dark reset; 0.3 pA over 30 ms is 56,173.6 e-; with 120 e-
    # of kTC and readout the floor is sqrt(14,400 + 56,173.6) = 265.66 e-: 20 log10(7500 90,000 / 265.66) = 128.10 dB
    p = plain(qthr=90000 * Q, node_capacitance=[[0.9, 90000 * Q / 0.4], [1.45, 90000 * Q / 0.4]], ktc_noise=96.0,
              readout_noise={"follower": 72.0, "sink": 0.0, "sample": 0.0}, junction_dark_current=0.3e-12)
    assert model.dark_resets(p, TINT) == 0
    assert model.dark_floor_electrons(p, TINT) == pytest.approx(265.657, abs=0.002)
    assert model.dark_limited_dr_db(p) == pytest.approx(128.100, abs=0.002)
    assert model.dr_db(p) == pytest.approx(135.0, abs=0.01)


def dark_corner(**changes):
    """The channel at fast: 5.72 pA of junction dark current, Qthr 14.03 fC, 8 mV on 36 fF."""
    values = {"qthr": 14.03e-15, "node_capacitance": [[0.9, 36e-15], [1.45, 36e-15]], "threshold_sigma": 0.008,
              "junction_dark_current": 5.72e-12, "ktc_noise": 84.0, "dead_fraction": 0.044, "residue_origin": 0.12,
              "readout_noise": {"follower": 26.0, "sink": 12.0, "sample": 10.0}}
    return plain(**(values | changes))


def test_dark_limited_floor_counts_the_offset_over_the_dark_resets():
    # Qthr/(I T) = 14.03 fC / 5.72 aC = 2452.797 clocks; k = ceil(2452.797 + 0.044) = 2453,
    # n_dark = floor(29,999 / 2453) = 12 (13 resets would need 31,889 clocks)
    # offset: 12 x 8 mV x 36 fF / q = 21,570.66 e-
    # kTC of 13 resets: 13 x 84^2 = 91,728 e-^2; readout: 26^2 + 12^2 + 10^2 = 920 e-^2
    # dark shot: 5.72 pA x 30 ms / q = 1,071,043.0 e-^2
    # floor: sqrt(21,570.66^2 + 91,728 + 920 + 1,071,043.0) = 21,597.61 e-
    # range: 20 log10(7500 x (14.03 fC / q) / 21,597.61) = 89.660 dB, against 116.02 dB without the resets
    p = dark_corner()
    assert model.dark_resets(p, TINT) == 12
    assert model.offset_charge(p) * 12 / Q == approx(21570.655, rel=1e-6)
    assert model.dark_floor_electrons(p, TINT) == approx(21597.612, rel=1e-6)
    assert model.dark_limited_dr_db(p) == pytest.approx(89.6601, abs=1e-3)
    # the specification's range leaves the dark current out
    assert model.dr_db(p) == approx(20 * math.log10(7500 * 14.03e-15 / Q / math.sqrt(84.0 ** 2 + 920)))
    # the floor is the model's own noise at zero photocurrent
    terms = model.noise_terms(0.0, 12, p, TINT)
    assert model.dark_floor_electrons(p, TINT) == approx(math.sqrt(model.total_noise(terms)) * TINT * PERIOD / Q)


def test_dark_resets_take_the_whole_dark_current():
    # 0.6 pA more from the compares: 14.03 fC / 6.32 aC = 2219.94, k = 2220, n_dark = floor(29,999 / 2220) = 13
    p = dark_corner(clocked_dark_current=0.6e-12)
    assert model.dark_resets(p, TINT) == 13
    assert model.dark_floor_electrons(p, TINT) > model.dark_floor_electrons(dark_corner(), TINT)
    # no dark current: no reset, and the floor is kTC and readout alone
    quiet = dark_corner(junction_dark_current=0.0)
    assert model.dark_resets(quiet, TINT) == 0
    assert model.dark_floor_electrons(quiet, TINT) == approx(math.sqrt(84.0 ** 2 + 920))


def test_ktc_of_40_ff_at_85_c():
    assert model.ktc_electrons(40e-15, 85) == pytest.approx(87.8, abs=0.05)
    assert round(model.ktc_electrons(40e-15, 85)) == 88


# Counts against k = ceil(Qthr/(I T) + d), d the release alone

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


def test_counts_take_the_release_less_the_aperture():
    report("counts: the comparator takes the node's level an aperture after the edge, so the counts see d_c")
    # Qthr/(I T) = 3.96 with d = 0.05 and an aperture of 0.02 (d_c = 0.03): ceil(3.99) = 4 clocks a reset,
    # where d alone gives ceil(4.01) = 5; 17 clocks hold resets at 4, 8, 12 and 16
    early = plain(count_dead_fraction=0.03)
    current = 16e-15 / (3.96 * PERIOD)
    assert model.aperture(early) == approx(0.02)
    assert model.clocks_per_reset(current, early) == 4
    assert model.counts(current, early, 17)[:2] == (4, 16)
    assert model.counts(current, plain(), 17)[:2] == (3, 15)
    # the bound takes d_c: Qthr/((4 - 0.03) T) to Qthr/((3 - 0.03) T)
    low, high = model.bound(early, 4, 16, 17)
    assert (low, high) == (approx(16e-15 / (3.97 * PERIOD)), approx(16e-15 / (2.97 * PERIOD)))
    assert low <= current < high


def test_a_count_dead_time_past_the_release_is_refused(tmp_path):
    report("parameters: d_c above d must be refused")
    data = content()
    data["corners"]["tt"]["count_dead_fraction"] = data["corners"]["tt"]["dead_fraction"] + 0.01
    with pytest.raises(model.ParameterError, match="count_dead_fraction"):
        model.load(write(tmp_path, data), "tt")


def test_first_interval_from_the_forced_release():
    report("counts: the frame's first interval starts at the forced reset's own release and level")
    # Qthr/(I T) = 3.96: a self-reset takes ceil(3.96 + 0.05) = 5 clocks. The forced reset releases at
    # 0.02 and 1 mV (40 aC) under the reset level, so the first takes ceil(3.96 x 15.96/16 + 0.02) =
    # ceil(3.9701) = 4: in 17 clocks the resets come at 4, 9 and 14.
    forced = plain(forced_release=0.02, forced_level=plain().vrst - 0.001)
    current = 16e-15 / (3.96 * PERIOD)
    assert model.first_interval_clocks(current, forced) == 4
    assert model.clocks_per_reset(current, forced) == 5
    assert model.counts(current, forced, 17)[:3] == (3, 14, 14)
    # released as a self-reset is, every interval takes 5: resets at 5, 10 and 15
    assert model.counts(current, plain(), 17)[:3] == (3, 15, 15)
    # a first interval longer than the frame leaves no reset
    assert model.counts(current, forced, 4)[:3] == (0, 0, 0)
    # the aperture shortens the first interval too: with d_f - 0.02 = 0 and a level 2 mV low (80 aC) the
    # first interval needs Qthr x 15.92/16, so Qthr/(I T) = 4.01 gives ceil(3.98995) = 4 and 4.03 gives
    # ceil(4.00985) = 5
    both = plain(forced_release=0.02, forced_level=plain().vrst - 0.002, count_dead_fraction=0.03)
    assert abs(model.first_dead_fraction(both)) < 1e-12
    assert model.first_interval_clocks(16e-15 / (4.01 * PERIOD), both) == 4
    assert model.first_interval_clocks(16e-15 / (4.03 * PERIOD), both) == 5


def test_empty_frame_residue_from_the_forced_release():
    report("residue: with no reset the node integrates from the forced reset's release and level")
    forced = plain(forced_release=0.02, forced_level=plain().vrst - 0.001)
    current = 16e-15 / (14 * PERIOD)
    result = model.frame(current, forced, 10)
    assert (result.n, result.t_last) == (0, 0)
    # 1 mV below the reset level, then 10 - 0.02 - (0.15 - 0.05) = 9.88 clocks on 40 fF, READ step -1 mV
    expected = forced.vrst - 0.001 - current * 9.88 * PERIOD / 40e-15 - 0.001
    assert result.residue_node_v == approx(expected, rel=1e-9)
    assert model.frame(current, plain(), 10).residue_node_v == approx(
        plain().vrst - current * 9.85 * PERIOD / 40e-15 - 0.001, rel=1e-9)


def test_counts_take_the_release_and_not_the_residue_origin():
    # Qthr/(I T) = 3.90 in a 200-clock frame, compares at edges 1 to 199:
    # with d = 0.05, k = ceil(3.90 + 0.05) = 4, n = floor(199 / 4) = 49, t_last = 196;
    # had d' = 0.15 counted, k = ceil(3.90 + 0.15) = 5, n = floor(199 / 5) = 39, t_last = 195
    p = plain()
    current = p.qthr / (3.90 * PERIOD)
    result = model.frame(current, p, 200)
    assert (result.n, result.t_last) == (49, 196)
    assert model.clocks_per_reset(current, p) == 4
    assert (model.frame(current, plain(dead_fraction=0.15), 200).n,
            model.frame(current, plain(dead_fraction=0.15), 200).t_last) == (39, 195)
    # the residue counts from d' after edge 196: 3.85 clocks of the 3.90 that make Qthr
    assert result.residue_charge == approx(16e-15 * 3.85 / 3.90, rel=1e-9)
    assert result.estimate == approx(current, rel=1e-9)


def test_bound_takes_the_release():
    # k = 196 / 49 = 4 with d = 0.05: Qthr/(3.95 T) to Qthr/(2.95 T), around Qthr/(3.90 T);
    # with d' = 0.15 its low end Qthr/(3.85 T) would lie above the current
    p = plain()
    current = p.qthr / (3.90 * PERIOD)
    result = model.frame(current, p, 200)
    assert result.bound == (approx(16e-15 / 3.95e-6), approx(16e-15 / 2.95e-6))
    assert result.bound[0] < current < result.bound[1]
    assert model.bound(p, 0, 0, 200) == (0.0, approx(16e-15 / 198.95e-6))


# Residue, estimate and bound

def test_residue_at_col_known_answer():
    # 0.1 nA for 100 - d' = 99.85 clocks on 40 fF: 0.249625 V; the READ step lowers NODE by 1 mV more
    p = plain()
    result = model.frame(1e-10, p, 100)
    assert result.n == 0
    assert result.residue_node_v == pytest.approx(1.45 - 0.249625 - 0.001, abs=1e-9)
    assert result.residue_col_v == pytest.approx(0.8 * 1.199375 - 0.3, abs=1e-9)
    assert result.residue_charge == approx(40e-15 * (0.249625 + 0.001), rel=1e-9)
    assert result.estimate == approx(1e-10, rel=1e-9)


def test_read_step_left_out_after_a_reset_inside_read():
    # k = 33: the last reset at edge 99 comes after READ at edge 96, which wipes the step
    p = plain()
    current = p.qthr / ((33 - p.dead_fraction) * PERIOD) * 1.0001
    result = model.frame(current, p, 100)
    assert (result.n, result.t_last) == (3, 99)
    # the residue counts from d' = 0.15 after edge 99
    assert result.residue_node_v == pytest.approx(1.45 - current * 0.85 * PERIOD / 40e-15, abs=1e-9)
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
    current = charge / ((100 - 0.15) * PERIOD)
    result = model.frame(current, dataclasses.replace(p, read_step=0.0), 100)
    assert result.residue_node_v == pytest.approx(1.25, abs=1e-9)
    assert result.terms["capacitance_nonlinearity"].error == approx(0.16e-15 / ((100 - 0.15) * PERIOD), rel=1e-6)
    # constant C: no error
    assert model.frame(current, plain(read_step=0.0), 100).terms["capacitance_nonlinearity"].error == pytest.approx(0, abs=1e-20)


def test_corrections_have_their_signs():
    p = plain()
    result = model.frame(1e-10, p, 100)
    seconds = (100 - 0.15) * PERIOD
    # gain 0.8 read as 1 reads 80 % of the swing, 0.249625 V and the 1 mV step
    charge = 1e-10 * seconds
    assert result.terms["follower_gain_offset"].error == approx(40e-15 * (0.8 * 0.250625 - 0.001 - 0.249625) / seconds)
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
    # 0.5 pA of compares and a 2 mV first compare on 40 fF over 99.85 clocks
    p = plain(clocked_dark_current=0.5e-12, first_compare_step=0.002)
    result = model.frame(1e-10, p, 100)
    seconds = (100 - 0.15) * PERIOD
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
    ("dead_fraction", 0.7), ("residue_origin", 1.2), ("residue_origin", "0.15"), ("follower_gain", 0.0), ("threshold_sigma", 8.0), ("junction_dark_current", -1e-12),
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


def test_a_residue_origin_before_the_release_is_refused(tmp_path):
    data = content()
    data["corners"]["tt"].update({"dead_fraction": 0.08, "residue_origin": 0.06})
    path = write(tmp_path, data)
    with pytest.raises(model.ParameterError, match="residue_origin 0.06 clocks is less than dead_fraction 0.08"):
        model.load(path, "tt")
    result = run_model(path, "--corner", "tt")
    assert result.returncode != 0 and "residue_origin" in result.stdout
    # equal is allowed: no lag
    data["corners"]["tt"]["residue_origin"] = 0.08
    assert model.load(write(tmp_path, data), "tt").residue_origin == 0.08


@pytest.mark.parametrize("sources", [None, {}, "bound: 8 mV", {"threshold_sigma": None},
                                     {"threshold_sigma": "the limit, 8 mV"}, {"threshold_sigma": "bound:"},
                                     {"threshold_sigma": "Run: seed 1"}, {"threshold_sigma": ["run: seed 1"]}])
def test_a_file_without_its_threshold_source_is_refused(tmp_path, sources):
    data = content()
    if sources is None:
        del data["sources"]
    else:
        data["sources"] = sources
    path = write(tmp_path, data)
    with pytest.raises(model.ParameterError, match="sources.threshold_sigma"):
        model.read_file(path)
    with pytest.raises(model.ParameterError, match="sources.threshold_sigma"):
        model.parameters(data, "tt")
    result = run_model(path, "--corner", "tt")
    assert result.returncode != 0 and "Error: model" in result.stdout and "sources.threshold_sigma" in result.stdout
    assert "dr_db" not in result.stdout


@pytest.mark.parametrize("source", ["run: threshold bench at slow, seeds 1 to 40", "bound: 8 mV over 40 seeds at fast"])
def test_either_threshold_source_is_taken_and_printed(tmp_path, source):
    data = content() | {"sources": {"threshold_sigma": source}}
    path = write(tmp_path, data)
    assert model.load(path, "tt").threshold_sigma_source == source
    result = run_model(path, "--corner", "tt")
    assert result.returncode == 0, result.stdout
    assert f"threshold sigma: {source}" in result.stdout.splitlines()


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
    for name, word in (("missing_term.json", "lacks threshold_sigma"), ("garbled_value.json", "ktc_noise"),
                       ("no_threshold_source.json", "gives no sources.threshold_sigma")):
        result = run_model(CASES / name, "--corner", "tt")
        assert result.returncode != 0 and word in result.stdout


# Command line and table

def test_command_line_prints_the_three_figures():
    result = run_model(PARAMETERS, "--corner", "tt")
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(figures) == ["dr_db", "dark_limited_dr_db", "snr_min_db"]
    assert float(figures["dr_db"]) == pytest.approx(137.88, abs=0.01)
    assert f"threshold sigma: {content()['sources']['threshold_sigma']}" in result.stdout.splitlines()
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
    lines = summary.read_text().splitlines()
    assert "tt.dr_db = 137.88" in "\n".join(lines)
    assert f"# threshold sigma: {data['sources']['threshold_sigma']}" in lines
    assert "tt.dark_resets = 0" in lines
    assert f"tt.dark_floor_e = {model.dark_floor_electrons(p, TINT):.6g}" in lines


def test_table_top_takes_the_release(tmp_path):
    # the sweep's last current resets every 4 clocks with d, where d' would give 5
    p = plain(dead_fraction=0.02, residue_origin=0.4)
    top = frame_table.sweep_currents(p, TINT)[-1]
    assert model.clocks_per_reset(top, p) == 4
    assert top == approx(16e-15 / (3.98 * PERIOD), rel=1e-8)


def test_table_refuses_test_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/frame_table.py"), str(PARAMETERS), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "not from a simulation run" in result.stdout
    assert not (tmp_path / "frame.csv").exists()


def test_make_target_needs_a_parameter_file():
    result = subprocess.run(["make", "-s", "-C", str(ROOT), "model-frame"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "MODEL_PARAMETERS" in result.stdout + result.stderr
