#!/bin/sh
# controller reset test and self-checking bench in Icarus
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Analog core model around the controller, with its parameters at typical
model="-DNOARC_MODEL model/noarc_model.sv"
parameters=tests/cases/model_typical.parameters

# Build both testbenches
echo "building the reset testbench"
iverilog -g2012 -o "$out/reset_tb.vvp" rtl/noarc_ctrl.sv tests/logic/reset_tb.sv || exit 1
echo "building the logic testbench"
iverilog -g2012 -s logic_tb -o "$out/logic_tb.vvp" rtl/noarc_ctrl.sv $model \
    tests/logic/protocol_monitor.sv tests/logic/logic_tb.sv || exit 1

# Run them, and fail on a run that ends without its closing line
status=0
echo "running the reset testbench"
vvp -n "$out/reset_tb.vvp" 2>&1 | tee "$out/reset_tb.log"
echo "running the logic testbench"
vvp -n "$out/logic_tb.vvp" +misses=tests/cases/logic_misses.txt +params=$parameters 2>&1 | tee "$out/logic_tb.log"
for log in reset_tb logic_tb; do
    if ! grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$out/$log.log"; then
        echo "$log ended without its closing line"
        status=1
    fi
done
if ! grep -Eq '^failures = [0-9]+$' "$out/logic_tb.log"; then
    echo "logic_tb printed no failures figure"
    status=1
fi
exit $status
