# Second-stage DAC

`noarc_cdac2` samples the amplifier outputs on its top plates through CMOS gates while every bottom plate sits at VCM. After SAMP falls, UP and DN move the binary units (16 to 1 of 1.2 µm × 1.2 µm) to VREFN or VREFP, and HUP or HDN move the P-side terminating unit for half an LSB2. Ten attenuation units to VCM, comparator 2 and the parasitics set the total top-plate capacitance C_T to about 48 units at trim code 0. The trim array adds 2^k units of 1.45 µm × 1.45 µm (1.37 units each) for TRIMk. A trim unit that is switched out floats, so it adds only its switch junction in series.

One LSB2 at the top plate is 0.8 V / C_T, with C_T in units. Calibration selects the trim code for which C_T = 512 / G.

| Figure | Value | Corner | Run |
|---|---|---|---|
| C_T at trim code 0 | 48.3 units | typical | `cdac2_ct` bench |
| C_T at trim code 31 | 90.8 units | typical | `cdac2_ct` bench |
| Trim step | 1.37 units | typical | `cdac2_ct` bench |

With these figures G from 6.0 to 10.0 maps onto codes 2 to 27.

## Design failures

- Trim range off centre. The first cut had eight attenuation units and trim units of 1.4 µm × 1.4 µm. With comparator 2 in place the `cdac2_ct` bench gave 46.3 units at code 0 and a step of 1.28 units, so G = 6.0 needed code 30.4. Two more attenuation units and trim units of 1.45 µm × 1.45 µm give the figures above.
