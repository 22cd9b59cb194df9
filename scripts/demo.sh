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

# threshold charge
deck qthr "tclk=1u e0=5 tint=400 readfirst=0 ia=1n ib=1n tswitch=1" '
set edge0 = 5
set qguess = 15.6e-15
.include ../benches/lib/threshold_charge.control
echo "demo qthr $qthr idark $idark delay $delay"'

# frames of 20 to 45 clocks at about 4, 10 and 40 clocks a reset
for entry in "4 20 3.89e-9" "10 25 1.64e-9" "40 43 0.395e-9"; do
  set -- $entry
  sample=$(awk "BEGIN { printf \"%.3fu\", $2 + 5 - 0.021 }")
  deck "frame_k$1" "tclk=1u e0=5 tint=$2 readfirst=0 ia=$3 ib=$3 tswitch=1" "
tran 1n $(( $2 + 6 ))u 0 5n
meas tran residue find v(col) at=$sample
meas tran nread find v(n_value) at=$(( $2 + 5 )).55u
meas tran tlastread find v(t_value) at=$(( $2 + 5 )).55u
echo \"demo frame tint $2 current $3 n \$&nread tlast \$&tlastread residue \$&residue\""
done

# four runs at once
echo "demo: four runs at the typical corner with the extracted core (about 3 minutes)"
for name in qthr frame_k4 frame_k10 frame_k40; do
  (cd "$folder" && ngspice -b "$name.sp" >"$name.log" 2>&1; echo "demo: $name done") &
done
wait

# table
python3 - "$folder" <<'PYTHON'
import re, sys
from pathlib import Path
folder = Path(sys.argv[1])
lines = [line for path in sorted(folder.glob("*.log")) for line in path.read_text().splitlines() if line.startswith("demo ")]
qthr = [float(re.search(r"qthr (\S+)", line)[1]) for line in lines if line.startswith("demo qthr")]
delay = [float(re.search(r"delay (\S+)", line)[1]) for line in lines if line.startswith("demo qthr")]
frames = [dict(zip(line.split()[2::2], map(float, line.split()[3::2]))) for line in lines if line.startswith("demo frame")]
if not qthr or len(frames) != 3:
    sys.exit("demo: a run gave no result; see the logs in " + str(folder))
qthr, delay = qthr[0], delay[0]
print(f"threshold charge {qthr * 1e15:.3f} fC, release {delay:.4f} clocks after the edge")
print(f"{'tint':>5} {'current pA':>11} {'n':>3} {'t_last':>7} {'k':>6} {'bound pA':>19} {'residue V':>10}")
for frame in sorted(frames, key=lambda frame: -frame["current"]):
    n, t_last = round(frame["n"]), round(frame["tlast"])
    k = t_last / n if n else float("inf")
    # each interval integrates from its release, delay clocks after the edge
    low = qthr / ((k - delay) * 1e-6) if n else 0.0
    high = qthr / ((k - 1 - delay) * 1e-6) if n else qthr / ((frame["tint"] - 1 - delay) * 1e-6)
    print(f"{frame['tint']:>5.0f} {frame['current'] * 1e12:>11.1f} {n:>3} {t_last:>7} {k:>6.2f} "
          f"{low * 1e12:>8.1f} to {high * 1e12:>7.1f} {frame['residue']:>10.4f}")
PYTHON
