#!/usr/bin/env python3
"""Charge each compare takes from NODE, and the clocked dark current."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from traces import MeasurementError, read_columns, read_values, sample  # noqa: E402

# sample phases around each clock edge
BEFORE = 50e-9
AFTER = 400e-9


def reset_edges(times, gate, level, tclk):
    """Clock edges at which the reset gate falls through level."""
    edges = []
    for index in range(1, len(times)):
        if gate[index - 1] >= level > gate[index]:
            edge = round(times[index] / tclk)
            if abs(times[index] - edge * tclk) > 0.2 * tclk:
                raise MeasurementError(f"a reset at {times[index]:.4e} s is not near a clock edge")
            if edge not in edges:
                edges.append(edge)
    return edges


def compares_after(resets, release, last_edge):
    """Edges of the compares after the reset at edge release, up to the next reset or last_edge."""
    following = [edge for edge in resets if edge > release]
    stop = min(following) if following else last_edge + 1
    return list(range(release + 1, stop)), bool(following)


def window_charge(times, volts, edge_time, tclk):
    """Node step across the compare at the edge at edge_time, less the ramp over the window, in volts.

    The ramp's slope is the mean of the idle slopes just before and just after the window,
    each taken between the same two phases of its clock.
    """
    idle = tclk - BEFORE - AFTER
    at = lambda time: sample(times, volts, time)
    start, end = edge_time - BEFORE, edge_time + AFTER
    slope_before = (at(start - idle) - at(start)) / idle
    slope_after = (at(end) - at(end + idle)) / idle
    return at(start) - at(end) - (slope_before + slope_after) / 2 * (BEFORE + AFTER)


def clock_charge(times, volts, edge, tclk):
    """Fall of the node over the clock of the compare at edge, same phase to same phase, in volts."""
    return sample(times, volts, edge * tclk - BEFORE) - sample(times, volts, (edge + 1) * tclk - BEFORE)


def average(times, values, start, stop):
    """Mean of a trace from start to stop, by the trapezoidal rule over its own points."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"{start:.4e} to {stop:.4e} s lies outside the trace")
    points = [start] + [time for time in times if start < time < stop] + [stop]
    levels = [sample(times, values, time) for time in points]
    area = sum((later - earlier) * (low + high) / 2
               for earlier, later, low, high in zip(points, points[1:], levels, levels[1:]))
    return area / (stop - start)


def spread(values):
    """Largest difference between any two values."""
    if not values:
        raise MeasurementError("no compare to compare")
    return max(values) - min(values)


def evaluate(folder):
    folder = Path(folder)
    schedule = read_values(folder / "compare_schedule.txt")
    trace = read_columns(folder / "compare_trace.txt", ["v(node)", "rstb", "photodiode"])
    times = trace[next(iter(trace))]
    node, gate, photodiode = trace["v(node)"], trace["rstb"], trace["photodiode"]
    tclk = schedule["tclk"]
    first, slow, dark = (int(round(schedule[name])) for name in ("first_edge", "slow_edge", "dark_edge"))
    last_edge = int((schedule["stop"] - AFTER - (tclk - BEFORE - AFTER)) / tclk + 1e-6)
    resets = reset_edges(times, gate, schedule["half_supply"], tclk)
    for edge in (first, slow, dark):
        if edge not in resets:
            raise MeasurementError(f"no forced reset at edge {edge}")
    figures = []
    spreads = []

    # fast ramp: the interval after the forced reset, then the one after the first self-reset
    fast_forced, closed = compares_after(resets, first, slow - 1)
    self_resets = [edge for edge in resets if first < edge < slow]
    if not closed or not self_resets or len(fast_forced) < 2:
        raise MeasurementError("the fast ramp made no self-reset with two compares before it")
    fast_self, closed = compares_after(resets, self_resets[0], slow - 1)
    if not closed or len(self_resets) < 2 or len(fast_self) < 2:
        raise MeasurementError("the fast ramp's second interval did not close with a self-reset")
    figures.append(("clocks_per_reset_fast", self_resets[1] - self_resets[0]))
    for name, edges in (("frame", fast_forced), ("fast", fast_self)):
        charges = [1e3 * window_charge(times, node, edge * tclk, tclk) for edge in edges]
        figures += [(f"compare_charge_{name}_mv_{index}", value) for index, value in enumerate(charges, 1)]
        figures.append((f"compare_spread_{name}_mv", spread(charges)))
        spreads.append(spread(charges))

    # slow ramp: ten compares after a forced reset
    slow_edges, _ = compares_after(resets, slow, dark - 1)
    if len(slow_edges) < 10:
        raise MeasurementError(f"the slow ramp reset after {len(slow_edges)} compares, not 10 or more")
    slow_edges = slow_edges[:10]
    charges = [1e3 * window_charge(times, node, edge * tclk, tclk) for edge in slow_edges]
    figures += [(f"compare_charge_slow_mv_{index}", charges[index - 1]) for index in (1, 2, 10)]
    figures.append(("compare_spread_slow_mv", spread(charges)))
    spreads.append(spread(charges))

    # node capacitance from the slow ramp's idle slope near the top of the range
    idle = tclk - BEFORE - AFTER
    start = slow_edges[1] * tclk + AFTER
    slope = (sample(times, node, start) - sample(times, node, start + idle)) / idle
    current = schedule["slow_current"] + average(times, photodiode, start, start + idle)
    if slope <= 0:
        raise MeasurementError("the slow ramp does not fall between compares")
    capacitance = current / slope
    figures.append(("node_capacitance_ff", capacitance * 1e15))

    # dark: each compare's window as in the ramps, and the whole clocks for the total drift
    dark_edges, closed = compares_after(resets, dark, last_edge)
    if closed or len(dark_edges) < 4:
        raise MeasurementError("the dark interval reset, or is shorter than four compares")
    charges = [1e3 * window_charge(times, node, edge * tclk, tclk) for edge in dark_edges]
    figures += [(f"compare_charge_dark_mv_{index}", charges[index - 1]) for index in (1, 2)]
    figures.append(("compare_spread_dark_mv", spread(charges)))
    spreads.append(spread(charges))
    # leakage of the photodiode junction at VRST, which the model carries apart
    start, stop = dark_edges[1] * tclk - BEFORE, (dark_edges[-1] + 1) * tclk - BEFORE
    leak = average(times, photodiode, start, stop)
    figures.append(("photodiode_dark_pa", 1e12 * leak))
    # All the node's drift with the comparator running, from the second compare on, against the
    # compares' own part. What is left is the smooth drift between compares: the follower lifting
    # COL after READ, and the IP's leakage.
    fall = sample(times, node, start) - sample(times, node, stop)
    total = 1e12 * (capacitance * fall / (stop - start) - leak)
    compares = 1e12 * capacitance * sum(charges[1:]) / 1e3 / len(charges[1:]) / tclk
    figures += [("dark_total_pa", total), ("dark_drift_pa", total - compares), ("clocked_dark_pa", compares)]
    figures.append(("compare_spread_mv", max(spreads)))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"compare charge: reading {folder}")
    try:
        figures = evaluate(folder)
    except MeasurementError as error:
        print(f"Error: compare charge: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
