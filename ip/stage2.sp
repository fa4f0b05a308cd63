.subckt stage2 in out src vb2 vdd vss
* COUPLING AND GATE BIAS
* Cc: largest single MIM, 7-16x M3's input capacitance over the gain range; bottom plate on in,
* where stage 1's tank absorbs its parasitic
XCc g3 in sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* Rb2: 15 kohm, 32 ns with Cc
XRb2 vb2 g3 vss sky130_fd_pr__res_high_po W=0.35 L=14.1

* CASCODED COMMON SOURCE
* M3: 40 fingers of the bias replica's 4 um finger, 1.2 mA in moderate inversion
XM3 x3 g3 src vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 nrd=0.001812 nrs=0.001812
* M4: cascode, 40 fingers of 6 um, lvt. M3's own output resistance (about 0.9 kohm at L 0.15)
* shunted RL at maximum gain only and cost 1.7 dB of span; the cascode lifts it by gm4 ro4.
* Its gate is at vdd, so x3 = vdd - Vgs4: lvt and the wider finger lower Vgs4 to 0.74 V at ss_hot,
* which gives M3 0.25 V over Vdsat at 1.62 V. 8 um fingers cost 0.04 dB of NF in x3's capacitance
XM4 out vg4 x3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=240 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.18 nrd=0.001208 nrs=0.001208
* cascode gate at vdd through an RC filter (1.9 kohm, 0.8 pF: 1.5 ns)
XRg4 vdd vg4 vss sky130_fd_pr__res_high_po W=0.35 L=3
XCg4 vg4 vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* RL: 385 ohm, widest poly for 1.2 mA. out is mostly capacitive (175 fF of load and wire), so
* RL below 455 ohm costs only about 0.3 dB of gain and gives M4 0.12 V over Vdsat at ff_hot
XRL vdd out vss sky130_fd_pr__res_high_po W=5.73 L=5.5

* DEGENERATION
* Rs: 4 poly units in parallel = Rrep / 40, so V(Rs) copies the replica's 30 uA x Rrep: 390 ohm,
* 0.46 V at tt. V(Rs) follows the poly sheet and sets M3's headroom at res high (0.51 V at ss_hot)
XRs1 src vss vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRs2 src vss vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRs3 src vss vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRs4 src vss vss sky130_fd_pr__res_high_po W=1.41 L=5.6
.ends stage2
