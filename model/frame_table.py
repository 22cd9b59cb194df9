#!/usr/bin/env python3
"""Ricora frame table for the datasheet."""

import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ricora_model as model  # noqa: E402

POINTS_PER_DECADE = 50


def sweep_currents(p, tint_clocks, per_decade=POINTS_PER_DECADE):
    """Photocurrents from the dark-limited floor to the lowest one at 4 clocks a reset.

    The top takes the counts' dead time d_c, as the counts do.
    """
    frame_seconds = tint_clocks * p.clock_period
    low = model.ELECTRON * model.dark_floor_electrons(p, tint_clocks) / frame_seconds
    # lowest total current that trips at edge 4, nudged inside its bin
    top_total = (p.qthr - model.first_compare_charge(p)) / ((model.TOP_CLOCKS_PER_RESET - p.count_dead_fraction) * p.clock_period)
    high = top_total * (1 + 1e-9) - model.dark_current(p)
    if model.clocks_per_reset(high + model.dark_current(p), p) != model.TOP_CLOCKS_PER_RESET:
        raise model.ParameterError(f"corner {p.corner}: the sweep's top current does not reset every "
                                   f"{model.TOP_CLOCKS_PER_RESET} clocks")
    return model.log_sweep(low, high, per_decade)


def rows(p, tint_clocks, per_decade=POINTS_PER_DECADE):
    """One table row a frame, as a dict."""
    for current in sweep_currents(p, tint_clocks, per_decade):
        result = model.frame(current, p, tint_clocks)
        row = {"corner": p.corner, "current_a": current,
               "electrons_a_frame": current * tint_clocks * p.clock_period / model.ELECTRON,
               "n": result.n, "t_last": result.t_last, "over_range": int(result.over_range),
               "residue_node_v": result.residue_node_v, "residue_col_v": result.residue_col_v,
               "residue_charge_c": result.residue_charge, "estimate_a": result.estimate,
               "photocurrent_estimate_a": result.photocurrent_estimate,
               "estimate_error_pct": 100 * (result.photocurrent_estimate / current - 1),
               "bound_low_a": result.photocurrent_bound[0], "bound_high_a": result.photocurrent_bound[1],
               "snr_db": result.snr_db, "dominant_term": result.dominant_term}
        for name, term in result.terms.items():
            if term.kind == model.CORRECTION:
                row[f"error_{name}_a"] = term.error
            else:
                row[f"sigma_{name}_a"] = math.sqrt(term.variance)
        yield row


def summary(content, corners):
    """Figures of each corner and the worst, as 'name = value' lines."""
    lines = [f"# origin: {content['origin']}", f"# run: {content['run']}",
             f"# threshold sigma: {model.threshold_source(content)}"]
    for corner in corners:
        p = model.parameters(content, corner)
        clocks = model.frame_clocks(p)
        current, snr = model.snr_min_db(p)
        lines += [f"{corner}.dr_db = {model.dr_db(p):.6g}",
                  f"{corner}.dark_limited_dr_db = {model.dark_limited_dr_db(p):.6g}",
                  f"{corner}.snr_min_db = {snr:.6g}",
                  f"{corner}.snr_min_current_a = {current:.6g}",
                  f"{corner}.read_floor_e = {model.read_floor_electrons(p):.6g}",
                  f"{corner}.dark_resets = {model.dark_resets(p, clocks)}",
                  f"{corner}.dark_floor_e = {model.dark_floor_electrons(p, clocks):.6g}",
                  f"{corner}.ktc_noise_e = {p.ktc_noise:.6g}",
                  f"{corner}.ktc_theory_e = {model.ktc_electrons(model.capacitance(p, p.vrst), p.temperature):.6g}"]
    worst, value = model.worst_corner(content)
    lines.append(f"# worst corner by dr_db: {worst}, {value:.6g} dB")
    return lines


def write_table(content, folder):
    """frame.csv and summary.txt of every corner in a parameter file, into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corners = sorted(content["corners"])
    table = []
    for corner in corners:
        p = model.parameters(content, corner)
        clocks = model.frame_clocks(p)
        corner_rows = list(rows(p, clocks))
        print(f"model-frame: corner {corner}, {len(corner_rows)} frames of {clocks} clocks, "
              f"{corner_rows[0]['current_a']:.4g} to {corner_rows[-1]['current_a']:.4g} A")
        table += corner_rows
    with open(folder / "frame.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        for row in table:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})
    (folder / "summary.txt").write_text("\n".join(summary(content, corners)) + "\n")
    return folder / "frame.csv", folder / "summary.txt"


def main(arguments):
    if len(arguments) != 2:
        print("Error: model-frame: usage: frame_table.py PARAMETERS.json FOLDER")
        return 1
    try:
        content = model.read_file(arguments[0])
        if content["origin"] not in model.SIMULATION_ORIGINS:
            raise model.ParameterError(f"{arguments[0]} comes from {content['origin']!r}, not from a simulation run; "
                                       "the table takes the parameters that a model bench run wrote")
        print(f"model-frame: parameters from the {content['origin']} run {content['run']}")
        print(f"model-frame: threshold sigma: {model.threshold_source(content)}")
        paths = write_table(content, arguments[1])
    except model.ParameterError as error:
        print(f"Error: model-frame: {error}")
        return 1
    for path in paths:
        print(f"model-frame: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
