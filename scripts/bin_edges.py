#!/usr/bin/env python3
"""Bin edges at k = 4 from the run logs."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")

# grid of the confirming frames' positions
GRID = 0.01

FIGURE = re.compile(r"^([a-z_]+) = (\S+)\s*$", re.M)
PROBE = re.compile(r"^probe position (\S+) current (\S+) formula (\S+) clocks (\S+) (\S+) delay (\S+) (\S+)\s*$",
                   re.M)


class BinEdgeError(Exception):
    pass


def to_number(source, name, word):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BinEdgeError(f"{source}: {name} reads {word!r}, not a number")
    return value


def read_log(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BinEdgeError(f"{folder} has no run.log")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if errors:
        raise BinEdgeError(f"{log}: {errors[0]}")
    return log, text


def figures(log, text, names):
    """The figures printed once as 'name = number' in a run log."""
    found = {}
    for name, word in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise BinEdgeError(f"{log}: {name} is printed twice")
            found[name] = to_number(log, name, word)
    missing = [name for name in names if name not in found]
    if missing:
        raise BinEdgeError(f"{log}: no {', '.join(missing)}")
    return found


def scan_result(folder):
    """Edge search of one run: its figures and its probes in the order they ran."""
    log, text = read_log(folder)
    result = figures(log, text, ("centre", "qthr_fc", "edge_position", "edge_step", "edge_dead_clocks",
                                 "release_delay_mean_clocks", "release_delay_longest_clocks"))
    probes = []
    for words in PROBE.findall(text):
        numbers = [to_number(log, "probe", word) for word in words]
        probes.append({"position": numbers[0], "current": numbers[1], "formula": int(numbers[2]),
                       "clocks": tuple(int(value) for value in numbers[3:5]), "delay": tuple(numbers[5:7])})
    if len(probes) < 3:
        raise BinEdgeError(f"{log}: {len(probes)} probes, too few to bracket an edge")
    result["probes"] = probes
    result["folder"] = Path(folder).name
    return result


def frame_result(folder):
    """Frame of one run: position, counts and clocks per reset."""
    log, text = read_log(folder)
    result = figures(log, text, ("position", "clocks", "qthr_fc", "current_na", "formula_clocks", "n",
                                 "n_formula", "n_error", "t_last", "clocks_per_reset"))
    result["folder"] = Path(folder).name
    return result


def runs(out, bench, corner):
    """Run folders of one bench at one corner, under OUT/spec/BENCH."""
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise BinEdgeError(f"{folder} is missing")
    return sorted(path for path in folder.iterdir()
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def edges(out, corner):
    """The lower and the upper edge search of one corner, told apart by the side of the bin they lie on."""
    lower = upper = None
    for folder in runs(out, "bin_scan", corner):
        result = scan_result(folder)
        if result["edge_position"] < 0.5:
            if lower is not None:
                raise BinEdgeError(f"{corner}: two searches of the lower edge")
            lower = result
        else:
            if upper is not None:
                raise BinEdgeError(f"{corner}: two searches of the upper edge")
            upper = result
    if lower is None or upper is None:
        raise BinEdgeError(f"{corner}: the lower or the upper edge search is missing under {out}")
    return lower, upper


def state(probe):
    """Inside the k = 4 bin (every interval of 4 clocks), outside it (none), or alternating."""
    inside = [clocks == 4 for clocks in probe["clocks"]]
    return "inside" if all(inside) else "outside" if not any(inside) else "alternating"


def band(result):
    """The last steady probe below the edge and the first steady one above it.

    A probe between them may alternate, since a decision at a small overdrive delays the next release.
    """
    probes = result["probes"]
    below, above = state(probes[0]), state(probes[1])
    if "alternating" in (below, above) or below == above:
        raise BinEdgeError(f"{result['folder']}: the range's ends read {below} and {above}")
    last = max(probe["position"] for probe in probes if state(probe) == below)
    first = min(probe["position"] for probe in probes if state(probe) == above)
    if last >= first:
        raise BinEdgeError(f"{result['folder']}: steady probes overlap at {last} and {first}")
    return last, first


def confirm_positions(lower):
    """Grid positions at or beyond the steady probes on either side of the lower edge, for 200-clock frames."""
    low, high = band(lower)
    outside = math.floor(round(low / GRID, 6)) * GRID
    inside = math.ceil(round(high / GRID, 6)) * GRID
    return round(outside, 6), round(inside, 6)


def report(scan_out, frame_outs):
    """Lines of the tables, corner by corner."""
    lines = []
    for corner in CORNERS:
        lower, upper = edges(scan_out, corner)
        lines.append(f"{corner}: Qthr {lower['qthr_fc']:.3f} fC (lower search), {upper['qthr_fc']:.3f} fC (upper)")
        lines.append("| Edge | Position | Step | Last steady below | First steady above |"
                     " Dead time from the edge (clocks) | Release delay, mean (clocks) | Release delay, longest (clocks) |")
        lines.append("|---|---|---|---|---|---|---|---|")
        bands = {}
        for name, result in (("lower", lower), ("upper", upper)):
            bands[name] = band(result)
            lines.append(f"| {name} | {result['edge_position']:.4f} | {result['edge_step']:.4f} |"
                         f" {bands[name][0]:.4f} | {bands[name][1]:.4f} |"
                         f" {result['edge_dead_clocks']:.4f} | {result['release_delay_mean_clocks']:.4f} |"
                         f" {result['release_delay_longest_clocks']:.4f} |")
        lines.append("| Probe position | Formula clocks | Clocks of two intervals | Release delays (clocks) | Side |")
        lines.append("|---|---|---|---|---|")
        probes = sorted(lower["probes"] + upper["probes"], key=lambda probe: probe["position"])
        for probe in probes:
            clocks = " ".join(str(value) for value in probe["clocks"])
            delays = " ".join(f"{value:.4f}" for value in probe["delay"])
            lines.append(f"| {probe['position']:.4f} | {probe['formula']} | {clocks} | {delays} | {state(probe)} |")
        frames = []
        for frame_out in frame_outs:
            frames += [frame_result(folder) for folder in runs(frame_out, "bin_edges", corner)]
        if frame_outs and not frames:
            raise BinEdgeError(f"{corner}: no 200-clock frame under {', '.join(str(out) for out in frame_outs)}")
        if frames:
            lines.append("| Frame position | Clocks | n | Formula's n | Error | Clocks per reset |")
            lines.append("|---|---|---|---|---|---|")
            for frame in sorted(frames, key=lambda frame: frame["position"]):
                lines.append(f"| {frame['position']:.4f} | {frame['clocks']:.0f} | {frame['n']:.0f} |"
                             f" {frame['n_formula']:.0f} | {frame['n_error']:.0f} |"
                             f" {frame['clocks_per_reset']:.3f} |")
        lines.append(f"{corner}: probes take 4 clocks twice from {bands['lower'][1]:.4f} of the bin"
                     f" up to {bands['upper'][0]:.4f} (the formula's edges at 0 and 1)")
        held = [f"{frame['position']:g}" for frame in frames if frame["n_error"] <= 1]
        missed = [f"{frame['position']:g}" for frame in frames if frame["n_error"] > 1]
        lines.append(f"{corner}: frames within 1 count at {', '.join(held) or 'none'};"
                     f" missed at {', '.join(missed) or 'none'}")
        lines.append("")
    return lines


def main(arguments):
    if len(arguments) in (3, 4) and arguments[0] == "positions" and arguments[3:] in ([], ["inside"]):
        try:
            lower, _ = edges(arguments[1], arguments[2])
            outside, inside = confirm_positions(lower)
        except BinEdgeError as error:
            print(f"Error: bin edges: {error}", file=sys.stderr)
            return 1
        print(f"{inside:g}" if arguments[3:] else f"{outside:g},{inside:g}")
        return 0
    if len(arguments) >= 2 and arguments[0] == "table":
        print(f"bin edges: reading {arguments[1]}", file=sys.stderr)
        try:
            lines = report(arguments[1], arguments[2:])
        except BinEdgeError as error:
            print(f"Error: bin edges: {error}")
            return 1
        print("\n".join(lines))
        return 0
    print("usage: bin_edges.py positions SCAN_OUT CORNER [inside] | table SCAN_OUT [FRAME_OUT ...]")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
