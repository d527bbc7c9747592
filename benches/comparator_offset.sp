noarc comparator input offset, one mismatch sample

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 160 MHz clock through the kit buffer
* A tanh of a sine gives 50 ps edges (10 to 90%) with no breakpoints. ngspice's
* pulse and pwl sources stop with a timestep fault at their corners on the
* buffer's gates.
bclock clockin 0 v={vddd}*0.5*(1 + tanh(44*sin(1.00531e9*(time - 1n))))
xclock clockin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* differential ramp from -25 mV to +25 mV, 0.5 mV a strobe
* The 1 kOhm sources settle the kickback onto the 0.7 pF plates within each reset.
.param slope=0.08e6
vcm vcm 0 0.9
bramp ramp 0 v={-25m + slope*max(time - 2n, 0)}
erampp sourcep vcm ramp 0 0.5
erampn sourcen vcm ramp 0 -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
cplatep inp 0 0.7p
cplaten inn 0 0.7p

* comparator and the controller's input buffers
xdut inp inn clk outp outn vdda 0 noarc_comparator
xloadp outp 0 0 vddd vddd bufferp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vddd vddd buffern sky130_fd_sc_hd__buf_1

* offset from the first decision for INP
.include $ROOT/benches/measure/comparator_offset.inc

.save v(ramp) v(outp)
.tran 25p 632n 0 25p

.end
