# Residue amplifier

`noarc_resamp` is an open-loop NMOS differential pair with poly resistor loads. Its gates are the first-stage top plates and its outputs drive the second-stage DAC. While RST is high a CMOS switch shorts OUTP to OUTN. When RST falls at P12 the pair amplifies the residue for three cycles, and stage 2 samples at P15.

The tail gate is a floating node, CTRL, that is driven only through two sense capacitors from the outputs. A pair of refresh capacitors sits between VCM and VBN while CMFB is low, and is switched across the sense capacitors (outputs to CTRL) while CMFB is high. Every refresh moves the sense capacitors toward VCM - VBN, so in steady state CTRL sits at VBN plus the output common-mode error. The tail is sized as 18 units of the bias's output diode, so at CTRL = VBN it carries close to the current that puts the outputs at VCM, and the remaining error is a few millivolts. During the amplify phase the same capacitors close a continuous common-mode loop, whose margin the `cmfb` testbench measures.

With resistor loads and the output at VCM, I·R is VDDA - VCM, so the gain is gm/ID of the pair times 0.9 V, less the loading by the pair's output resistance. Gain, compression and input capacitance are therefore set by the pair's gm/ID and area, not by its current.

Each gate also sees its own-phase output through a 7.6 fF MIM capacitor. This cancels most of the pair's Cgd, which would otherwise load the top plate as Cgd x (1 + A).

PD high pulls CTRL to VSSA, and the bias pulls VBN to VSSA, so no current flows. The sense capacitors then hold about VDDA against CTRL, and the refreshes that the controller sends after PD release bring them back (review case R5).

## Ports

| Port | Direction | Description |
|---|---|---|
| INP, INN | in | First-stage top plates (INP = TOPN, INN = TOPP), floating during amplify, common mode VCM |
| OUTP, OUTN | out | OUTP - OUTN = A (INP - INN), common mode VCM |
| RST | in | Outputs shorted while high |
| CMFB | in | Common-mode refresh while high, only while RST is high |
| VCM | in | 0.9 V reference, charges the refresh capacitors |
| VBN | in | Bias from `noarc_bias`, 0.751 V at typical |
| PD | in | Power-down, every current removed while high |
| VDDA, VSSA | supply | Analog supply |

## Sizing

| Device | Size | Reason |
|---|---|---|
| Input pair | 2 x 8 µm / 0.6 µm lvt a side | gm/ID 12.5 for a gain near 9.2, 9.6 µm² a side for offset |
| Tail | 38 µm / 0.5 µm | 18 units of the bias diode, gm/ID 13, about 0.2 V across it at typical |
| Loads | res_high_po 0.69 µm x 20.6 µm, 10.2 kohm | 178 µA at typical, 216 µA at fast_hot |
| Reset switch | 6 µm lvt n, 8 µm p | 3.4 kohm at slow_cold, where 0.9 V is near both thresholds |
| Sense capacitors | 26 fF each | common-mode loop gain above 2 at every corner against 110 fF of tail gate |
| Refresh capacitors | 13.5 fF each | about a third of the error removed per refresh |
| Neutralization | 7.6 fF each | short of Cgd at every corner, because MIM and overlap capacitance move apart |

The lvt device is needed because the pair's source must leave the tail about 0.2 V. A standard-threshold pair at the same gm/ID leaves under 0.1 V at slow_cold.

## Results

The step testbench loads the amplifier with the real `noarc_cdac2` at trim code 31 in its sampling state, comparator 2 and 10 fF of routing a side. The first-stage top plates are 0.64 pF MIM capacitors with 50 fF of other parasitics, stepped from their bottom plates at P11. The amplify window is stretched to 60 ns so that the settled value can be read, and `window_gain` is read at 18.75 ns. `gain` is referred to the top-plate difference at the start of the window, and `tau_ns` is fitted between 4 ns and 14 ns on the stage-2 top plates. Each figure comes from `signoff sim signoff/noarc.toml resamp_step --corner CORNER` on the schematic. The last column adds `--at vdd=1.71 --at vddd=1.71` to fast_hot.

| Figure | typical | slow_cold | fast_hot | ff, 85 C, 1.71 V | Aim |
|---|---|---|---|---|---|
| `gain`, settled | 9.81 | 10.55 | 8.72 | 7.99 | 9.2 ± 20% |
| `window_gain`, at 18.75 ns | 9.68 | 9.27 | 8.71 | 7.97 | |
| `input_mv` for a 55 mV bottom-plate step | 47.4 | 49.0 | 46.3 | 46.3 | |
| `tau_ns` on the stage-2 top plates | 4.27 | 9.78 | 2.92 | 3.05 | 4 at typical |
| `compression_pct` at ±50 mV | 2.09 | 2.45 | 1.51 | 1.71 | 1 |
| `reset_residue_pct` after one cycle | 0.0016 | 19.8 | 1e-6 | 1e-5 | 0.1 |
| `cm_wake_mv` after 700 ns of refreshes | +2.4 | -3.2 | +8.2 | -15.2 | ±30 |
| `cm_mv` at the end of the window | -9.3 | -2.2 | +4.7 | -19.9 | ±30 |
| `tail_ua` | 177.8 | 144.7 | 216.1 | 181.9 | 220 |
| `amp_power_uw` | 317 | 248 | 407 | 309 | 400 at typical |

The inter-stage gain G is `window_gain` times the ratio of `input_mv` to 55 mV, so 8.3 at typical, 8.3 at slow_cold, 7.3 at fast_hot and 6.7 at ff, 85 C, 1.71 V, all inside the 6.0 to 10.0 that the trim covers.

At slow_cold the time constant and the reset residue come from the stage-2 DAC's switches, not from the amplifier. With the DAC replaced by 0.36 pF MIM capacitors on each output (a copy of the same testbench, run outside CI) the amplifier alone gives the figures below.

| Figure, 0.36 pF MIM load | typical | slow_cold | fast_hot |
|---|---|---|---|
| `tau_ns` | 4.26 | 5.40 | 3.28 |
| `gain` | 9.81 | 10.76 | 8.73 |
| `window_gain` | 9.69 | 10.44 | 8.70 |
| `compression_pct` | 1.95 | 2.62 | 1.46 |
| `reset_residue_pct` | below 1e-6 | 2e-4 | below 1e-6 |

The common-mode loop is measured by `signoff sim signoff/noarc.toml cmfb --corner CORNER`. The testbench injects a common-mode current into both outputs, once with the loop live and once with CTRL held at AC ground, and takes the loop gain from Blackman's relation, T = Z_dead / Z_closed - 1. A 1 MH choke from a controlled source holds CTRL at the level that the refresh leaves, at DC only. On an earlier sizing, a copy of the cell with the tail gate split from CTRL gave margins 2° to 9° higher by Middlebrook's double injection, so the testbench reads slightly low.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `phase_margin_deg` | 118.1 | 110.3 | 115.2 |
| `loop_gain_low`, at 1 MHz | 3.18 | 3.78 | 2.53 |
| `unity_mhz` | 113 | 428 | 119 |
| `op_cm_mv`, refreshed steady state | -3.7 | -3.7 | -6.5 |

The following figures come from scratch decks built from the `cmfb` testbench, which are not in CI.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Low-frequency gain, gates driven, into the stage-2 top plates | 9.38 | 10.06 | 8.53 |
| Input capacitance a side in amplify, at 1 MHz | 22 fF | 0 fF | 40 fF |
| Input noise, .noise estimate, stage-2 top plates, 1 kHz to 20 GHz | 58 µV | 31 µV | 85 µV |
| of which the pair and loads | 49 µV | 17 µV | 77 µV |
| Offset sigma, 20 seeds | 2.34 mV (mean -0.44 mV, largest 5.5 mV) | | |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis. The output noise is taken on the stage-2 top plates, where it is sampled, and divided by the low-frequency gain. The poly loads do make noise in .noise (100 µV at the output at typical, against 448 µV from the pair, of which 90 µV is flicker). The offset samples use the kit's mismatch models with `.option seed` 1 to 20 at typical.

## Unmet aims

- Offset sigma is 2.34 mV against 2 mV. The lvt threshold mismatch is 5.46 mV µm a device, and the loads add about 0.85 mV, so 2 mV needs about 14 µm² a side. That costs a further 25 fF of gate capacitance a side and more drain capacitance on each output.
- Compression at ±50 mV is 1.5% to 2.6% against 1%. With I·R fixed at 0.9 V, compression rises with the gain. On the DC transfer at typical, 1% is reached only below a gain of about 8, which would push G under 6 at ff, 85 C, 1.71 V.
- The time constant into 0.36 pF is 4.26 ns at typical against 4 ns. The larger pair adds drain and overlap capacitance to each output. The settling loss is part of G, which calibration measures.
- Into the stage-2 DAC at slow_cold the time constant is 9.8 ns and one reset cycle leaves 20% of the last output on its top plates. The DAC's switches set both.

## Design notes

- Gain 8.3 with 2 x 3.5 µm / 0.25 µm a side. The pair's output resistance at 0.74 V loaded the 10 kohm load by about 20%. The pair was widened toward gm/ID 13.
- Offset sigma 5.3 mV (20 seeds) with 2 x 4.25 µm / 0.25 µm a side. The lvt mismatch coefficient is 60% above the standard device's. The pair was grown to 9.6 µm² a side.
- Gain 7.1 and G of 6.1 at ff, 85 C, 1.71 V with 2 x 5.8 µm / 0.6 µm a side, next to the 6.0 edge of the trim. The pair was widened to 8 µm units.
- With the larger pair the top plates saw about 95 fF a side, mostly Cgd times the gain. Cross-coupled capacitors to the own-phase output cut this to 22 fF. A first value of 12.5 fF over-neutralized the pair: the top-plate difference grew by 11% during the window, and gain and compression rose with it. The value was cut to 7.6 fF, which stays under-neutralized at every corner.
- Common-mode loop gain 0.89 at fast_hot with 13.5 fF sense capacitors, so the loop had no unity crossing. The 106 fF tail gate divided the sensed signal. The sense capacitors were raised to 26 fF.
- 74 mV left on the outputs in reset with 20 mV in, at slow_cold. The reset switch (2 µm lvt n, 4 µm p) was 14 kohm at 0.9 V on a 1.71 V supply. It was widened to 6 µm and 8 µm.
- Output common mode 62 mV high with a 0.25 µm tail. The refresh holds CTRL at VBN, so the tail must match the bias diode (0.5 µm) in length and current density.
- Tail current 226 µA at fast_hot with 9.95 kohm loads. The loads were made 10.2 kohm.
- The step testbench stalled at 996.25 ns ("timestep too small") at the bottom-plate edges. A 50 ps cap on the time step fixed it.
- Blackman's relation with the tail node held at AC ground read the loop gain 30% low, because the pair then lost its cascoding tail. The loop is killed at CTRL instead.
