#!/usr/bin/env python3
"""Estimate of the demonstration frames."""

import importlib.util
import re
import sys
from pathlib import Path

spec = importlib.util.spec_from_file_location("residue", Path(__file__).parents[1] / "benches/post/residue.py")
residue = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue)

MeasurementError = residue.MeasurementError
FRAME_NAMES = ("k", "tint", "current", "n", "tlast", "read", "lead", "residue")


def number(word, line):
    try:
        return float(word)
    except ValueError:
        raise MeasurementError(f"{word!r} is not a number in {line!r}") from None


def parse(lines):
    """The calibration run's line and the frames' lines of the demo's logs, as (calibration, frames)."""
    calibrations, frames = [], []
    for line in lines:
        words = line.split()
        if words[:2] == ["demo", "qthr"]:
            match = re.fullmatch(r"demo qthr (\S+) idark (\S+) delay (\S+)", line.strip())
            if not match:
                raise MeasurementError(f"garbled calibration line {line!r}")
            calibrations.append(dict(zip(("qthr", "idark", "delay"), (number(word, line) for word in match.groups()))))
        elif words[:2] == ["demo", "frame"]:
            if len(words) % 2:
                raise MeasurementError(f"garbled frame line {line!r}")
            frame = {name: number(value, line) for name, value in zip(words[2::2], words[3::2])}
            if missing := [name for name in FRAME_NAMES if name not in frame]:
                raise MeasurementError(f"a frame line lacks {', '.join(missing)}: {line!r}")
            frames.append(frame)
    if len(calibrations) != 1:
        raise MeasurementError(f"the logs hold {len(calibrations)} calibration lines, not one")
    if not frames:
        raise MeasurementError("the logs hold no frame")
    return calibrations[0], frames


def estimates(folder, lines):
    """Each frame's counts, bound, residue and photocurrent estimate, by the estimate bench's own code.

    The bench's estimate is of the whole current that discharged the node, so the junction's dark
    current, which the calibration run measured, is taken off to compare it with the photocurrent.
    """
    folder = Path(folder)
    calibration, frames = parse(lines)
    text = ""
    for frame in frames:
        total = frame["current"] + calibration["idark"]
        text += (f"frame k {frame['k']:g} tint {frame['tint']:g} n {frame['n']:.6g} tlast {frame['tlast']:.6g} "
                 f"read {frame['read']:g} residue {frame['residue']:.9g} lead {frame['lead']:.6g} current {total:.9g}\n")
    (folder / "frames.txt").write_text(text)
    figures = dict(residue.evaluate(folder))
    rows = []
    for frame in frames:
        tag = f"k{frame['k']:g}_t{frame['tint']:g}"
        value = figures[f"estimate_pa_{tag}"] * 1e-12 - calibration["idark"]
        rows.append({"tint": frame["tint"], "current": frame["current"], "n": figures[f"n_{tag}"],
                     "t_last": figures[f"t_last_{tag}"], "low": figures[f"bound_low_pa_{tag}"] * 1e-12,
                     "high": figures[f"bound_high_pa_{tag}"] * 1e-12, "residue": frame["residue"],
                     "estimate": value, "error_pct": 100 * (value / frame["current"] - 1)})
    return calibration, figures, rows


def main():
    folder = Path(sys.argv[1])
    lines = [line for path in sorted(folder.glob("*.log")) for line in path.read_text().splitlines()
             if line.startswith("demo ")]
    try:
        calibration, figures, rows = estimates(folder, lines)
    except MeasurementError as error:
        print(f"demo: no estimate: {error}; see the logs in {folder}")
        return 1

    # calibration and its source
    print(f"threshold charge {calibration['qthr'] * 1e15:.3f} fC, release d {figures['release_delay_clocks']:.4f} "
          f"clocks after the edge, READ step {figures['read_step_fc']:.3f} fC, "
          f"junction dark current {calibration['idark'] * 1e12:.4f} pA")
    print("The estimate takes its calibration from the demo's own calibration run at tt on the extracted core,")
    print("the estimate bench's: a table of charge against the column level from a run at a known current,")
    print("whose zero is the reset level at a release, with d' and the READ step of that run.")

    # frames
    print(f"{'tint':>5} {'current pA':>11} {'n':>3} {'t_last':>7} {'bound pA':>19} {'residue V':>10} "
          f"{'estimate pA':>12} {'error %':>8}")
    for row in sorted(rows, key=lambda row: -row["current"]):
        print(f"{row['tint']:>5.0f} {row['current'] * 1e12:>11.1f} {row['n']:>3.0f} {row['t_last']:>7.0f} "
              f"{row['low'] * 1e12:>8.1f} to {row['high'] * 1e12:>7.1f} {row['residue']:>10.4f} "
              f"{row['estimate'] * 1e12:>12.1f} {row['error_pct']:>+8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
