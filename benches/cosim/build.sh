#!/bin/sh
# Compiles wiltap_ctrl and the d_cosim wrapper into logic.vvp in the current folder (the run
# folder); the arguments go to iverilog (defines and parameters).
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
rm -f logic.vvp
iverilog -g2012 "$@" -o logic.vvp "$root"/rtl/*.sv "$root"/benches/cosim/wiltap_ctrl_cosim.sv
echo "cosim: logic compiled"
