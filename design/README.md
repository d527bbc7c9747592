# Sizing tables

The scripts here simulate the kit's transistors in ngspice and write their tables to `build/design/`, which is not committed. You need `$PDK_ROOT` set and ngspice on the path.

| Command | Writes | Time on one core |
|---|---|---|
| `python3 design/gmid.py sweep` | `gmid_nfet_01v8.csv`, `gmid_nfet_01v8_lvt.csv`, `gmid_pfet_01v8.csv` at tt, 27 C | about 10 s |
| `python3 design/gmid.py row nfet_01v8 0.5 12` | one interpolated row on the terminal | |
| `python3 design/delay.py table` | `comparator_delay.csv`, decision time at 1 mV at ss, 1.71 V, -20 C | about 45 s |
| `python3 design/delay.py noise --process tt --temp 27 --vdd 1.8` | the comparator's input noise estimate on the terminal | about 5 s |

The gm/ID tables hold gm/ID, ID/W, fT, gm/gds, the threshold and the gate capacitance per micron against VGS, for W = 5 µm at VDS = 0.9 V and L of 0.15, 0.25, 0.5, 1 and 2 µm. `--process` and `--temp` give the same tables at another corner, under a name that carries both. `lookup(device, length, gm_id)` in `gmid.py` returns the row that a sizing comment quotes.

The delay table is made from `cells/noarc_comparator.spice` itself, with only the input units and the tail switch resized, so it follows every other change to the cell.
