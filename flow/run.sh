#!/usr/bin/env bash
# Shalor control logic flow

set -euo pipefail

# Project root and run folder
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
mkdir -p "$work"

# Start from an empty work folder, so no earlier result stands in for this run
rm -rf "$work"/{logs,objects,reports,results}

# Run the stock flow from synthesis to the final report, one thread, from the work folder so
# that no file lands in the kit or the ORFS tree. The flow's own make lvs is not run, because
# it fails as installed.
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SHALOR_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=1 \
    finish
