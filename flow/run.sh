#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, then its figures from the routed
# result:  flow/run.sh [WORK]   (WORK: $SIGNOFF_DIR under signoff, else build/flow)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp                       # Yosys's abc hangs with a long TMPDIR
mkdir -p "$work"
cd "$work"
rm -rf results logs reports objects flow.log report.log drc.rpt antenna.rpt

# FLOW
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 \
  > flow.log 2>&1 || { tail -30 flow.log >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

# REPORT
results="$work/results/sky130hd/aegna_seq/base"
export AEGNA_ODB="$results/6_final.odb" AEGNA_SPEF="$results/6_final.spef" \
  AEGNA_SDC="$root/flow/aegna_seq.sdc" \
  AEGNA_LIB_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
openroad -no_init -no_splash -exit "$root/flow/report.tcl" > report.log 2>&1 \
  || { tail -30 report.log >&2; echo "report failed, see $work/report.log" >&2; exit 1; }
python3 "$root/flow/figures.py" report.log
