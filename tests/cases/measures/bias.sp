* bias start-up band on a synthetic supply current

* PD released at 300 ns, ratio stands for the bench's nominal_ratio
.param pdfall=300n bump=0 phase=-1.5707963267948966
.csparam ratio=1

vpd pd 0 pwl(0 1.8 {pdfall} 1.8 {pdfall+50p} 0)

* 10 uA reached by a ramp from 300 ns to 500 ns, then a 16 uA ripple at the CMFB
* rate that cancels over each period, and bump for 12.5 ns from 800 ns
* The ripple crosses zero at the period edges, unless phase moves its peaks there.
vsup sup 0 1.8
vbia sup load 0
bbias load 0 i=10u*min(max((time - 300n)/200n, 0), 1) + (time > 500n ? 16u*cos(2*pi*160meg*(time - 300n) + phase) : 0)
+ + (time > 800n && time < 812.5n ? bump : 0)

.control
option method=gear
tran 50p 1300n 0 50p
meas tran ifin avg i(vbia) from=1100n to=1300n
meas tran vsup avg v(sup) from=1100n to=1300n
let nominal_ratio = ratio
.include $ROOT/benches/measure/bias.inc
.endc
.end
