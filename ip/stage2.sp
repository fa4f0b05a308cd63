* stage2 -- Barloop second stage: resistor-loaded common source with a degeneration resistor Rs
* that the gain-control branch (ip/gainctl.sp) shunts at RF. Hand-written.
*
* Ports
*   in   RF input, stage 1's drain node d1 (DC near vdd through Ld); AC-coupled by Cc
*   out  RF output to the mixer (150 fF) ; DC about vdd - 1.2 mA x RL
*   src  M3's source, the top of Rs; gainctl's src pin sits here (keep this net short: its
*        capacitance to vss sets minimum gain, review finding D1)
*   vb2  bias from the bias block: gate of a one-finger M3 replica (nfet_01v8 L=0.15 W=4 nf=1) whose
*        source resistor Rrep is 10 series units of Rs's poly unit, carrying 30 uA
*   vdd vss  supply
*
* Bias by replica: M3 is 40 replica fingers and Rs is 4 replica units in parallel (Rrep/40), so
* M3 carries 40 x 30 uA = 1.2 mA and V(Rs) equals the replica's drop 30 uA x Rrep. Poly unit:
* res_high_po W=1.41 L_u=6.5 (325 ohm/sq body + ~221 ohm head = 1776 ohm at tt). V(Rs) follows the
* poly sheet: 0.48 V at ff_hot (res low), 0.60 V at ss_hot (res high). With gm/Id >= 14 at every
* corner, gm3 x Rs >= 6.8 (target 6.5), the ceiling of the gain span.
*
* Cc's bottom plate (c1, metal3) is on `in`: its ~16 fF to substrate (Cpar_cc below) loads stage 1's
* tank, which Ld resonates, instead of dividing the signal at M3's gate.
*
* DC operating point at tt (1.80 V, 27 C), first-cut run of a stand-alone block deck (fin_tt.sp, not kept in the repository)
* (with ip/gainctl.sp, vb2 from the ideal 30 uA replica, 200 ohm source, 150 fF + 20 fF load):
*   vb2 = g3 = 1.345 V, src = 0.523 V, out = 1.138 V, I(M3) = 1.18 mA (I(vdd) incl. replica 1.21 mA)
*   M3: gm = 18.4 mS, gmb = 2.1 mS, gm/Id = 15.5, Vds = 0.61 V (Vdsat 0.08 V), gm3 x Rs = 8.1
* Key figures at tt, 2.44 GHz, first-cut run at tt of the same deck, gain v(out)/v(in):
*   maximum +8.4 dB (high range, vctrl = vdd), minimum -6.7 dB (vctrl = 0): span 15.1 dB;
*   low range top +1.9 dB (overlap 8.6 dB). See ip/gainctl.sp for the branch figures.
*   Load on in (with an earlier 90 fF estimate of Cpar_cc, 16 fF now): 0.17 mS + 199 fF at minimum
*   gain, 1.02 mS + 308 fF at maximum (Miller through M3's Cgd): stage 1's tank sees its Q and tuning move with the gain setting.
* These figures are from a first-cut block run at tt; the whole amplifier's figures at every corner
* are in README.md, from the signoff run named there.
*
.subckt stage2 in out src vb2 vdd vss
* Cc: 30 x 30 um MIM (1.82 pF), 7-16x M3's effective input capacitance (0.12-0.25 pF over the
* gain range), so the coupling loses 0.5-1.1 dB; the largest single MIM the generator draws. c0 (top) on the gate, c1 (bottom plate) on in.
XCc g3 in sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* estimate: removed once the block is drawn (Cc's metal3 plate to substrate: 12.4 aF/um2 x 900 um2
* + 41 aF/um x 120 um, on in)
Cpar_cc in vss 16f
* Rb2: 15 kohm feeds vb2 to the gate; x (Cc + Cin) = 32 ns, far above 2.44 GHz's reactances
XRb2 vb2 g3 vss sky130_fd_pr__res_high_po W=0.35 L=14.1
* M3: 40 fingers of the replica's W=4 L=0.15 (ratio 40 to the bias replica): 1.2 mA at 7.5 uA/um,
* moderate inversion, gm/Id 14-19 over the corners
XM3 out g3 src vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2 nrd=0.001812 nrs=0.001812
* Rs: 4 poly units in parallel (= Rrep/40, 444 ohm at tt), so V(Rs) copies the replica's 30 uA x Rrep
XRs1 src vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRs2 src vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRs3 src vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
XRs4 src vss vss sky130_fd_pr__res_high_po W=1.41 L=6.5
* RL: 560 ohm, widest poly width for 1.2 mA; leaves M3 0.26 V of Vds at ss_hot (Vdsat 0.10 V)
XRL vdd out vss sky130_fd_pr__res_high_po W=5.73 L=8.6
.ends stage2
