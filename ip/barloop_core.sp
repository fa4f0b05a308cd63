.subckt barloop_core g1 s1 d1 out vctrl range en iref vdd vss
* BLOCKS
Xm1 g1 g1_m1 s1 s1_m1 m1_paths
X1 g1_m1 s1_m1 d1 vb1 vcas vdd vss stage1
X2 d1 out src2 vb2 vdd vss2 stage2
Xsrc src2 src4 vss src_path
X3 src4 vctrl range en vdd vss gainctl
X4 iref en vb1 vcas vb2 vdd vss bias

* WIRING BETWEEN BLOCKS AND TO THE PINS
* Estimates for a core of about 300 x 250 um, 0.2 fF/um of metal 2-3 over field plus via stacks.
* They stand for nets between blocks, so they stay when a block is drawn; a drawn block's extraction
* holds only its own wiring.
Cw_g1 g1 vss 30f
Cw_s1 s1 vss 30f
Cw_d1 d1 vss 40f
Cw_out out vss 25f
Cw_vctrl vctrl vss 15f
Cw_range range vss 15f
Cw_en en vss 15f
Cw_iref iref vss 15f
* bias lines, about 150 um each
Cw_vb1 vb1 vss 30f
Cw_vcas vcas vss 30f
Cw_vb2 vb2 vss 30f
* stage 2's ground return, which also lets the power bench read stage 2's current
Rw_vss2 vss2 vss 0.5
.ends barloop_core

.subckt src_path near far vss
* src wire, about 100 um; every ohm in the src path costs about 0.11 dB of span
Rw_src near mid 0.5
Cw_src mid vss 20f
* Counted via and wire resistance inside the drawn blocks, which a capacitance-only extraction
* leaves out: stage 2, M3's source stripes to its src pin, 160 mcon and 160 via1 cuts and their
* li and metal 2, 0.27 ohm; gainctl, src pin through MB to mid and Cgc to vss, 202 mcon, 50 via1,
* 309 via2 and 306 via3 cuts with li, metal 1 to 4 and Cgc's plate contacts, 1.92 ohm. The diffusion
* contacts are left to the device model's series resistance
Rcount_src mid far 2.19
.ends src_path

.subckt m1_paths g1 g s1 s
* Counted from stage 1's drawing, since the MOS models carry no gate resistance and the extraction
* is capacitance only. Gate, 1.54 ohm: 96 fingers of 1.125 um, R_finger / 12 each, 0.31 ohm; the
* poly from the channel to the first contact row (0.08 or 0.075 um of finger and 0.115 um of bar at
* each end), 0.19 ohm; 536 poly contacts, 0.28 ohm; 254 mcons and the li, 0.05 ohm; the two metal-1
* straps of 0.62 um, fed at both ends of the row, 0.44 ohm; the stacks at the ends (45 and 55
* via1, 36 via2 and 36 via3 cuts each, half the current each), 0.14 ohm; the metal-4 tabs, the
* Cdc sheets and 21904 mimcc cuts, 0.13 ohm
Rcount_g g1 g 1.54
* s1, 0.34 ohm: 49 source stripes, each 3 mcons, 2 via1 cuts and 10 squares of metal 2, 0.13 ohm;
* 468 via2 cuts under the source bus, 0.01 ohm; the metal-3 plane, Cex's bottom plate and the pin
* strip, about 4 squares fed along the bus, 0.20 ohm
Rcount_s s1 s 0.34
.ends m1_paths
