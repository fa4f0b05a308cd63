.subckt stage1 g1 s1 d1 vb1 vcas vdd vss
* INPUT DC BLOCK AND GATE BIAS
* Cdc: 4 x 900 um2 = 7.3 pF, 19x the 0.38 pF gate; bottom plates on g1, where the match absorbs them
XCdc1 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc2 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc3 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc4 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* Rb1: 7.6 kohm, 55 ns with Cdc; its noise costs about 0.15 dB
XRb1 vb1 g vss sky130_fd_pr__res_high_po W=0.69 L=15

* INPUT DEVICE
* M1: 96 fingers of the bias replica's 1.125 um finger, 2.5 mA; L 0.15 for the highest fT
XM1 x g s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=108 nf=96 ad=15.66 as=15.98625 pd=135.84 ps=138.67 nrd=0.002685 nrs=0.002685
* Cex: 0.17 pF, beside 20 fF of drawn g-s1 wiring. Less Cex lowers NF and raises stage 1's gain,
* which costs IIP3 at minimum gain; Ld gives that gain back (ip/barloop.sp)
XCex g s1 sky130_fd_pr__cap_mim_m3_1 W=9 L=9

* CASCODE AND TANK
* M2: 5 V cascode, since d1 swings to 2.8 V at -10 dBm in; 200 um keeps vcas within reach at ss_cold
XM2 d1 vcas x vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145
* Rd: 265 ohm shunt sets the d1 tank's Q and stage 1's gain; widest poly for matching. It was 351 ohm
* until the cascoded stage 2 stopped loading d1, when a -40 dBm tone then compressed M3 by 0.35 dB
XRd d1 vdd vss sky130_fd_pr__res_high_po W=5.73 L=3.4
* Ccas: 1.8 pF vcas bypass, 36 ohm at 2.44 GHz
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends stage1
