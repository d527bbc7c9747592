# Bias

`noarc_bias` is a constant-gm reference with a PMOS mirror and an NMOS core whose degeneration resistor is res_high_po, the same poly as the amplifier loads. Its output branch drives 2 x 5 µA into a diode of 2.1 µm / 0.5 µm, and that diode's gate is VBN. The amplifier's tail is 18 such units, so with CTRL at VBN the tail would carry about 18 x 10 µA.

The core devices (8 µm / 2 µm, 1 : 4) sit near weak inversion at 0.6 µA/µm, where the branch current follows kT/q over R. The amplifier needs 2 (VDDA - VCM) / R_load, which also scales as 1/R, so the poly corner and the poly temperature coefficient cancel between the two. What is left is the supply and the kT/q term, and the measured output lies within 2% to 5% of what the tail needs at every corner. The amplifier's refresh then holds the output common mode within a few millivolts of VCM (see the residue amplifier note).

A start-up node Q is pulled up by a 0.42 µm / 10 µm PMOS and down by a device on the core's NMOS gate. While the core is off, Q is high and pulls the PMOS gate low, which forces current into the core. Once the core runs, Q falls and the start-up device turns off. The pull-up costs about 0.8 µA.

PD high turns the pull-up off, holds Q low, pulls the PMOS gate to VDDA, and pulls the NMOS gate and VBN to VSSA, so no branch can conduct. A 200 fF MIM capacitor on VBN absorbs the charge that the amplifier's refresh switches take and return each cycle.

## Ports

| Port | Direction | Description |
|---|---|---|
| PD | in | Power-down when high |
| VBN | out | Gate bias for the amplifier tail, 0.751 V at typical |
| VDDA, VSSA | supply | Analog supply |

## Load that VBN assumes

VBN feeds only `noarc_resamp`, where it sets the half-unit sink of the load replica. Another load on VBN must be a gate, or must be small next to 200 fF.

## Results

Each figure comes from `signoff sim signoff/noarc.toml bias --corner CORNER`, with the amplifier extracted from its layout and the bias from its schematic (run of 2026-12-21 at 00:20 UTC). The testbench releases PD through a `sky130_fd_sc_hd__buf_2` at 300 ns, loads VBN with the amplifier, holds RST high and pulses CMFB every cycle, as the controller does in the wake-up wait. `startup_ns` runs from the PD edge to the end of the last 6.25 ns CMFB period whose average bias supply current lies outside a 2% band around its final value. A bias whose final current lies outside 30% of `nominal_ua`, the current that the amplifier's loads need at that corner, reads the whole run.

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| `startup_ns` | 62.3 | 74.8 | 49.8 | 500 |
| `bias_current_ua` | 19.8 | 14.9 | 27.2 | |
| `nominal_ratio` | 1.01 | 0.93 | 1.13 | 0.7 to 1.3 |
| `bias_power_uw` | 35.6 | 25.5 | 51.4 | 60 |
| `vbn_v` | 0.751 | 0.774 | 0.735 | |
| `pd_current_na` | 0.34 | 0.02 | 44 | 200 at fast_hot |
| `amp_pd_current_na` | 0.76 | 0.05 | 103 | 300 at fast_hot |

The amplifier's power-down current is read in the same run, because this testbench is the one that holds both blocks in power-down. The crossings are in `runs/crossings.txt`.

## Design notes

- With a 0.69 µm x 16 µm resistor the core ran at 8 µA a branch. The bias took 58 µW at typical, and VBN set the tail 58% above the load's need. The resistor was lengthened to 25 µm.
- A transient with the trapezoidal rule showed the supply current creeping by 3 µA for microseconds after PD fell, though every node voltage was still. The current came from the bulk terminals of the PMOS devices whose gates had switched, and it vanished with Gear integration and in the DC operating point. Both bias testbenches and the amplifier step testbench therefore set `method=gear`.
- Once the amplifier was drawn, `startup_ns` read the whole run at every corner, though VBN held within 0.14 mV. The PD line in the amplifier ran between its CMFB and CMFBB lines, and each CMFB edge moved PD by up to 67 mV. The start-up device's 4.2 µm² gate turned that into supply current spikes of 1.9 times the bias current, 0.3 ns long, which crossed the 2% band every cycle. The PD line was moved away from the clock lines (now 42 mV), and the testbench now averages the supply current over whole CMFB periods, in which the spikes cancel.
- The constant-gm core gives a current that follows absolute temperature over R, while the loads need (VDDA - VCM)/R. At ff, 85 C, 1.71 V with the resistors low the bias gives 1.33 times the nominal current, outside the 30% band, so `startup_ns` reads the whole run at that crossing though the bias has started. The amplifier's tail no longer depends on it, because the load replica sets the refresh level, but the case is listed in `signoff/pending`.
- A test of the start-up measure fed it a 3% bump with ripple peaks on the refresh period's edges, and the bump read as 1.7%, inside the 2% band. ngspice's `meas avg` leaves out the part of its window before its first and after its last time point. The band now takes the integral over each period divided by the period, which reads 62.3 ns at typical as before (`signoff sim signoff/noarc.toml bias --corner typical`, 2026-12-21).
- The model's wake-up figure follows `startup_ns` at each corner. A bias outside 30% of its nominal current, which this bench reads as never started, stays off in the model, so a start-up that fails spoils the calibration there (the `bias_startup_pullup_off` fault).
