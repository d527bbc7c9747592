noarc comparator decision time at 1 mV

* supplies, and half the supply for the control-side measures
.csparam threshold={vdd/2}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 160 MHz clock through the kit buffer that drives the comparator in the core
* A tanh of a sine gives 50 ps edges (10 to 90%) with no breakpoints. ngspice's
* pulse and pwl sources stop with a timestep fault at their corners on the
* buffer's gates.
bclock clockin 0 v={vddd}*0.5*(1 + tanh(44*sin(1.00531e9*(time - 1n))))
xclock clockin 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* first-stage top plates
* The input alternates between -1 mV and +1 mV from one decision to the next, so
* OUTP and OUTN take turns to rise. The steps come through the plate capacitance
* while the comparator resets, and the plates float while it decides. The 100 MOhm
* holds only set the operating point.
vcm vcm 0 0.9
eholdp holdp vcm bottomp 0 1
eholdn holdn vcm bottomn 0 1
rholdp inp holdp 100meg
rholdn inn holdn 100meg
ctopp inp bottomp 0.7p
ctopn inn bottomn 0.7p
vbottomp bottomp 0 pwl(0 -0.5m 5n -0.5m 5.05n 0.5m 11.25n 0.5m 11.3n -0.5m 17.5n -0.5m 17.55n 0.5m)
vbottomn bottomn 0 pwl(0 0.5m 5n 0.5m 5.05n -0.5m 11.25n -0.5m 11.3n 0.5m 17.5n 0.5m 17.55n -0.5m)

* differential input, for the measures only
ediff diff 0 inp inn 1

* comparator and the controller's input buffers
xdut inp inn clk outp outn vdda 0 noarc_comparator
xloadp outp 0 0 vddd vddd bufferp sky130_fd_sc_hd__buf_1
xloadn outn 0 0 vddd vddd buffern sky130_fd_sc_hd__buf_1

* input capacitance from the plate division of the first step
* The plates hold -1 mV before the 2 mV step, so a share r of it gives 2r - 1 mV.
.meas tran input1 find v(diff) at=7.2n
.meas tran input_mv param='1e3*input1'
.meas tran input_ff param='700*(2e-3/(1e-3 + input1) - 1)'

* kickback: largest excursion while deciding, and what is left at the next strobe
.meas tran kickhigh1 max v(diff) from=7.2n to=10.3n
.meas tran kicklow1 min v(diff) from=7.2n to=10.3n
.meas tran input2 find v(diff) at=13.45n
.meas tran kickback_peak_mv param='1e3*max(kickhigh1 - input1, input1 - kicklow1)'
.meas tran kickback_mv param='1e3*abs(input2 + 1e-3)'

* energy from VDDA over cycle 1
.meas tran charge1 integ i(vdda) from=6.75n to=13n
.meas tran energy_fj param='-1e15*charge1*vdd'

.save v(clk) v(outp) v(outn) v(diff) i(vdda)
.tran 2p 24n 0 10p

.control
run

* decision time, the worst of three decisions
.include $ROOT/benches/measure/comparator.inc

* Stop here, because ngspice in batch mode would otherwise run the netlist again
* for its .meas lines.
quit
.endc

.end
