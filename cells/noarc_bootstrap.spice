* noarc bootstrapped gate driver

.subckt noarc_bootstrap VIN TRACK VG VDDA VSSA

* hold phase drive
XMIP TRACKB TRACK VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN TRACKB TRACK VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* boot capacitor
* 0.5 pF against about 50 fF on VG keeps the boost near 1.6 V (1.60 V in the bootstrap bench at typical)
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* recharge top plate to VDDA while VG is low; n-well rides on TOP
XMCHG TOP VG VDDA TOP sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* discharge bottom plate in hold
XMBOT BOT TRACKB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plate to the input while tracking
XMIN2B BOT VG VIN VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top plate onto VG, gate QG one supply below TOP
XMT2G VG QG TOP TOP sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQH QG VG TOP TOP sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* QG kick at the start of tracking, then QG follows BOT
XMQK QG TRACK BOT VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMQF QG VG BOT VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VG discharge, cascoded so no pair sees more than VDDA
XMGC VG VDDA GMID VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGD GMID TRACKB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load of VG to the six switches
CWVG VG VSSA 5f
.ends noarc_bootstrap
