* noarc bootstrapped sampling of a coherent sine into the first-stage DAC

.param periods=64 cycles=31 amplitude=0.713 warmup=40
.param fsig={cycles/(periods*100n)}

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

* -1 dBFS sine, 31 cycles in 64 samples at 10 MS/s, 50 ohm a side
VIP INP_S 0 SIN(0.9 {amplitude/2} {fsig})
VIN INN_S 0 SIN(0.9 {-amplitude/2} {fsig})
RIP INP_S VINP 50
RIN INN_S VINN 50

* conversion timing at 160 MHz from P0 of each period: TOP high from N15 to N5,
* TRACK high from N15 to P6, every bit at VCM; the first sample is taken at 134.375 ns
* The first 40 samples are dropped, because the sampled gain still drifts by about 0.1%
* over the first few microseconds after the bias starts.
VTOP TOP_S 0 PULSE(0 {vddd} 96.875n 50p 50p 37.45n 100n)
VTRK TRK_S 0 PULSE(0 {vddd} 96.875n 50p 50p 40.575n 100n)
XBTOP TOP_S 0 0 VDDD VDDD TOP sky130_fd_sc_hd__buf_2
XBTRK TRK_S 0 0 VDDD VDDD TRACK sky130_fd_sc_hd__buf_2

* bootstrap and DAC with their next stages
XBSP VINP TRACK VGP VDDA 0 noarc_bootstrap
XBSN VINN TRACK VGN VDDA 0 noarc_bootstrap
XDAC VINP VINN VGP VGN TRACK TOP 0 0 0 0 0 0 0 0 0 0 TOPP TOPN VREFP VREFN VCM VDDA 0 noarc_cdac1
XCMP TOPN TOPP 0 C1P C1N VDDA 0 noarc_comparator
XBIAS 0 VBN VDDA 0 noarc_bias
* amplifier held in reset with its common-mode refresh on, so its input capacitance holds still
XAMP TOPN TOPP AOP AON VDDA VDDA VCM VBN 0 VDDA 0 noarc_resamp
CLAP AOP 0 250f
CLAN AON 0 250f

.control
set num_threads=1
save v(topp) v(topn) v(vinp) v(vinn) v(top) v(vddd)
tran 20p 10.5u 0 100p

* each sample: its instant, the input there, and the held top-plate difference 55 ns later
let vhalf = v(vddd)/2
meas tran half find vhalf at=1u
let held = v(topn) - v(topp)
let input = v(vinp) - v(vinn)
let k = 1
repeat 104
  meas tran tsample when v(top)=half fall=$&k
  let tread = tsample + 55n
  meas tran vsample find input at=tsample
  meas tran vheld find held at=tread
  echo "sample $&k $&tsample $&vsample $&vheld"
  let k = k + 1
end
.endc
.end
