* gainctl -- Barloop gain control: a triode nfet_01v8 channel in series with a MIM DC block, shunting
* stage 2's degeneration resistor Rs at RF. Channel open: minimum gain; channel near a short:
* maximum gain. The gate is split into a narrow segment MA and a wide segment MB; `range` selects
* which one vctrl drives, the other's gate is held at vss. Hand-written.
*
* Ports
*   src    stage 2's M3 source / top of Rs (DC about 0.45-0.60 V over the corners)
*   vctrl  gain control, 0..vdd, from a 10 kohm AGC DAC; draws no DC (charges gates only)
*   range  CMOS level: 1 = high range (vctrl drives MB: Gmin to Gmax),
*                      0 = low range (vctrl drives MA: Gmin to a middle gain, gentler dB per volt)
*   vdd vss
*
* Topology: channel on the src side, Cgc to vss (the plan's alternative), chosen by the off
* capacitance. With Cgc on src (src - Cgc - mid - channel - vss), Cgc's bottom plate (~5% of Cgc,
* 0.1 fF/um2) lands either on src or on mid, where it is in series with the large Cgc: either way
* ~0.3 pF at src for a 3-6 pF Cgc, and the span ceiling falls to ~12 dB at ff_hot, under target.
* Here (src - MA/MB - mid - Cgc - vss) the MIM and its bottom plate hide behind the off channel:
* the bottom plate (c1, metal3) sits on vss and is shorted, so no Cpar_* is carried for it.
* The price: Vgs = vctrl - V(mid) with V(mid) ~ V(src), so the channel turns on only above
* vctrl ~ V(src) + Vth (about 1.1-1.4 V), the gain curve moves with V(Rs), and the wide segment
* needs width for the low overdrive at ss (1.62 V): ss_hot sets MB's width, ff_hot still the span.
*
* DC: Rtie (10 k, src to mid) holds mid at src's level; Rbl (100 k, mid to vss) bleeds 4.6 uA so
* that mid sits a definite 45-55 mV below src with the channel off and ~50 uV below with it on. The
* channel's orientation is then fixed (drain = src): with V(mid) = V(src) exactly, the BSIM4
* channel flips source and drain on solver noise and its 40/60 charge split made 0.5 dB steps in
* the gain curve (ff_cold). DC through the channel stays under 6 uA (0.5% of stage 2's current).
* mid's time constant: (Rtie || Rbl) x Cgc = 55 ns (< 100 ns). Rtie loads Rs by 4.4%.
*
* Figures at tt (1.80 V, 27 C), 2.44 GHz -- first-cut run at tt of stand-alone block decks (named in brackets; not kept in the repository):
*   branch off (vctrl = 0): 59.7 - j705 ohm = 92 fF (+ 0.12 mS, mostly Rtie)   [fin_zb_tt.sp]
*   branch on (vctrl = vdd, high range): Z_on = 9.2 - j10.4 ohm; abs(1 + gm3 Z_on) = 1.18
*   low range on (vctrl = vdd): 111 - j30 ohm
*   Coff at src (branch 92 fF + M3 source junction 54 fF + Rs 3 fF) = 148 fF without wire,
*   over the 110 fF budget; the span still meets its target because gm3 x Rs = 8.1
*   stage 2 gain span 15.1 dB (high range), overlap 8.6 dB (low range span)   [fin_tt.sp]
*
* Note for the layout step: the branch src - MB - mid - Cgc - vss is budgeted at an Ron of
* about 8-20 ohm (9.2 ohm here, tt), so a few ohms of via and wire resistance in that path cost
* ~1 dB of span. The drawn block must be extracted with the resistance of that path (or its
* counted via/wire resistance added in series in the netlist that the extracted rows simulate).
* Draw MA and MB as fingers of one row sharing the mid diffusion, drains (src) on the inner
* stripes; keep the src wire short (its capacitance adds to Coff); Cgc's metal3 plate on vss.
*
.subckt gainctl src vctrl range vdd vss
* MB, wide segment: Ron 9 ohm at tt with Vgs = vdd - V(src) (23 ohm at ss_hot); 100-200 um all
* gave the same span within 0.3 dB, 150 um the best at ss_hot. Drain (15 stripes) on src.
XMB src gb mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3 nrd=0.001933 nrs=0.001933
* MA, narrow segment: Ron ~110 ohm at tt, a low range of 8.6 dB (5.2 dB at ss_hot, the least)
XMA src ga mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417
* Cgc: 4 x (30 x 25 um) MIM = 6.1 pF, 10.7 ohm at 2.44 GHz, below Ron; top plate (c0) on mid,
* bottom plate (c1, metal3) on vss
XCgc1 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc2 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc3 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
XCgc4 mid vss sky130_fd_pr__cap_mim_m3_1 W=30 L=25
* Rtie: 10 kohm src to mid; no DC across the channel; narrowest poly for the least capacitance on src
XRtie src mid vss sky130_fd_pr__res_high_po W=0.35 L=9.1
* Rbl: 100 kohm mid to vss, fixes the channel's orientation (see above); on the AC-grounded mid
XRbl mid vss vss sky130_fd_pr__res_high_po W=0.35 L=99.6
* range inverter: minimum devices, drives only four small gates
XMinvn rangeb range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMinvp rangeb range vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
* TG to MB's gate (on when range = 1): passes 0..vdd; carries no DC, only gate charge
XMtbn vctrl range gb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMtbp vctrl rangeb gb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* TG to MA's gate (on when range = 0)
XMtan vctrl rangeb ga vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMtap vctrl range ga vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* pull-downs hold the unselected gate at vss (Vgs = -V(src): firmly off); minimum size, DC only
XMpda ga range vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XMpdb gb rangeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* gate bypass: 4 x 1.82 pF on MB's gate (~160x its Cgd), 1.82 pF on MA's; bottom plates on vss.
* The gate must be a firm AC ground: MB's gate-to-bulk capacitance falls as vctrl rises through the
* dead zone (channel off), and with only 1.82 pF on MB's gate that let src's off capacitance, and the
* gain, fall by up to 4e-5 dB over the first steps at the cold corners (non-monotonic); 7.3 pF keeps
* the curve rising. With the 10 k DAC the gates settle in ~75 ns (MB) and ~20 ns (MA).
XCbb1 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCbb2 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCbb3 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCbb4 gb vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCba ga vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends gainctl
