# Bootstrapped sampling and first-stage DAC

Each input side has one `noarc_bootstrap` cell. While TRACK is low its 0.5 pF boot capacitor charges to VDDA and VG is held at VSSA through a cascoded pull-down, so no device pair sees more than VDDA. When TRACK rises the capacitor is placed between VIN and VG, and VG drives the six sampling switches of that side in `noarc_cdac1`. Each sampling switch is 0.75 µm wide per unit of capacitance, so every branch has the same time constant.

The top plates are held at VCM by two 32 µm LVT switches until TOP falls, which is the sampling instant. TRACK falls half a cycle later and the bottom plates go to VCM. Input and DAC steps therefore share the top-plate attenuation α.

## Results

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Tracking time constant, 20 mV step at 1.3 V (ns) | 0.13 | 0.39 | |
| Boost VG - VIN at VIN = 1.3 V (V) | 1.60 | 1.54 | |
| α with comparator 1 and the amplifier on the top plates | | 0.905 | 0.877 |
| 16-unit step against an equal sampled input step (LSB) | | 0.30 | 0.012 |

The figures come from the `bootstrap` and `cdac1_step` benches as `make review` runs them, kept in `runs/review.txt`.

## Design failures

- Top-plate switch too weak at slow_cold. With 16 µm LVT switches the tracking time constant was 0.71 ns at ss, 1.71 V, -20 C, because the top-plate switch carries the whole tracking current with only 0.9 V of gate drive. The sampling switches were not the cause (three times their width changed nothing). The top-plate switches were doubled to 32 µm, which gives 0.39 ns at slow_cold.
- Boot capacitor never charged in the first bench. A bench that held TRACK high from time zero showed a boost of only 0.8 V, because the capacitor charges only while TRACK is low. Every bench now holds TRACK low for the first 5 ns.
- Large-signal step read as a time constant. A 0.4 V input step into 50 Ω asks for 8 mA, which the top-plate switch cannot sink, and the top plates rose to 1.2 V. The bench now uses a 20 mV step at the top of the input range.
- Bottom plates released before the top plates. The first `cdac1_step` bench dropped TRACK only 1 ns after TOP. At slow_cold that is less than the difference between the two switch drives, so the bottom plates opened first, the input was sampled on the top plates at α, and the bench read a 20 LSB mismatch between the 16-unit step and the sampled input step. The controller leaves half a cycle (3.1 ns at 160 MHz) between the two edges, and the benches now do the same.
- Bottom plates slow to reach VCM at slow_cold. With TRACK half a cycle after TOP the `cdac1_step` bench still read a 26 LSB mismatch at slow_cold, and α of 0.97 against 0.88 at fast_hot. The n-half of each bottom plate's VCM switch had only 0.81 V of gate drive at ss, 1.71 V, -20 C, so 6 ns after TRACK fell the plates had not reached VCM. The n-half is now LVT, which gives 0.3 LSB and α of 0.905 at slow_cold.
