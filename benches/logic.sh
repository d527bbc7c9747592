#!/bin/sh
# controller reset test in Icarus
set -e
echo "building the reset testbench"
iverilog -g2012 -o "$SIGNOFF_DIR/reset_tb.vvp" rtl/noarc_ctrl.sv tests/logic/reset_tb.sv
vvp -n "$SIGNOFF_DIR/reset_tb.vvp"
