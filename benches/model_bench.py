#!/usr/bin/env python3
"""Per-frame model bench."""

import bisect
import json
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/post"))
from traces import MeasurementError, read_columns, read_values, sample, to_number  # noqa: E402
from compare_charge import BEFORE, window_charge  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import ricora_model as model  # noqa: E402
MODEL = ROOT / "model/ricora_model.py"
CONFIGURATIONS = (ROOT / "signoff/ricora.limits.toml", ROOT / "signoff/ricora.toml")

# threshold spread rows whose bound the model takes
SPREAD_FIGURE = "threshold.vthr_mv"
MINIMUM_SEEDS = 20
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")

ELECTRON = 1.602176634e-19

# noise runs at the read_noise row's temperature
NOISE_TEMPERATURE = 85

# parts of the readout noise, by the instance path of each noise source
SINK_PATH = ".xdut.xsink."
SAMPLE_PATHS = (".xsamplen.", ".xsamplep.")

# follower line: NODE from 0.90 to 1.45 V in 10 mV steps
LINE_POINTS = 56


# quiet points after a release for the reset level, before the falling clock edge
RESET_LEVEL_POINTS = (0.10e-6, 0.35e-6)

# counter read after the closing edge's falling edge
COUNT_READ = 0.55e-6

# channel run's own clock and the limits it checks its run against
CLOCK_PERIOD = 1e-6
BRACKET_LIMIT = 0.02

# frames of the channel run: mid-bin, inside the band under the k = 4 bin's lower edge, no reset
FRAMES = ("middle", "band", "empty")


def progress(text):
    print(f"model bench: {text}", flush=True)


# Reading ngspice output


def tagged_lines(log, tag):
    """The words after 'tag:' on each line of a log that begins with it."""
    prefix = f"{tag}:"
    return [line[len(prefix):].split() for line in log.splitlines() if line.startswith(prefix)]


def one_value(rows, name, where):
    """The number of the one row 'name value'."""
    values = [row for row in rows if row and row[0] == name]
    if len(values) != 1:
        raise MeasurementError(f"{where}: {len(values)} lines of {name}, expected one")
    if len(values[0]) != 2:
        raise MeasurementError(f"{where}: {name} line is {' '.join(values[0])!r}, expected a name and a value")
    return to_number(f"{where} {name}", values[0][1])


def keyed_values(rows, name, where, width=3):
    """Rows 'name key value ...' as a list of number tuples (key first)."""
    result = []
    for row in rows:
        if row and row[0] == name:
            if len(row) != width:
                raise MeasurementError(f"{where}: {name} line {' '.join(row)!r} has {len(row)} words, expected {width}")
            result.append(tuple(to_number(f"{where} {name}", word) for word in row[1:]))
    if not result:
        raise MeasurementError(f"{where}: no {name} line")
    return result


def read_schedule(path):
    """Lines of 'name value' as {name: float}."""
    if not Path(path).is_file():
        raise MeasurementError(f"{Path(path).name} is missing: the channel run wrote no schedule")
    return read_values(path)


def read_trace(path, names):
    """Columns of a wrdata file with vector names and one time scale, as {name: list}; time first."""
    if not Path(path).is_file():
        raise MeasurementError(f"{Path(path).name} is missing: the channel run wrote no trace")
    return read_columns(path, names)


def printed_values(log):
    """Lines 'name = value' that ngspice's print writes, as {name: float}."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.#:\[\]-]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def noise_blocks(log):
    """Integrated output noise of every source, for each level of the noise run: {level: {name: volts}}."""
    blocks, level, current = {}, None, None
    for line in log.splitlines():
        if line.startswith("noise: sources "):
            level, current = line.split()[2], []
        elif line.startswith("noise: end "):
            if level is None or line.split()[2] != level:
                raise MeasurementError(f"noise sources end out of order at {line.strip()!r}")
            blocks[level] = printed_values("\n".join(current))
            level, current = None, None
        elif current is not None:
            current.append(line)
    if level is not None:
        raise MeasurementError(f"noise sources at {level} V have no end")
    return blocks


def leaf_sources(values):
    """The noise sources that are no device's sum of others, {name: volts}, from onoise_total entries.

    ngspice lists a device's total and then its parts (name.part or name_part); a name that another
    name extends is a device total and is left out, so each source counts once.
    """
    names = sorted(name for name in values if name.startswith("onoise_total") and name != "onoise_total")
    leaves = {}
    for name in names:
        extended = False
        for separator in (".", "_"):
            index = bisect.bisect_left(names, name + separator)
            if index < len(names) and names[index].startswith(name + separator):
                extended = True
        if not extended:
            leaves[name] = values[name]
    return leaves


def readout_parts(values):
    """Output noise of the follower, the sink and the sample switch in volts rms, from one level's sources.

    The sink's sources sit under the column sink, the sample's under the sample switch; every other
    source (the follower, its bias and the core) counts as the follower's. The parts must add up, in
    quadrature, to ngspice's own total within 1 %.
    """
    if "onoise_total" not in values:
        raise MeasurementError("the noise run printed no onoise_total")
    total = values["onoise_total"]
    leaves = leaf_sources(values)
    if not leaves:
        raise MeasurementError("the noise run listed no source")
    squares = {"follower": 0.0, "sink": 0.0, "sample": 0.0}
    for name, volts in leaves.items():
        path = name.lower().replace("onoise_total", "", 1)
        if SINK_PATH in path:
            part = "sink"
        elif any(sample in path for sample in SAMPLE_PATHS):
            part = "sample"
        else:
            part = "follower"
        squares[part] += volts ** 2
    added = math.sqrt(sum(squares.values()))
    if total <= 0 or abs(added / total - 1) > 0.01:
        raise MeasurementError(f"the sources add up to {added:.4g} V against a total of {total:.4g} V")
    return {part: math.sqrt(square) for part, square in squares.items()}


# Measurements


def least_squares(xs, ys):
    """Slope and intercept of the least-squares line through the points."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasurementError(f"a line needs two points or more, found {len(xs)}")
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise MeasurementError("the line's points share one level")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def capacitance_table(rows):
    """C(V) as [[volts, farads], ...] rising, from (volts, farads) rows; each level once, C positive."""
    table = sorted([float(volts), float(farads)] for volts, farads in rows)
    if len(table) < 2:
        raise MeasurementError("C(V) needs two levels or more")
    for (low, _), (high, _) in zip(table, table[1:]):
        if low == high:
            raise MeasurementError(f"C(V) gives the level {low:g} V twice")
    for volts, farads in table:
        if not 1e-15 < farads < 1e-12:
            raise MeasurementError(f"C(V) at {volts:g} V is {farads:.4g} F, not a node capacitance")
    return table


def reset_level(times, node, release):
    """NODE's level at the release, the straight line through two quiet points after it taken back."""
    first, second = (release + offset for offset in RESET_LEVEL_POINTS)
    early, late = sample(times, node, first), sample(times, node, second)
    return early + (early - late) * (first - release) / (second - first)


def compare_charges(charges):
    """First-compare step and the mean charge of the later compares, in volts, from window charges."""
    if len(charges) < 3:
        raise MeasurementError(f"{len(charges)} dark compares, too few for the first-compare part")
    later = charges[1:]
    mean = sum(later) / len(later)
    return charges[0] - mean, mean


def register_value(name, volts):
    """A counter output read as volts, one volt a count: a whole number, or garbled."""
    count = round(volts)
    if abs(volts - count) > 0.05 or count < 0:
        raise MeasurementError(f"{name} reads {volts:.4g} V, not a whole count")
    return count


def bracket_mid(low, high, limit=BRACKET_LIMIT):
    """The middle of the threshold charge's bracket, which must be positive and narrower than limit."""
    if not 0 < low < high:
        raise MeasurementError(f"the threshold charge's bracket {low:.4g} to {high:.4g} C is not a bracket")
    if (high - low) / high > limit:
        raise MeasurementError(f"the threshold charge's bracket is {100 * (high - low) / high:.2f} % wide, "
                               f"more than {100 * limit:g} %")
    return (low + high) / 2


def count_match(model_count, transistor_count):
    """Counts between the model and the transistors."""
    return abs(model_count - transistor_count)


def residue_match_pct(model_column, transistor_column, gain, vrst, vthr):
    """Residue difference at COL in percent of full scale, the column's span from VRST to VTHR."""
    span = gain * (vrst - vthr)
    if not span > 0:
        raise MeasurementError(f"the residue's full scale is {span:.4g} V, not positive")
    return 100 * abs(model_column - transistor_column) / span


def column_at_sample(column_at_edge, gain, total_current, capacitance, lead):
    """The model's COL a lead before the closing edge: the node stood higher by its ramp over the lead."""
    return column_at_edge + gain * total_current * lead / capacitance


# Runs


def run_ngspice(folder, name, deck):
    """Runs one deck in folder; returns its output. A failed run, or any error line, raises.

    The device models write warnings to stderr, which would break lines of stdout in a shared file,
    so each stream has a file of its own.
    """
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log, errors_log = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as output, open(errors_log, "w") as errors:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text()
    failures = [line for line in (text + "\n" + errors_log.read_text()).splitlines()
                if re.search(r"\berror\b|timestep too small|simulation\(s\) aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise MeasurementError(f"ngspice failed in {path.name} (exit {result.returncode}): "
                               + (failures[0].strip() if failures else f"see {log.name}"))
    return text


def subcircuits(text, names):
    """The .subckt blocks of the named cells from a library's text."""
    blocks, wanted, current = {}, {name.lower() for name in names}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = [line]
            blocks[words[1].lower()] = current
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = sorted(wanted - set(blocks))
    if missing:
        raise MeasurementError(f"the standard cells lack {', '.join(missing)}")
    if current is not None:
        raise MeasurementError("a standard cell has no .ends")
    return "\n".join("\n".join(block) for block in blocks.values()) + "\n"


def header_at(header, temperature):
    """The corner's header with its temperature line set to temperature."""
    lines = header.splitlines()
    places = [index for index, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(places) != 1:
        raise MeasurementError(f"the header has {len(places)} .temp lines, expected one")
    lines[places[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def deck(title, includes, body):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [f".include {body}", ".end", ""]
    return "\n".join(lines)


def prepare(folder, header, netlist):
    """Files that every deck includes, in the run's folder: standard cells, counter, 85 C header."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    library = Path(pdk) / STANDARD_CELLS
    if not library.is_file():
        raise MeasurementError(f"{library} is missing")
    (folder / "standard_cells.spice").write_text(subcircuits(library.read_text(), DRIVER_CELLS))
    counter = (ROOT / "benches/lib/counter.spice").read_text()
    if "$ROOT" not in counter:
        raise MeasurementError("the counter library no longer names $ROOT")
    cosim = ROOT / "build/cosim/ricora_counter_cosim.so"
    if not cosim.is_file():
        raise MeasurementError(f"{cosim} is missing: run make cosim")
    (folder / "counter.spice").write_text(counter.replace("$ROOT", str(ROOT)))
    (folder / "header_noise.spice").write_text(header_at(header.read_text(), NOISE_TEMPERATURE))
    common = [netlist, ROOT / "circuits/ricora_channel.spice", ROOT / "benches/lib/testbed.spice",
              ROOT / "benches/lib/photodiode.spice", folder / "standard_cells.spice"]
    return common


# Parameters from each run


def node_results(log):
    """C(V), the replica junction, the follower line, the column lag, the READ step and the 30 ms frame."""
    rows = tagged_lines(log, "node")
    table = capacitance_table(keyed_values(rows, "capacitance", "node run"))
    junction = one_value(rows, "junction_dark_current", "node run")
    line = keyed_values(rows, "line", "node run")
    if len(line) != LINE_POINTS:
        raise MeasurementError(f"the follower line has {len(line)} points, expected {LINE_POINTS}")
    gain, offset = least_squares([row[0] for row in line], [row[1] for row in line])
    lags = [row[1] for row in keyed_values(rows, "lag", "node run")]
    if any(not 0 < lag < 0.5e-6 for lag in lags):
        raise MeasurementError(f"the column lags {', '.join(f'{lag:.3g}' for lag in lags)} s, outside 0 to 0.5 us")
    read = dict(keyed_values(rows, "read_node", "node run"))
    if set(read) != {0.0, 1.0}:
        raise MeasurementError("the READ step needs a run with READ and one without")
    creep = dict(keyed_values(rows, "creep", "node run"))
    charged = keyed_values(rows, "charged", "node run")
    if len(creep) != 2 or len(charged) != 1:
        raise MeasurementError("the 30 ms frame gave no drift or no charge step")
    (start_time, start_level), (end_time, end_level) = sorted(creep.items())
    charge, charged_level = charged[0]
    if not end_level > charged_level:
        raise MeasurementError("the 1 fC charge did not lower the node")
    frame_capacitance = charge / (end_level - charged_level)
    leakage = -frame_capacitance * (end_level - start_level) / (end_time - start_time)
    simulated = one_value(rows, "simulated_us", "node run")
    return {"node_capacitance": table, "junction_dark_current": junction, "follower_gain": gain,
            "follower_offset": offset, "column_lag": sum(lags) / len(lags), "read_step": read[1.0] - read[0.0],
            "node_leakage_current": leakage, "frame_capacitance": frame_capacitance,
            "simulated_us": simulated}


def noise_results(log):
    """kTC and the readout parts in electrons, from the noise run at 85 C.

    kTC comes two ways, since the kit's thick-oxide reset switch reads low in .noise: the .noise figure,
    converted with the node's capacitance in the state that .noise ran in, and kT/C of the node at the
    reset level with the comparator idle.
    """
    rows = tagged_lines(log, "noise")
    capacitance = one_value(rows, "capacitance", "noise run")
    ktc_capacitance = one_value(rows, "ktc_capacitance", "noise run")
    reset_capacitance = one_value(rows, "reset_capacitance", "noise run")
    for name, value in (("node capacitance", capacitance), ("capacitance in the kTC state", ktc_capacitance),
                        ("capacitance at the reset level", reset_capacitance)):
        if not 1e-15 < value < 1e-12:
            raise MeasurementError(f"the noise run's {name} is {value:.4g} F")
    temperature = one_value(rows, "temperature", "noise run")
    if abs(temperature - NOISE_TEMPERATURE) > 0.01:
        raise MeasurementError(f"the noise run ran at {temperature:g} C, not at {NOISE_TEMPERATURE} C")
    ktc_volts = one_value(rows, "ktc_volts", "noise run")
    if not ktc_volts > 0:
        raise MeasurementError(f"the noise run's kTC is {ktc_volts:.4g} V")
    ktc = ktc_volts * ktc_capacitance / ELECTRON
    formula = model.ktc_electrons(reset_capacitance, temperature)
    levels = {row[1]: row for row in rows if row and row[0] == "level"}
    uppers = {row[1]: row for row in rows if row and row[0] == "upper"}
    blocks = noise_blocks(log)
    if not levels or set(levels) != set(uppers) or set(levels) != set(blocks):
        raise MeasurementError("the noise run's levels, gains and sources do not match")
    worst = None
    for level in levels:
        if len(levels[level]) != 4 or len(uppers[level]) != 3:
            raise MeasurementError(f"garbled level line at {level} V")
        sampled = to_number("noise level", levels[level][3])
        upper = to_number("noise upper", uppers[level][2])
        gain = (upper - sampled) / 0.005
        if gain < 0.5:
            raise MeasurementError(f"the follower's gain is {gain:.3g} at {level} V: the follower is off")
        parts = {part: volts / gain * capacitance / ELECTRON for part, volts in readout_parts(blocks[level]).items()}
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        if worst is None or total > worst[0]:
            worst = (total, level, parts)
    return {"ktc_noise": ktc, "ktc_formula": formula, "reset_capacitance": reset_capacitance,
            "readout_noise": worst[2], "readout_level": float(worst[1]), "noise_capacitance": capacitance}


def frame_counts(times, trace, schedule, tag, period):
    """Counts, residue at COL and NODE at the sample of one frame, read from the channel run's trace."""
    clocks = round(schedule[f"{tag}_clocks"])
    close = (schedule[f"{tag}_edge"] + clocks) * period
    read = close + COUNT_READ
    return {"clocks": clocks, "current": schedule[f"{tag}_current"],
            "n": register_value(f"n of the {tag} frame", sample(times, trace["v(n_value)"], read)),
            "t_last": register_value(f"t_last of the {tag} frame", sample(times, trace["v(t_value)"], read)),
            "residue": sample(times, trace["v(col)"], close - schedule["sample_lead"]),
            "residue_node": sample(times, trace["v(node)"], close - schedule["sample_lead"])}


def channel_results(folder, table):
    """Threshold charge, release, reset level, dark compares and each frame's counts and residue."""
    schedule = read_schedule(folder / "channel_schedule.txt")
    needed = ("tclk", "qthr_low", "qthr_high", "trip_time", "release_edge", "release_time", "first_release",
              "forced_edge", "count_dead", "count_dead_step", "sample_lead",
              "dark_compares", "stop", "junction_dark_current", "vrst_current", "vthr_current")
    needed += tuple(f"{tag}_{name}" for tag in FRAMES for name in ("edge", "clocks", "current"))
    missing = [name for name in needed if name not in schedule]
    if missing:
        raise MeasurementError(f"the channel schedule lacks {', '.join(missing)}")
    period = schedule["tclk"]
    if period != CLOCK_PERIOD:
        raise MeasurementError(f"the channel ran at a {period:g} s clock, not {CLOCK_PERIOD:g} s")
    trace = read_trace(folder / "channel_trace.txt", ["v(node)", "v(col)", "rstb", "v(n_value)", "v(t_value)"])
    times, node = trace["time"], trace["v(node)"]
    if times[-1] < schedule["stop"] - 1e-9:
        raise MeasurementError(f"the channel run ends at {times[-1]:.4e} s, before {schedule['stop']:.4e} s")

    # release and reset level of the first narrowing stage
    release = schedule["release_time"]
    delay = (release - schedule["release_edge"]) / period
    if not 0 < delay < 0.49:
        raise MeasurementError(f"the release came {delay:.3f} clocks after its edge")
    level = reset_level(times, node, release)

    # release and level of the forced reset before the narrowing, where a frame's first interval starts
    forced = schedule["first_release"]
    forced_delay = forced / period - schedule["forced_edge"]
    if not 0 < forced_delay < 0.49:
        raise MeasurementError(f"the forced reset released {forced_delay:.3f} clocks after its edge")
    forced_level = reset_level(times, node, forced)

    # the counts' dead time from the edge probes, between 0 and the release, to a step of d/16 or finer
    count_dead = schedule["count_dead"]
    if not 0 < count_dead < delay or not 0 < schedule["count_dead_step"] <= delay / 8:
        raise MeasurementError(f"the counts' dead time {count_dead:.4f} clocks (step "
                               f"{schedule['count_dead_step']:.4f}) is no measure inside 0 to the release {delay:.4f}")

    # frames: counts and residue
    frames = {tag: frame_counts(times, trace, schedule, tag, period) for tag in FRAMES}

    # dark compares after the middle frame's closing reset
    close = (schedule["middle_edge"] + frames["middle"]["clocks"]) * period
    edges = [close + index * period for index in range(1, round(schedule["dark_compares"]) + 1)]
    charges = [window_charge(times, node, edge, period) for edge in edges]
    first_step, mean_charge = compare_charges(charges)
    capacitance = model.table_capacitance(table, sample(times, node, edges[1] - BEFORE))
    return {"schedule": schedule, "dead_release": delay, "reset_level": level, "forced_release": forced_delay,
            "forced_level": forced_level, "count_dead": count_dead, "frames": frames,
            "first_compare_step": first_step, "clocked_dark_current": capacitance * mean_charge / period,
            "dark_charges": charges, "vrst_current": schedule["vrst_current"],
            "vthr_current": schedule["vthr_current"]}


def spread_rows(configurations):
    """Threshold spread rows of the configurations: [(name, corners, samples, max in volts)].

    A row of samples without corners runs at the typical corner only.
    """
    rows = []
    for path in configurations:
        if not Path(path).is_file():
            raise MeasurementError(f"{Path(path).name} is missing")
        with open(path, "rb") as handle:
            try:
                content = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise MeasurementError(f"{Path(path).name} is not TOML: {error}") from None
        for row in content.get("spec", []):
            if row.get("figure") != SPREAD_FIGURE or row.get("statistic") != "sigma":
                continue
            if row.get("unit") != "mV" or not isinstance(row.get("max"), (int, float)) or row["max"] <= 0:
                raise MeasurementError(f"the threshold spread row {row.get('name')} has no max in mV")
            samples = row.get("samples", 0)
            if not isinstance(samples, int) or isinstance(samples, bool) or samples < 1:
                raise MeasurementError(f"the threshold spread row {row.get('name')} has no samples")
            rows.append((row["name"], tuple(row.get("corners", ["tt"])), samples, row["max"] * 1e-3))
    return rows


def threshold_sigma_source(corner, configurations=CONFIGURATIONS):
    """The threshold sigma at a corner, in volts, and where it comes from.

    It is the tightest bound that a threshold spread row of at least MINIMUM_SEEDS fixed seeds shows at
    this corner; a row that holds in the same sign-off run shows that the spread lies under its bound.
    """
    found = [(bound, name, samples) for name, corners, samples, bound in spread_rows(configurations)
             if corner in corners and samples >= MINIMUM_SEEDS]
    if not found:
        raise MeasurementError(f"no threshold spread row of {MINIMUM_SEEDS} seeds or more holds at corner {corner}")
    bound, name, samples = min(found)
    return bound, (f"bound: the {name} row's {bound * 1e3:g} mV, the threshold sigma over {samples} fixed "
                   f"seeds at {corner}, which the same sign-off run holds it to")


def model_figures(path, corner):
    """Runs the model on the parameter file; returns its figures. A refusal raises."""
    result = subprocess.run([sys.executable, str(MODEL), str(path), "--corner", corner], capture_output=True,
                            text=True)
    for line in result.stdout.splitlines():
        progress(line)
    if result.returncode != 0:
        raise MeasurementError(f"the model refused its parameters (exit {result.returncode})")
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = to_number(f"model {words[0]}", words[2])
    missing = [name for name in ("dr_db", "dark_limited_dr_db", "snr_min_db") if name not in figures]
    if missing:
        raise MeasurementError(f"the model printed no {', '.join(missing)}")
    return figures




def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vrst_reference = float(os.environ["SIGNOFF_VRST"])
    vthr_reference = float(os.environ["SIGNOFF_VTHR"])
    progress(f"corner {corner}, {temperature:g} C, netlist {netlist}")
    common = prepare(folder, header, netlist)

    progress("node and readout runs: C(V), follower line, column lag, junction, READ step, 30 ms frame")
    node = node_results(run_ngspice(folder, "model_node", deck(
        "Model bench node and readout runs", [header] + common, ROOT / "benches/model/node.spice")))
    progress(f"C(V) {node['node_capacitance'][0][1] * 1e15:.2f} fF at {node['node_capacitance'][0][0]:g} V to "
             f"{node['node_capacitance'][-1][1] * 1e15:.2f} fF at {node['node_capacitance'][-1][0]:g} V; "
             f"follower gain {node['follower_gain']:.4f}, offset {node['follower_offset']:.4f} V, "
             f"lag {node['column_lag'] * 1e9:.1f} ns, READ step {node['read_step'] * 1e3:.3f} mV")

    progress(f"noise runs at {NOISE_TEMPERATURE} C: kTC and readout")
    noise = noise_results(run_ngspice(folder, "model_noise", deck(
        "Model bench noise runs", [folder / "header_noise.spice"] + common, ROOT / "benches/model/noise.spice")))
    progress(f"kTC {noise['ktc_noise']:.1f} e-, readout "
             + ", ".join(f"{part} {value:.1f} e-" for part, value in noise["readout_noise"].items())
             + f" at {noise['readout_level']:g} V")

    progress("channel run: threshold charge, three frames and dark compares")
    run_ngspice(folder, "model_channel", deck(
        "Model bench channel run", [header] + common + [folder / "counter.spice"],
        ROOT / "benches/model/channel.spice"))
    channel = channel_results(folder, node["node_capacitance"])
    schedule = channel["schedule"]

    # threshold charge as the node sees it: the bracket counts the photocurrent and junction only
    reset_capacitance = model.table_capacitance(node["node_capacitance"], channel["reset_level"])
    first_charge = channel["first_compare_step"] * reset_capacitance
    qthr = (bracket_mid(schedule["qthr_low"], schedule["qthr_high"]) + first_charge
            + (channel["clocked_dark_current"] + node["node_leakage_current"]) * schedule["trip_time"])

    # d for the counts and the bound, d' = d plus the column's lag for the residue
    dead = channel["dead_release"]
    origin = dead + node["column_lag"] / CLOCK_PERIOD

    # kTC: the larger of .noise and kT/C at the reset level
    ktc_formula = noise["ktc_formula"]
    ktc = max(noise["ktc_noise"], ktc_formula)
    sigma, sigma_source = threshold_sigma_source(corner)
    progress(f"kTC {ktc:.1f} e- ({noise['ktc_noise']:.1f} e- from .noise, {ktc_formula:.1f} e- from kT/C at "
             f"{noise['reset_capacitance'] * 1e15:.2f} fF); threshold sigma {sigma * 1e3:g} mV, {sigma_source}")

    parameters = {
        "qthr": qthr,
        "node_capacitance": node["node_capacitance"],
        "vrst": channel["reset_level"],
        "vthr": vthr_reference,
        "dead_fraction": dead,
        "count_dead_fraction": channel["count_dead"],
        "residue_origin": origin,
        "forced_release": channel["forced_release"],
        "forced_level": channel["forced_level"],
        "ktc_noise": ktc,
        "readout_noise": noise["readout_noise"],
        "threshold_sigma": sigma,
        "follower_gain": node["follower_gain"],
        "follower_offset": node["follower_offset"],
        "read_step": node["read_step"],
        "clocked_dark_current": channel["clocked_dark_current"],
        "first_compare_step": channel["first_compare_step"],
        "junction_dark_current": node["junction_dark_current"],
        "node_leakage_current": node["node_leakage_current"],
        "temperature": temperature,
        "clock_period": CLOCK_PERIOD,
    }
    content = {
        "origin": "extracted",
        "run": f"model bench at corner {corner} in {folder}",
        "netlist": "pixel_core from its extracted layout; column_sink, phase_gen and bias_cell as schematics",
        "sources": {
            "vrst": "NODE at the release of a self-reset, the ramp after it taken back to the release",
            "dead_fraction": "the release of the first narrowing stage's self-reset after its edge",
            "count_dead_fraction": "probes of one interval each that halve the band under the k = 4 bin's lower edge",
            "residue_origin": "the release and the column's lag behind NODE",
            "forced_release": "the release of the forced reset before the narrowing after its edge",
            "forced_level": "NODE at that release, the ramp after it taken back to the release",
            "threshold_sigma": sigma_source,
            "ktc_noise": (f"the larger of .noise at {NOISE_TEMPERATURE} C ({noise['ktc_noise']:.2f} e-) and "
                          f"sqrt(kT C)/q at the reset level ({ktc_formula:.2f} e-)"),
            "readout_noise": f".noise at {NOISE_TEMPERATURE} C",
        },
        "corners": {corner: parameters},
    }
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(content, indent=1) + "\n")
    progress(f"parameters written to {path}")

    figures = model_figures(path, corner)

    # model against the transistors over each frame; the figures are the worst of the three
    checked = model.parameters(content, corner)
    matches = {}
    for tag in FRAMES:
        measured = channel["frames"][tag]
        frame = model.frame(measured["current"], checked, measured["clocks"])
        total = measured["current"] + model.dark_current(checked)
        column = column_at_sample(frame.residue_col_v, checked.follower_gain, total,
                                  model.capacitance(checked, frame.residue_node_v), schedule["sample_lead"])
        matches[tag] = (frame, column, count_match(frame.n, measured["n"]),
                        residue_match_pct(column, measured["residue"], checked.follower_gain, vrst_reference,
                                          vthr_reference))
        progress(f"{tag} frame of {measured['clocks']} clocks at {measured['current'] * 1e9:.4f} nA: "
                 f"transistors n {measured['n']}, t_last {measured['t_last']}, COL {measured['residue']:.5f} V; "
                 f"model n {frame.n}, t_last {frame.t_last}, COL {column:.5f} V")
    counts = max(match[2] for match in matches.values())
    residue = max(match[3] for match in matches.values())

    simulated = schedule["stop"] * 1e6 + node["simulated_us"]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"qthr_fc = {qthr * 1e15:.5f}")
    print(f"qthr_e = {qthr / ELECTRON:.1f}")
    print(f"reset_level_v = {channel['reset_level']:.5f}")
    print(f"dead_fraction = {dead:.5f}")
    print(f"count_dead_fraction = {channel['count_dead']:.5f}")
    print(f"aperture_clocks = {dead - channel['count_dead']:.5f}")
    print(f"residue_origin_clocks = {origin:.5f}")
    print(f"forced_release_clocks = {channel['forced_release']:.5f}")
    print(f"forced_level_v = {channel['forced_level']:.5f}")
    print(f"column_lag_ns = {node['column_lag'] * 1e9:.3f}")
    print(f"ktc_noise_e = {noise['ktc_noise']:.2f}")
    print(f"ktc_formula_e = {ktc_formula:.2f}")
    print(f"ktc_e = {ktc:.2f}")
    for part, value in noise["readout_noise"].items():
        print(f"readout_{part}_e = {value:.2f}")
    print(f"threshold_sigma_mv = {sigma * 1e3:.3f}")
    print(f"follower_gain = {node['follower_gain']:.5f}")
    print(f"follower_offset_v = {node['follower_offset']:.5f}")
    print(f"read_step_mv = {node['read_step'] * 1e3:.4f}")
    print(f"clocked_dark_pa = {channel['clocked_dark_current'] * 1e12:.4f}")
    print(f"first_compare_step_mv = {channel['first_compare_step'] * 1e3:.4f}")
    print(f"junction_dark_pa = {node['junction_dark_current'] * 1e12:.5f}")
    print(f"node_leakage_fa = {node['node_leakage_current'] * 1e15:.3f}")
    print(f"vrst_current_na = {channel['vrst_current'] * 1e9:.4f}")
    print(f"vthr_current_na = {channel['vthr_current'] * 1e9:.4f}")
    for tag, (frame, column, count, match) in matches.items():
        measured = channel["frames"][tag]
        print(f"{tag}_current_na = {measured['current'] * 1e9:.5f}")
        print(f"{tag}_n = {measured['n']}")
        print(f"{tag}_t_last = {measured['t_last']}")
        print(f"{tag}_model_n = {frame.n}")
        print(f"{tag}_model_t_last = {frame.t_last}")
        print(f"{tag}_residue_v = {measured['residue']:.5f}")
        print(f"{tag}_model_residue_v = {column:.5f}")
        print(f"{tag}_residue_match_pct = {match:.3f}")
    for name in ("dr_db", "dark_limited_dr_db", "snr_min_db"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"n_match_counts = {counts}")
    print(f"residue_match_pct = {residue:.3f}")
    print(f"channel_us = {schedule['stop'] * 1e6:.2f}")
    print(f"simulated_us = {simulated:.2f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        sys.exit(1)
