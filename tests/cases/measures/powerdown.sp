* power-down current window on a synthetic supply current

* PD released at 40 ns and raised again at pdrise
.param pdrise=500n
.csparam stop=1u
vpd pd 0 pwl(0 1.8 40n 1.8 40.05n 0 {pdrise} 0 {pdrise+50p} 1.8)

* DONE can end the run on the window's last edge, as in the bench
.param donerise=2u
vend done 0 pwl(0 0 {donerise} 0 {donerise+50p} 1.8)
rend done 0 1meg

* 200 uA converting, 5 uA settling, a ramp from 0.2 uA to 0.4 uA in the window, then 2 uA
VDDA vdda_s 0 1.8
IDDA vdda_s 0 pwl(0 200u 500n 200u 500.05n 5u 700n 5u 700.05n 0.2u 900n 0.4u 900.05n 2u)

.control
stop when v(done) gt 0.9
tran 0.1n $&stop
.include $ROOT/benches/measure/powerdown.inc
.endc
.end
