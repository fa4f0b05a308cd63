* bias -- Barloop bias: current mirrors from iref to vb1, vcas and vb2, with power-down on en.
* Hand-written. SKY130 (sky130A) kit devices only; no model .lib/.include here.
*
* Ports: iref  50 uA sourced INTO the pin by the bench/radio reference (keeps driving in power-down)
*        en    CMOS enable, 1 = on (decoded here by a transistor inverter)
*        vb1   stage-1 M1 gate bias (RC load: Rb1 >= 4.5 kohm into Cdc ~7 pF; no DC)
*        vcas  stage-1 cascode M2 gate bias (gate + ~2-4 pF bypass MIM; no DC)
*        vb2   stage-2 M3 gate bias (Rb2 10-20 kohm into Cc + M3 gate; no DC)
*        vdd, vss
* Rrep (XRR1-10) is 10 units in series of stage 2's Rs poly unit (res_high_po W=1.41 L=6.5; Rs is 4 in
*        parallel), so V(Rrep) at 30 uA equals V(Rs) at 40 x 30 uA: change the unit in both files together.
*
* How it works. iref feeds the reference diode MR, whose source is switched to vss by MSR (en).
* MN1 (source switch MSN, same Ron x I) copies iref x 0.52 into the pfet diode MP0. MP0's drain sits
* below a series pfet MPC (gate at vss) so that its Vsd (0.43 V at tt) is near the outputs' Vsd; the
* pfet outputs MP1, MP2, MP3 then source 104, 52 and 30 uA with little channel-length error.
*  - vb1: cascoded replica of M1. M1R (2 fingers of M1's 2.25 um finger, 52 uA each) under M2R (M2's
*    L and its 12.5 uA/um) with M2R's gate at vcas and M1R's gate taken from M2R's drain. M1R's Vds
*    then equals M1's Vds (vcas - Vgs2): essential, because at L = 0.15 the current of M1's finger
*    falls from 52 to 36 uA when its Vds drops from 0.84 V (a plain diode) to 0.3 V.
*  - vcas: an M2-density diode M2C (52 uA in 4.16 um) over a poly drop RC of ~0.25 V, so
*    vcas = Vgs2 + 0.25 V and M1 keeps Vds - Vdsat >= 0.10 V at every corner.
*  - vb2: M3R, one 4 um finger of M3, diode-connected over Rrep (10 Rs units in series), at 30 uA.
*  - en low: MSR/MSN open the reference (the iref pin floats to the reference's supply and draws
*    ~0), MUP pulls the pfet gates to vdd, MD1/MDC/MD2 hold vb1, vcas and vb2 at vss. Each
*    leakage path then holds one off device: a small nfet switch (MSR, MSN, MIN) or a pfet mirror
*    device (|Vth| ~1 V); the block leaks 0.45 nA at ff_hot, so no further stacking was needed.
* No self-biased loop: the mirror is fed from iref, so no start-up circuit.
*
* DC operating point, tt 1.80 V 27 C, loaded by stand-ins of stage 1 (48 x 2.25 um M1 as one nf=48
* instance, 40 x 5 um 5 V cascode, Ls, Rb1 4.5k, Cdc 7p, vcas 4p) and stage 2 (40 x 4 um M3 over
* 4 parallel Rs units of L_u 6.5, RL 500 ohm), in a stand-alone block deck (op_tt.sp; block decks are not kept in the repository):
*   iref 0.823 V, pg 0.751 V, pc 1.370 V, vb1 0.882 V, x1 0.234 V, vcas 1.370 V, xc 0.254 V,
*   vb2 1.341 V, r0 (top of Rrep) 0.529 V, enb 0 V.
*   currents: iref 49.6 uA, MP0 branch 26.0 uA, vb1 replica 104.6 uA (52.3 uA per finger),
*   vcas branch 52.0 uA, vb2 replica 29.8 uA; block total including iref 262 uA (budget 300 uA).
*   stand-in M1 2.49 mA (0.99 x 48 x the replica finger), stand-in M3 1.18 mA (0.99 x 40 x 29.8 uA).
* Key figures, from a first-cut run at tt unless a corner is named (stand-alone block decks, named as run; not kept in the repository):
*   wake-up, en's 50 % to the last exit from +-1 %: vb1 0.20 us, vcas 0.21 us, vb2 0.26 us, M1 gate
*   0.26 us, M3 gate 0.29 us (wake_tt.sp); ss_cold 0.20/0.22/0.26/0.26/0.29 us (wake_ss_cold.sp).
*   power-down, ff_hot, mean of the last 200 ns of 1 us with en low (pd_ff_hot.sp): this block
*   0.22 nA (vdd) + 0.22 nA (iref pin); with the stand-in stages' leakage 14.9 nA in all.
*   vcas at ss_cold 1.458 V (vdd - 0.16 V); M1 Vds - Vdsat >= 0.106 V at all five corners (op_*.sp).
*   mismatch (tt_mm, 20 seeds, mc_tt.sp): sigma of M1's current 6.6 %, of M3's 2.3 %, of vcas 14 mV.
*   in the whole amplifier (ip/barloop.sp with the stage1/stage2/gainctl files of this run):
*   tt M1 2.48 mA, M3 1.18 mA (real_op_tt.sp); ss_cold wake-up vb1 0.20, vcas 0.13, vb2 0.37,
*   M1 gate 0.38, M3 gate 0.42 us (real_wake_ss_cold.sp); ff_hot power-down 52 nA (real_pd_ff_hot.sp).
* Kit note: the kit scales the corner Vth shift with a device's total W, so a one-instance M1
*   (W=108 nf=48) and this W=4.5 replica part at ss/ff: M1 at -3..+1 % of 24 x the replica there.
*
.subckt bias iref en vb1 vcas vb2 vdd vss
*
* --- en inverter: drives only small pull-down gates, minimum-size devices are fast enough
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
*
* --- reference: nfet diode at iref; L = 1 for matching and low CLM; 6 uA/um keeps the pin near 0.82 V
XMR iref iref sr vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
* series switch in MR's source (gate en, full 1.62 V drive even at ss_cold; a drain-side nfet switch
* starved the reference to 17 uA there): ~8 mV at 50 uA; off, it opens the iref pin
XMSR sr en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* MN1's matching switch: W x 0.52 like MN1, so both sources sit at the same ~11 mV
XMSN sn en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.08 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 nrd=0.139423 nrs=0.139423
* MN1 = 0.52 x MR (W 4.22 trimmed from 4.16 for 26.0 uA at tt); its drain (pg ~0.75 V) near MR's 0.82 V
XMN1 pg iref sn vss sky130_fd_pr__nfet_01v8 L=1 W=4.22 nf=2 ad=0.6119 as=1.2238 pd=4.8 ps=9.6 nrd=0.0687204 nrs=0.0687204
*
* --- pfet mirror: L = 0.5 and 0.65 uA/um keep Vdsat ~0.1 V (vcas sits 0.16 V under vdd at ss_cold);
* sky130's pfet Vth ~1.0 V makes a longer L too wide (gate charge slows wake-up)
XMP0 pc pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
* MPC: gate at vss, narrow so its Vsg (~1.37 V) leaves MP0 at Vsd ~0.43 V, close to MP2/MP3's Vsd
XMPC pg vss pc vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* MP1 -> vb1 replica, 104 uA: 4 x MP0 less 5.5 % for its larger Vsd (0.91 V vs 0.43 V at tt)
XMP1 vb1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=151.2 nf=16 ad=21.924 as=24.6645 pd=155.84 ps=175.32 nrd=0.00191799 nrs=0.00191799
* MP2 -> vcas diode, 52 uA = 2 x MP0 (same Vsd as MP0 at tt); 52 uA charges the 4 pF bypass in ~110 ns
XMP2 vcas pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625
* MP3 -> vb2 replica, 30 uA = 30/26 x MP0
XMP3 vb2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=46.15 nf=4 ad=6.69175 as=10.0376 pd=47.31 ps=70.965 nrd=0.00628386 nrs=0.00628386
*
* --- vb1: cascoded M1 replica, 2 fingers at 52 uA each (gate voltage of M1's finger at 52 uA;
* two fingers rather than one halve the replica's share of M1's mismatch: sigma 7.8 % -> 6.6 %)
* M2R: M2's L = 0.5 at M2's 12.5 uA/um (104 uA in 2 x 4.16 um), gate at vcas; Vds ~0.64 V > Vdsat 0.2 V
XM2R vb1 vcas x1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8.32 nf=2 ad=1.2064 as=2.4128 pd=8.9 ps=17.8 nrd=0.0348558 nrs=0.0348558
* M1R: 2 fingers of M1's finger (W 2.25, L 0.15); Vds = x1 = vcas - Vgs(M2R) ~ M1's Vds
XM1R x1 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 nrd=0.0644444 nrs=0.0644444
*
* --- vcas: M2-density diode over a poly drop
* M2C: 52 uA in 4.16 um = M2's 12.5 uA/um, L = 0.5 like M2, so Vgs(M2C) = Vgs(M2)
XM2C vcas vcas xc vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4.16 nf=1 ad=1.2064 as=1.2064 pd=8.9 ps=8.9 nrd=0.0697115 nrs=0.0697115
* RC: ~4.9 kohm, 0.25 V at 52 uA = M1's Vds (Vdsat 0.10-0.15 V plus >= 0.11 V margin at every corner),
* low enough that vcas <= vdd - 0.16 V at ss_cold
XRC xc vss vss sky130_fd_pr__res_high_po W=1.41 L=20
*
* --- vb2: M3 replica over Rrep
* M3R: one 4 um finger of M3 (L 0.15) at 30 uA; its Vds (0.81 V) is near M3's (0.71 V) and the
* degeneration divides the CLM error by 1 + gm Rrep
XM3R vb2 vb2 r0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* Rrep: 10 units of Rs's poly unit in series (Rs = 4 in parallel): Rrep = 40 Rs, so V(Rrep) = V(Rs)
XRR1 r0 r1 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR2 r1 r2 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR3 r2 r3 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR4 r3 r4 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR5 r4 r5 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR6 r5 r6 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR7 r6 r7 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR8 r7 r8 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR9 r8 r9 vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRR10 r9 vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
*
* --- power-down: pull-up on the pfet gates, pull-downs on the three outputs (small: they only
* discharge gate/bypass capacitance; on-state leakage is nA against the 30-104 uA branches)
XMUP pg en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMD1 vb1 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMDC vcas enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMD2 vb2 enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends bias
