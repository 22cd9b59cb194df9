#!/usr/bin/env python3
"""Ricora per-frame model."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# physical constants
ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# frame and counters
FRAME_SECONDS = 30e-3
READ_LEAD_CLOCKS = 4
COUNTER_FULL = 8191
TIMER_FULL = 32767

# dynamic range top, clocks a reset (specification)
TOP_CLOCKS_PER_RESET = 4

# SNR span in wells (specification, stretch row)
SNR_WELLS = (1.0, 100.0)
SNR_POINTS_PER_DECADE = 200

# parameter file origins
SIMULATION_ORIGINS = ("schematic", "extracted")
ORIGINS = SIMULATION_ORIGINS + ("test",)

# term kinds
NOISE, PATTERN, CORRECTION = "noise", "pattern", "correction"

# kinds of threshold sigma source: a fixed-seed mismatch run at the corner, or a bound such a run shows there
THRESHOLD_SOURCES = ("run:", "bound:")


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's parameters, each from the model bench's run named beside it."""
    corner: str
    threshold_sigma_source: str    # "run: ..." or "bound: ...", the file's sources.threshold_sigma
    qthr: float                    # C, threshold charge (channel run)
    node_capacitance: tuple        # ((V, F), ...), C(V) of NODE (node run)
    vrst: float                    # V, reset level at a release (channel run)
    vthr: float                    # V, threshold (the corner's reference level)
    dead_fraction: float           # clocks, d: release after the deciding edge (channel run)
    count_dead_fraction: float     # clocks, d_c: d less the comparator's aperture, as the counts see it (channel run)
    residue_origin: float          # clocks, d': d and the lag of COL behind NODE (channel and node runs)
    forced_release: float          # clocks, d_f: release of the frame's forced reset after its edge (channel run)
    forced_level: float            # V, NODE at that release, the frame's first interval starts there (channel run)
    # e- rms a reset, the larger of .noise in a reset and sqrt(kT C)/q at vrst, since .noise with the
    # channel powered down reads 6 to 7 % under kT/C (noise run at 85 C)
    ktc_noise: float
    readout_noise: dict            # e- rms: follower, sink, sample (noise run at 85 C)
    threshold_sigma: float         # V, mismatch run or its bound at the corner (threshold_sigma_source)
    follower_gain: float           # COL against NODE (node run, follower line)
    follower_offset: float         # V, COL at NODE = 0 on the line (node run, follower line)
    read_step: float               # V, NODE change as READ rises (node run)
    clocked_dark_current: float    # A, compares in the dark (channel run)
    first_compare_step: float      # V a reset, NODE fall at the first compare (channel run)
    junction_dark_current: float   # A, photodiode junction (node run, 30 ms)
    node_leakage_current: float    # A, the IP's leakage and column creep (node run, 30 ms)
    temperature: float             # C (corner)
    clock_period: float            # s (corner)


# Input checks

def number(corner, name, value, low=-math.inf, high=math.inf, unit=""):
    """A finite number inside [low, high]; a bool, a string or NaN is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"corner {corner}: {name} is {value!r}, not a number")
    if not low <= value <= high:
        unit = f" {unit}" if unit else ""
        raise ParameterError(f"corner {corner}: {name} = {value:g}{unit} lies outside {low:g} to {high:g}{unit}")
    return float(value)


def capacitance_table(corner, name, value):
    """C(V) as ((volts, farads), ...) rising in volts, at two levels or more."""
    if not isinstance(value, list) or len(value) < 2:
        raise ParameterError(f"corner {corner}: {name} must list two or more [volts, farads] pairs")
    rows = []
    for row in value:
        if not isinstance(row, list) or len(row) != 2:
            raise ParameterError(f"corner {corner}: {name} holds {row!r}, not a [volts, farads] pair")
        rows.append((number(corner, f"{name} level", row[0], 0.0, 3.0, "V"),
                     number(corner, f"{name} at {row[0]} V", row[1], 1e-15, 1e-12, "F")))
    rows.sort()
    if any(upper[0] == lower[0] for lower, upper in zip(rows, rows[1:])):
        raise ParameterError(f"corner {corner}: {name} gives one level twice")
    return tuple(rows)


def readout_parts(corner, name, value):
    """Follower, sink and sample noise in e- rms."""
    parts = ("follower", "sink", "sample")
    if not isinstance(value, dict):
        raise ParameterError(f"corner {corner}: {name} must hold follower, sink and sample")
    if missing := [part for part in parts if part not in value]:
        raise ParameterError(f"corner {corner}: {name} lacks {', '.join(missing)}")
    if unknown := sorted(set(value) - set(parts)):
        raise ParameterError(f"corner {corner}: {name} holds unknown parts {', '.join(unknown)}")
    return {part: number(corner, f"{name} {part}", value[part], 0.0, 1e4, "e-") for part in parts}


def within(low, high, unit=""):
    """Check of a number inside [low, high]."""
    return lambda corner, name, value: number(corner, name, value, low, high, unit)


# term, check of its value
CHECKS = {
    "qthr": within(1e-16, 1e-12, "C"),
    "node_capacitance": capacitance_table,
    "vrst": within(0.1, 3.0, "V"),
    "vthr": within(0.1, 3.0, "V"),
    "dead_fraction": within(0.0, 0.49, "clocks"),
    "count_dead_fraction": within(0.0, 0.49, "clocks"),
    "residue_origin": within(0.0, 0.99, "clocks"),
    "forced_release": within(0.0, 0.49, "clocks"),
    "forced_level": within(0.1, 3.0, "V"),
    "ktc_noise": within(1.0, 1e4, "e-"),
    "readout_noise": readout_parts,
    "threshold_sigma": within(0.0, 0.1, "V"),
    "follower_gain": within(0.1, 1.0),
    "follower_offset": within(-2.0, 2.0, "V"),
    "read_step": within(-0.1, 0.1, "V"),
    "clocked_dark_current": within(-1e-9, 1e-9, "A"),
    "first_compare_step": within(-0.05, 0.05, "V"),
    "junction_dark_current": within(0.0, 1e-9, "A"),
    "node_leakage_current": within(-1e-9, 1e-9, "A"),
    "temperature": within(-60.0, 150.0, "C"),
    "clock_period": within(1e-8, 1e-3, "s"),
}


def read_file(path):
    """The parameter file: origin, run and the corners' raw parameters."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(content, dict):
        raise ParameterError(f"{path.name} holds no object")
    for name in ("origin", "run", "corners"):
        if name not in content:
            raise ParameterError(f"{path.name} lacks {name}")
    if content["origin"] not in ORIGINS:
        raise ParameterError(f"{path.name}: origin {content['origin']!r} is none of {', '.join(ORIGINS)}")
    if not isinstance(content["run"], str) or not content["run"].strip():
        raise ParameterError(f"{path.name}: run must name the run that made the parameters")
    if not isinstance(content["corners"], dict) or not content["corners"]:
        raise ParameterError(f"{path.name} holds no corner")
    threshold_source(content, path.name)
    return content


def threshold_source(content, name="the parameter file"):
    """The file's sources.threshold_sigma: 'run: ...' or 'bound: ...' with its text."""
    sources = content.get("sources")
    if not isinstance(sources, dict) or "threshold_sigma" not in sources:
        raise ParameterError(f"{name} gives no sources.threshold_sigma: say whether threshold_sigma comes from "
                             f"a fixed-seed mismatch run ('run: ...') or a bound such a run shows ('bound: ...')")
    source = sources["threshold_sigma"]
    if not isinstance(source, str) or not any(
            source.startswith(kind) and source[len(kind):].strip() for kind in THRESHOLD_SOURCES):
        raise ParameterError(f"{name}: sources.threshold_sigma {source!r} does not start with 'run:' or "
                             f"'bound:' followed by the run or the bound")
    return source.strip()


def parameters(content, corner):
    """One corner's checked parameters."""
    if corner not in content["corners"]:
        raise ParameterError(f"corner {corner} is not in the file (not simulated); it holds "
                             f"{', '.join(sorted(content['corners']))}")
    raw = content["corners"][corner]
    if not isinstance(raw, dict):
        raise ParameterError(f"corner {corner} holds no parameters")
    if missing := [name for name in CHECKS if name not in raw]:
        raise ParameterError(f"corner {corner} lacks {', '.join(missing)}")
    if unknown := sorted(set(raw) - set(CHECKS)):
        raise ParameterError(f"corner {corner} holds unknown terms {', '.join(unknown)}")
    values = {name: check(corner, name, raw[name]) for name, check in CHECKS.items()}
    result = Parameters(corner=corner, threshold_sigma_source=threshold_source(content), **values)

    # consistency of the terms
    if result.count_dead_fraction > result.dead_fraction:
        raise ParameterError(f"corner {corner}: count_dead_fraction {result.count_dead_fraction:g} clocks is more "
                             f"than dead_fraction {result.dead_fraction:g}; the comparator cannot take the node's "
                             f"level before its edge")
    if result.residue_origin < result.dead_fraction:
        raise ParameterError(f"corner {corner}: residue_origin {result.residue_origin:g} clocks is less than "
                             f"dead_fraction {result.dead_fraction:g}; COL cannot lead the release")
    if not result.vrst > result.vthr:
        raise ParameterError(f"corner {corner}: vrst {result.vrst:g} V is not above vthr {result.vthr:g} V")
    levels = [level for level, _ in result.node_capacitance]
    if not levels[0] <= result.vthr or not levels[-1] >= result.vrst:
        raise ParameterError(f"corner {corner}: node_capacitance spans {levels[0]:g} to {levels[-1]:g} V, "
                             f"not vthr to vrst")
    swing = charge_below_reset(result, result.vthr)
    if abs(result.qthr / swing - 1) > 0.1:
        raise ParameterError(f"corner {corner}: qthr {result.qthr:.4g} C and the node_capacitance table's "
                             f"{swing:.4g} C from vrst to vthr differ by more than 10 %")
    return result


def load(path, corner):
    """Checked parameters of one corner of a file."""
    return parameters(read_file(path), corner)


def check_current(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise ParameterError(f"photocurrent {current!r} is not a number")
    if current < 0:
        raise ParameterError(f"photocurrent {current:g} A is negative")
    return float(current)


def check_clocks(tint_clocks):
    if isinstance(tint_clocks, bool) or not isinstance(tint_clocks, int):
        raise ParameterError(f"frame of {tint_clocks!r} clocks is not a whole number of clocks")
    if not READ_LEAD_CLOCKS < tint_clocks <= TIMER_FULL:
        raise ParameterError(f"frame of {tint_clocks} clocks lies outside {READ_LEAD_CLOCKS + 1} to {TIMER_FULL}")
    return tint_clocks


# Node capacitance

def capacitance(p, volts):
    """C(V) of NODE at this corner."""
    return table_capacitance(p.node_capacitance, volts)


def table_capacitance(table, volts):
    """C(V) from a rising [[volts, farads], ...] table, linear between its levels and held beyond its ends."""
    if volts <= table[0][0]:
        return table[0][1]
    if volts >= table[-1][0]:
        return table[-1][1]
    for (low, low_c), (high, high_c) in zip(table, table[1:]):
        if low <= volts <= high:
            return low_c + (volts - low) / (high - low) * (high_c - low_c)
    raise ParameterError(f"no capacitance at {volts:g} V")


def charge_below_reset(p, volts):
    """Charge that takes NODE from vrst down to volts, the integral of C(V); negative above vrst."""
    low, high = sorted((volts, p.vrst))
    edges = [low] + [level for level, _ in p.node_capacitance if low < level < high] + [high]
    # trapezoids are exact on a piecewise-linear C(V)
    total = sum((upper - lower) * (capacitance(p, lower) + capacitance(p, upper)) / 2
                for lower, upper in zip(edges, edges[1:]))
    return total if volts <= p.vrst else -total


def node_voltage(p, charge):
    """NODE after charge has left it from vrst, the inverse of charge_below_reset."""
    low, high = p.vrst - 10.0, p.vrst + 10.0
    if not charge_below_reset(p, low) >= charge >= charge_below_reset(p, high):
        raise ParameterError(f"corner {p.corner}: a charge of {charge:.4g} C takes NODE more than 10 V from vrst")
    for _ in range(200):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if charge_below_reset(p, middle) > charge:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def mean_capacitance(p):
    """C over the swing, vrst to vthr, as a constant."""
    return charge_below_reset(p, p.vthr) / (p.vrst - p.vthr)


def first_compare_charge(p):
    """Charge the first compare after a release takes, at the swing's mean C (channel run)."""
    return p.first_compare_step * mean_capacitance(p)


def dark_current(p):
    """Current that discharges NODE with no light: junction, leakage and compares."""
    return p.junction_dark_current + p.node_leakage_current + p.clocked_dark_current


# Counts

def aperture(p):
    """Clocks after its edge at which the comparator takes the node's level, d - d_c."""
    return p.dead_fraction - p.count_dead_fraction


def clocks_per_reset(total_current, p):
    """Clocks from one deciding edge to the next at a steady current, or None with no trip.

    The node is released d after the edge, and the comparator takes its level an aperture after each edge,
    so it trips at the first edge where the charge from the release to that instant reaches Qthr:
    k = ceil(Qthr/(I T) + d_c) with d_c = d less the aperture, which the channel run measures at the k = 4
    bin's lower edge. The first compare after a release takes its extra charge after it decides, so that
    charge counts from the second edge on. The lag of COL plays no part.
    """
    period = p.clock_period
    if total_current * period * (1 - p.count_dead_fraction) >= p.qthr:
        return 1
    if total_current <= 0:
        return None
    return max(2, math.ceil((p.qthr - first_compare_charge(p)) / (total_current * period) + p.count_dead_fraction))


def first_dead_fraction(p):
    """The dead time that the frame's first interval sees: the forced release less the aperture."""
    return p.forced_release - aperture(p)


def first_interval_clocks(total_current, p):
    """Clocks from the frame's forced reset to its first self-reset, or None with no trip.

    The frame starts at a forced reset, which releases the node d_f after its edge (earlier than a
    self-reset, which waits for the decision) and at its own level, so the first interval needs the
    charge from that level to the threshold: k1 = ceil((Qthr - Q(forced level))/(I T) + d_f - aperture).
    """
    period = p.clock_period
    needed = p.qthr - charge_below_reset(p, p.forced_level)
    dead = first_dead_fraction(p)
    if total_current <= 0:
        return None
    if total_current * period * (1 - dead) >= needed:
        return 1
    return max(2, math.ceil((needed - first_compare_charge(p)) / (total_current * period) + dead))


def counts(total_current, p, tint_clocks):
    """n, t_last, the node's last deciding edge and over-range, for a frame of tint_clocks.

    Compares at edges 1 to tint - 1 count; the residue is sampled just before edge tint. The first reset
    comes k1 clocks after the frame's forced reset and each later one k clocks after the one before. The
    counter saturates at 8191 and t_last stops with it, while the node goes on resetting.
    """
    k = clocks_per_reset(total_current, p)
    first = first_interval_clocks(total_current, p)
    if k is None or first is None or first > tint_clocks - 1:
        return 0, 0, 0, False
    resets = 1 + (tint_clocks - 1 - first) // k
    n = min(resets, COUNTER_FULL)
    return n, first + (n - 1) * k, first + (resets - 1) * k, resets > COUNTER_FULL


# Noise terms (Quantitative Study of High Dynamic Range Image Sensor Architectures, Section 6)

@dataclass(frozen=True)
class Term:
    kind: str         # noise, pattern or correction
    variance: float   # A2; the square of error for a correction
    error: float      # A, a correction's signed error; 0 for noise and pattern


def readout_electrons(p):
    """Follower, sink and sample noise together, e- rms (noise run)."""
    return math.sqrt(sum(part ** 2 for part in p.readout_noise.values()))


def offset_charge(p):
    """Threshold charge sigma: threshold sigma times C at vthr (run or bound of threshold_sigma_source)."""
    return p.threshold_sigma * capacitance(p, p.vthr)


def noise_terms(current, n, p, tint_clocks):
    """Section 6's total noise with this channel's terms, A2, referred to the whole frame.

    Section 6 takes the frame's whole integration time for shot noise, counts the kTC of every reset,
    one readout, and the threshold offset once for each of the n resets. Its distortion term is left
    out: the channel's bound follows the ceiling of the reset interval exactly, so the charge past the
    threshold is not an error of the estimate.
    """
    frame_seconds = tint_clocks * p.clock_period
    dark_shot = abs(p.junction_dark_current) + abs(p.node_leakage_current)
    return {
        # Section 2 and 6: q i / tint
        "shot_noise": Term(NOISE, ELECTRON * current / frame_seconds, 0.0),
        # Section 6: (n + 1) (q sigma_reset / tint)^2
        "reset_ktc": Term(NOISE, (n + 1) * (ELECTRON * p.ktc_noise / frame_seconds) ** 2, 0.0),
        # Section 6: (q sigma_readout / tint)^2
        "readout": Term(NOISE, (ELECTRON * readout_electrons(p) / frame_seconds) ** 2, 0.0),
        # Section 6: (q sigma_offset n / tint)^2
        "comparator_offset": Term(PATTERN, (offset_charge(p) * n / frame_seconds) ** 2, 0.0),
        # Section 2: shot noise of the dark current, as of the photocurrent
        "junction_dark_shot": Term(NOISE, ELECTRON * dark_shot / frame_seconds, 0.0),
    }


def total_noise(terms):
    """Sum of the noise and pattern terms; a correction is applied by the estimate, not summed."""
    return sum(term.variance for term in terms.values() if term.kind != CORRECTION)


def dominant_term(terms):
    """Name of the largest noise or pattern term."""
    candidates = [(term.variance, name) for name, term in terms.items() if term.kind != CORRECTION]
    if not candidates:
        raise ParameterError("no noise term to compare")
    return max(candidates, key=lambda candidate: candidate[0])[1]


# Estimate and bound (benches/post/residue.py)

def bound(p, n, t_last, tint_clocks):
    """Total current bound from the counts: Qthr/((k - d_c)T) to Qthr/((k - 1 - d_c)T), k = t_last/n.

    The node integrates from its release and trips as the comparator takes its level an aperture after
    the edge, so the bound takes the counts' dead time d_c, d less that aperture.
    """
    period, dead = p.clock_period, p.count_dead_fraction
    if n == 0:
        return 0.0, p.qthr / ((tint_clocks - 1 - dead) * period)
    k = t_last / n
    high = math.inf if k - 1 - dead <= 0 else p.qthr / ((k - 1 - dead) * period)
    return p.qthr / ((k - dead) * period), high


@dataclass(frozen=True)
class Frame:
    current: float                # A, photocurrent
    tint_clocks: int
    n: int
    t_last: int
    over_range: bool
    residue_node_v: float         # NODE as COL shows it at the sample, lag and READ step included
    residue_col_v: float          # COL at the sample
    residue_charge: float         # C, charge NODE lost from d' after its last edge, READ step included
    estimate: float               # A, residue charge over (tint - t_last - d') clocks, as residue.py
    photocurrent_estimate: float  # A, the estimate less the dark current and first-compare part
    bound: tuple                  # A, total current, as residue.py
    photocurrent_bound: tuple     # A, the bound less the dark current, at least 0
    terms: dict                   # name: Term
    noise_variance: float         # A2, noise and pattern terms
    snr_db: float
    dominant_term: str


def frame(current, p, tint_clocks):
    """One frame at a steady photocurrent: counts, residue, estimate, bound and terms."""
    current = check_current(current)
    tint_clocks = check_clocks(tint_clocks)
    # counts take d_c; the residue, the estimate and its dead_fraction correction take d'
    period, origin = p.clock_period, p.residue_origin
    total_current = current + dark_current(p)
    n, t_last, last_edge, over_range = counts(total_current, p, tint_clocks)

    # residue at the sample, as COL shows it d' - d behind NODE; with no reset the node has integrated
    # from the forced reset's own release and level
    first_part_node = first_compare_charge(p) if tint_clocks - last_edge >= 2 else 0.0
    if last_edge == 0:
        start = charge_below_reset(p, p.forced_level)
        integrated = tint_clocks - p.forced_release - (origin - p.dead_fraction)
    else:
        start, integrated = 0.0, tint_clocks - last_edge - origin
    charge = start + total_current * integrated * period + first_part_node
    read_after_node = tint_clocks - READ_LEAD_CLOCKS > last_edge
    node = node_voltage(p, charge) + (p.read_step if read_after_node else 0.0)
    column = p.follower_gain * node + p.follower_offset

    # estimate from COL and the registers
    node_read = (column - p.follower_offset) / p.follower_gain
    step_removed = p.read_step if tint_clocks - READ_LEAD_CLOCKS > t_last else 0.0
    node_corrected = node_read - step_removed
    charge_read = charge_below_reset(p, node_corrected)
    residue_seconds = (tint_clocks - t_last - origin) * period
    estimate = charge_read / residue_seconds
    first_part = first_compare_charge(p) if tint_clocks - t_last >= 2 else 0.0
    photocurrent_estimate = (charge_read - first_part) / residue_seconds - dark_current(p)
    low, high = bound(p, n, t_last, tint_clocks)

    # corrections: the photocurrent estimate's error when each is left out
    unit_node = p.vrst - ((p.follower_gain * p.vrst + p.follower_offset) - column)
    errors = {
        "capacitance_nonlinearity": (mean_capacitance(p) * (p.vrst - node_corrected) - charge_read) / residue_seconds,
        "follower_gain_offset": (charge_below_reset(p, unit_node - step_removed) - charge_read) / residue_seconds,
        "dead_fraction": (charge_read - first_part) * (1 / ((tint_clocks - t_last) * period) - 1 / residue_seconds),
        "read_step": (charge_below_reset(p, node_read) - charge_read) / residue_seconds,
        "compare_charge": p.clocked_dark_current + first_part / residue_seconds,
        "junction_dark": p.junction_dark_current + p.node_leakage_current,
    }
    terms = noise_terms(current, n, p, tint_clocks)
    terms.update({name: Term(CORRECTION, error ** 2, error) for name, error in errors.items()})
    variance = total_noise(terms)
    dark = dark_current(p)
    return Frame(current=current, tint_clocks=tint_clocks, n=n, t_last=t_last, over_range=over_range,
                 residue_node_v=node, residue_col_v=column, residue_charge=charge_below_reset(p, node),
                 estimate=estimate, photocurrent_estimate=photocurrent_estimate, bound=(low, high),
                 photocurrent_bound=(max(0.0, low - dark), high - dark), terms=terms, noise_variance=variance,
                 snr_db=snr_from(current, variance), dominant_term=dominant_term(terms))


def snr_from(current, variance):
    """SNR in dB of a current against a noise variance."""
    if current <= 0:
        return -math.inf
    return 10 * math.log10(current ** 2 / variance)


# Section 2: conventional sensor

def conventional_snr_db(current, frame_seconds, readout_e):
    """SNR = (i tint)^2 / (q i tint + q^2 sigma_readout^2), for i tint up to the well (Section 2)."""
    signal = current * frame_seconds
    return 10 * math.log10(signal ** 2 / (ELECTRON * signal + (ELECTRON * readout_e) ** 2))


def ktc_electrons(capacitance_f, temperature_c):
    """Reset noise sqrt(kTC)/q, e- rms (Section 2, reset noise)."""
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) * capacitance_f) / ELECTRON


# Dynamic range and SNR (specification; Section 6)

def frame_clocks(p):
    """Clocks of the specification's 30 ms frame."""
    return round(FRAME_SECONDS / p.clock_period)


def dynamic_range_db(threshold_e, floor_e, tint_clocks):
    """DR = 20 log10((tint/4) Qthr / floor): 4 clocks a reset down to the noise floor (specification)."""
    if not threshold_e > 0 or not floor_e > 0:
        raise ParameterError("the threshold charge and the noise floor must be positive")
    return 20 * math.log10(tint_clocks / TOP_CLOCKS_PER_RESET * threshold_e / floor_e)


def read_floor_electrons(p):
    """Read noise floor: kTC and readout together, e- rms (noise run)."""
    return math.hypot(p.ktc_noise, readout_electrons(p))


def dark_resets(p, tint_clocks):
    """Resets the dark current alone forces into a frame, n_dark."""
    return counts(dark_current(p), p, tint_clocks)[0]


def dark_floor_electrons(p, tint_clocks):
    """The model's own noise at zero photocurrent over the frame, e- rms.

    The kTC of the n_dark + 1 resets, the readout, the threshold offset over the n_dark resets and the
    dark current's shot noise, all referred back to charge over the whole frame.
    """
    variance = total_noise(noise_terms(0.0, dark_resets(p, tint_clocks), p, tint_clocks))
    return math.sqrt(variance) * tint_clocks * p.clock_period / ELECTRON


def dr_db(p):
    """Dynamic range of the corner, down to the read noise floor."""
    return dynamic_range_db(p.qthr / ELECTRON, read_floor_electrons(p), frame_clocks(p))


def dark_limited_dr_db(p):
    """Dynamic range of the corner, down to the dark-limited floor."""
    clocks = frame_clocks(p)
    return dynamic_range_db(p.qthr / ELECTRON, dark_floor_electrons(p, clocks), clocks)


def snr_db(current, p, tint_clocks):
    """Section 6's SNR at a photocurrent, from the counts and the noise terms alone."""
    current = check_current(current)
    n, _, _, _ = counts(current + dark_current(p), p, tint_clocks)
    return snr_from(current, total_noise(noise_terms(current, n, p, tint_clocks)))


def least(pairs):
    """The (key, value) pair of the least value."""
    pairs = list(pairs)
    if not pairs:
        raise ParameterError("nothing to take the least of")
    return min(pairs, key=lambda pair: pair[1])


def log_sweep(low, high, per_decade):
    """Currents from low to high, both included, per_decade points a decade."""
    steps = max(1, math.ceil(math.log10(high / low) * per_decade))
    return [low * (high / low) ** (index / steps) for index in range(steps + 1)]


def count_edges(p, tint_clocks, low, high):
    """Photocurrents between low and high at which the count of resets steps up.

    A count steps where the later intervals (k) or the first (k1) shorten by a clock; each candidate is
    nudged above its edge, where rounding could leave it one clock longer, and kept where the count there
    differs from the count just below it.
    """
    dark = dark_current(p)
    period = p.clock_period
    longest = clocks_per_reset(low + dark, p) or tint_clocks
    shortest = clocks_per_reset(high + dark, p) or tint_clocks
    compare = first_compare_charge(p)
    intervals = ((p.qthr - compare, p.count_dead_fraction),
                 (p.qthr - charge_below_reset(p, p.forced_level) - compare, first_dead_fraction(p)))
    for clocks in range(max(2, shortest), min(longest, tint_clocks) + 1):
        for needed, release in intervals:
            total = needed / ((clocks - release) * period) * (1 + 1e-12)
            if low <= total - dark <= high and (counts(total, p, tint_clocks)[0]
                                                != counts(total * (1 - 1e-9), p, tint_clocks)[0]):
                yield total - dark


def snr_min_db(p, per_decade=SNR_POINTS_PER_DECADE):
    """Least SNR over I tint = 1 to 100 Qthr, and the current where it falls.

    Within each count of resets the SNR rises with the current, so the least lies at the sweep's start
    or at a count's lowest current; the sweep holds each of those beside its log grid.
    """
    clocks = frame_clocks(p)
    frame_seconds = clocks * p.clock_period
    low, high = (wells * p.qthr / frame_seconds for wells in SNR_WELLS)
    currents = sorted(set(log_sweep(low, high, per_decade)) | set(count_edges(p, clocks, low, high)))
    return least((current, snr_db(current, p, clocks)) for current in currents)


def worst_corner(content):
    """Name and range of the corner with the least dynamic range in a parameter file."""
    return least((corner, dr_db(parameters(content, corner))) for corner in sorted(content["corners"]))


def figures(p):
    """The model row's figures at one corner."""
    return [("dr_db", dr_db(p)), ("dark_limited_dr_db", dark_limited_dr_db(p)), ("snr_min_db", snr_min_db(p)[1])]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ricora per-frame model: dynamic range and SNR of one corner")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--corner", required=True, help="corner in the file, such as tt")
    options = parser.parse_args(arguments)
    try:
        content = read_file(options.parameters)
        p = parameters(content, options.corner)
        print(f"model: corner {options.corner}, parameters from the {content['origin']} run {content['run']}")
        results = figures(p)
    except ParameterError as error:
        print(f"Error: model: {error}")
        return 1
    print(f"threshold sigma: {p.threshold_sigma_source}")
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
