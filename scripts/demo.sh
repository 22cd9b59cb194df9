#!/usr/bin/env bash
# Ricora demonstration frames
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
folder=build/demo
rm -rf "$folder"
mkdir -p "$folder"

# extracted core
echo "demo: extracting the drawn core"
signoff extract signoff/ricora.toml pixel_core >"$folder/extract.log" 2>&1 || { cat "$folder/extract.log"; exit 1; }

# one deck a run: the shared header with the project's includes written out and $ROOT and $PDK_ROOT set
deck() {
  local name=$1 params=$2 body=$3
  { cat scripts/demo_frame.spice
    echo "$body"
    echo "rusage time"
    echo ".endc"
    echo ".param $params"
    echo ".end"
  } | python3 -c '
import os, re, sys
from pathlib import Path
root = Path.cwd()
def expand(lines, folder):
    for line in lines:
        line = line.replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        match = re.match(r"\.include\s+(\S+)", line)
        if match and not match[1].startswith("/"):
            path = (folder / match[1]).resolve()
            yield from expand(path.read_text().splitlines(), path.parent)
        else:
            yield line
print("\n".join(expand(sys.stdin.read().splitlines(), root / "scripts")))
' >"$folder/$name.sp"
}
printf "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n" >"$folder/.spiceinit"

# readout calibration and threshold charge, as the estimate bench takes them
deck qthr "tclk=1u e0=5 tint=400 readfirst=0 ia=1n ib=1n tswitch=1" '
set edge0 = 5
set qguess = 15.6e-15
.include ../benches/lib/readout_calibration.control
.include ../benches/lib/threshold_charge.control
echo "qthr $qthr" >> calibration.txt
echo "demo qthr $qthr idark $idark delay $delay"'

# frames of 20 to 45 clocks at about 4, 10 and 40 clocks a reset, READ 3.5 clocks before tint
for entry in "4 20 3.89e-9" "10 25 1.64e-9" "40 43 0.395e-9"; do
  set -- $entry
  sample=$(awk "BEGIN { printf \"%.3fu\", $2 + 5 - 0.021 }")
  readindex=$(awk "BEGIN { print $2 - 3.5 }")
  deck "frame_k$1" "tclk=1u e0=5 tint=$2 readfirst=0 ia=$3 ib=$3 tswitch=1" "
tran 1n $(( $2 + 6 ))u 0 5n
meas tran residue find v(col) at=$sample
meas tran nread find v(n_value) at=$(( $2 + 5 )).55u
meas tran tlastread find v(t_value) at=$(( $2 + 5 )).55u
echo \"demo frame k $1 tint $2 current $3 n \$&nread tlast \$&tlastread read $readindex lead 21e-9 residue \$&residue\""
done

# four runs at once
echo "demo: four runs at the typical corner with the extracted core (about 3 minutes)"
for name in qthr frame_k4 frame_k10 frame_k40; do
  (cd "$folder" && ngspice -b "$name.sp" >"$name.log" 2>&1; echo "demo: $name done") &
done
wait

# estimate of each frame
python3 scripts/demo_estimate.py "$folder"
