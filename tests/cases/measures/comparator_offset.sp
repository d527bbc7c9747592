* comparator offset on a synthetic ramp and output

.param vdd=1.8 slope=0.08e6 flip=400n

* the bench's ramp, -25 mV at 2 ns and 0.08 mV/ns on
bramp ramp 0 v={-25m + slope*max(time - 2n, 0)}

* OUTP rises at 3 ns before the measure looks, then decides high each strobe from flip
voutp outp 0 pwl(0 0 3n 0 3.05n 1.8 4n 1.8 4.05n 0 {flip} 0 {flip+50p} 1.8 {flip+3n} 1.8 {flip+3.05n} 0
+ {flip+6.25n} 0 {flip+6.3n} 1.8 {flip+9.25n} 1.8 {flip+9.3n} 0)

.include $ROOT/benches/measure/comparator_offset.inc

.tran 25p 632n 0 25p
.end
