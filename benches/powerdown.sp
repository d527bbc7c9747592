* noarc power-down current, PD raised during a conversion

.param fclk=160e6

* supplies, references, clock, controller and core
.include $ROOT/cells/noarc_core.spice
.include $ROOT/benches/converter_rig.spice

* power-down release, and power-down again in cycle 8 of the second converting period
VPD PD 0 PWL(0 {vddd} 40n {vddd} 40.05n 0 {trun+24.5*tclk} 0 {trun+24.5*tclk+50p} {vddd})

* normal conversion throughout
VT1 TEST1 0 0
VT0 TEST0 0 0

* input at +0.3 V differential
VIP INP_S 0 1.05
VIN INN_S 0 0.75

* end of the run, just after the last figure it needs
VEND DONE 0 PWL(0 0 {trun+24.5*tclk+400n} 0 {trun+24.5*tclk+400n+50p} {vddd})
REND DONE 0 1meg

.control
set num_threads=1
save DONE READY DVALID PD VDDA_S i(VDDA)
stop when v(done) gt 0.9
tran 0.25n 3u

* a code came out before power-down
meas tran tready when v(ready)=0.9 rise=1
meas tran tvalid when v(dvalid)=0.9 rise=1

* supply current after 200 ns in power-down
.include $ROOT/benches/measure/powerdown.inc
.endc
.end
