#!/usr/bin/env bash
# The decoder through the stock OpenROAD flow, then its timing at each corner alone and the figures.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
run="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME=$FLOW_HOME"; exit 1; }

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$run"
mkdir -p "$run"
cd "$run"
export TMPDIR=/tmp
export FLOW_DIR="$root/flow" RTL_DIR="$root/rtl"

# FLOW
start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
  NUM_CORES="$cores" finish > flow.log 2>&1 || status=$?
echo "flow_seconds = $(( $(date +%s) - start ))"
if [ "$status" != 0 ]; then
  tail -n 40 flow.log
  echo "flow: make exited with $status, log in $run/flow.log"
  exit 1
fi

# SIGN-OFF TIMING, ONE CORNER A SESSION
results="$run/results/sky130hd/idac8_dec/base"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
# slow and fast time setup and hold; hot, the kit's hottest fast Liberty (100 C), gives the worst leakage.
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 hot:ff_100C_1v95; do
  name=${corner%%:*}
  CORNER_NAME=$name LIBERTY="$lib/sky130_fd_sc_hd__${corner#*:}.lib" RESULTS="$results" \
    SDC="$root/flow/constraint.sdc" \
    openroad -exit -no_init -no_splash "$root/flow/sta.tcl" > "sta_$name.log" 2>&1 \
    || { tail -n 20 "sta_$name.log"; echo "flow: timing at $name failed"; exit 1; }
done

# THE ROUTED NETLIST IN BOTH LOGIC BENCHES
# The kit's functional cell models with a unit delay a cell; the benches' reset checks wait 10 ns.
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
netlist=("$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v")
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o gate_reset.vvp "${netlist[@]}" "$root/rtl/tb/idac8_dec_reset_tb.sv"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -Pidac8_dec_tb.SETTLE=10.0 -o gate_tb.vvp "${netlist[@]}" \
  "$root/rtl/tb/idac8_dec_tb.sv"
vvp -n gate_reset.vvp > gate_reset.log
vvp -n gate_tb.vvp > gate_tb.log

# FIGURES
python3 "$root/flow/flow_figures.py" "$run"
