#!/usr/bin/env bash
# ==============================================================================
# run.sh    Loop logic from RTL to routed layout
# ==============================================================================
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# tools
for tool in openroad yosys klayout make; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool"; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts"; exit 1; }
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "flow: PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
export NUM_CORES="${NUM_CORES:-2}"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish "${@:2}"
