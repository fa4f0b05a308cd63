* stage1 -- Barloop first stage: inductively degenerated cascode LNA input stage. Hand-written.
*
* What it does: M1 (thin oxide) is the input transconductor, matched to 50 ohm by the off-core Lg
* and Ls with Cex padding its gate-source capacitance; M2 (5 V oxide) is the cascode that isolates
* the input from stage 2 and its gain control, and takes d1's large swing; Rd sets the Q of the d1
* tank, which Ld (off core) resonates with d1's own capacitance (no tuning MIM).
*
* Ports
*   g1    RF input, from Lg (rfin side of the match); DC-blocked by Cdc
*   s1    M1's source, to Ls (off core) to vss
*   d1    cascode drain = stage 1 output, to Ld (off core) from vdd; DC = vdd less Ld's small R drop
*   vb1   bias: gate voltage of the bias block's one-finger M1 replica (nfet_01v8 L=0.15 W=2.25 nf=1
*         at 52 uA, its Vds held at M1's by a cascode finger); no DC load here (Rb1 into caps).
*         At L = 0.15 M1's current follows its Vds (about 9 % per 0.1 V): a plain diode replica
*         (Vds = Vgs = 0.84 V) would leave M1, at 0.3 V, with 1.7 mA instead of 2.5 mA
*   vcas  cascode gate bias from the bias block (about Vgs(M2) + 0.3 V); bypassed here by Ccas
*   vdd vss  supply (1.62-1.98 V) and ground
*
* Off-core coils this core is sized for (ip/coil.sp, Q 10): Lg 8.0 nH, Ls 1.2 nH, Ld 9.8 nH.
* Lg is above the plan's 5.3 nH on purpose: with Cgs1 + Cex = 0.74 pF (Lg 4.8 nH) M1's 2.5 mA (gm
* 24 mS) gave only ~18 dB to d1 and 3.8 dB stage NF in a first-cut run (0.28 pF load); Cgs1 + Cex =
* 0.38 pF raises gm / (w Ct) and gives 20.8 dB and 2.75 dB, although Lg's own loss grows to ~1 dB.
*
* DC operating point at tt (1.80 V, 27 C), vb1 from a one-finger M1 replica at an ideal 52 uA with
* its Vds held at M1's by a one-finger cascode (as ip/bias.sp draws it), vcas = 1.40 V (ideal):
*   vb1 = g = 0.878 V, s1 = 4.5 mV, x (M1 drain) = 0.294 V, d1 = 1.765 V (Ld's 15 ohm drops 37 mV)
*   I(M1) = I(M2) = 2.45 mA; M1 gm 24.2 mS, Vgs 0.871 V, Vds 0.283 V, Vdsat 0.125 V;
*   M2 gm 16.4 mS (+ gmb 3.4 mS), Vgs 1.104 V, Vds 1.467 V, Vdsat 0.18 V
* Key figures at tt, 2.40-2.48 GHz, from a stand-alone block deck, not kept in the repository (d1 loaded by
* stage 2, its gain-control branch at maximum gain as an ideal stand-in, 150 fF, pin-wire estimates):
*   S11 <= -27.3 dB; gain to d1 from the available source voltage 20.8 dB at 2.44 GHz (>= 20.7 dB
*   in band); d1 tank Q 1.37; NF with noise taken at d1 2.75 dB (alone: M1 1.41, Lg 0.98, Rd 0.41,
*   M2 0.21 (positive: the saturated 5 V cascode is sane), Rb1 0.15, Ls 0.10, Ld 0.10 dB).
* These figures are from a first-cut run at tt; they are not signed off.
*
.subckt stage1 g1 s1 d1 vb1 vcas vdd vss
* Cdc: 4 x (30 x 30 um) MIM = 7.3 pF in series with the 0.38 pF gate, 19x larger so it costs ~5%
* of the series capacitance; bottom plates (c1) on g1, where Lg's match absorbs their parasitic
XCdc1 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc2 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc3 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCdc4 g g1 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* estimate: removed once the block is drawn (4 metal3 plates to substrate: 12.4 aF/um2, 41 aF/um)
Cpar_dc g1 vss 65f
* Rb1: 7.6 kohm (head 0.41k + 22 squares): x Cdc = 55 ns (<= 70 ns wake budget), and its noise
* current into the 0.38 pF gate costs ~0.15 dB of NF; narrow 0.69 um poly keeps it short
XRb1 vb1 g vss sky130_fd_pr__res_high_po W=0.69 L=15
* M1: 48 fingers of the bias replica's 2.25 um finger -> 48 x 52 uA = 2.5 mA, gm 24 mS (gm/Id 10);
* L = 0.15 for the highest wT; Cgg ~ 0.085 pF, the rest of the gate capacitance is Cex
XM1 x g s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=108 nf=48 ad=15.66 as=16.3125 pd=121.92 ps=127 nrd=0.002685 nrs=0.002685
* Cex: 12 x 12 um MIM = 0.30 pF gate to source: Cgs1 + Cex = 0.38 pF, so Re(Zin) = gm Ls / Ct
* reaches 50 ohm with Ls 1.2 nH and the series resonance needs Lg 8 nH; bottom plate on s1
XCex g s1 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
* estimate: removed once the block is drawn (Cex's metal3 plate to substrate)
Cpar_ex s1 vss 4f
* M2: 5 V cascode, 40 fingers of 5 um at L 0.5 (12.5 uA/um, the bias block's vcas finger density):
* d1 swings ~0.9 V peak at -10 dBm in and 1.98 V supply (up to 2.8 V), beyond a thin oxide. 200 um
* keeps vcas at ss_cold (-20 C) at 1.49 V with M1 at 0.28 V Vds, and the cascode pole gm2/Cx
* (~20 mS over ~0.2 pF) near 15 GHz
XM2 d1 vcas x vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145
* Rd: 351 ohm shunt d1 to vdd (no DC: Ld holds d1 at vdd): with Ld's loss and stage 2's input it
* loads the d1 tank (~0.43 pF) to Q 1.37 at tt and <= 1.50 at the ss corners (poly sheet +14 %),
* so the tank's corner detuning costs tenths of a dB; widest poly (5.73 um) for low mismatch
XRd d1 vdd vss sky130_fd_pr__res_high_po W=5.73 L=4.9
* Ccas: 30 x 30 um MIM = 1.8 pF vcas bypass: 36 ohm at 2.44 GHz against M2's gate; charged by the
* bias block's ~25 uA over 1.4 V in 100 ns (<= 200 ns wake budget)
XCcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends stage1
