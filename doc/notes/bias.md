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

VBN feeds only `noarc_resamp`. There it charges two 13.5 fF refresh capacitors through 0.42 µm switches while CMFB is low, and it is the reference that the amplifier's tail (38 µm / 0.5 µm) is matched to. Another load on VBN must be a gate, or must be small next to 200 fF.

## Results

Each figure comes from `signoff sim signoff/noarc.toml bias --corner CORNER` on the schematic. The testbench releases PD through a `sky130_fd_sc_hd__buf_2` at 300 ns, loads VBN with the amplifier, holds RST high and pulses CMFB every cycle, as the controller does in the wake-up wait. `startup_ns` runs from the PD edge to the last time the bias supply current leaves a 2% band around its final value.

| Figure | typical | slow_cold | fast_hot | ff, 85 C, 1.71 V | Limit |
|---|---|---|---|---|---|
| `startup_ns` | 68.7 | 75.0 | 59.5 | 59.6 | 500 |
| `bias_current_ua` | 19.8 | 14.9 | 27.1 | 26.1 | |
| `bias_power_uw` | 35.6 | 25.4 | 51.3 | 44.7 | 60 |
| `vbn_v` | 0.751 | 0.774 | 0.735 | 0.733 | |
| `pd_current_na` | 0.34 | 0.02 | 44 | 31 | 200 at fast_hot |
| `amp_pd_current_na` | 0.36 | 0.03 | 47 | 34 | 300 at fast_hot |

The last column was run with `--corner fast_hot --at vdd=1.71 --at vddd=1.71`. The amplifier's power-down current is read in the same run, because this testbench is the one that holds both blocks in power-down.

## Design notes

- With a 0.69 µm x 16 µm resistor the core ran at 8 µA a branch. The bias took 58 µW at typical, and VBN set the tail 58% above the load's need. The resistor was lengthened to 25 µm.
- A transient with the trapezoidal rule showed the supply current creeping by 3 µA for microseconds after PD fell, though every node voltage was still. The current came from the bulk terminals of the PMOS devices whose gates had switched, and it vanished with Gear integration and in the DC operating point. Both bias testbenches and the amplifier step testbench therefore set `method=gear`.
