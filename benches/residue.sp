* noarc first-stage residue against the charge-only prediction

.param vin=0 b4=1 b3=0 b2=0 b1=0 b0=0

* supplies and references through their source impedance
VDDA VDDA_S 0 {vdd}
RDDA VDDA_S VDDA 0.5
VDDD VDDD 0 {vddd}
VRP VREFP_S 0 1.3
RRP VREFP_S VREFP 5
VRN VREFN_S 0 0.5
RRN VREFN_S VREFN 5
VCMS VCM_S 0 0.9
RCM VCM_S VCM 5

* differential DC input, 50 ohm a side
VIP INP_S 0 {0.9 + vin/2}
VIN INN_S 0 {0.9 - vin/2}
RIP INP_S VINP 50
RIN INN_S VINN 50

* sampling with TRACK half a cycle after TOP, then the forced code applied at 24 ns
VTOP TOP_S 0 PWL(0 {vddd} 20n {vddd} 20.05n 0)
VTRK TRK_S 0 PWL(0 0 2n 0 2.05n {vddd} 23.125n {vddd} 23.175n 0)
VU4 U4_S 0 PWL(0 0 24n 0 24.05n {b4*vddd})
VU3 U3_S 0 PWL(0 0 24n 0 24.05n {b3*vddd})
VU2 U2_S 0 PWL(0 0 24n 0 24.05n {b2*vddd})
VU1 U1_S 0 PWL(0 0 24n 0 24.05n {b1*vddd})
VU0 U0_S 0 PWL(0 0 24n 0 24.05n {b0*vddd})
VD4 D4_S 0 PWL(0 0 24n 0 24.05n {(1-b4)*vddd})
VD3 D3_S 0 PWL(0 0 24n 0 24.05n {(1-b3)*vddd})
VD2 D2_S 0 PWL(0 0 24n 0 24.05n {(1-b2)*vddd})
VD1 D1_S 0 PWL(0 0 24n 0 24.05n {(1-b1)*vddd})
VD0 D0_S 0 PWL(0 0 24n 0 24.05n {(1-b0)*vddd})
XBTOP TOP_S 0 0 VDDD VDDD TOP sky130_fd_sc_hd__buf_2
XBTRK TRK_S 0 0 VDDD VDDD TRACK sky130_fd_sc_hd__buf_2
XBU4 U4_S 0 0 VDDD VDDD UP4 sky130_fd_sc_hd__buf_2
XBU3 U3_S 0 0 VDDD VDDD UP3 sky130_fd_sc_hd__buf_2
XBU2 U2_S 0 0 VDDD VDDD UP2 sky130_fd_sc_hd__buf_2
XBU1 U1_S 0 0 VDDD VDDD UP1 sky130_fd_sc_hd__buf_2
XBU0 U0_S 0 0 VDDD VDDD UP0 sky130_fd_sc_hd__buf_2
XBD4 D4_S 0 0 VDDD VDDD DN4 sky130_fd_sc_hd__buf_2
XBD3 D3_S 0 0 VDDD VDDD DN3 sky130_fd_sc_hd__buf_2
XBD2 D2_S 0 0 VDDD VDDD DN2 sky130_fd_sc_hd__buf_2
XBD1 D1_S 0 0 VDDD VDDD DN1 sky130_fd_sc_hd__buf_2
XBD0 D0_S 0 0 VDDD VDDD DN0 sky130_fd_sc_hd__buf_2

* first stage with comparator 1 and the amplifier in reset
XBSP VINP TRACK VGP VDDA 0 noarc_bootstrap
XBSN VINN TRACK VGN VDDA 0 noarc_bootstrap
XDAC VINP VINN VGP VGN TRACK TOP UP4 UP3 UP2 UP1 UP0 DN4 DN3 DN2 DN1 DN0 TOPP TOPN VREFP VREFN VCM VDDA 0 noarc_cdac1
XCMP TOPN TOPP 0 C1P C1N VDDA 0 noarc_comparator
XBIAS 0 VBN VDDA 0 noarc_bias
XAMP TOPN TOPP AOP AON VDDA 0 VCM VBN 0 VDDA 0 noarc_resamp
CLAP AOP 0 250f
CLAN AON 0 250f

.control
set num_threads=1
save v(topp) v(topn)

* reference pair near mid-scale for the attenuation
let levels = vector(11)
let levels[0] = -0.0125
let levels[1] = 0.0125
let levels[2] = -0.79
let levels[3] = -0.6
let levels[4] = -0.4
let levels[5] = -0.2
let levels[6] = 0.2
let levels[7] = 0.4
let levels[8] = 0.6
let levels[9] = 0.79
let levels[10] = 0.3
let measured = vector(11)
let expected = vector(11)

let i = 0
repeat 11
  let v = levels[i]
  let code = floor((v + 0.8) / 0.05)
  let b4v = floor(code / 16) % 2
  let b3v = floor(code / 8) % 2
  let b2v = floor(code / 4) % 2
  let b1v = floor(code / 2) % 2
  let b0v = code % 2
  alterparam vin = $&v
  alterparam b4 = $&b4v
  alterparam b3 = $&b3v
  alterparam b2 = $&b2v
  alterparam b1 = $&b1v
  alterparam b0 = $&b0v
  reset
  tran 0.1n 34n
  let rdiff = v(topn) - v(topp)
  meas tran rtop find rdiff at=33.5n
  let measured[i] = rtop
  let expected[i] = v - 0.8 * ((2*b4v-1)*16 + (2*b3v-1)*8 + (2*b2v-1)*4 + (2*b1v-1)*2 + (2*b0v-1)) / 32
  destroy all
  let i = i + 1
end

* attenuation from the mid-scale pair, then the worst deviation
let alpha = (measured[1] - measured[0]) / (expected[1] - expected[0])
let offset = measured[0] - alpha * expected[0]
let error = abs(measured - alpha * expected - offset) / (alpha * 1.5625e-3)
let worst = vecmax(error)
echo "alpha = $&alpha"
echo "residue_error_lsb = $&worst"
.endc
.end
