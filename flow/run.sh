#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# A fresh folder each run, so no stage is taken from an earlier one
rm -rf "$work"/{logs,objects,reports,results}
rm -f "$work"/{timing.log,antennas.log,nominal.spef,slow.spef,fast.spef}

# Synthesis to the routed and filled design, its GDS and final report. The
# flow's make lvs fails as installed and is left out.
make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish

# Slack at the slow and fast corners and the antenna count
results="$work/results/ihp-sg13g2/controller/base"
cd "$work"
RESULTS="$results" CONTROLLER_SDC="$here/controller.sdc" \
PLATFORM_DIR="$flow_home/platforms/ihp-sg13g2" \
    openroad -exit -no_init -threads "${NUM_CORES:-2}" "$here/timing.tcl" 2>&1 | tee "$work/timing.log"
