"""Tests of the bias loop bench: loop break, phase margin and overshoot."""

import cmath
import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bias_loop", Path(__file__).parents[1] / "benches/bias_loop.py")
bias_loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_loop)
MeasurementError = bias_loop.MeasurementError

FREQUENCIES = [10 ** (index / 40) for index in range(0, 361)]  # 1 Hz to 1 GHz, 40 points a decade


def two_pole(gain, first, second):
    """T(f) of a two-pole loop, poles in Hz."""
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in FREQUENCIES]


def margin(gains):
    """The bench's reading of a loop gain: return = -T times a unit injection."""
    return bias_loop.phase_margin(FREQUENCIES, [-gain for gain in gains], [1.0 + 0j] * len(gains))


# Known answers


def test_two_pole_loop_at_45_degrees():
    # second pole at the crossing: 180 - 90 - 45 degrees, crossing at A f1 / sqrt(2)
    second = 1e4 * 100 / math.sqrt(2)
    result = margin(two_pole(1e4, 100, second))
    assert result["phase_margin_deg"] == pytest.approx(45.0, abs=0.3)
    assert result["unity_gain_hz"] == pytest.approx(second, rel=0.01)
    assert result["dc_loop_gain_db"] == pytest.approx(80.0, abs=0.01)


def test_two_pole_loop_at_60_degrees():
    # second pole at sqrt(3) times the crossing, crossing at A f1 sqrt(3)/2
    crossing = 1e4 * 100 * math.sqrt(3) / 2
    result = margin(two_pole(1e4, 100, crossing * math.sqrt(3)))
    assert result["phase_margin_deg"] == pytest.approx(60.0, abs=0.3)
    assert result["unity_gain_hz"] == pytest.approx(crossing, rel=0.01)


def test_twice_the_gain_loses_margin():
    second = 1e4 * 100 / math.sqrt(2)
    assert margin(two_pole(2e4, 100, second))["phase_margin_deg"] < 40


def test_swapped_sign_is_positive_feedback():
    gains = two_pole(1e4, 100, 1e6)
    with pytest.raises(MeasurementError, match="positive feedback"):
        bias_loop.phase_margin(FREQUENCIES, gains, [1.0 + 0j] * len(gains))


def test_positive_feedback_below_one_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        margin(two_pole(-0.5, 100, 1e6))


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(MeasurementError, match="never crosses unity"):
        margin(two_pole(0.5, 100, 1e6))


def test_loop_that_never_falls_to_unity_fails():
    with pytest.raises(MeasurementError, match="never crosses unity"):
        margin(two_pole(1e12, 1e6, 1e9))


# Worst of several


def test_worst_crossing_in_both_orders():
    crossings = [(1e3, -100.0), (1e6, -150.0)]
    assert bias_loop.worst_crossing(crossings) == (1e6, pytest.approx(30.0))
    assert bias_loop.worst_crossing(crossings[::-1]) == (1e6, pytest.approx(30.0))


def test_least_margin_in_both_orders():
    results = [{"phase_margin_deg": 66.0}, {"phase_margin_deg": 60.0}]
    assert bias_loop.least_margin(results)["phase_margin_deg"] == 60.0
    assert bias_loop.least_margin(results[::-1])["phase_margin_deg"] == 60.0


def test_margin_of_wraps():
    assert bias_loop.margin_of(-135.0) == pytest.approx(45.0)
    assert bias_loop.margin_of(-225.0) == pytest.approx(-45.0)
    assert bias_loop.margin_of(-495.0) == pytest.approx(45.0)


# Broken break


def test_loop_still_closed_fails():
    ones = [1.0 + 0j] * len(FREQUENCIES)
    with pytest.raises(MeasurementError, match="still closed"):
        bias_loop.phase_margin(FREQUENCIES, ones, ones)


def test_injection_that_misses_the_gate_fails():
    gains = two_pole(1e4, 100, 1e6)
    with pytest.raises(MeasurementError, match="did not take"):
        bias_loop.phase_margin(FREQUENCIES, [-gain * 0.5 for gain in gains], [0.5 + 0j] * len(gains))


def test_falling_frequencies_fail():
    gains = two_pole(1e4, 100, 1e6)
    with pytest.raises(MeasurementError, match="do not rise"):
        bias_loop.phase_margin(FREQUENCIES[::-1], [-gain for gain in gains], [1.0 + 0j] * len(gains))


def test_empty_sweep_fails():
    with pytest.raises(MeasurementError):
        bias_loop.phase_margin([], [], [])


# Double injection


def test_double_injection_gives_the_return_ratio():
    # amplifier -A from the gate to stack, output resistance R, gate capacitance C
    resistance, capacitance = 1e9, 50e-15
    voltage_return, voltage_gate, currents, exact = [], [], [], []
    for frequency, gain in zip(FREQUENCIES, two_pole(300, 1e4, 3e6)):
        gate_impedance = 1 / (2j * math.pi * frequency * capacitance)
        exact.append(gain * gate_impedance / (gate_impedance + resistance))
        voltage_ratio = gain + resistance / gate_impedance
        current_ratio = (gain + 1) * gate_impedance / resistance
        voltage_gate.append(1.0 + 0j)
        voltage_return.append(-voltage_ratio)
        currents.append(current_ratio / (1 + current_ratio))
    gains = bias_loop.double_injection(voltage_return, voltage_gate, currents)
    for found, expected in zip(gains, exact):
        assert found == pytest.approx(expected, rel=1e-9)


# Overshoot


def second_order_step(damping, times, start=0.0, size=1.0, at=1e-6, natural=2 * math.pi * 1e6):
    values = []
    for time in times:
        elapsed = time - at
        if elapsed <= 0:
            values.append(start)
            continue
        if damping < 1:
            damped = natural * math.sqrt(1 - damping ** 2)
            phase = math.acos(damping)
            response = 1 - math.exp(-damping * natural * elapsed) * math.sin(damped * elapsed + phase) / math.sqrt(
                1 - damping ** 2)
        else:
            slow = natural * (damping - math.sqrt(damping ** 2 - 1))
            fast = natural * (damping + math.sqrt(damping ** 2 - 1))
            response = 1 - (fast * math.exp(-slow * elapsed) - slow * math.exp(-fast * elapsed)) / (fast - slow)
        values.append(start + size * response)
    return values


TIMES = [index * 1e-9 for index in range(12001)]


def expected_overshoot(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_overshoot_of_a_step():
    values = second_order_step(0.5, TIMES)
    assert bias_loop.overshoot_pct(TIMES, values, 1e-6) == pytest.approx(expected_overshoot(0.5), abs=0.3)


def test_overshoot_of_a_falling_step():
    values = second_order_step(0.4, TIMES, start=100e-9, size=-2e-9)
    assert bias_loop.overshoot_pct(TIMES, values, 1e-6) == pytest.approx(expected_overshoot(0.4), abs=0.3)


def test_overshoot_of_a_kick():
    # impulse response of the same poles: the derivative of the step, lobes in the same ratio
    step = second_order_step(0.5, TIMES)
    kick = [100e-9 + 1e-3 * (later - earlier) for earlier, later in zip(step, step[1:])] + [100e-9]
    assert bias_loop.overshoot_pct(TIMES, kick, 1e-6) == pytest.approx(expected_overshoot(0.5), abs=0.5)


def test_overdamped_step_has_no_overshoot():
    values = second_order_step(1.5, TIMES)
    assert bias_loop.overshoot_pct(TIMES, values, 1e-6) < 0.01


def test_lobes_before_the_largest_are_left_out():
    times = [index * 1e-9 for index in range(100)]
    small_first = [0.0] * 10 + [-0.1] * 10 + [5.0] * 10 + [-1.0] * 10 + [0.0] * 60
    large_first = [0.0] * 10 + [5.0] * 10 + [-0.1] * 10 + [0.05] * 10 + [0.0] * 60
    assert bias_loop.overshoot_pct(times, small_first, 5e-9) == pytest.approx(20.0)
    assert bias_loop.overshoot_pct(times, large_first, 5e-9) == pytest.approx(2.0)


def test_flat_response_fails():
    with pytest.raises(MeasurementError, match="does not move"):
        bias_loop.overshoot_pct(TIMES, [1.0] * len(TIMES), 1e-6)


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        bias_loop.overshoot_pct([], [], 1e-6)


def test_record_that_misses_the_step_fails():
    with pytest.raises(MeasurementError, match="span"):
        bias_loop.overshoot_pct(TIMES, second_order_step(0.5, TIMES), 20e-6)


# Reading ngspice's tables


def test_table_skips_the_names_line(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency real(v(a)) imag(v(a))\n 1.0e+00 2.0e+00 -3.0e+00\n 2.0e+00 4.0e+00 5.0e+00\n")
    assert bias_loop.read_table(path, 3) == [[1.0, 2.0, -3.0], [2.0, 4.0, 5.0]]


@pytest.mark.parametrize("text", ["", " frequency real imag\n", " 1.0 2.0\n", " 1.0 2.0 x\n", " 1.0 2.0 nan\n",
                                  " 1.0 2.0 3.0\n garbled line here\n"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        bias_loop.read_table(path, 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        bias_loop.read_table(tmp_path / "none.txt", 3)


# Breaking the gate


NETLIST = """* cells
.subckt other A B
Xdrive A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt bias_cell PD VBN VBR VDD VSS
Xmirror_out stack mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
Xsense stack top VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=6.72
Xdrive mirror stack top VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ note
Xfollower VDD stack VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=4
.ends bias_cell
"""


def cell_lines(text, name):
    lines = text.splitlines()
    start, end = bias_loop.find_cell(lines, name)
    return lines[start:end + 1]


def test_break_moves_the_one_gate():
    text, model = bias_loop.break_loop(NETLIST, "bias_cell_broken", dummy=True)
    lines = cell_lines(text, "bias_cell_broken")
    assert model == "sky130_fd_pr__nfet_01v8"
    assert lines[0] == ".subckt bias_cell_broken PD VBN VBR VDD VSS stack loop_gate"
    assert lines[-1] == ".ends bias_cell_broken"
    drive = [line for line in lines if line.startswith("Xdrive ")]
    assert drive == ["Xdrive mirror loop_gate top VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 "
                     "pd=2.58 nf=1"]
    # the follower keeps its gate on stack, and a dummy of Xdrive's size sits there too
    assert "Xfollower VDD stack VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=4" in lines
    dummy = [line for line in lines if line.startswith("Xloop_load ")]
    assert dummy == ["Xloop_load loop_drain stack loop_source loop_bulk sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 "
                     "ad=0.29 ps=2.58 pd=2.58 nf=1"]
    assert "Lloop_drain_hold mirror loop_drain_dc 1e+12" in lines
    assert "Lloop_source_hold top loop_source_dc 1e+12" in lines
    # the other cell's Xdrive is untouched
    assert "Xdrive A B B B sky130_fd_pr__nfet_01v8 w=1 l=1" in text.splitlines()


def test_break_without_dummy():
    text, _ = bias_loop.break_loop(NETLIST, "bias_cell_probed", dummy=False)
    lines = cell_lines(text, "bias_cell_probed")
    assert not [line for line in lines if line.startswith(("Xloop_load", "Eloop", "Lloop", "Cloop"))]


@pytest.mark.parametrize("netlist, message", [
    (NETLIST.replace("bias_cell", "bias_core"), "no subcircuit"),
    (NETLIST.replace(".ends bias_cell\n", ""), "no .ends"),
    (NETLIST.replace("Xdrive mirror", "Xdriver mirror"), "0 lines"),
    (NETLIST.replace("Xfollower", "Xdrive"), "2 lines"),
    (NETLIST.replace("Xdrive mirror stack top", "Xdrive mirror top stack"), "not stack"),
])
def test_break_that_does_not_take_fails(netlist, message):
    with pytest.raises(MeasurementError, match=message):
        bias_loop.break_loop(netlist, "bias_cell_broken", dummy=True)


def test_unwrap_keeps_steps_under_half_a_turn():
    assert bias_loop.unwrap_degrees([170.0, -170.0, -10.0]) == [170.0, 190.0, 350.0]
    phases = [math.degrees(cmath.phase(gain)) for gain in two_pole(1e4, 100, 1e3)]
    assert bias_loop.unwrap_degrees(phases)[-1] == pytest.approx(-180.0, abs=0.1)
