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

## Results

Every figure below is from the schematics with estimated wire loads, simulated by `signoff run signoff/noarc.toml` on 2026-12-20 at 19:12 UTC at commit eb9e5e2 (report in `build/signoff/noarc/report.json`, 16.8 minutes on 8 cores). No block is drawn yet, and the real-number model does not exist yet, so the rows judged on the model are not measured.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Comparator decision time at 1 mV (ns) | ≤ 2 | | 0.79 (-20 C), 0.71 (85 C) | | met on the schematic, layout still to come |
| Comparator 1 offset sigma, 40 samples (mV) | ≤ 5 | 2.76 | | | met |
| Calibration step, TEST 01 code minus TEST 10 code | 31 to 33 | 31 | 33 | 31 | met |
| Power-down VDDA current (µA) | ≤ 2 | | | 1.84 | met |
| VDDA power at 10 MS/s (mW) | ≤ 1.0 | 0.40 | | | met |
| Worst code error at six DC levels (LSB) | ≤ 2 typical, ≤ 3 | 1 | 1 | 0 | met |
| CMFB phase margin (deg) | ≥ 60 | 117 | 112 | 115 | met |
| Bias start-up (ns) | ≤ 500 | 69 | 75 | 60 | met |
| Controller outputs unknown after reset | 0 | 0 | | | met |
| Wake-up (µs), SNDR (dB), model agreement | | | | | not measured, model not built |
| Controller bench around the model, flow violations and slack | | | | | not measured, not built |
| 20 MS/s at 320 MHz, worst code error (LSB, stretch) | ≤ 2 | 1 | | | met |

The converter bench also prints the trim code that calibration selects (7, 9 and 12 at typical, slow_cold and fast_hot) and the amplifier's output common mode at the end of the first search window's reset (0.6, 18.8 and 13.9 mV from VCM). One run of it simulates 2.2 µs: wake-up, calibration, both test modes and six conversions. It takes 8.7 minutes alone on one core at typical and up to 17.5 minutes with other runs beside it, so its bench allows 40 minutes.

The design review benches (`make review`) keep their figures in `runs/review.txt`, and each block's note in `doc/notes/` gives its own figures and the failures met while it was designed. Figures not met yet, and parts not built yet, are listed in `signoff/pending`.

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
