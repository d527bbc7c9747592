# noarc

noarc is a 10-bit, 10 MS/s two-stage pipelined-SAR ADC hard macro on SKY130 for the column readout of an imaging sensor. It powers down between frames, and at every wake-up it trims its inter-stage gain by a binary search before it gives its first code. A 5-bit first stage samples on the bottom plates of its capacitor DAC through gate-bootstrapped switches, an open-loop Gm-R amplifier multiplies the residue by 8, and a 6-bit second stage with one bit of overlap resolves it.

```
 VINP/VINN -> bootstrap -> CDAC1 (5 b, Vcm-based) -> residue amp x8 -> CDAC2 (6 b + 5 b trim)
                              |                          | (CMFB)            |
                         comparator 1              bias (PD) --------   comparator 2
                              \__________ noarc_ctrl (SAR, correction, calibration) __/ -> DOUT[9:0]
```

## Contents

| Part | Where | Status |
|---|---|---|
| Six analog blocks | `cells/noarc_*.spice` | first-cut schematics, simulated at three corners |
| Core netlist | `cells/noarc_core.spice` | connects the blocks and the controller's kit output buffers |
| Controller | `rtl/noarc_ctrl.sv`, `rtl/noarc_ctrl_cosim.sv` | SystemVerilog, runs in ngspice through d_cosim on Icarus |
| Benches | `benches/` | one plain ngspice deck a row, and the design review benches |
| Sizing tables | `design/` | gm/ID and comparator delay tables from the kit's devices |
| Sign-off | `signoff/` | the locked limits, the configuration and the pending list |
| Block notes | `doc/` | interface, design review, one note a block |
| Layout, model, datasheet | | not yet built, listed in `signoff/pending` |

RESULTS

## Use

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus d_cosim shim, Icarus Verilog 13, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

To convert the six DC levels at typical and print the codes, run:

```
make converter
```

To pass the tests, run:

```
make test
```

`make signoff` runs every check at every corner, and `make review` runs the design review benches and keeps their figures in `runs/review.txt`. `.ci/run` installs what the checks use, builds the controller, runs the tests and then `signoff run` on each configuration, and prints `signoff/pending`.
