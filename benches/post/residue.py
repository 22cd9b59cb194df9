#!/usr/bin/env python3
"""Residue estimate of the Ricora channel, and its margin inside the reset bound."""

import bisect
import math
import os
import sys
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_rows(path, check, shape):
    """The non-blank lines of a file as (line number, words); check(words) tells whether a line has the shape."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and not check(words):
            raise MeasurementError(f"{path.name}:{number}: expected {shape}, found {line!r}")
        if words:
            yield number, words


def to_number(path, number, word):
    try:
        return float(word)
    except ValueError:
        raise MeasurementError(f"{Path(path).name}:{number}: {word!r} is not a number") from None


def read_values(path):
    """Lines of 'name value', as {name: float}."""
    rows = read_rows(path, lambda words: len(words) == 2, "'name value'")
    values = {words[0]: to_number(path, number, words[1]) for number, words in rows}
    if not values:
        raise MeasurementError(f"{Path(path).name} is empty")
    return values


def read_frames(path):
    """Lines of 'frame name value name value ...', as a list of dicts."""
    rows = read_rows(path, lambda words: words[0] == "frame" and len(words) % 2 == 1, "'frame name value ...'")
    frames = [{name: to_number(path, number, value) for name, value in zip(words[1::2], words[2::2])} for number, words in rows]
    if not frames:
        raise MeasurementError(f"{Path(path).name} holds no frame")
    return frames


def read_trace(path):
    """Two columns written by ngspice's wrdata: time and voltage."""
    times, volts = [], []
    for number, words in read_rows(path, lambda words: len(words) == 2, "time and voltage"):
        time, volt = (to_number(path, number, word) for word in words)
        if times and time < times[-1]:
            raise MeasurementError(f"{Path(path).name}:{number}: time runs backwards")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise MeasurementError(f"{Path(path).name} holds fewer than two points")
    return times, volts


def falling_crossing(times, volts, level, start, stop):
    """First time in [start, stop] at which the trace falls through level, interpolated."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = volts[index - 1], volts[index]
        if before >= level > after:
            return times[index - 1] + (before - level) / (before - after) * (times[index] - times[index - 1])
    raise MeasurementError(f"the trace never falls through {level:.4f} V between {start:.3e} and {stop:.3e} s")


def median(values):
    """The middle value, or the mean of the middle two."""
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def column_lag(first, second, levels):
    """The column's lag behind the node, from two currents over the levels that both runs reach.

    Each run is a dict with times, volts, current (total discharge current), release, settled and decision.
    The same charge at two currents gives t = q/I + lag in both, which fixes the lag; the median over the
    levels is kept, since the lag hardly moves with the level and single crossings carry clock kicks.
    """
    if first["current"] <= 0 or second["current"] <= 0 or first["current"] == second["current"]:
        raise MeasurementError("the two calibration currents must be positive and unequal")
    lags = []
    for level in levels:
        elapsed = []
        for run in (first, second):
            time = falling_crossing(run["times"], run["volts"], level, run["settled"], run["decision"])
            elapsed.append(time - run["release"])
        charge = (elapsed[0] - elapsed[1]) / (1 / first["current"] - 1 / second["current"])
        lags.append(elapsed[0] - charge / first["current"])
    if not lags:
        raise MeasurementError("no column level is common to both calibration runs")
    return median(lags)


def readout_table(run, lag, levels):
    """Charge taken from the node at each column level, from the crossings of one run at a known current and lag."""
    table = []
    for level in levels:
        time = falling_crossing(run["times"], run["volts"], level, run["settled"], run["decision"])
        table.append((level, run["current"] * (time - run["release"] - lag), lag))
    return table


def quiet_table(run, lag, tclk, lead):
    """Charge taken from the node at the column levels of one run at a known current and lag, read where quiet.

    The column is read only where it is quiet, as the frames read it: from a quarter clock after each
    edge to lead before the next, every twentieth of a clock. A compare kicks the column for tens of
    nanoseconds after its edge, and at 40 clocks a reset a level crossed inside a kick moved its time by
    up to 50 ns, a twentieth of a one-clock residue. The levels must fall from point to point.
    """
    start, stop = run["settled"], run["decision"]
    # latest reading before an edge last
    offsets = sorted((lead + index * tclk / 20 for index in range(20) if lead + index * tclk / 20 <= 0.75 * tclk),
                     reverse=True)
    table = []
    for edge in range(math.ceil(start / tclk), math.floor(stop / tclk) + 2):
        for offset in offsets:
            time = edge * tclk - offset
            if start <= time <= stop:
                level = volt_at(run["times"], run["volts"], time)
                if table and not level < table[-1][0]:
                    raise MeasurementError(f"the column rises from {table[-1][0]:.5f} to {level:.5f} V at {time:.4e} s, "
                                           "where the calibration needs a falling column")
                table.append((level, run["current"] * (time - run["release"] - lag), lag))
    if len(table) < 2:
        raise MeasurementError(f"the calibration run holds {len(table)} quiet column readings, fewer than two")
    return table


# A frame whose closing edge decides is read below the threshold, by up to a clock of its own ramp
# (18 mV at k = 10); the calibration's last reading comes anywhere from 0 to a clock of its ramp below it.
REACH = 0.06


def extended(table, reach, span):
    """A row reach below the table's lowest level, on the slope of the table's last span of levels."""
    bottom = table[-1]
    rows = [row for row in table if row[0] <= bottom[0] + span]
    if len(rows) < 2 or rows[0][0] == bottom[0]:
        raise MeasurementError(f"the calibration's last {span * 1000:.0f} mV hold fewer than two levels")
    slope = (bottom[1] - rows[0][1]) / (bottom[0] - rows[0][0])
    level = bottom[0] - reach
    return (level, bottom[1] + slope * (level - bottom[0]), bottom[2])


def lookup(table, level):
    """Charge and lag at a column level, interpolated in a table that falls in level."""
    levels = [row[0] for row in table]
    if not min(levels) <= level <= max(levels):
        raise MeasurementError(f"column level {level:.4f} V lies outside the calibration, {min(levels):.4f} to {max(levels):.4f} V")
    for upper, lower in zip(table, table[1:]):
        if upper[0] >= level >= lower[0]:
            share = 0 if upper[0] == lower[0] else (upper[0] - level) / (upper[0] - lower[0])
            return tuple(upper[column] + share * (lower[column] - upper[column]) for column in (1, 2))
    raise MeasurementError(f"column level {level:.4f} V not found in the calibration")


def read_step(table, steady, stepped, tclk, lead):
    """Charge that turning the column sink on takes from the node, from two runs at one current.

    steady has READ high from the start; stepped has READ rising at read_time, well inside its interval.
    Both are read at the frames' sample phase, lead before each clock edge from 1.5 clocks after READ to
    the clock before the decision, and the charge the table gives the stepped run, less that of the
    steady run at the same time after its release, is the step. The median over those edges is kept.
    """
    differences = []
    first = math.ceil((stepped["read_time"] - stepped["release"]) / tclk + 1.5)
    last = math.floor((stepped["decision"] - stepped["release"]) / tclk) - 1
    for edge in range(first, last + 1):
        offset = edge * tclk - lead
        levels = [volt_at(run["times"], run["volts"], run["release"] + offset) for run in (stepped, steady)]
        differences.append(lookup(table, levels[0])[0] - lookup(table, levels[1])[0])
    if len(differences) < 2:
        raise MeasurementError(f"the READ step run holds {len(differences)} clock edges after READ settles, fewer than two")
    return median(differences)


def volt_at(times, volts, time):
    """The trace at a time, interpolated; a time outside the trace is an error."""
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"time {time:.4e} s lies outside the trace, {times[0]:.4e} to {times[-1]:.4e} s")
    index = max(1, bisect.bisect_left(times, time))
    span = times[index] - times[index - 1]
    share = 0 if span == 0 else (time - times[index - 1]) / span
    return volts[index - 1] + share * (volts[index] - volts[index - 1])


def release_delay(release, tclk):
    """Release after the clock edge before it, in clocks; clock edges rise at whole clocks."""
    clocks = release / tclk
    delay = clocks - math.floor(clocks)
    if not 0 < delay < 0.5:
        raise MeasurementError(f"a release {delay:.3f} clocks after its edge is no self-reset's release")
    return delay


def estimate(charge, lag, tint, t_last, delay, sample_lead, tclk):
    """Photocurrent from the residue: charge over (tint - t_last - d') clocks."""
    dead = delay + (lag + sample_lead) / tclk
    clocks = tint - t_last - dead
    if clocks <= 0:
        raise MeasurementError(f"the residue spans {clocks:.3f} clocks, not a positive time")
    return charge / (clocks * tclk)


def bound(qthr, n, t_last, tint, tclk, delay):
    """Photocurrent bound from the counts, k = t_last/n clocks a reset, each integrating from its release.

    The node integrates from the release, delay clocks after the edge, and trips between k-1 and k clocks
    after that edge: Qthr/((k - delay) Tclk) to Qthr/((k - 1 - delay) Tclk). With no reset the node
    held Qthr for the frame's last tint - 1 - delay clocks.
    """
    if qthr <= 0:
        raise MeasurementError("the threshold charge must be positive")
    if not 0 <= delay < 0.5:
        raise MeasurementError(f"a release delay of {delay:.3f} clocks is no self-reset's")
    if n == 0:
        return 0.0, qthr / ((tint - 1 - delay) * tclk)
    k = t_last / n
    if k <= 1:
        raise MeasurementError(f"k = {k:.3f} clocks a reset leaves no bound")
    return qthr / ((k - delay) * tclk), qthr / ((k - 1 - delay) * tclk)


def margin_pct(value, low, high):
    """Distance of value from the nearer end of [low, high], in percent of its width; negative outside."""
    if not high > low:
        raise MeasurementError("the bound is empty")
    return 100 * min(value - low, high - value) / (high - low)


def evaluate(folder):
    """Figures of one run, as (name, value) pairs, the least margin last."""
    folder = Path(folder)
    calibration = read_values(folder / "calibration.txt")
    needed = ["qthr", "tclk", "levels", "read_d"] + [f"{name}_{tag}" for tag in "acd"
                                                           for name in ("current", "release", "settled", "decision", "top", "bottom")]
    if missing := [name for name in needed if name not in calibration]:
        raise MeasurementError(f"calibration.txt lacks {', '.join(missing)}")
    # one column trace holds the three calibration intervals, one after another
    times, volts = read_trace(folder / "readout.txt")
    runs = {tag: {"times": times, "volts": volts, "current": calibration[f"current_{tag}"],
                  "release": calibration[f"release_{tag}"], "settled": calibration[f"settled_{tag}"],
                  "decision": calibration[f"decision_{tag}"]} for tag in "acd"}
    count = int(calibration["levels"])
    if count < 2:
        raise MeasurementError("the calibration needs at least two levels")

    def span(top, bottom):
        top, bottom = top - 1e-3, bottom + 1e-3
        if not top > bottom:
            raise MeasurementError("the calibration runs share no column range")
        return [top - (top - bottom) * index / (count - 1) for index in range(count)]

    # The lag comes from a and the bright run c, twelve times faster: between a and a run at twice its
    # current the compare kicks in the crossings gave a lag with a spread of 90 ns, against 8 ns here.
    bottom = max(calibration["bottom_a"], calibration["bottom_c"])
    lag = column_lag(runs["a"], runs["c"], span(min(calibration["top_a"], calibration["top_c"]), bottom))

    # The slow run covers the levels above the threshold, read at quiet phases of the clock; the bright run
    # continues below it, where its slope of about 130 mV a clock makes a compare's kick move a crossing
    # by little, and where only the crossings reach down to the level at the deciding edge.
    frames = read_frames(folder / "frames.txt")
    for frame in frames:
        for name in ("k", "tint", "n", "tlast", "read", "residue", "lead", "current"):
            if name not in frame:
                raise MeasurementError(f"a frame lacks {name}")
    tclk, lead = calibration["tclk"], frames[0]["lead"]
    table = quiet_table(runs["a"], lag, tclk, lead)
    if table[-1][0] - 2e-3 > calibration["bottom_c"]:
        below = [level for level in span(table[-1][0] + 1e-3, calibration["bottom_c"]) if level < table[-1][0]]
        table += readout_table(runs["c"], lag, below)
    table.append(extended(table, REACH, 0.01))

    # d', the release delay after the clock edge, is that of the table's own interval, so that the table's
    # charges and the frames' times share one origin. The release comes later at a smaller overdrive, and
    # the delay of the fast first interval of the threshold charge lay 3 to 7 ns early against it.
    delay = release_delay(runs["a"]["release"], tclk)

    # READ step, taken from the residue of frames whose last reset came before READ
    runs["d"]["read_time"] = calibration["read_d"]
    step = read_step(table, runs["a"], runs["d"], tclk, lead)
    figures, margins = [("read_step_fc", step * 1e15), ("release_delay_clocks", delay)], []
    for frame in frames:
        n, t_last = round(frame["n"]), round(frame["tlast"])
        charge, lag = lookup(table, frame["residue"])
        if frame["read"] > t_last:
            charge -= step
        value = estimate(charge, lag, frame["tint"], t_last, delay, frame["lead"], tclk)
        low, high = bound(calibration["qthr"], n, t_last, frame["tint"], tclk, delay)
        margin = margin_pct(value, low, high)
        margins.append(margin)
        tag = f"k{frame['k']:g}_t{frame['tint']:g}"
        figures += [(f"n_{tag}", n), (f"t_last_{tag}", t_last), (f"residue_v_{tag}", frame["residue"]),
                    (f"estimate_pa_{tag}", value * 1e12), (f"bound_low_pa_{tag}", low * 1e12),
                    (f"bound_high_pa_{tag}", high * 1e12),
                    (f"estimate_error_pct_{tag}", 100 * (value / frame["current"] - 1)), (f"margin_pct_{tag}", margin)]
        if "release" in frame:
            # the frame's own release delay, beside the d' that the estimate assumes
            figures.append((f"release_delay_clocks_{tag}", frame["release"]))
    figures.append(("bound_margin_pct", min(margins)))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = evaluate(folder)
    except MeasurementError as error:
        print(f"Error: residue estimate: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
