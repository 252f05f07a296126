#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on rtl/trim_search.sv into a work folder
# (default build/flow). Usage: flow/trim_search.sh [WORK_FOLDER]
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${1:-$root/build/flow}")"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export NUM_CORES="${NUM_CORES:-$(nproc)}"

# Yosys's abc hangs with a long TMPDIR where TERM is unset
export TMPDIR=/tmp

# fresh run
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}

cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
echo "trim_search flow: $(( $(date +%s) - start )) s wall time on $NUM_CORES cores"
