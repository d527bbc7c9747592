* comparator offset from a slow input ramp

* Take half a step off the input at the first decision for INP, because that
* strobe lies between half a step and a whole step above the threshold.
.meas tran flipinput find v(ramp) when v(outp)={vdd/2} rise=1 td=5n
.meas tran offset_mv param='1e3*(flipinput - slope*3.125n)'
