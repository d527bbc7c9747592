* noarc bias start-up from power-down release, loaded by the residue amplifier

* supplies and references through their source impedance
VDDA VDDA_S 0 {vdd}
VBIA VDDA_S VDDA_B 0
VAMP VDDA_S VDDA_A 0
RDDA VDDA_A VDDA 0.5
VDDD VDDD 0 {vddd}
VCMS VCM_S 0 0.9
RCM VCM_S VCM 5

* PD released at 300 ns; RST held and CMFB pulsed every cycle as in the wake-up wait
VPD PD_S 0 PWL(0 {vddd} 300n {vddd} 300.05n 0)
VCMFB CMFB_S 0 PULSE(0 {vddd} 300n 50p 50p 3.075n 6.25n)
XBPD PD_S 0 0 VDDD VDDD PD sky130_fd_sc_hd__buf_2
XBCM CMFB_S 0 0 VDDD VDDD CMFB sky130_fd_sc_hd__buf_2
XBHI VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2

* bias on its own supply branch, amplifier on VBN with its top plates at VCM
XBIAS PD VBN VDDA_B 0 noarc_bias
XAMP INP INN OUTP OUTN HIGH CMFB VCM VBN PD VDDA 0 noarc_resamp
RIP VCM INP 50
RIN VCM INN 50
CWP OUTP 0 10f
CWN OUTN 0 10f

* replica of one amplifier load across VDDA - VCM, for the current the bias must give
VREF VDDA_S LOADTOP 0
XLOAD LOADTOP VCM_S 0 sky130_fd_pr__res_high_po w=0.69 l=20.6

.control
set num_threads=1
* Gear integration: the trapezoidal rule leaves slowly decaying false bulk currents
* in the kit PMOS after a gate step, which read as supply current.
option method=gear
save v(pd) v(vbn) i(vbia) i(vamp) v(vdda_s) i(vref)
tran 50p 1300n 0 100p

* power-down current and the settled current
meas tran ipd avg i(vbia) from=200n to=290n
meas tran iapd avg i(vamp) from=200n to=290n
meas tran ifin avg i(vbia) from=1100n to=1300n
meas tran vsup avg v(vdda_s) from=1100n to=1300n
meas tran vbnf avg v(vbn) from=1100n to=1300n
let pd_current_na = ipd*1e9
let bias_current_ua = ifin*1e6
let bias_power_uw = ifin*vsup*1e6
let amp_pd_current_na = iapd*1e9
echo "pd_current_na = $&pd_current_na"
echo "amp_pd_current_na = $&amp_pd_current_na"
echo "bias_current_ua = $&bias_current_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "vbn_v = $&vbnf"

* nominal current: the tail needs 2 (VDDA - VCM) / R of its loads, 18 times the
* 10 uA output branch, and the two core branches add as much again
meas tran iload avg i(vref) from=1100n to=1300n
let nominal_ua = 2/9 * abs(iload) * 1e6
let nominal_ratio = bias_current_ua / nominal_ua
echo "nominal_ua = $&nominal_ua"
echo "nominal_ratio = $&nominal_ratio"

* start-up to a 2% band
.include $ROOT/benches/measure/bias.inc
.endc
.end
