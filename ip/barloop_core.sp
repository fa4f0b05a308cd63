* barloop_core -- the Barloop chip: the four blocks and the estimated wiring between them and to the pins.
* Hand-written.
* Ports: g1 (gate pin, to Lg), s1 (source pin, to Ls), d1 (drain pin, to Ld), out (to the mixer), vctrl,
* range, en (CMOS, 1 = on / high range), iref (50 uA sourced into the pin), vdd, vss.
*
* Estimated wiring. Capacitances are to vss: about 0.2 fF/um of metal 2-3 over field plus the via
* stacks, for the lengths that a floor plan of the core (~300 x 250 um) gives. They stand for the nets
* BETWEEN blocks and to the pins, so they stay when a block is drawn (its extraction holds only the wiring
* inside it); only estimates of wiring inside a block go when that block is drawn.
* Resistances are the estimated series resistance of two wires whose resistance matters: the src wire
* from stage 2 to the gain-control branch (its on-path is budgeted at 8-20 ohm, so an ohm is ~0.1 dB of
* span) and stage 2's ground return (which also lets the power bench read stage 2's current).
.subckt barloop_core g1 s1 d1 out vctrl range en iref vdd vss
X1 g1 s1 d1 vb1 vcas vdd vss stage1
X2 d1 out src2 vb2 vdd vss2 stage2
X3 src3 vctrl range vdd vss gainctl
X4 iref en vb1 vcas vb2 vdd vss bias
* pin nets: short runs from the pads' landing to the blocks
Cw_g1 g1 vss 30f
Cw_s1 s1 vss 30f
Cw_d1 d1 vss 40f
Cw_out out vss 25f
Cw_vctrl vctrl vss 15f
Cw_range range vss 15f
Cw_en en vss 15f
Cw_iref iref vss 15f
* inter-block nets: bias lines ~150 um each; the src wire ~100 um (about 20 fF)
Cw_vb1 vb1 vss 30f
Cw_vcas vcas vss 30f
Cw_vb2 vb2 vss 30f
Cw_src src3 vss 20f
Rw_src src2 src3 0.5
Rw_vss2 vss2 vss 0.5
.ends barloop_core
