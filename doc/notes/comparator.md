# Comparator

`noarc_comparator` is a StrongARM latch followed by two inverters and a set-reset latch of NOR gates. One cell serves both stages. While CLK is low, p-channel switches precharge the latch nodes and the input pair's drains to VDDA, both inverter outputs are low and the set-reset latch holds the last decision. On the rising edge of CLK the tail switch turns on. The input pair discharges its drains, the cross-coupled pairs regenerate, and the latch node on the winning side falls. Its inverter then sets the NOR latch. OUTP is high when INP > INN. The cell draws no static current.

The inverters are there to give both latch nodes the same load, whatever state the set-reset latch is in. The input pair has two units a side (`xinpa`, `xinpb`, `xinna`, `xinnb`), so you can draw it as a common-centroid quad, and each unit draws its own mismatch.

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | Differential input, common mode VCM = 0.9 V |
| CLK | in | Evaluate when high, reset when low. It drives the 8 µm tail and four reset switches, about 15 fF |
| OUTP, OUTN | out | Decision, held while CLK is low. OUTP is high when INP > INN |
| VDDA, VSSA | supply | Analog supply |

## Sizing

The sizes come from the gm/ID tables and the delay table in `design/`. The offset is set by the input pair. The kit scales an n-channel device's threshold mismatch by (0.064/L + 0.992), with L in µm. That factor is 1.45 at 0.15 µm, so the pair is drawn at L = 0.5 µm, where the factor is 1.16. With 2 × 5 µm a side the pair alone gives 2.5 mV sigma. A 100 mV step on one n-channel latch gate moves the input offset by about 10 mV, and one on a p-channel latch gate by about 2 mV. These ratios set the latch sizes. The tail width comes from the delay table. Above 8 µm it buys little speed.

## Layout

`layout/noarc_comparator.py` draws the cell with gdstk from single kit devices that Magic's device procedures draw, and `make build/gds/noarc_comparator.gds` runs it. The rows are placed from the tail up. The tail switch is split into two 4 µm units on either side of the pair's axis. The input quad takes two rows, `xinpa xinna` below and `xinnb xinpb` above, so each side has one unit in each row and on each side of the axis, with a dummy at each row end. Above them sit the n-channel latch, inverter and NOR devices in one row, and every p-channel device in one n-well at the top. Each net has its own metal-3 trunk column, placed as a mirror image about the pair's axis for the two halves, and metal-2 tracks join the devices of a row to the trunks.

| Figure | Value | Run |
|---|---|---|
| Area | 1036 µm² | `signoff run signoff/noarc_comparator.toml` |
| Extracted wiring capacitance, all nets | 107.6 fF | same run |
| Decision time at 1 mV, extracted, slow_cold | 1.61 ns (-20 C), 1.43 ns (85 C) | same run |
| Decision time at 1 mV, schematic, slow_cold | 1.01 ns (-20 C), 0.92 ns (85 C) | `signoff sim signoff/noarc_comparator.toml comparator --corner slow_cold --at temp=-20,85 --schematic` |

The cell is DRC clean in the kit's KLayout deck and in Magic, and its LVS matches. The planted fault `tests/faults/comparator_crossed_drain.patch` sends one input unit's drain to the other side's trunk, and LVS fails on it.

## Results

The figures in this section come from the schematic with the estimated wiring loads of the first cut, before the cell was drawn and before the leakage change below. The decision-time bench drives CLK from a kit `sky130_fd_sc_hd__buf_2` and loads each output with a `sky130_fd_sc_hd__buf_1`. The inputs are 0.7 pF plates that float while the comparator decides.

| Figure | Value | Corner | Command |
|---|---|---|---|
| Decision time at 1 mV | 0.79 ns | slow_cold, -20 C | `signoff sim signoff/noarc.toml comparator --corner slow_cold` |
| Decision time at 1 mV | 0.71 ns | slow_cold at 85 C | same run |
| Decision time at 1 mV | 0.57 ns | typical, 27 C | `signoff sim signoff/noarc.toml comparator --corner typical --at temp=27` |
| Decision time at 1 mV | 0.45 ns, 0.48 ns | fast_hot at -20 C, 85 C | `signoff sim signoff/noarc.toml comparator --corner fast_hot` |
| Decision time at 1 mV | 0.52 ns | ff, 1.71 V, 85 C | `signoff sim signoff/noarc.toml comparator --corner fast_hot --at vdd=1.71 --at vddd=1.71 --at temp=85` |
| Offset sigma, 40 samples | 2.76 mV (mean 0.32 mV) | typical | `signoff sim signoff/noarc.toml comparator_offset --corner typical --samples 40` |
| Offset sigma, 4 samples | 2.18 mV, 1.89 mV | slow_cold, fast_hot | `signoff sim signoff/noarc.toml comparator_offset --corner slow_cold --samples 4` (and `fast_hot`) |
| Energy per decision | 339 fJ | typical, 27 C | `comparator` bench, `energy_fj` |
| Input capacitance in reset | 16.6 fF a side | typical, 27 C | `comparator` bench, `input_ff` |
| Kickback left at the next strobe | 0.014 mV | typical, 27 C | `comparator` bench, `kickback_mv` |
| Kickback peak while deciding | 4.4 mV | typical, 27 C | `comparator` bench, `kickback_peak_mv` |
| Input noise (estimate) | 0.19 mV rms | typical, 27 C | `python3 design/delay.py noise --process tt --temp 27 --vdd 1.8` |

Across the corners, the input capacitance in reset stays between 15.8 and 17.4 fF, the kickback left at the next strobe stays below 0.015 mV, and the energy per decision runs from 286 fJ (slow_cold, -20 C) to 424 fJ (fast_hot, 85 C). At 5 decisions a conversion for the first stage and 6 for the second, the two comparators take about 37 µW at 10 MS/s and typical.

The offset bench ramps the differential input from -25 mV to +25 mV in 0.5 mV steps, one step a strobe, and takes the first decision for INP less half a step. A sample's figure is therefore quantized to 0.5 mV, which adds 0.14 mV rms and leaves the sigma unchanged to within 0.2%. One sample takes about 10 s on one core.

## Input noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the input noise is an estimate from `.noise`. `design/delay.py noise` holds the tail and input units of the cell with the tail on and both drains at a fixed voltage, and reads the input-referred density S of the differential drain current at 100 MHz. It then measures the integration time T on the full cell, from the strobe until the latch nodes have fallen by a p-channel threshold (0.70 V at typical), when regeneration takes over. A window of length T passes white noise with a bandwidth of 1/(2T), so the estimate is sqrt(S/(2T)). The latch devices are left out, because they reach the input divided by 10 or more.

| Corner | Density | T | Input noise |
|---|---|---|---|
| tt, 1.8 V, 27 C | 4.4 nV/√Hz | 255 ps | 0.19 mV rms |
| tt, 1.8 V, 85 C | 5.0 nV/√Hz | 258 ps | 0.22 mV rms |
| ss, 1.71 V, -20 C | 4.0 nV/√Hz | 334 ps | 0.16 mV rms |
| ss, 1.71 V, 85 C | 5.2 nV/√Hz | 324 ps | 0.20 mV rms |
| ff, 1.89 V, 85 C | 4.8 nV/√Hz | 214 ps | 0.23 mV rms |

The drain voltage of the estimate (0.9 V to 1.6 V) does not move the density.

## Notes for the neighbouring blocks

While the comparator decides, its input gate capacitance is about twice the reset value, and the common mode of floating plates falls by about 20 mV. Both return when CLK falls. The differential kickback rises only after the latch has resolved, and it is undone by the reset to within 0.015 mV. A comparator that is held in reset (CLK low) loads each plate with its reset capacitance only.

## Design failures

| Failing case | Cause | Fix |
|---|---|---|
| In power-down at fast_hot each comparator drew 0.27 µA, 0.54 µA of the 1.4 µA budget for the whole converter (`benches/powerdown_blocks.sp`). | In reset both latch nodes are high, so both inverters' p devices and one cross-coupled p device of the NOR latch are off with the whole supply across them, and the kit's pfet_01v8 leaks strongly at L = 0.15 µm. | Those four p devices are at L = 0.25 µm, the inverters 3 µm wide and the cross-coupled pair 4 µm. One comparator leaks 0.15 nA in a scratch operating-point deck at fast_hot, and the schematic decision time at slow_cold, -20 C rises from 0.73 ns to 1.01 ns. |
| The drawn cell decides at 1.39 ns against 0.79 ns on the schematic (slow_cold, -20 C, before the leakage change). | The estimate gave 13 fF of wiring, while the drawn cell has 107 fF, mostly on the metal-3 trunks and the metal-2 tracks across the 30 µm p-channel row. | Accepted, since the row's 2 ns limit holds with 0.4 ns to spare. A tighter p-channel row would shorten the tracks. |
| At typical, a -1 mV input after a positive decision was decided positive again. | The NAND latch was driven directly from the latch nodes, and its input capacitance depended on the state that it held. The node on the side of the last decision was loaded less, which gave a hysteresis above 1 mV. | Inverters on both latch nodes feed a NOR latch, so both nodes see the same load. |
| With 2 × 10 µm × 0.15 µm a side, the offset sigma was 4.85 mV over 12 samples against 2.7 mV expected from the area. | The kit multiplies the threshold mismatch by 1.45 at L = 0.15 µm, and the n-channel latch at 4 µm × 0.15 µm added 1.5 mV. | Input pair at L = 0.5 µm with 2 × 5 µm a side, n-channel latch at L = 0.3 µm. The sigma is 2.76 mV over 40 samples. |
| Every bench stopped with a timestep fault at a clock edge (time 7.25 ns, step 2.5e-24 s). | ngspice's pulse and pwl sources fail at their corners when they drive p-channel gates of the kit (pfet_01v8_hvt in the clock buffer, pfet_01v8 in the cell). A maximum step of 10 ps avoided it in short runs, not in the 632 ns offset run. | The benches make the clock as a tanh of a sine, with 50 ps edges and no breakpoints. |
| The first decision of the decision-time bench saw 0 mV. | The operating point set both plates to VCM through their holding resistors, whatever their bottom plates held. | Each holding resistor goes to VCM plus its own bottom-plate drive. |
| The decision-time bench printed `decision_ns` of 1e9 when a decision edge was missing, and the figure would have read as a number. | Its netlist `.meas` computed the worst decision from a failed measure. | The measures moved into `benches/measure/comparator.inc` on the control side, which stops the run with an error when an edge is missing, and `tests/test_measures.py` feeds it a missing edge. |
| The offset run gave a wrong figure (4.2 mV against 4.7 mV) with a 50 ps maximum step. | The step was too coarse for the decisions near the threshold. | The offset run uses a 25 ps maximum step. It agrees with a 10 ps step to within 0.001 mV and takes half the time. |
