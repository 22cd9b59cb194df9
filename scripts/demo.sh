#!/usr/bin/env bash
# Ricora demonstration frames
set -euo pipefail
cd "$(dirname "$0")/.."

# run the frame bench at the typical corner
echo "demo: six frames of 80 clocks at the typical corner, transistors and the counter in d_cosim (about 30 minutes)"
signoff sim signoff/ricora.toml frame --corner tt | tee build/demo.log

# tabulate each frame
folder=build/signoff/ricora.sim.frame/spec/frame/tt
echo
echo "demo: frames from $folder"
python3 - "$folder" <<'PYTHON'
import re, sys
from pathlib import Path
figures = {}
for line in (Path(sys.argv[1]) / "post.log").read_text().splitlines():
    match = re.match(r"(\w+) = (\S+)$", line)
    if match:
        figures[match[1]] = float(match[2])
tags = sorted({name.split("_k", 1)[1] for name in figures if name.startswith("margin_pct_k")},
              key=lambda tag: (float(tag.split("_t")[0]) or 1e9))
print(f"{'k':>4} {'tint':>5} {'n':>4} {'t_last':>7} {'residue V':>10} {'estimate pA':>12} {'bound pA':>19} {'margin %':>9}")
for tag in tags:
    k, tint = tag.split("_t")
    print(f"{k:>4} {tint:>5} {figures['n_k' + tag]:>4.0f} {figures['t_last_k' + tag]:>7.0f} {figures['residue_v_k' + tag]:>10.4f}"
          f" {figures['estimate_pa_k' + tag]:>12.2f} {figures['bound_low_pa_k' + tag]:>9.2f} to {figures['bound_high_pa_k' + tag]:>7.2f}"
          f" {figures['margin_pct_k' + tag]:>9.1f}")
print(f"least margin inside the bound: {figures['bound_margin_pct']:.1f} %")
PYTHON
