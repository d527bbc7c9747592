* noarc bootstrapped sampling, tracking time constant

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

* 20 mV step at the top of the input range, 50 ohm a side
VIP INP_S 0 PWL(0 1.28 10n 1.28 10.01n 1.3)
VIN INN_S 0 PWL(0 0.52 10n 0.52 10.01n 0.5)
RIP INP_S VINP 50
RIN INN_S VINN 50

* hold for 5 ns to charge the boot capacitors, then track
VTRK TRK_S 0 PWL(0 0 5n 0 5.05n {vddd})
XBTRK TRK_S 0 0 VDDD VDDD TRACK sky130_fd_sc_hd__buf_2

* device under test with its next stages
XBSP VINP TRACK VGP VDDA 0 noarc_bootstrap
XBSN VINN TRACK VGN VDDA 0 noarc_bootstrap
XDAC VINP VINN VGP VGN TRACK VDDD 0 0 0 0 0 0 0 0 0 0 TOPP TOPN VREFP VREFN VCM VDDA 0 noarc_cdac1
XCMP TOPN TOPP 0 C1P C1N VDDA 0 noarc_comparator
XBIAS 0 VBN VDDA 0 noarc_bias
XAMP TOPN TOPP AOP AON VDDA 0 VCM VBN 0 VDDA 0 noarc_resamp
CLAP AOP 0 250f
CLAN AON 0 250f

.control
set num_threads=1
save v(xdac.b4p) v(topp) v(vgp) v(vinp)
tran 5p 14n

* charge on the 16-unit capacitor, bottom minus top
let charge = v(xdac.b4p) - v(topp)
meas tran before find charge at=9.9n
meas tran after find charge at=13.9n
let level = before + 0.632 * (after - before)
meas tran t63 when charge=level rise=1
let tau = (t63 - 10n) * 1e9
meas tran gate find v(vgp) at=13.9n
meas tran input find v(vinp) at=13.9n
let boost = gate - input
echo "tau_ns = $&tau"
echo "boost_v = $&boost"
.endc
.end
