#!/usr/bin/env python3
"""Datasheet curves of the Ricora channel.

Reads the parameter files that the model bench wrote at each corner of a sign-off run, runs whole
30 ms frames through the model, and draws the datasheet's curves as small PNGs:

    python3 scripts/datasheet_curves.py OUT_FOLDER PARAMETERS.json [PARAMETERS.json ...]

  datasheet_estimate.png    photocurrent estimate and its reset bound against photocurrent
  datasheet_snr.png         SNR against photocurrent, each corner
  datasheet_read_noise.png  read noise by term, each corner

A file whose origin is not a simulation run is refused, and so is a file that does not say whether its
threshold sigma comes from a mismatch run or a bound ("sources": {"threshold_sigma": "run: ..." or
"bound: ..."}). The counts and the bound take the release d (dead_fraction), the estimate the residue's
origin d' (residue_origin).
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import frame_table  # noqa: E402
import ricora_model as model  # noqa: E402

CORNER_ORDER = ("slow", "tt", "fast")
POINTS_PER_DECADE = 20


class CurveError(Exception):
    pass


def corner_sets(paths):
    """Parameter sets by corner from the model bench's files, each from a simulation run."""
    sets, runs = {}, {}
    for path in paths:
        content = model.read_file(path)
        if content["origin"] not in model.SIMULATION_ORIGINS:
            raise CurveError(f"{path} comes from {content['origin']!r}, not from a simulation run")
        for corner in content["corners"]:
            if corner in sets:
                raise CurveError(f"corner {corner} is in more than one file")
            sets[corner] = model.parameters(content, corner)
            runs[corner] = content["run"]
    if not sets:
        raise CurveError("no parameter file given")
    return sets, runs


def ordered(corners):
    """Corners slow, tt, fast first, then any other by name."""
    known = [c for c in CORNER_ORDER if c in corners]
    return known + sorted(c for c in corners if c not in CORNER_ORDER)


def frames(p):
    """Whole frames of one corner over the full range, as table rows."""
    return list(frame_table.rows(p, model.frame_clocks(p), POINTS_PER_DECADE))


def read_noise_terms(p):
    """Read noise by term in e- rms: kTC of a reset and the readout's three parts."""
    terms = {"kTC": p.ktc_noise}
    for name, value in p.readout_noise.items():
        terms[name] = value
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms, total


def draw(out, sets, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corners = ordered(sets)
    rows = {}
    for corner in corners:
        print(f"datasheet_curves: corner {corner}: frames over the full range")
        rows[corner] = frames(sets[corner])
    written = []

    def save(figure, name):
        figure.tight_layout()
        written.append(out / name)
        figure.savefig(written[-1])
        plot.close(figure)

    # estimate and bound, and both against the photocurrent in percent
    corner = "tt" if "tt" in rows else corners[0]
    figure, (upper, lower) = plot.subplots(2, 1, figsize=(5.0, 4.6), dpi=110, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    current = [r["current_a"] for r in rows[corner]]
    high = [r["bound_high_a"] for r in rows[corner]]
    low = [r["bound_low_a"] if r["bound_low_a"] > 0 else math.nan for r in rows[corner]]
    estimate = [r["photocurrent_estimate_a"] for r in rows[corner]]
    upper.loglog(current, high, color="0.6", linewidth=0.8, label="bound, upper")
    upper.loglog(current, low, color="0.6", linewidth=0.8, linestyle="--", label="bound, lower")
    upper.loglog(current, estimate, color="C0", linewidth=1.2, label="estimate")
    upper.set_ylabel("estimate (A)")
    upper.set_title(f"Estimate in a 30 ms frame, model, {corner}", fontsize=9)
    upper.legend(fontsize=7)
    upper.grid(True, which="major", linewidth=0.3)
    relative = [(c, 100 * (h / c - 1), 100 * (l / c - 1), 100 * (e / c - 1))
                for c, h, l, e in zip(current, high, low, estimate) if not math.isnan(l)]
    lower.semilogx([r[0] for r in relative], [r[1] for r in relative], color="0.6", linewidth=0.8)
    lower.semilogx([r[0] for r in relative], [r[2] for r in relative], color="0.6", linewidth=0.8,
                   linestyle="--")
    lower.semilogx([r[0] for r in relative], [r[3] for r in relative], color="C0", linewidth=1.2)
    lower.set_xlabel("photocurrent (A)")
    lower.set_ylabel("against photocurrent (%)")
    lower.grid(True, which="major", linewidth=0.3)
    save(figure, "datasheet_estimate.png")

    # SNR
    figure, axes = plot.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner in corners:
        axes.semilogx([r["current_a"] for r in rows[corner]], [r["snr_db"] for r in rows[corner]],
                      linewidth=1.0, label=corner)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("SNR (dB)")
    axes.set_title("SNR in a 30 ms frame, model", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    save(figure, "datasheet_snr.png")

    # read noise by term
    figure, axes = plot.subplots(figsize=(5.0, 3.0), dpi=110)
    names = list(read_noise_terms(sets[corners[0]])[0])
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        terms, total = read_noise_terms(sets[corner])
        positions = [k + index * width for k in range(len(names) + 1)]
        axes.bar(positions, [terms[name] for name in names] + [total], width=width, label=corner)
    axes.set_xticks([k + 0.4 - width / 2 for k in range(len(names) + 1)])
    axes.set_xticklabels(names + ["total"], fontsize=8)
    axes.set_ylabel("e- rms at NODE")
    axes.set_title("Read noise by term, .noise estimate", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, axis="y", linewidth=0.3)
    save(figure, "datasheet_read_noise.png")

    for path in written:
        print(f"datasheet_curves: wrote {path}")
    for corner in corners:
        print(f"datasheet_curves: {corner} from {runs[corner]}; threshold sigma: "
              f"{sets[corner].threshold_sigma_source}")
    return written


def main(arguments):
    if len(arguments) < 2:
        print("Error: datasheet_curves: usage: datasheet_curves.py OUT_FOLDER PARAMETERS.json [...]")
        return 1
    try:
        sets, runs = corner_sets(arguments[1:])
        draw(arguments[0], sets, runs)
    except (CurveError, model.ParameterError) as error:
        print(f"Error: datasheet_curves: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
