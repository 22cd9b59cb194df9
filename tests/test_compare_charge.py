"""Tests of the compare charge measurement."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("compare_charge", Path(__file__).parents[1] / "benches/post/compare_charge.py")
compare_charge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare_charge)

TCLK = 1e-6
CAPACITANCE = 40e-15
TOP = 1.45
SCHEDULE = {"tclk": TCLK, "first_edge": 3, "slow_edge": 14, "dark_edge": 25, "stop": 34e-6,
            "fast_current": 4e-9, "slow_current": 0.9e-9, "half_supply": 0.9}


def node_trace(kick, first_kick, leak=0.0):
    """A node that ramps, resets at given edges and loses kick volts in each compare (first_kick after a reset)."""
    resets = [1, 2, 3, 7, 11, 14, 25]
    currents = [(0, 14, 4e-9), (14, 25, 0.9e-9), (25, 34, 0.0)]
    times = [index * 5e-9 for index in range(int(34e-6 / 5e-9) + 1)]
    volts, gate = [], []
    level, since, previous = TOP, 0, 0.0
    for time in times:
        edge = round(time / TCLK)
        current = next(value for start, stop, value in currents if start * TCLK <= time < stop * TCLK or time >= 34e-6)
        level -= (current + leak) * (time - previous) / CAPACITANCE
        previous = time
        near = abs(time - edge * TCLK) < 2.5e-9 and edge >= 1
        if near and edge in resets:
            level, since = TOP, 0
        elif near:
            since += 1
            level -= first_kick if since == 1 else kick
        volts.append(level)
        gate.append(0.0 if edge in resets and 0 <= time - edge * TCLK < 30e-9 else 1.8)
    return times, volts, gate


def write(folder, times, volts, gate, leak=0.0, schedule=SCHEDULE):
    lines = ["time v(node) rstb photodiode"]
    lines += [f"{time:.10e} {volt:.10e} {level:.4e} {leak:.4e}" for time, volt, level in zip(times, volts, gate)]
    (folder / "compare_trace.txt").write_text("\n".join(lines) + "\n")
    (folder / "compare_schedule.txt").write_text("".join(f"{name} {value}\n" for name, value in schedule.items()))


def figures(folder):
    return dict(compare_charge.evaluate(folder))


def test_known_charges(tmp_path):
    print("compare charge: a ramp losing 0.5 mV a compare and 0.8 mV in the first")
    write(tmp_path, *node_trace(kick=0.5e-3, first_kick=0.8e-3))
    result = figures(tmp_path)
    assert result["clocks_per_reset_fast"] == 4
    for name in ("frame", "fast"):
        assert result[f"compare_charge_{name}_mv_1"] == pytest.approx(0.8, abs=1e-3)
        assert result[f"compare_charge_{name}_mv_2"] == pytest.approx(0.5, abs=1e-3)
    assert result["compare_charge_slow_mv_10"] == pytest.approx(0.5, abs=1e-3)
    assert result["compare_spread_mv"] == pytest.approx(0.3, abs=1e-3)
    assert result["node_capacitance_ff"] == pytest.approx(40, rel=1e-3)
    assert result["clocked_dark_pa"] == pytest.approx(0.5e-3 * CAPACITANCE / TCLK * 1e12, rel=1e-3)
    assert result["dark_total_pa"] == pytest.approx(0.5e-3 * CAPACITANCE / TCLK * 1e12, rel=1e-3)
    assert result["dark_drift_pa"] == pytest.approx(0, abs=1e-3)


def test_dark_leak_is_taken_out(tmp_path):
    print("compare charge: a junction leak of 2 pA is the photodiode's, not the comparator's")
    write(tmp_path, *node_trace(kick=0.0, first_kick=0.0, leak=2e-12), leak=2e-12)
    result = figures(tmp_path)
    assert result["photodiode_dark_pa"] == pytest.approx(2, rel=1e-6)
    assert result["clocked_dark_pa"] == pytest.approx(0, abs=1e-3)
    assert result["dark_total_pa"] == pytest.approx(0, abs=1e-3)


def test_drift_between_compares_is_not_the_compares(tmp_path):
    print("compare charge: a node lifted 0.05 mV a clock between compares gives drift, not clocked dark current")
    write(tmp_path, *node_trace(kick=0.0, first_kick=0.0, leak=-2e-12))
    result = figures(tmp_path)
    assert result["dark_total_pa"] == pytest.approx(-2, rel=1e-2)
    assert result["dark_drift_pa"] == pytest.approx(-2, rel=1e-2)
    assert result["clocked_dark_pa"] == pytest.approx(0, abs=1e-3)


def test_spread_in_both_orders():
    print("compare charge: the spread does not depend on the order")
    assert compare_charge.spread([0.1, 0.4, 0.2]) == pytest.approx(0.3)
    assert compare_charge.spread([0.2, 0.4, 0.1]) == pytest.approx(0.3)


def test_worst_interval_in_both_orders(tmp_path):
    print("compare charge: a larger first compare, then a larger later compare, gives the same spread")
    write(tmp_path, *node_trace(kick=0.5e-3, first_kick=0.9e-3))
    first = figures(tmp_path)["compare_spread_mv"]
    write(tmp_path, *node_trace(kick=0.9e-3, first_kick=0.5e-3))
    second = figures(tmp_path)["compare_spread_mv"]
    assert first == pytest.approx(0.4, abs=1e-3)
    assert second == pytest.approx(0.4, abs=1e-3)


def test_garbled_trace_fails(tmp_path):
    print("compare charge: a word in the trace fails")
    times, volts, gate = node_trace(kick=0.5e-3, first_kick=0.5e-3)
    write(tmp_path, times, volts, gate)
    lines = (tmp_path / "compare_trace.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[1], "nan?")
    (tmp_path / "compare_trace.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(compare_charge.MeasurementError):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    print("compare charge: a trace without the reset gate fails")
    (tmp_path / "compare_trace.txt").write_text("time v(node)\n0 1.45\n1e-9 1.44\n")
    (tmp_path / "compare_schedule.txt").write_text("".join(f"{name} {value}\n" for name, value in SCHEDULE.items()))
    with pytest.raises(compare_charge.MeasurementError):
        figures(tmp_path)


def test_time_running_backwards_fails(tmp_path):
    print("compare charge: time that runs backwards fails")
    (tmp_path / "compare_trace.txt").write_text("time v(node) rstb photodiode\n0 1.45 1.8 0\n2e-9 1.44 1.8 0\n1e-9 1.43 1.8 0\n")
    (tmp_path / "compare_schedule.txt").write_text("".join(f"{name} {value}\n" for name, value in SCHEDULE.items()))
    with pytest.raises(compare_charge.MeasurementError):
        figures(tmp_path)


def test_missing_forced_reset_fails(tmp_path):
    print("compare charge: a run without the forced reset before the slow ramp fails")
    times, volts, gate = node_trace(kick=0.5e-3, first_kick=0.5e-3)
    gate = [1.8 if abs(time - 14e-6) < 0.1e-6 else level for time, level in zip(times, gate)]
    write(tmp_path, times, volts, gate)
    with pytest.raises(compare_charge.MeasurementError):
        figures(tmp_path)
