* noarc residue amplifier step into the stage-2 DAC at trim code 31

* supplies and references through their source impedance
VDDA VDDA_S 0 {vdd}
VAMP VDDA_S VDDA_A 0
RAMP VDDA_A VDDA 0.5
VBIA VDDA_S VDDA_B 0
VDDD VDDD 0 {vddd}
VRP VREFP_S 0 1.3
RRP VREFP_S VREFP 5
VRN VREFN_S 0 0.5
RRN VREFN_S VREFN 5
VCMS VCM_S 0 0.9
RCM VCM_S VCM 5

* first-stage top plates: 0.64 pF a side and 50 fF of comparator and routing,
* held at VCM by a switch that opens before the bottom plates step
XC1P INP BOTP sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
XC1N INN BOTN sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
CPP INP 0 50f
CPN INN 0 50f
XTP INP TOP VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN INN TOP VCM 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
RBP BP_S BOTP 50
RBN BN_S BOTN 50

* bottom-plate steps at P11 of each period: 0, +11, +55 and -55 mV differential
VBP BP_S 0 PWL(0 0.9 930n 0.9 930.05n 0.9055 996.25n 0.9055 996.3n 0.9
+ 1071.25n 0.9 1071.3n 0.9275 1137.5n 0.9275 1137.55n 0.9
+ 1212.5n 0.9 1212.55n 0.8725 1278.75n 0.8725 1278.8n 0.9)
VBN BN_S 0 PWL(0 0.9 930n 0.9 930.05n 0.8945 996.25n 0.8945 996.3n 0.9
+ 1071.25n 0.9 1071.3n 0.8725 1137.5n 0.8725 1137.55n 0.9
+ 1212.5n 0.9 1212.55n 0.9275 1278.75n 0.9275 1278.8n 0.9)

* controls through kit buffers: PD released at 20 ns, 112 refreshes with RST high,
* then four periods of 141.25 ns whose amplify window is stretched to 60 ns.
* RST rises 0.2 ns after the bottom plates return, because the two edges together
* stalled the time step at 996.25 ns.
VPD PD_S 0 PWL(0 {vddd} 20n {vddd} 20.05n 0)
VCW CMFB_S CMFB_T PULSE(0 {vddd} 20n 50p 50p 3.075n 6.25n 112)
VCP CMFB_T 0 PWL(0 0 788.75n 0 788.8n {vddd} 791.875n {vddd} 791.925n 0
+ 930n 0 930.05n {vddd} 933.125n {vddd} 933.175n 0
+ 1071.25n 0 1071.3n {vddd} 1074.375n {vddd} 1074.425n 0
+ 1212.5n 0 1212.55n {vddd} 1215.625n {vddd} 1215.675n 0)
VRST RST_S 0 PWL(0 {vddd} 795n {vddd} 795.05n 0 855.2n 0 855.25n {vddd}
+ 936.25n {vddd} 936.3n 0 996.45n 0 996.5n {vddd}
+ 1077.5n {vddd} 1077.55n 0 1137.7n 0 1137.75n {vddd}
+ 1218.75n {vddd} 1218.8n 0 1278.95n 0 1279n {vddd})
VSAMP SAMP_S 0 PWL(0 0 788.75n 0 788.8n {vddd} 861.25n {vddd} 861.3n 0
+ 930n 0 930.05n {vddd} 1002.5n {vddd} 1002.55n 0
+ 1071.25n 0 1071.3n {vddd} 1144n {vddd} 1144.05n 0
+ 1212.5n 0 1212.55n {vddd} 1285n {vddd} 1285.05n 0)
VTOP TOP_S 0 PWL(0 {vddd} 754.375n {vddd} 754.425n 0 858.125n 0 858.175n {vddd}
+ 895.625n {vddd} 895.675n 0 999.375n 0 999.425n {vddd}
+ 1036.875n {vddd} 1036.925n 0 1140.625n 0 1140.675n {vddd}
+ 1178.125n {vddd} 1178.175n 0 1281.875n 0 1281.925n {vddd})
XBPD PD_S 0 0 VDDD VDDD PD sky130_fd_sc_hd__buf_2
XBCM CMFB_S 0 0 VDDD VDDD CMFB sky130_fd_sc_hd__buf_2
XBRS RST_S 0 0 VDDD VDDD RST sky130_fd_sc_hd__buf_2
XBSA SAMP_S 0 0 VDDD VDDD SAMP sky130_fd_sc_hd__buf_2
XBTP TOP_S 0 0 VDDD VDDD TOP sky130_fd_sc_hd__buf_2
XBHI VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBLO 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2

* bias and amplifier on their own supply branches
XBIAS PD VBN VDDA_B 0 noarc_bias
XAMP INP INN OUTP OUTN RST CMFB VCM VBN PD VDDA 0 noarc_resamp

* residue nets across the macro, then stage 2 at trim code 31 with comparator 2
CWP OUTP 0 10f
CWN OUTN 0 10f
XDAC2 OUTP OUTN SAMP LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW HIGH HIGH HIGH HIGH HIGH
+ TOPP2 TOPN2 VREFP VREFN VCM VDDA 0 noarc_cdac2
XCMP2 TOPP2 TOPN2 LOW C2P C2N VDDA 0 noarc_comparator

.control
set num_threads=1
* Gear integration: the trapezoidal rule leaves slowly decaying false bulk currents
* in the kit PMOS after a gate step, which read as supply current.
option method=gear
save v(outp) v(outn) v(topp2) v(topn2) v(inp) v(inn) i(vamp) i(vbia) v(vdda_s)
tran 20p 1285n

let vo = v(outp) - v(outn)
let vcmo = (v(outp) + v(outn))/2
let vt = v(topp2) - v(topn2)
let vi = v(inp) - v(inn)

* output common mode after the 700 ns wake, and in the window
meas tran cmw find vcmo at=719n
meas tran cmk find vcmo at=854n
let cm_wake_mv = (cmw - 0.9)*1000
let cm_mv = (cmk - 0.9)*1000
echo "cm_wake_mv = $&cm_wake_mv"
echo "cm_mv = $&cm_mv"

* tail current in the zero-input window, then power over one period
meas tran iamp avg i(vamp) from=805n to=850n
let tail_ua = iamp*1e6
echo "tail_ua = $&tail_ua"
meas tran vsup avg v(vdda_s) from=720n to=861.25n
meas tran iper avg i(vamp) from=720n to=861.25n
meas tran ibias avg i(vbia) from=720n to=861.25n
let amp_power_uw = iper*vsup*1e6
let bias_power_uw = ibias*vsup*1e6
echo "amp_power_uw = $&amp_power_uw"
echo "bias_power_uw = $&bias_power_uw"

* gain from the +11 mV window, settled at 59 ns
meas tran vi1 find vi at=937n
meas tran vo1 find vo at=995.25n
meas tran vt1 find vt at=995.25n
meas tran vo0 find vo at=854n
meas tran vt0 find vt at=854n
meas tran vi0 find vi at=796n
let gain = (vo1 - vo0)/(vi1 - vi0)
echo "gain = $&gain"

* share of the settled step reached at the end of the real 18.75 ns window
meas tran vtw find vt at=955n
let window_gain = (vtw - vt0)/(vi1 - vi0)
echo "window_gain = $&window_gain"

* time constant on the stage-2 top plates and at the amplifier output, from 4 ns to 14 ns
meas tran vta find vt at=940.25n
meas tran vtb find vt at=950.25n
meas tran voa find vo at=940.25n
meas tran vob find vo at=950.25n
let tau_ns = 10/ln((vt1 - vta)/(vt1 - vtb))
let tau_out_ns = 10/ln((vo1 - voa)/(vo1 - vob))
echo "tau_ns = $&tau_ns"
echo "tau_out_ns = $&tau_out_ns"

* compression at +-50 mV against the small-signal gain
meas tran vip find vi at=1078.5n
meas tran vop find vo at=1136.5n
meas tran vin find vi at=1219.75n
meas tran von find vo at=1277.75n
meas tran vtp find vt at=1136.5n
let compression_pct = 100*(1 - ((vop - von)/(vip - vin))/gain)
let input_mv = (vip - vin)*500
echo "input_mv = $&input_mv"
echo "compression_pct = $&compression_pct"

* residue left on the top plates one cycle after the reset of the +50 mV window
meas tran vtr find vt at=1143.95n
let reset_residue_pct = 100*abs((vtr - vt0)/(vtp - vt0))
echo "reset_residue_pct = $&reset_residue_pct"
.endc
.end
