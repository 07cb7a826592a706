#!/usr/bin/env bash
# usage: flow/flow.sh [OUT], by default into $SIGNOFF_DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "usage: $0 OUT (or set SIGNOFF_DIR)" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

export WILTAP_ROOT=$root WILTAP_FLOW=$root/flow WILTAP_SDC=$root/flow/wiltap_ctrl.sdc
export WILTAP_RESULTS=$out/results/sky130hd/wiltap_ctrl/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
cd "$out"

step() {
  local log=$1
  shift
  if ! /usr/bin/time -a -o "$out/cpu.log" -f "$log %U %S %e" "$@" > "$out/$log" 2>&1; then
    tail -n 40 "$out/$log" >&2
    echo "failed: $* (log $out/$log)" >&2
    exit 1
  fi
}

rm -f cpu.log

# the stock flow, synthesis to routed and extracted layout
step flow.log make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$out" NUM_CORES=1

# sign-off timing, one corner a session
WILTAP_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  step sta_slow.log openroad -no_init -threads 1 -exit "$root/flow/signoff_sta.tcl"
WILTAP_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  step sta_fast.log openroad -no_init -threads 1 -exit "$root/flow/signoff_sta.tcl"
step final.log openroad -no_init -threads 1 -exit "$root/flow/final_checks.tcl"

# the routed netlist driven into lock, its activity over the locked window, power at tt
step compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o locked.vvp -s locked_tb \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$WILTAP_RESULTS/6_final.v" \
  "$root/flow/locked_tb.sv"
step sim.log vvp -n locked.vvp
WILTAP_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib WILTAP_VCD=$out/locked.vcd \
  step power.log openroad -no_init -threads 1 -exit "$root/flow/power.tcl"

python3 "$root/flow/flow_report.py" "$out"
