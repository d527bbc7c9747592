* comparator decision time on synthetic clock and outputs

.param vdd=1.8
.csparam threshold={vdd/2}
.param delay1=0.3n delay2=0.5n delay3=0.4n

* strobes at 1 ns, 7.25 ns, 13.5 ns and 19.75 ns, 50 ps edges
vclk clk 0 pulse(0 1.8 0.975n 50p 50p 3.075n 6.25n)

* OUTP decides in cycles 1 and 3, OUTN in cycle 2, each reset with the clock
voutp outp 0 pwl(0 0 {7.225n+delay1} 0 {7.275n+delay1} 1.8 10.4n 1.8 10.45n 0
+ {19.725n+delay3} 0 {19.775n+delay3} 1.8 22.9n 1.8 22.95n 0)
voutn outn 0 pwl(0 0 {13.475n+delay2} 0 {13.525n+delay2} 1.8 16.65n 1.8 16.7n 0)

.tran 2p 24n 0 10p

.control
run
.include $ROOT/benches/measure/comparator.inc
.endc
.end
