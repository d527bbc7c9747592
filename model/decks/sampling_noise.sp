* noarc sampled noise of the first stage, track phase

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

* input at mid-scale through 50 ohm a side; VIP is the noise reference
VIP INP_S 0 DC 0.9 AC 1
VIN INN_S 0 DC 0.9
RIP INP_S VINP 50
RIN INN_S VINN 50

* The bench holds the boosted gates at VIN + VDDA, the level the bootstrap gives
* while tracking, because its boot capacitor has no DC path for the operating point.
* The bootstrap only drives gates, so it adds no noise to the sampled charge.
VGP VGP VINP {vdd}
VGN VGN VINN {vdd}

* track phase: TRACK and TOP high, every bit at VCM
XBHI VDDD 0 0 VDDD VDDD HIGH sky130_fd_sc_hd__buf_2
XBLO 0 0 0 VDDD VDDD LOW sky130_fd_sc_hd__buf_2
XDAC VINP VINN VGP VGN HIGH HIGH LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW TOPP TOPN VREFP VREFN VCM VDDA 0 noarc_cdac1
XCMP TOPN TOPP LOW C1P C1N VDDA 0 noarc_comparator
XBIAS LOW VBN VDDA 0 noarc_bias
XAMP TOPN TOPP AOP AON HIGH HIGH VCM VBN LOW VDDA 0 noarc_resamp
CLAP AOP 0 250f
CLAN AON 0 250f

* sampled charge over the side's capacitance: top plate less the unit-weighted bottom plates
BQP QP 0 V = v(topp) - (16*v(xdac.b4p) + 8*v(xdac.b3p) + 4*v(xdac.b2p) + 2*v(xdac.b1p) + v(xdac.b0p) + v(xdac.btp))/32
BQN QN 0 V = v(topn) - (16*v(xdac.b4n) + 8*v(xdac.b3n) + 4*v(xdac.b2n) + 2*v(xdac.b1n) + v(xdac.b0n) + v(xdac.btn))/32

.control
set num_threads=1
* KLU gives wrong noise here
option sparse
noise v(qp, qn) VIP dec 20 1e3 1e12 1
setplot noise2
let sampling_noise_uv = onoise_total * 1e6
echo "sampling_noise_uv = $&sampling_noise_uv"
.endc
.end
