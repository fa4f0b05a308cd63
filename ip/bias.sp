.subckt bias iref en vb1 vcas vb2 vdd vss
* ENABLE INVERTER
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* REFERENCE
* MR: nfet diode at iref, L 1 for matching; 6 uA/um keeps the pin near 0.82 V
XMR iref iref sr vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
* MSR: power-down switch in MR's source, where it has the full gate drive. In MR's drain it starved
* the reference to 17 uA at ss_cold
XMSR sr en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* MSN: 0.52 x MSR, so MN1's source sits at MR's
XMSN sn en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.08 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 nrd=0.139423 nrs=0.139423
* MN1: 0.52 x MR, trimmed to 26.0 uA at tt
XMN1 pg iref sn vss sky130_fd_pr__nfet_01v8 L=1 W=4.22 nf=2 ad=0.6119 as=1.2238 pd=4.8 ps=9.6 nrd=0.0687204 nrs=0.0687204

* PFET MIRROR
* L 0.5 at 0.65 uA/um keeps Vdsat near 0.1 V under vcas; a longer L grows too wide for the wake budget
XMP0 pc pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
* MPC: gate at vss, drops MP0's Vsd to about 0.43 V, near the outputs'
XMPC pg vss pc vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* MP1: 104 uA to the vb1 replica, 4 x MP0 less 5.5 % for its larger Vsd
XMP1 vb1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=151.2 nf=16 ad=21.924 as=24.6645 pd=155.84 ps=175.32 nrd=0.00191799 nrs=0.00191799
* MP2: 52 uA to the vcas diode
XMP2 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625
* MP3: 30 uA to the vb2 replica
XMP3 vb2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=46.15 nf=4 ad=6.69175 as=10.0376 pd=47.31 ps=70.965 nrd=0.00628386 nrs=0.00628386

* VB1: CASCODED M1 REPLICA
* M2R: M2's L and current density, gate at vcas, so that M1R's Vds equals M1's. At L 0.15 a plain
* diode replica (Vds = Vgs) set M1 31 % low
XM2R vb1 vcas x1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8.32 nf=2 ad=1.2064 as=2.4128 pd=8.9 ps=17.8 nrd=0.0348558 nrs=0.0348558
* M1R: four of M1's 1.125 um fingers at 26 uA each, drawn as separate fingers between dummies
XM1Ra x1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.125 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 nrd=0.257778 nrs=0.257778
XM1Rb x1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.125 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 nrd=0.257778 nrs=0.257778
XM1Rc x1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.125 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 nrd=0.257778 nrs=0.257778
XM1Rd x1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.125 nf=1 ad=0.32625 as=0.32625 pd=2.83 ps=2.83 nrd=0.257778 nrs=0.257778

* VCAS: M2-DENSITY DIODE OVER A POLY DROP
XM2C vcas vcas xc vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.16 nf=1 ad=1.2064 as=1.2064 pd=8.9 ps=8.9 nrd=0.0697115 nrs=0.0697115
* RC: 4.9 kohm, 0.25 V for M1's Vds; more would push vcas against vdd at ss_cold
XRC xc vss vss sky130_fd_pr__res_high_po W=1.41 L=20

* VB2: M3 REPLICA OVER RREP
* M3R: one 4 um finger of M3 at 30 uA
XM3R vb2 vb2 r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* Rrep: 10 of Rs's poly unit in series, 40 x Rs, so V(Rrep) = V(Rs); change the unit in both blocks
XRR1 r0 r1 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR4 r3 r4 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR5 r4 r5 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR6 r5 r6 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR7 r6 r7 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR8 r7 r8 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR9 r8 r9 vss sky130_fd_pr__res_high_po W=1.41 L=5.6
XRR10 r9 vss vss sky130_fd_pr__res_high_po W=1.41 L=5.6

* POWER-DOWN
XMUP pg en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMD1 vb1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMDC vcas enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMD2 vb2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends bias
