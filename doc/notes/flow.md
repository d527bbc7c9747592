# Controller flow

The controller `rtl/noarc_ctrl.sv` is taken through the kit's stock OpenROAD-flow-scripts on sky130hd by `flow/run.sh`. The script runs the flow from `$FLOW_HOME` with `flow/config.mk` and `flow/noarc_ctrl.sdc`, copies nothing of the flow into the repository, and works in `$SIGNOFF_DIR/orfs` when signoff runs it, or in `build/flow/orfs` otherwise. It then checks the final GDS with the kit's KLayout deck and times the routed layout in sessions of its own, one corner loaded at a time. You run it with `make flow`, and signoff runs it as the command bench `flow` (`benches/flow.sh`).

Each OpenROAD process uses 2 threads and KLayout's DRC uses one. The script starts from an empty run folder, so no figure comes from an earlier run.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL uses SystemVerilog functions, casts and `int` parameters. read_slang is built into Yosys. |
| ADDER_MAP_FILE | empty | The kit's half adders made the slowest carry chains. ABC builds the adders itself. |
| ABC_CLOCK_PERIOD_IN_PS | 6250 | The SDC computes its period, which the flow can't parse. |
| CORE_UTILIZATION, PLACE_DENSITY | 40, 0.60 | |
| CORNERS | slow fast | ss_100C_1v60 and ff_n40C_1v95 from the kit's Liberty folder, so the flow repairs at both |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns each | |
| SKIP_CTS_REPAIR_TIMING | 1 | The port budgets count from the mean clock arrival, which exists only once the tree is built. |
| POST_CTS_TCL | `flow/post_cts.tcl` | Sets `::clock_tree_built`, reads the SDC again (from NOARC_SDC_FILE, because SDC_FILE is gone by then), repairs setup and hold, and legalises. |

## Constraints

Every port budget counts from the mean clock arrival at the registers (`at_mean_arrival` from the sign-off SDC helpers). Each input is driven by a `sky130_fd_sc_hd__buf_4`, and each output carries 20 fF, a kit buffer in the analog core with its wire. The clock uncertainty is 0.1 ns for setup and 0.05 ns for hold, and every cell and net is derated by 5% early and late.

| Port | Budget |
|---|---|
| CLK | 6.25 ns (160 MHz). The environment variable NOARC_PERIOD_NS sets another period. |
| TEST | Arrives half a period after the rising edge, hold from the edge |
| CMP1 | Valid from the falling edge, because its comparator's SR latch settles half a cycle before the rising edge that samples it |
| CMP2 | Valid from either edge, because it is sampled on both (stage 2 code on rising edges, TRIM on falling edges) |
| Outputs | Timed against both edges with 20% of the period outside, so each control must settle within 30% of the period after the edge that launches it |
| RST_N, PD | Asynchronous. One period from the port to the reset synchroniser's clear, and no hold check |

## Timing and violations

Each timing session loads one corner's Liberty and the final layout, extracts it with the kit's OpenRCX rules (`rules.openrcx.sky130A.max.calibre` at the slow corner, `min.calibre` at the fast one), reads the SDC with the clock tree marked as built and reads the SPEF again, because OpenSTA times a port load set after extraction wrongly until then. A session stops when `check_setup` finds an unconstrained endpoint, a missing clock or a loop, or when a slack is unbounded. The 160 MHz sessions use the SDC's own period, and the script fails if that is slower than 6.25 ns. Two more sessions time the same layout with a 3.125 ns clock for the 20 MS/s mode.

`violations` is the sum of the detailed router's DRC count (the metric, which must agree with `5_route_drc.rpt`), the antenna nets and pins after routing, the KLayout DRC markers on `6_final.gds`, the flow's final slew, capacitance and fanout violations, and those of the script's own sessions at both corners. A missing report, metric or figure stops the script with an error. A scratch copy of `flow/` whose SDC clocks CLK at 2 ns gave `setup_slack_ns = -3.9161` (`sh flow/run.sh` on that copy, 836 s).

## Results

The figures come from `sh flow/run.sh` on the RTL with the fixes below, run in `build/flow` on 2026-12-21. The run took 438 s on the shared machine, of which the flow took 397 s.

| Figure | Value | Corner |
|---|---|---|
| violations | 0 (routing DRC, antenna, KLayout DRC, slew, capacitance and fanout each 0) | |
| setup_slack_ns | 0.1543 ns | slow (fast: 1.2412 ns) |
| hold_slack_ns | 0.0941 ns | fast (slow: 0.2773 ns) |
| setup_slack_320mhz_ns | -2.8324 ns | slow (fast: 0.3037 ns) |

At 320 MHz, for the 20 MS/s mode, the controller misses setup by 2.83 ns at the slow corner (ss_100C_1v60). That corner's 1.60 V lies below the 1.71 V that the macro is specified for, because the kit has no slow Liberty between 1.60 V and 1.76 V, so the figure is pessimistic. The 20 MS/s mode is listed as open in `signoff/pending`.

## Design failures

| Failing case | Cause | Fix |
|---|---|---|
| The first run missed setup by 0.88 ns at the slow corner, on a path from `cycle` into `rise_part`. | The kit's half adders formed a ripple chain through the stage 2 preset and the cycle count. | ADDER_MAP_FILE is empty, and ABC maps the adders. The worst path fell to -0.20 ns. |
| `setup_slack_ns` read -0.0000 with the worst path at -0.88 ns. | `sta::worst_slack_cmd` returns seconds. | The figure is converted with `sta::time_sta_ui`. |
| ABC ran without a delay target. | The flow reads the period from the SDC with a pattern, which finds the variable `$period`. | ABC_CLOCK_PERIOD_IN_PS is set in `flow/config.mk`. Halving it left the netlist unchanged. |
| Setup missed by 0.20 ns at the slow corner. The worst paths were the enable of the falling-edge TRIM register (-0.20 ns), CMP2 through the stage 2 code and its preset into `rise_part` (-0.08 ns), and AMP_RST (-0.09 ns), whose flop resets high and is a `dfstp_1` with 1.23 ns from clock to output. | The TRIM enable was decoded from rising-edge state within a half cycle, CMP2 passed the whole decode, and the set flop is slow. | The TRIM enable is registered on the rising edge before. Both outcomes of CMP2 are decoded and CMP2 selects one last. The control flops hold their levels relative to the reset levels, so every one clears to zero. Setup slack is now +0.15 ns, and the logic, search and reset testbenches pass. |
