#!/usr/bin/env bash
# Umbrack controller flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Run from the work folder, so that the tools' stray files land there and never in the flow
cd "$work"
echo "flow: running the OpenROAD flow on umbrack_ctrl in $work"

# Take at most two threads, because with eight on a shared machine the global placer
# took ten to forty times as long and the whole flow 2.5 times the CPU.
cores=$(nproc)
if (( cores > 2 )); then
  cores=2
fi
echo "flow: $cores threads of $(nproc) cores"

# Stop at the final report, because the flow's lvs fails as installed
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
echo "flow: done"
