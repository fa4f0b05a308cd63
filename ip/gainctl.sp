.subckt gainctl src vctrl range en vdd vss
* CHANNEL SEGMENTS (src - channel - mid - Cgc - vss)
* The channel sits on the src side so that Cgc and its bottom plate hide behind the off channel;
* the price is Vgs = vctrl - V(src), so conduction starts near vctrl = V(src) + Vth.
* MB: wide segment, 120 um at L 0.15 sets the maximum gain (Ron about 12 ohm at tt); drains on src.
* Wider misses the branch's off capacitance row on the extracted layout; narrower costs maximum gain.
* lvt, because its gate drive at the top of the range is only vdd - V(src): at 1.62 V and 85 C the
* standard device left the span 0.6 dB thinner
XMB src gb mid vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0.00242 nrs=0.00242
* MBL: long-channel part of the wide segment on the same gate. Halo implants raise the threshold of
* short channels, so at L 3 a square reaches a given conductance about 0.22 V of vctrl earlier, which spreads the law.
* lvt like MB, so that it still leads MB by that much
XMBL src gb mid vss sky130_fd_pr__nfet_01v8_lvt L=3 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725
* MA: narrow segment, Ron about 110 ohm at tt, for a low range of 5 dB or more
XMA src ga mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417

* DC BLOCK
* Cgc: 4 x 750 um2 = 6.1 pF, 10.7 ohm at 2.44 GHz; bottom plates (metal 3) on vss
XCgc1 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc2 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc3 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc4 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25

* MID NODE DC
* Rtie: 10 kohm holds mid at src's level, narrowest poly for the least capacitance on src
XRtie src mid vss sky130_fd_pr__res_high_po W=0.35 L=9.1
* Rbl: 100 kohm bleed keeps mid about 50 mV below src while the channel is off; the sink below keeps
* it under src once the channel conducts, so the channel's source is always mid. With mid exactly at
* src the channel swapped source and drain on solver noise and the gain stepped 0.5 dB
* drawn as 12 series units of 8.3 um, the length of the layout's resistor row
XRbl1 mid bleed1 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl2 bleed1 bleed2 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl3 bleed2 bleed3 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl4 bleed3 bleed4 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl5 bleed4 bleed5 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl6 bleed5 bleed6 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl7 bleed6 bleed7 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl8 bleed7 bleed8 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl9 bleed8 bleed9 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl10 bleed9 bleed10 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl11 bleed10 bleed11 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRbl12 bleed11 vss vss sky130_fd_pr__res_high_po W=0.35 L=8.3

* RANGE DECODE
XMinvn rangeb range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMinvp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
* transmission gates, lvt and wide: at ss_cold and 1.62 V a standard pair is nearly off near 0.95 V,
* where the high range's law sits, and the gate then settled through tens of kohm
XMtbn vctrl range gb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.74 ps=12.98 nrd=0.0725 nrs=0.0725
XMtbp vctrl rangeb gb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 ad=2.61 as=3.48 pd=26.61 ps=34.8 nrd=0.0242 nrs=0.0242
XMtan vctrl rangeb ga vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=0.87 as=1.16 pd=9.74 ps=12.98 nrd=0.0725 nrs=0.0725
XMtap vctrl range ga vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=6 ad=2.61 as=3.48 pd=26.61 ps=34.8 nrd=0.0242 nrs=0.0242

* CROSSFADE
* The leaving gate keeps its charge until the arriving gate, charged through the DAC, passes about
* the onset of its own segment; then the arriving gate discharges it. The diode lifts the
* discharging device's source so that it turns on near V(src) + Vth, as the segment does.
* xa: releases MB as MA arrives (low range)
XMxa gb ga xa1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMsa xa1 rangeb xa vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMda xa xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=25 nf=5 ad=4.35 as=4.35 pd=25.98 ps=25.98 nrd=0.0116 nrs=0.0116
* xb: releases MA as MB arrives (high range)
XMxb ga gb xb1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMsb xb1 range xb vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
XMdb xb xb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 nf=5 ad=4.35 as=4.35 pd=25.98 ps=25.98 nrd=0.0116 nrs=0.0116

* TAIL
* Each pull-down turns on through an 88 kohm, 1.25 pF delay and off at once through its series
* switch, so that it only finishes what the crossfade began and never holds the arriving gate.
* 4 units of 20 um each
XRda1 range da1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRda2 da1 da2 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRda3 da2 da3 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRda4 da3 da vss sky130_fd_pr__res_high_po W=0.35 L=20
XCda da vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMpda ga da pa vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMqa pa range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XRdb1 rangeb db1 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRdb2 db1 db2 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRdb3 db2 db3 vss sky130_fd_pr__res_high_po W=0.35 L=20
XRdb4 db3 db vss sky130_fd_pr__res_high_po W=0.35 L=20
XCdb db vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XMpdb gb db pb vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMqb pb rangeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* GATE BYPASS
* 3.7 pF beside MB's and MBL's own 1.2 pF: 7.3 pF held a 3 dB step 150-200 ns through the DAC.
* MB's gate-to-bulk capacitance falls as vctrl rises through the dead zone, and with 1.8 pF the gate
* moved enough at RF to make the gain fall by 2e-5 dB at the cold corners
XCbb1 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCbb2 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCba ga vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* SINK THAT FOLLOWS THE CHANNEL
* A conducting channel needs more DC Vds than its RF swing, since BSIM4 is not symmetric about
* Vds = 0 and a channel whose source and drain swap every cycle settles under its .ac. The sink
* rises with the wide segment's conductance and holds 4 to 8 mV at tt where the high range's law
* flattens, where the bleed alone left 1 to 3 mV; while the channel is off it stays under the
* bleed's 35 to 45 mV, and at the top of the law it carries about 40 uA.
* Mr: MBL's L and type, as a follower from src, so that q nears V(src) as the segment turns on
XMr src gb q vss sky130_fd_pr__nfet_01v8_lvt L=3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* Rq: 65 kohm, 6 uA, 7 units
XRq1 q rq1 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq2 rq1 rq2 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq3 rq2 rq3 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq4 rq3 rq4 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq5 rq4 rq5 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq6 rq5 rq6 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRq7 rq6 vss vss sky130_fd_pr__res_high_po W=0.35 L=8.3
* Rfq, Cfq: 9 ns; once Mr is in triode q carries src's RF
XRfq1 q rf1 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRfq2 rf1 rf2 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRfq3 rf2 rf3 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRfq4 rf3 rf4 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRfq5 rf4 qf vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XCfq qf vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Rgd, Cd: src without its RF, the pair's reference; 12 units, no DC
XRgd1 src rs1 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd2 rs1 rs2 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd3 rs2 rs3 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd4 rs3 rs4 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd5 rs4 rs5 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd6 rs5 rs6 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd7 rs6 rs7 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd8 rs7 rs8 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd9 rs8 rs9 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd10 rs9 rs10 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd11 rs10 rs11 vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XRgd12 rs11 gd vss sky130_fd_pr__res_high_po W=0.35 L=8.3
XCd gd vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* natives, because the tail must sit under src's 0.46 V. The pair steers the tail from vdd to mid as
* qf passes gd; Ms is 8 times Md so that mid takes most of it once the channel conducts
XMd dmd gd z vss sky130_fd_pr__nfet_05v0_nvt L=0.9 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
XMs mid qf z vss sky130_fd_pr__nfet_05v0_nvt L=0.9 W=80 nf=8 ad=11.6 as=13.05 pd=90.9 ps=102.3 nrd=0.0036 nrs=0.0036
* Rz: tail of about 40 uA
XRz z vss vss sky130_fd_pr__res_high_po W=0.35 L=3
* Msw: Md's native channel leaks about 1 uA from vdd at Vgs = 0 at ff_hot, so en cuts its drain
XMsw vdd en dmd vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends gainctl
