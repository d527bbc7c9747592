* noarc power-down current, PD raised during a conversion

.param fclk=160e6
.param tclk={1/fclk}

* controller wait in cycles, and the start of the first converting period
.param wake={fclk > 2e8 ? 224 : 112}
.param trun={40n + (wake + 98.6) * tclk}

* supplies ramp up, references through their source impedance
VDDA VDDA_S 0 PWL(0 0 10n {vdd})
RDDA VDDA_S VDDA 0.5
VDDD VDDD_S 0 PWL(0 0 10n {vddd})
RDDD VDDD_S VDDD 0.5
VRP VREFP_S 0 1.3
RRP VREFP_S VREFP 5
VRN VREFN_S 0 0.5
RRN VREFN_S VREFN 5
VCMS VCM_S 0 0.9
RCM VCM_S VCM 5

* clock with 50 ps edges, reset, power-down release and power-down again in cycle 8 of the second converting period
VCLK CLK 0 PULSE(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})
VRST RST_N 0 PWL(0 0 20n 0 20.05n {vddd})
VPD PD 0 PWL(0 {vddd} 40n {vddd} 40.05n 0 {trun+24.5*tclk} 0 {trun+24.5*tclk+50p} {vddd})

* normal conversion throughout
VT1 TEST1 0 0
VT0 TEST0 0 0

* input at +0.3 V differential, 50 ohm a side
VIP INP_S 0 1.05
VIN INN_S 0 0.75
RIP INP_S VINP 50
RIN INN_S VINN 50

* controller in Icarus, node order as in rtl/noarc_ctrl_cosim.sv; FAST picks the 224-cycle wait
VFAST FAST 0 {fclk > 2e8 ? vddd : 0}
AIN [FAST CLK RST_N PD TEST1 TEST0 CMP1 CMP2] [D_FAST D_CLK D_RST_N D_PD D_TEST1 D_TEST0 D_CMP1 D_CMP2] TO_DIGITAL
.model TO_DIGITAL adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ACTRL [D_FAST D_CLK D_RST_N D_PD D_TEST1 D_TEST0 D_CMP1 D_CMP2]
+ [D_DOUT9 D_DOUT8 D_DOUT7 D_DOUT6 D_DOUT5 D_DOUT4 D_DOUT3 D_DOUT2 D_DOUT1 D_DOUT0 D_DVALID
+ D_TRIM4 D_TRIM3 D_TRIM2 D_TRIM1 D_TRIM0 D_READY D_S1_TRACK D_S1_TOP
+ D_S1_UP4 D_S1_UP3 D_S1_UP2 D_S1_UP1 D_S1_UP0 D_S1_DN4 D_S1_DN3 D_S1_DN2 D_S1_DN1 D_S1_DN0
+ D_CMP1_CLK D_AMP_RST D_AMP_CMFB D_S2_SAMP D_S2_UP4 D_S2_UP3 D_S2_UP2 D_S2_UP1 D_S2_UP0
+ D_S2_DN4 D_S2_DN3 D_S2_DN2 D_S2_DN1 D_S2_DN0 D_S2_HUP D_S2_HDN D_CMP2_CLK] CONTROLLER
.model CONTROLLER d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/noarc_ctrl_cosim.vvp"] delay=10p
AOUT [D_DOUT9 D_DOUT8 D_DOUT7 D_DOUT6 D_DOUT5 D_DOUT4 D_DOUT3 D_DOUT2 D_DOUT1 D_DOUT0 D_DVALID
+ D_TRIM4 D_TRIM3 D_TRIM2 D_TRIM1 D_TRIM0 D_READY D_S1_TRACK D_S1_TOP
+ D_S1_UP4 D_S1_UP3 D_S1_UP2 D_S1_UP1 D_S1_UP0 D_S1_DN4 D_S1_DN3 D_S1_DN2 D_S1_DN1 D_S1_DN0
+ D_CMP1_CLK D_AMP_RST D_AMP_CMFB D_S2_SAMP D_S2_UP4 D_S2_UP3 D_S2_UP2 D_S2_UP1 D_S2_UP0
+ D_S2_DN4 D_S2_DN3 D_S2_DN2 D_S2_DN1 D_S2_DN0 D_S2_HUP D_S2_HDN D_CMP2_CLK]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY S1_TRACK S1_TOP
+ S1_UP4 S1_UP3 S1_UP2 S1_UP1 S1_UP0 S1_DN4 S1_DN3 S1_DN2 S1_DN1 S1_DN0
+ CMP1_CLK AMP_RST AMP_CMFB S2_SAMP S2_UP4 S2_UP3 S2_UP2 S2_UP1 S2_UP0
+ S2_DN4 S2_DN3 S2_DN2 S2_DN1 S2_DN0 S2_HUP S2_HDN CMP2_CLK] TO_ANALOG
.model TO_ANALOG dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

* the analog core
.include $ROOT/cells/noarc_core.spice
XCORE VDDA 0 VDDD 0 VINP VINN VREFP VREFN VCM PD S1_TRACK S1_TOP
+ S1_UP4 S1_UP3 S1_UP2 S1_UP1 S1_UP0 S1_DN4 S1_DN3 S1_DN2 S1_DN1 S1_DN0
+ CMP1_CLK AMP_RST AMP_CMFB S2_SAMP S2_UP4 S2_UP3 S2_UP2 S2_UP1 S2_UP0
+ S2_DN4 S2_DN3 S2_DN2 S2_DN1 S2_DN0 S2_HUP S2_HDN CMP2_CLK
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP1 CMP2 noarc_core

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
meas tran tpd when v(pd)=0.9 rise=1
let tfrom = tpd + 200n
let tto = tpd + 400n
meas tran idda avg i(VDDA) from=$&tfrom to=$&tto
let idd = -idda * 1e6
echo "idd_ua = $&idd"
.endc
.end
