"""Tests of the residue estimate and its bound."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("residue", Path(__file__).parents[1] / "benches/post/residue.py")
residue = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue)

TCLK = 1e-6
CAPACITANCE = 40e-15
LAG = 60e-9
TOP = 0.85


def column(current, release, times):
    """A column that falls linearly with charge, LAG behind the node."""
    return [TOP - max(0.0, current * (time - release - LAG)) / CAPACITANCE for time in times]


def run(current, release, step=0.0, read_time=None):
    """A calibration run; with a step, the column falls by step/CAPACITANCE more from read_time on."""
    times = [release + index * 5e-9 for index in range(20000)]
    volts = column(current, release, times)
    if read_time is not None:
        volts = [volt - (step / CAPACITANCE if time > read_time + LAG else 0.0) for time, volt in zip(times, volts)]
    return {"times": times, "volts": volts, "current": current, "release": release,
            "settled": release + 0.2e-6, "decision": times[-1], "read_time": read_time}


STEP = 0.2e-15


def test_column_lag_and_table_recover_charge():
    first, second = run(0.4e-9, 6.02e-6), run(1.6e-9, 7.03e-6)
    lag = residue.column_lag(first, second, [0.84, 0.8, 0.7, 0.6])
    assert lag == pytest.approx(LAG, abs=1e-9)
    for level, charge, _ in residue.readout_table(first, lag, [0.84, 0.8, 0.7, 0.6]):
        assert charge == pytest.approx((TOP - level) * CAPACITANCE, rel=1e-3)


def test_column_lag_in_both_orders():
    first, second = run(0.4e-9, 6.02e-6), run(1.6e-9, 7.03e-6)
    assert residue.column_lag(second, first, [0.8, 0.7]) == pytest.approx(LAG, abs=1e-9)


def test_column_lag_needs_unequal_currents():
    with pytest.raises(residue.MeasurementError):
        residue.column_lag(run(1e-9, 6e-6), run(1e-9, 6e-6), [0.8])


def test_estimate_returns_the_current():
    current = 0.5e-9
    charge = current * (20 - 0.03) * TCLK - current * (LAG + 20e-9)
    value = residue.estimate(charge, LAG, tint=120, t_last=100, delay=0.03, sample_lead=20e-9, tclk=TCLK)
    assert value == pytest.approx(current, rel=1e-9)


def test_estimate_catches_a_swapped_lag_sign():
    current = 0.5e-9
    charge = current * (1 - 0.03) * TCLK - current * (LAG + 20e-9)
    right = residue.estimate(charge, LAG, tint=101, t_last=100, delay=0.03, sample_lead=20e-9, tclk=TCLK)
    wrong = residue.estimate(charge, -LAG, tint=101, t_last=100, delay=0.03, sample_lead=20e-9, tclk=TCLK)
    assert right == pytest.approx(current, rel=1e-9)
    assert abs(wrong / current - 1) > 0.1


def test_estimate_refuses_a_negative_time():
    with pytest.raises(residue.MeasurementError):
        residue.estimate(1e-15, 0.0, tint=100, t_last=100, delay=0.03, sample_lead=0.0, tclk=TCLK)


def test_bound_known_values():
    low, high = residue.bound(16e-15, n=5, t_last=200, tint=201, tclk=TCLK, delay=0.0)
    assert low == pytest.approx(16e-15 / 40e-6)
    assert high == pytest.approx(16e-15 / 39e-6)
    low, high = residue.bound(16e-15, n=0, t_last=0, tint=201, tclk=TCLK, delay=0.0)
    assert (low, high) == (0.0, pytest.approx(16e-15 / 200e-6))


def test_bound_carries_the_release_delay():
    # a release 0.06 clocks after the edge leaves 39.94 and 38.94 clocks of integration at k = 40
    low, high = residue.bound(16e-15, n=5, t_last=200, tint=201, tclk=TCLK, delay=0.06)
    assert low == pytest.approx(16e-15 / 39.94e-6)
    assert high == pytest.approx(16e-15 / 38.94e-6)
    with pytest.raises(residue.MeasurementError):
        residue.bound(16e-15, n=5, t_last=200, tint=201, tclk=TCLK, delay=-0.06)


def test_extended_row_continues_the_slope():
    table = [(0.80 - 0.001 * index, (0.001 * index) * CAPACITANCE, LAG) for index in range(30)]
    level, charge, lag = residue.extended(table, 0.06, 0.01)
    assert level == pytest.approx(0.771 - 0.06)
    assert charge == pytest.approx((0.80 - level) * CAPACITANCE, rel=1e-9)
    table.append((level, charge, lag))
    assert residue.lookup(table, 0.75)[0] == pytest.approx(0.05 * CAPACITANCE, rel=1e-9)
    with pytest.raises(residue.MeasurementError):
        residue.lookup(table, level - 1e-3)
    with pytest.raises(residue.MeasurementError):
        residue.extended(table[:1], 0.06, 0.01)


def test_margin_in_both_orders():
    assert residue.margin_pct(0.25, 0.0, 1.0) == pytest.approx(25)
    assert residue.margin_pct(0.75, 0.0, 1.0) == pytest.approx(25)
    assert residue.margin_pct(0.5, 0.0, 1.0) == pytest.approx(50)
    assert residue.margin_pct(1.2, 0.0, 1.0) == pytest.approx(-20)
    assert residue.margin_pct(-0.1, 0.0, 1.0) == pytest.approx(-10)


def test_lookup_interpolates_and_refuses_outside():
    table = [(0.8, 1.0, 10.0), (0.6, 3.0, 30.0)]
    assert residue.lookup(table, 0.7) == pytest.approx((2.0, 20.0))
    with pytest.raises(residue.MeasurementError):
        residue.lookup(table, 0.9)


def write_run(folder, frames_text, step=STEP):
    """The calibration as the deck writes it: three intervals one after another in one column trace."""
    intervals = [(0.4e-9, 6.03e-6, 46.02e-6, 0.6), (5e-9, 46.06e-6, 49.86e-6, 0.4),
                 (0.4e-9, 49.9e-6, 89.9e-6, 0.6)]
    read_time = 60.4e-6
    lines = {"qthr": 0.4 * CAPACITANCE, "tclk": TCLK, "levels": 30, "read_d": read_time}
    trace = []
    for tag, (current, release, decision, bottom) in zip("acd", intervals):
        times = [release + index * 5e-9 for index in range(round((decision - release) / 5e-9) + 1)]
        volts = column(current, release, times)
        if tag == "d":
            volts = [volt - (step / CAPACITANCE if time > read_time + LAG else 0.0) for time, volt in zip(times, volts)]
        trace += zip(times, volts)
        lines |= {f"current_{tag}": current, f"release_{tag}": release, f"settled_{tag}": release + 0.2e-6,
                  f"decision_{tag}": decision, f"top_{tag}": min(0.845, column(current, release, [release + 0.2e-6])[0]),
                  f"bottom_{tag}": bottom}
    (folder / "readout.txt").write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in trace))
    (folder / "calibration.txt").write_text("".join(f"{name} {value}\n" for name, value in lines.items()))
    (folder / "frames.txt").write_text(frames_text)


def frame_line(current, k, n, tint, step=STEP):
    """A frame whose READ rises 3.5 clocks before tint; the step lowers the residue when READ follows the last reset."""
    t_last = n * k
    read = tint - 3.5
    clocks = tint - t_last - 0.03 - (LAG + 20e-9) / TCLK
    level = TOP - (current * clocks * TCLK + (step if read > t_last else 0.0)) / CAPACITANCE
    return f"frame k {k} tint {tint} n {n} tlast {t_last} read {read} residue {level:.9f} lead 20e-9 current {current}\n"


def test_read_step_known_value_and_sign():
    steady = run(0.4e-9, 6.02e-6)
    table = residue.readout_table(steady, LAG, [0.845 - 0.004 * index for index in range(110)])
    for step in (STEP, -STEP, 2 * STEP):
        stepped = run(0.4e-9, 6.02e-6, step, 26.52e-6)
        stepped["decision"] = 46.02e-6
        assert residue.read_step(table, steady, stepped, TCLK, 20e-9) == pytest.approx(step, rel=1e-3)


def test_read_step_needs_two_edges_after_read():
    steady = run(0.4e-9, 6.02e-6)
    table = residue.readout_table(steady, LAG, [0.845 - 0.004 * index for index in range(110)])
    stepped = run(0.4e-9, 6.02e-6, STEP, 26.52e-6)
    stepped["decision"] = 28.8e-6
    with pytest.raises(residue.MeasurementError, match="fewer than two"):
        residue.read_step(table, steady, stepped, TCLK, 20e-9)


def test_evaluate_corrects_the_step_only_after_the_last_reset(tmp_path):
    qthr = 0.4 * CAPACITANCE
    current = qthr / (9.5 * TCLK)
    # READ after the last reset (30 < 31.5), then READ before it (38.5 < 40)
    write_run(tmp_path, frame_line(current, 10, 3, 35) + frame_line(current, 10, 4, 42))
    figures = dict(residue.evaluate(tmp_path))
    assert figures["read_step_fc"] == pytest.approx(STEP * 1e15, rel=1e-3)
    assert figures["estimate_error_pct_k10_t35"] == pytest.approx(0, abs=0.05)
    assert figures["estimate_error_pct_k10_t42"] == pytest.approx(0, abs=0.05)


def test_evaluate_catches_an_uncorrected_step(tmp_path):
    qthr = 0.4 * CAPACITANCE
    current = qthr / (9.5 * TCLK)
    # the frames carry a step that the calibration run does not show
    write_run(tmp_path, frame_line(current, 10, 3, 35, step=4 * STEP), step=0.0)
    figures = dict(residue.evaluate(tmp_path))
    assert figures["read_step_fc"] == pytest.approx(0, abs=1e-6)
    assert figures["estimate_error_pct_k10_t35"] > 2


def test_evaluate_whole_run(tmp_path):
    qthr = 0.4 * CAPACITANCE
    current = qthr / (9.5 * TCLK)
    write_run(tmp_path, frame_line(current, 10, 3, 35))
    figures = dict(residue.evaluate(tmp_path))
    # the release 0.03 clocks after the edge moves the bin to 9.97 and 8.97 clocks
    expected = 100 * (1 / 9.5 - 1 / 9.97) / (1 / 8.97 - 1 / 9.97)
    assert figures["bound_margin_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["estimate_error_pct_k10_t35"] == pytest.approx(0, abs=0.05)


def test_evaluate_catches_a_doubled_current(tmp_path):
    qthr = 0.4 * CAPACITANCE
    current = qthr / (39.5 * TCLK)
    line = frame_line(current, 40, 1, 60).replace(f"current {current}", f"current {2 * current}")
    write_run(tmp_path, line)
    figures = dict(residue.evaluate(tmp_path))
    assert figures["estimate_error_pct_k40_t60"] == pytest.approx(-50, abs=0.5)


def test_evaluate_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path, frame_line(1e-9, 10, 3, 35))
    (tmp_path / "readout.txt").unlink()
    with pytest.raises(residue.MeasurementError, match="missing"):
        residue.evaluate(tmp_path)


def test_evaluate_fails_on_a_garbled_line(tmp_path):
    write_run(tmp_path, "frame k 10 tint 35 n three\n")
    with pytest.raises(residue.MeasurementError):
        residue.evaluate(tmp_path)


def test_main_prints_an_error_and_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue.main() == 1
    output = capsys.readouterr().out
    assert output.startswith("Error:")
    assert "bound_margin_pct" not in output


def test_evaluate_reads_a_residue_below_the_threshold(tmp_path):
    qthr = 0.4 * CAPACITANCE
    current = qthr / (3.5 * TCLK)
    write_run(tmp_path, frame_line(current, 4, 2, 11))
    figures = dict(residue.evaluate(tmp_path))
    assert figures["residue_v_k4_t11"] < 0.6
    assert figures["estimate_error_pct_k4_t11"] == pytest.approx(0, abs=0.05)


def kicked(run_data, depth=5e-3, width=40e-9):
    """The run with a compare's kick: the column dips by depth for width after each clock edge."""
    volts = [volt - (depth if (time % TCLK) < width else 0.0) for time, volt in zip(run_data["times"], run_data["volts"])]
    return run_data | {"volts": volts}


def test_quiet_table_reads_around_the_kicks():
    steady = kicked(run(0.4e-9, 6.02e-6))
    table = residue.quiet_table(steady, LAG, TCLK, 20e-9)
    assert len(table) > 100
    for level, charge, _ in table:
        assert charge == pytest.approx((TOP - level) * CAPACITANCE, rel=1e-3)
    # a level that the kick at 20 us crosses early: its crossing comes 0.2 us before the column's own
    level = residue.volt_at(steady["times"], steady["volts"], 20e-6 - 1e-9) - 2e-3
    crossed = residue.readout_table(steady, LAG, [level])[0][1]
    assert abs(crossed - (TOP - level) * CAPACITANCE) > 0.01 * (TOP - level) * CAPACITANCE


def test_quiet_table_refuses_a_rising_column():
    rising = run(0.4e-9, 6.02e-6)
    rising["volts"] = [2 * TOP - volt for volt in rising["volts"]]
    with pytest.raises(residue.MeasurementError, match="rises"):
        residue.quiet_table(rising, LAG, TCLK, 20e-9)


def test_release_delay_known_value_and_a_stray_release():
    assert residue.release_delay(6.03e-6, TCLK) == pytest.approx(0.03, abs=1e-9)
    assert residue.release_delay(46.08e-6, TCLK) == pytest.approx(0.08, abs=1e-9)
    with pytest.raises(residue.MeasurementError):
        residue.release_delay(6.7e-6, TCLK)
