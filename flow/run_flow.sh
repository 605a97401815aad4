#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME
# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp
cores=${FLOW_CORES:-2}

run=build/flow
rm -rf "$run"
mkdir -p "$run"
cp flow/config.mk flow/osc_check.sdc flow/tracks.tcl flow/fastroute.tcl flow/timing.tcl rtl/osc_check.sv "$run"/
cd "$run"

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/config.mk" NUM_CORES="$cores" "$@"
}

start=$(date +%s)
status=0
{ flow && flow drc && openroad -exit -no_init -threads "$cores" timing.tcl; } > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 flow.log
    for figure in violations setup_slack_ns hold_slack_ns; do
        echo "$figure not printed: the flow failed (exit $status), its log is $run/flow.log"
    done
    exit 1
fi

echo "flow run in $run: $(( $(date +%s) - start )) s on $cores cores; CPU time of the script, then of its tools (user, system):"
times
cd "$root"
python3 -m measure.flow "$run"
