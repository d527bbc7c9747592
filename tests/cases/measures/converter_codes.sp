* converter code readout on synthetic outputs

* codes, one every 100 ns from DVALID at 300 ns; the first two are the test-mode codes
.param c0=47 c1=16 c2=6 c3=259 c4=473 c5=640 c6=860 c7=1017

* differential inputs, sampled 103.125 ns before each DVALID rise and changed 50 ns after it
.param l0=0 l1=0 l2=-0.79 l3=-0.3988 l4=-0.0605 l5=0.2013 l6=0.5517 l7=0.79
.param shift=0 lastvalid=1.2u

* DVALID pulses, cut off after lastvalid
vtrain train 0 pulse(0 1.8 300n 50p 50p 20n 100n)
bdvalid dvalid 0 v=time < lastvalid ? v(train) : 0

* code held from 10 ns before each DVALID rise, one DOUT source a bit
bcode code 0 v=time < 290n ? 0 : time < 390n ? c0 : time < 490n ? c1 : time < 590n ? c2 :
+ time < 690n ? c3 : time < 790n ? c4 : time < 890n ? c5 : time < 990n ? c6 : c7
bd0 dout0 0 v=1.8*(floor(v(code)/1) - 2*floor(v(code)/2))
bd1 dout1 0 v=1.8*(floor(v(code)/2) - 2*floor(v(code)/4))
bd2 dout2 0 v=1.8*(floor(v(code)/4) - 2*floor(v(code)/8))
bd3 dout3 0 v=1.8*(floor(v(code)/8) - 2*floor(v(code)/16))
bd4 dout4 0 v=1.8*(floor(v(code)/16) - 2*floor(v(code)/32))
bd5 dout5 0 v=1.8*(floor(v(code)/32) - 2*floor(v(code)/64))
bd6 dout6 0 v=1.8*(floor(v(code)/64) - 2*floor(v(code)/128))
bd7 dout7 0 v=1.8*(floor(v(code)/128) - 2*floor(v(code)/256))
bd8 dout8 0 v=1.8*(floor(v(code)/256) - 2*floor(v(code)/512))
bd9 dout9 0 v=1.8*(floor(v(code)/512) - 2*floor(v(code)/1024))

* S1_TOP falls at each sampling instant
vtop s1_top 0 pulse(1.8 0 196.875n 50p 50p 50n 100n)

* input levels; shift moves every change towards the next sampling instant
bin vin 0 v=time < 246.9n+shift ? l0 : time < 346.9n+shift ? l1 : time < 446.9n+shift ? l2 :
+ time < 546.9n+shift ? l3 : time < 646.9n+shift ? l4 : time < 746.9n+shift ? l5 :
+ time < 846.9n+shift ? l6 : l7
bvinp vinp 0 v=0.9 + v(vin)/2
bvinn vinn 0 v=0.9 - v(vin)/2

.control
tran 0.1n 1.1u
let tclk = 6.25n
.include $ROOT/benches/measure/converter_codes.inc
print codes
print ideal
.endc
.end
