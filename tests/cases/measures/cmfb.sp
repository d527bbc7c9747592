* common-mode loop on a synthetic two-pole loop

* T(f) = gain / ((1 + jf/pole1) (1 + jf/pole2)) around a 1 kOhm node
.param gain=100 pole1=10meg pole2=300meg
.param twopi=6.283185307179586

* test current into the node, and the loop through two buffered RC poles
iin 0 out dc 0 ac 1
rout out 0 1k
ebuffer1 a1 0 out 0 1
rpole1 a1 b1 1k
cpole1 b1 0 {1/(twopi*1k*pole1)}
ebuffer2 a2 0 b1 0 1
rpole2 a2 b2 1k
cpole2 b2 0 {1/(twopi*1k*pole2)}
gloop out 0 b2 0 {gain/1k}

* the bench's way to kill the loop
ckill b2 0 1e-21

.control
ac dec 40 1e6 1e10
let zcl = v(out)
alter ckill = 1
ac dec 40 1e6 1e10
let zdead = v(out)
.include $ROOT/benches/measure/cmfb.inc
.endc
.end
