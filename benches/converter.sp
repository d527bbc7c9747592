* noarc converter, wake-up, calibration and six DC levels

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

* clock with 50 ps edges, reset and power-down release
VCLK CLK 0 PULSE(0 {vddd} 0 50p 50p {tclk/2-50p} {tclk})
VRST RST_N 0 PWL(0 0 20n 0 20.05n {vddd})
VPD PD 0 PWL(0 {vddd} 40n {vddd} 40.05n 0)

* test mode 01 then 10 for the first two converting periods
VT1 TEST1 0 PWL(0 0 {trun+8*tclk} 0 {trun+8*tclk+50p} {vddd} {trun+24*tclk} {vddd} {trun+24*tclk+50p} 0)
VT0 TEST0 0 PWL(0 0 {trun-20*tclk} 0 {trun-20*tclk+50p} {vddd} {trun+8*tclk} {vddd} {trun+8*tclk+50p} 0)

* six DC levels, each applied 11.5 cycles before its sampling instant
.param l1=-0.79 l2=-0.3988 l3=-0.0605 l4=0.2013 l5=0.5517 l6=0.79
.param t1={trun+26*tclk}
.param tp={16*tclk}
VIP INP_S 0 PWL(0 0.9 {t1} 0.9 {t1+1n} {0.9+l1/2} {t1+1*tp} {0.9+l1/2} {t1+1*tp+1n} {0.9+l2/2}
+ {t1+2*tp} {0.9+l2/2} {t1+2*tp+1n} {0.9+l3/2} {t1+3*tp} {0.9+l3/2} {t1+3*tp+1n} {0.9+l4/2}
+ {t1+4*tp} {0.9+l4/2} {t1+4*tp+1n} {0.9+l5/2} {t1+5*tp} {0.9+l5/2} {t1+5*tp+1n} {0.9+l6/2})
VIN INN_S 0 PWL(0 0.9 {t1} 0.9 {t1+1n} {0.9-l1/2} {t1+1*tp} {0.9-l1/2} {t1+1*tp+1n} {0.9-l2/2}
+ {t1+2*tp} {0.9-l2/2} {t1+2*tp+1n} {0.9-l3/2} {t1+3*tp} {0.9-l3/2} {t1+3*tp+1n} {0.9-l4/2}
+ {t1+4*tp} {0.9-l4/2} {t1+4*tp+1n} {0.9-l5/2} {t1+5*tp} {0.9-l5/2} {t1+5*tp+1n} {0.9-l6/2})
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
VEND DONE 0 PWL(0 0 {trun+138*tclk} 0 {trun+138*tclk+50p} {vddd})
REND DONE 0 1meg

.control
set num_threads=1
save DONE DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID READY S1_TOP CLK
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VINP VINN xcore.aop xcore.aon VDDA_S i(VDDA)
stop when v(done) gt 0.9
tran 0.25n 3u

* clock period from the clock itself
meas tran tedge1 when v(clk)=0.9 rise=10
meas tran tedge2 when v(clk)=0.9 rise=11
let tclk = tedge2 - tedge1

* calibration result
meas tran tready when v(ready)=0.9 rise=1
let tread = tready + 5n
meas tran trim4 find v(trim4) at=$&tread
meas tran trim3 find v(trim3) at=$&tread
meas tran trim2 find v(trim2) at=$&tread
meas tran trim1 find v(trim1) at=$&tread
meas tran trim0 find v(trim0) at=$&tread
let trim = (trim4 gt 0.9)*16 + (trim3 gt 0.9)*8 + (trim2 gt 0.9)*4 + (trim1 gt 0.9)*2 + (trim0 gt 0.9)
echo "trim_code = $&trim"

* amplifier common mode at the end of the first search window's reset
let tsearch = tready - 80.1 * tclk
let ampcm = (v(xcore.aop) + v(xcore.aon)) / 2
meas tran cmfirst find ampcm at=$&tsearch
let cmerror = abs(cmfirst - 0.9) * 1000
echo "amp_cm_error_mv = $&cmerror"

* codes at each DVALID; the first two are test-mode stage-2 codes
let codes = vector(8)
let ideal = vector(8)
let vins = vector(8)
let n = 0
repeat 8
  let k = n + 1
  meas tran tvalid when v(dvalid)=0.9 rise=$&k
  let tcode = tvalid + 2n
  let code = 0
  let weight = 1
  let bit = 0
  repeat 10
    meas tran level find v(dout$&bit) at=$&tcode
    let code = code + (level gt 0.9) * weight
    let weight = weight * 2
    let bit = bit + 1
  end
  let codes[n] = code
  let tstart = tvalid - 17.6 * tclk
  meas tran tsample when v(s1_top)=0.9 fall=1 td=$&tstart
  let vindiff = v(vinp) - v(vinn)
  meas tran vin find vindiff at=$&tsample
  let tearly = tsample - 5n
  meas tran vinearly find vindiff at=$&tearly
  let vins[n] = vin
  let ideal[n] = floor(512 + 1024 * vin / 1.6)
  if abs(vin - vinearly) gt 1e-4
    echo "input moved within 5 ns before sampling instant $&n"
    let ideal[n] = -100
  end
  let n = n + 1
end
print vins codes ideal

* calibration step; TEST 01 sets the DAC below mid-scale, so its residue is the positive one
let plus = codes[0]
let minus = codes[1]
let step = plus - minus
echo "code_minus = $&minus"
echo "code_plus = $&plus"
echo "code_step = $&step"

* worst code error over the six levels
let errors = abs(codes - ideal)
let worst = 0
let n = 2
repeat 6
  if errors[n] gt worst
    let worst = errors[n]
  end
  let n = n + 1
end
echo "max_error_lsb = $&worst"

* VDDA power over the six conversions
meas tran tfirst when v(dvalid)=0.9 rise=3
let supply = -v(vdda_s) * i(VDDA)
let tfrom = tfirst - 16 * tclk
let tto = tfirst + 80 * tclk
meas tran pavg avg supply from=$&tfrom to=$&tto
let power = pavg * 1000
echo "vdda_power_mw = $&power"
.endc
.end
