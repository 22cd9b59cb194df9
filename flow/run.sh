#!/usr/bin/env bash
# Ricora counter flow
#
# Usage: flow/run.sh WORK_FOLDER
# Every output goes under WORK_FOLDER, never into $FLOW_HOME.

set -u -o pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
mkdir -p "$1" || exit 1
work="$(cd "$1" && pwd)"
log="$work/flow.log"

# Tools
for variable in FLOW_HOME PDK_ROOT; do
    if [ -z "${!variable:-}" ] || [ ! -d "${!variable}" ]; then
        echo "flow: error: $variable does not name a folder"
        exit 1
    fi
done
for tool in make yosys openroad klayout python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow: error: $tool is not installed"
        exit 1
    fi
done

# Clean work folder
# Stage targets do not depend on the configuration, so an earlier run would be reused.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"

# Stages
# Make runs from the work folder because the final report writes and removes a scratch file in the
# current folder.
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
           FLOW_VARIANT=base NUM_CORES=2)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    started=$SECONDS
    if ! (cd "$work" && "${flow_make[@]}" "$stage") >>"$log" 2>&1; then
        tail -n 30 "$log"
        echo "flow: error: the $stage stage failed (log $log)"
        exit 1
    fi
    echo "flow: $stage done in $((SECONDS - started)) s"
done

# Figures after routing
python3 "$root/flow/flow_report.py" \
    --reports "$work/reports/sky130hd/ricora_counter/base" \
    --logs "$work/logs/sky130hd/ricora_counter/base" || exit 1
echo "flow: finished in $SECONDS s"
