Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and its limits. The cases below broke
the first plan, and the plan now carries each fix. The last column names the
test or run that covers the case, and says so where that part is still to
come. A second reading of the plan found cases S1 and S2.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Top-plate sampling passes the input at gain 1 but the DAC at
       α ≈ 0.87, so code 1023 is reached at 0.70 V, the -1 dBFS tone clips
       and the redundancy shrinks to 22 mV.
     - high
     - Bottom-plate sampling. The top plates are held at VCM while the bottom
       plates track, and that switch opens first, so input and DAC share α.
     - ``cdac1_step`` bench (16-unit step against an equal sampled input
       step), run by ``make review`` at slow_cold and fast_hot, figures in
       ``runs/review.txt``. Converter levels at ±0.79 V read 6 and 1017 at
       every corner.
   * - R2
     - With top-plate sampling the amplifier pair is fully steered beyond
       ±0.32 V at the sampling instant, and its gate charge adds an 11 LSB
       clipping-shaped error that calibration never sees.
     - high
     - Bottom-plate sampling puts the top plates at VCM at the sampling
       instant, so the gate charge stays in the pair's linear range.
     - ``residue`` bench: CDAC1, comparator 1 and the amplifier with the
       ideal codes forced from -0.79 V to +0.79 V, residue within 0.5 LSB of
       the charge-only prediction (0.04 LSB at typical, ``runs/review.txt``).
   * - R3
     - The trim range was centred on the amplifier's own gain, but the search
       measures G = α · gain · settling, which reaches 5.7 at slow_cold, so
       the search rails.
     - high
     - G is the measured inter-stage gain, 8 nominal, and the trim array
       covers G from 6.0 to 10.0 within codes 2 to 29.
     - The converter bench prints the selected trim code (expected 1 to 30).
       The ``cdac2_ct`` bench gives C_T of 47.9 units at code 0 and a step of
       1.35 units, so G from 6.0 to 10.0 maps onto codes 3 to 28. The run at
       the lowest-gain crossing (ss, 85 C, 1.71 V) is still to come.
   * - R4
     - Resolving V- only to a whole LSB2 and ending a binary search one step
       low puts the calibrated step between 30.3 and 32.0 LSB2, so the
       test-mode difference reads 30 in about 15% of cases.
     - high
     - V- is resolved to half an LSB2 on one side's terminating unit, V+ is
       compared with c- + 32.5 LSB2, and a trial bit is kept only when V+
       falls below.
     - ``tests/test_search.py`` sweeps G from 6.0 to 10.0 and the stage-2
       offset over one LSB2 around the controller. ``calibration_step`` row
       at every corner.
   * - R5
     - The CMFB capacitors hold about 1.8 V in power-down against 0.35 V in
       operation, and three refreshes before the first search window leave
       the gain 10 to 20% low, so the search ends far off.
     - high
     - The controller pulses the amplifier reset and the CMFB refresh every
       cycle of the 700 ns wake-up wait.
     - The converter bench prints the amplifier output common mode at the
       end of the first search window's reset, required within 30 mV of VCM.
       The first converter runs read 47 mV at typical and 105 mV at
       slow_cold, because the first-stage top plates (the amplifier's inputs)
       floated through the wait and the stage-2 top plates held stale charge
       when the first window opened. The controller now ties both to their
       working levels through the wait.
   * - R6
     - Resistor loads with the output at VCM need 233 µA at typical and
       318 µA at slow_cold for a 4 ns time constant into 5.4 fF units, against
       a 200 µA tail.
     - medium
     - Stage-2 unit of 1.2 µm × 1.2 µm, C_T at most 0.36 pF a side, tail at
       most 220 µA, and the slow-corner settling loss is part of G.
     - ``resamp_step`` bench at typical and slow_cold (``runs/review.txt``),
       ``power`` row. The tail carries 178 µA at typical and 145 µA at
       slow_cold. The time constant on the stage-2 top plates is 4.2 ns at
       typical and 9.0 ns at slow_cold, where the stage-2 switches slow it,
       and this is listed in ``signoff/pending``.
   * - R7
     - A wake-up wait of 80 cycles equals the 500 ns start-up limit, halves at
       320 MHz, and leaves the model's wake-up figure blind to a slow bias.
     - medium
     - The wait is at least 700 ns at the clock in use (112 cycles at
       160 MHz, 224 at 320 MHz).
     - The model and its planted slow-bias fault are still to come.
   * - R8
     - Five whole-core transients, the model runs, 40 mismatch samples and a
       fault rerun at three corners take 36 to 60 minutes of CI on 8 cores.
     - medium
     - The converter deck's time is measured and set as the bench's
       ``minutes``. Planted circuit faults aim at short benches.
     - The converter bench takes 8.7 minutes alone on one core at typical
       and up to 17.5 minutes beside other runs, so its ``minutes`` is 40. A
       whole ``signoff run`` took 16 minutes on 8 cores, as the README
       records.
   * - S1
     - The SNDR row is judged on the model, whose parameters leave out the
       bootstrapped switch's distortion. A switch giving -50 dBc at
       4.87 MHz would pull the real SNDR to about 49 dB while the model
       reads 58 dB.
     - high
     - The model bench will run the bootstrap and CDAC1 on a short coherent
       record at 4.87 MHz, -1 dBFS, at every corner and feed the measured
       distortion into the model.
     - Still to come with the model, listed in ``signoff/pending``.
   * - S2
     - The plan left the controller's behaviour with PD high undefined. A
       controller that keeps sequencing toggles the strobes and switch
       drivers on VDDA (about 110 µA) while a powerdown bench without the
       controller passes.
     - high
     - PD high forces the controller asynchronously into its reset state with
       static outputs, and the powerdown bench contains the controller with
       CLK running and PD raised during a conversion.
     - ``powerdown`` bench.
