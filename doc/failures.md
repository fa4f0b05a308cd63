# Design failures met, with cause and fix

Each entry is a failure seen in a simulation while Barloop was designed: what failed, why, and what
changed. "Block run" means a stand-alone ngspice deck of one block with ideal stand-ins for its
neighbours (not kept in the repository); "signoff" means a run of `signoff` on signoff/barloop.toml.

## Stage 1
1. **A plain diode replica set M1 31% low.** Block run, tt: M1 carried 1.7 mA, not 2.5 mA, and stage-1
   gain fell under 20 dB. Cause: at L = 0.15 um a finger's current falls from 52 uA at the replica's
   Vds (= Vgs, 0.84 V) to 36 uA at M1's 0.3 V. Fix: the vb1 replica's drain is held at M1's voltage by
   a 5 V cascode finger at M2's current density (ip/bias.sp, XM2R over XM1R).
2. **The plan's input network gave too little gain and too much noise.** Block run, tt: with
   Cgs1 + Cex = 0.74 pF and Lg 4.8 nH, about 18 dB to d1 and 3.8 dB stage NF. Cause: M1's gm at 2.5 mA
   (24 mS) over that capacitance gives too small a wT / w0. Fix: Cex 0.30 pF (Cgs1 + Cex = 0.38 pF),
   Ls 1.2 nH, Lg 8.0 nH; 20.8 dB and 2.75 dB, at the cost of Lg's own loss (~1 dB of stage NF).
3. **Cdc's series effect was missing from the plan's Lg.** Block run: the resonance sat low. Cause:
   7.3 pF in series with 0.38 pF takes ~5% off the series capacitance. Fix: Lg tuned by simulation.
4. **d1 tank Q 1.59 at ss_hot.** Block run: over the 1.5 budget. Cause: the high-resistance corner
   raises the 385 ohm shunt by 14%. Fix: Rd 350 ohm (Q 1.37 at tt, 1.50 at ss_hot).

## Stage 2 and the gain control
5. **The plan's default branch (Cgc on src, channel to vss) capped the span near 10-12 dB at ff_hot.**
   Block run (first-order ceiling and simulation): the MIM's bottom plate landed on src (or on mid in
   series with the large Cgc), about 0.2-0.3 pF at src with the branch off. Cause: that estimate used
   0.1 fF/um2 for the MIM's bottom plate, about five times the kit's metal-3-to-substrate figure
   (12.4 aF/um2 + 41 aF/um, which stage 1's estimates use); with the kit's figure the default
   topology was not re-tried. Fix taken: the plan's alternative, channel on the src side and Cgc to
   vss, so the MIM and its plate hide behind the off channel (off branch 92 fF at tt). Cost: a dead
   zone below vctrl ~ V(src) + Vth. Stage 2's own Cpar_cc was cut from 90 fF to the kit's 16 fF.
6. **0.5 dB non-monotonic steps at ff_cold near vctrl = 1 V.** Block run. Cause: with mid exactly at
   src's DC level the BSIM4 channel swapped source and drain on solver noise, and its uneven charge
   split moved the branch capacitance. Fix: Rbl (100 kohm, mid to vss) holds mid 45-55 mV below src
   with the channel off, so the channel's orientation is fixed.
7. **Gain fell by up to 1.9e-5 dB per step over the first steps of the high range at the cold
   corners.** signoff run of signoff/barloop.toml (gain bench): gain_monotonic read -1.86e-5 dB at
   ff_cold and was also negative at ss_cold. Cause: in the dead zone the channel is off, and as vctrl
   rises MB's gate-to-bulk capacitance falls; with only 1.82 pF bypassing MB's gate the gate node was
   not a firm AC ground, so src's off capacitance, and the gain, fell slightly before conduction
   began (a test with 0.45, 1.8 and 7.3 pF on the gate showed the dip shrink and vanish). Fix: MB's
   gate bypass 4 x 1.82 pF = 7.3 pF, MA's 1.82 pF; smallest step then +1.3e-7 dB at ff_cold and
   +8.4e-8 dB at ss_cold (`signoff sim ... gain --corner ff_cold|ss_cold`).
8. **Stage 2's input load moves with the gain setting.** Block run: through M3's Cgd (Miller) the
   load on d1 changes by about 0.85 mS and 110 fF from minimum to maximum gain, which detunes and
   damps stage 1's tank and costs ~1.5 dB of span into a 250 ohm tank. Not fixed: in the whole
   amplifier the span still meets its row at every corner (the least is ss_hot, see README); a
   cascode on M3 is the fix if a later corner or the extracted layout needs it.

## Bias
9. **The reference starved at ss_cold.** Block run: 17 uA instead of 50 uA, iref pin at 1.73 V.
   Cause: an nfet power-down switch in the drain of the reference diode had too little gate drive at
   1.62 V. Fix: the switches sit in the sources of the reference diode MR and of MN1.
10. **The pfet mirror had no headroom under vcas.** Block run: at L = 1 um the mirror ran at Vdsat
   0.25 V because the kit's pfet |Vth| is about 1.0 V. Fix: L = 0.5 um at 0.65 uA/um.
11. **Channel-length modulation put the pfet outputs ~6% off.** Block run. Fix: MPC in series with
   the mirror's diode (its Vsd near the outputs') and width trims on MP1 and MN1.
12. **A one-finger M1 replica gave sigma(M1 current) 7.8%.** Block run, tt_mm, 20 seeds: enough to
   threaten the 9 mW budget for every mismatch sample. Fix: two replica fingers at 52 uA each
   (6.6%), with the cascode finger doubled to match.

## Measurement code
13. **The envelope read low on a pure tone.** Unit test (tests/test_envelope.py): removing each
   cycle's straight-line trend before the DFT also removed part of the tone (a sine and a ramp are not
   orthogonal over one cycle), about -2 dB; resampling by linear interpolation then cost 0.017 dB.
   Fix: one least-squares fit per cycle of a line plus a cosine and a sine, on the simulator's samples.

## Corners closed with margin
14. **The gain span had too little margin for the layout.** signoff run at 3a27070: 13.12 dB at ss_hot
   and 12.91 dB in the function row, against 13.5 dB wanted before drawing. Cause: M3's own output
   resistance. At L 0.15 and 1.2 mA its gds is 1.1 mS (about 0.9 kohm, scratch .op at the five
   corners), which shunts RL at maximum gain, where the degeneration is shorted, and hardly at minimum
   gain, where it is multiplied by 1 + gm3 Zs; that took about 1.7 dB off the span. Stage 1's Miller
   loading, the first suspect, moved the gain to d1 by only 0.3-0.4 dB between the two ends. Fix: a
   cascode M4 of M3's size with its gate at vdd through an RC filter, and RL cut from 560 to 455 ohm
   for M4's headroom; span 14.81 dB at ss_hot and 16.2 dB at tt in the gain bench
   (`signoff sim signoff/barloop.toml gain`), maximum gain 26.4 dB at ss_hot.
15. **The wake bench failed at maximum gain once the cascode was in.** `make` at tt: t_us = 3 (the
   whole record), because the settled envelope read 0.43 dB under the .ac gain, over the 0.3 dB check.
   Cause: the envelope measurement, not the circuit. Its per-cycle fit of a line and one tone lets a
   second harmonic leak into the fundamental through the line (a 10 % second harmonic read 0.2 dB
   high or low with its phase), and the -40 dBm tone's output carries more second harmonic with the
   higher gain. A Fourier analysis of the same transient gave 0.18 dB of compression. Fix: the fit
   holds the second and third harmonics too (measure/envelope.py) and needs 16 samples a cycle; a test
   plants harmonics at three phases.

## Gain law
16. **The high range's law was nearly a step (54 dB/V peak, 0.34 V window at tt).** One bounded
   attempt to spread it: a long-channel part of the wide segment on the same gate. In sky130 the halo
   implants raise the threshold of short channels, so a square at L 3 reaches a given conductance
   about 0.22 V of vctrl earlier than one at L 0.15 (scratch .dc of one device at tt). Splits tried at
   tt, ss_hot and ff_hot in a scratch copy of the gain bench: L 0.5, 1, 1.5, 2, 3 and 4 for 15-50 um,
   with MB from 100 to 150 um. Kept: MB 130 um at L 0.15 and MBL 40 um at L 3. At tt the window grew
   from 0.36 to 0.60 V and the peak slope fell from 59 to 31 dB/V; the span cost 0.3 dB against the
   cascoded design without it (15.98 against 16.24 dB at tt, 14.53 against 14.81 at ss_hot), and every
   locked row stays better than in the first cut. A 50 um part at L 4 made a 0.003 dB dip at ss_hot,
   so the long part was kept shorter and narrower. The cold corners keep the steepest law (40.4 dB/V
   at ff_cold and 36 dB/V at ss_cold in that scratch run), so the project's stretch row of 40 dB/V is
   still missed by a hair at ff_cold.

## Layout
17. **Stage 2's src coupled 46 fF to x3.** `signoff extract signoff/stage2.toml stage2`, first
   drawing. Cause: with M3 stacked on M4, full-length stripe metal ran src beside x3 along every
   finger. Fix: the stripe vias and metal cover only part of each stripe, src at one end and x3 at the
   other; src to x3 fell to 13.5 fF, of which about 10 fF is the generator's own full-length li.
18. **The extracted vb1 replica carried 9 % more current than its schematic.** `signoff run
   signoff/bias.toml`, extracted against schematic .op at tt. Cause: Magic extracts the drawn M1R as
   two one-finger devices, and the kit models two W 2.25 nf 1 instances differently from one W 4.5
   nf 2 instance (112.3 against 102.7 uA at the same bias). Fix: the schematic carries the two
   fingers as separate instances, as drawn; M1's current at tt moved by -1.8 %.
19. **The gain branch's off capacitance misses its block row.** `signoff run signoff/gainctl.toml`:
   coff_ff 163.1 fF at ss_hot against 150 fF (the schematic's 131 fF plus the 15 fF layout budget).
   Cause: the drawn wiring adds 9 fF, within the budget, but the generated MB's own contact stripes
   add about 20 fF that the device model does not hold (src and mid stripes alternate across every
   0.15 um gate, each with full-length li), and the generator's contacted stripes make the src
   diffusion 21.45 um2 against the schematic's 18.85. Attempt 1: stripe metal on 70 % of the
   stripe, 163.1 fF. Attempt 2: stripe metal on half the stripe, 159.2 fF and 1.8 ohm more series
   resistance, not kept. Attempt 3, kept: MB's top gate pads and the gb strap over them removed (the
   fingers joined by a poly strip along the bottom), MBL's src contacts on its top 1 um only, the src
   bus laid on MB's stripe vias, stripe metal on 60 %: 157.4 fF, src's extracted capacitance 22.9 fF
   against 28.7, counted path resistance 1.78 ohm. Shortening MB's diffusion contacts to 2.6 um a
   side met the row (147.8 fF) but sends the current along 120 ohm/sq diffusion, about 8 ohm that
   neither the model nor the count sees, so it was not kept. Attempt 4, kept: MB narrowed from 130 um
   (nf 26) to 120 um (nf 24 of 5 um), drawn 0.48 um west so that its end stripe stays on MBL's
   (`signoff run signoff/gainctl.toml`): coff_ff 149.9 fF at ss_hot, ron_ohm 19.0 ohm (17.6 before),
   src's extracted wiring 21.7 fF against 22.9, counted path resistance 1.92 ohm. The whole amplifier
   at ss_hot gained span, 13.13 dB against 13.05, and function, 12.99 dB against 12.91 (`signoff sim
   signoff/barloop.toml gain|func`, extracted). The row is met with 0.1 fF to spare, and ron_ohm with
   1 ohm, so MB's width is bounded from both sides.
20. **With the extracted blocks the wake bench failed at ss_cold.** signoff run in a copy of the tree
   with stage 2, gainctl and bias extracted: t_us = 3, because the settled envelope at maximum gain
   sat 0.35 dB under the .ac gain (ss_hot 0.29 dB), over the 0.3 dB check. Cause: the -40 dBm tone
   compresses M3. With the cascode, stage 2 no longer loads d1 through M3's Miller capacitance, stage 1's
   gain rose by about 1.4 dB, and M3's gate swings about 28 mV at ss_cold, where its gm/Id is highest;
   Rs holds M3's mean current, so the fundamental compresses. About 0.05 dB of the difference is the
   10 ps step (a 5 ps step read 0.25 dB but took 19 minutes a corner). Fix: Rd cut from 351 to 265 ohm,
   which takes 1.8 dB off stage 1's gain; the difference is 0.25 dB at ss_cold and 0.22 dB at ss_hot,
   and NF at ss_hot rose from 3.95 to 4.17 dB (`signoff sim signoff/barloop.toml wake|noise`,
   extracted blocks).

## Crossings
21. **The low range is not monotonic at one crossing.** `make crossings` at 91c2788: at ss, 1.62 V,
   -20 C with res and cap low (schematic) the gain falls by 7.9e-6 dB from vctrl = 0 to 0.05 V in the
   low range, then rises; the first crossings run, before Rd was cut and M1R split, read +6.3e-7 dB
   there. Doubling MA's gate bypass (-7.85e-6 dB) or taking MA off src (-8.9e-6 dB) did not remove
   it (scratch gain runs), so the cause is still open. At 6bae205, with MB narrowed to 120 um
   (entry 19), `make crossings` reads +7.1e-7 dB there and the row holds at every crossing. The cause
   was not found, so a dip of this size can come back with any change to the branch.

## Model
22. **A constant stage-1 gain left 0.6 dB of model error.** Whole-amplifier .ac at tt with d1 probed:
   stage 1's gain to d1 moved from 19.48 to 20.10 dB over the high range, because stage 2's input
   admittance follows 1 / (1 + gm3 Zs) and loads stage 1's tank. Fix: stage 1 enters the model as a
   Norton source at d1 (tb/model_stage1.sp), loaded by Yin2 = Y0 + Y1 A2 / A0 from stage 2's own run.
   The two block runs put together read the whole amplifier within 0.03 dB.
23. **A lumped channel law missed the high range by 0.26 dB.** Fit of the law to the block runs at tt:
   with MB and MBL each a conductance beta f / (1 + theta f), the fit pinned MBL's theta at its bound
   and left a shoulder near vctrl = 1.2 V. Cause: MBL (40 um at L 3 um) is a distributed RC line at
   2.44 GHz, its channel's 1.4 pF of gate capacitance against about 100 ohm when on. Fix: MBL enters as
   g gamma coth(gamma); the high range's largest error fell from 0.26 to 0.22 dB at the table's points
   and from 0.21 to 0.18 dB between them, with MBL's
   fitted channel capacitance at 1.38 pF, near its drawn 120 um2 of gate.
24. **The model bench's own ngspice runs drew 9 % more supply current than the sign-off's.**
   tb/power.sp run by model/spice.py at tt: 4.126 mA into vdd against 3.783 mA from `signoff sim`,
   with the same deck and cells. Cause: the kit's models need ngspice's HSPICE compatibility, which
   signoff sets in its own start-up file. Fix: model/spice.py writes a .spiceinit with `set
   ngbehavior=hsa` into each run folder and points ngspice at it.

## Linearity
25. **IIP3 at minimum gain misses its stretch figure at the slow corners.** Model bench of the sign-off
   run at 6bae205: -17.1 dBm at ss_cold and -16.6 dBm at ss_hot against the stretch row's -10 dBm,
   -8.1 to -8.6 dBm at the other corners. A scratch compression run at ss_cold, low range, vctrl = 0
   (tb/compress.sp with d1 and src probed, extracted blocks) put stage 1's 1 dB point at d1 near
   -14 dBm, while out had lost 1 dB by -25 dBm and src followed it, so stage 2 compresses first.
   Cause: at 1.62 V M3 keeps 0.094 V of Vds over Vdsat at ss_cold (0.078 V at ss_hot, headroom bench
   of `make crossings`), while at -25 dBm src swings 0.115 V with the gate, so M3 leaves saturation on
   every peak; at tt the margin is 0.32 V. Mended by the re-split of stage 2 (28 to 32): the stretch
   row reads -9.71 dBm at worst (ss_hot) in the signoff run at 13ca5c3.
26. **Range-decode switches stand over 1.98 V at ff_cold.** `make stress` at 6bae205 (schematic):
   at ff_cold and -10 dBm, in the high range at vctrl = vdd, MB's gate pull-down XMpdb reads Vds
   1.998 V and the gate switch XMtbp Vgs 1.997 V, 18 mV over the thin oxide's 1.98 V; at -45 dBm the
   excess is 0.4 mV. Cause: at ff_cold the supply is itself 1.98 V and vctrl may reach it, so MB's
   gate and both devices stand at the rating before any signal, and the RF ripple on MB's gate
   (bypassed by 7.3 pF), which grows with the input level, rides on top. A larger bypass only scales the ripple
   down, so no size removes the excess while vctrl reaches vdd at the highest supply. Not mended;
   listed in signoff/pending with its figure.

## Run time
27. **CI passed signoff's 30 minute limit on the wake bench.** Fresh-clone `.ci/run` at 709e38e with
   HOME empty: 2380 s and SIGNOFF FAIL, every corner's wake run (both settings of the high range, 3 us
   each at a 10 ps step, in one run) over 30 minutes; on a quieter machine 1704 s, each wake run 19
   minutes, 172 CPU-minutes in all, and the Makefile stopped at the first failing configuration.
   Cause: two long transients in one run per corner, each three times the row's 2 us, and func's 2 us
   at the same step. Fix: the wake deck runs one setting a run (the second setting under the project's
   row wake_min_gain, `at = {ctl = 0}`), its record ends 2.01 us after en's 50 % crossing, the tone is
   -50 dBm, and the step is 20 ps; func takes 1.7 us at 20 ps; the model bench runs its block decks
   four side by side; `make signoff` runs every configuration. The step came from the settled gap
   between the envelope and the .ac gain at maximum gain (`signoff sim` of deck variants at 709e38e
   plus these edits, one run each):

   | step, tone | ss_cold gap (dB) | ss_hot gap (dB) | one run (s, 8 side by side) |
   |---|---|---|---|
   | 10 ps, -40 dBm (the old bench) | 0.248 | 0.222 | 273 |
   | 10 ps, -50 dBm | 0.075 | 0.081 | 235 |
   | 15 ps, -50 dBm | 0.101 | 0.109 | 182 |
   | 20 ps, -40 dBm | 0.291 | 0.291 | 162 |
   | 20 ps, -50 dBm (chosen) | 0.139 | 0.149 | 139 |
   | 25 ps, -50 dBm | 0.187 | 0.201 | 124 |

   The gap grows about as the step squared above a floor of 0.054 dB; at -40 dBm the tone itself
   compresses the settled gain by a further 0.17 dB at ss_cold. At vctrl = 0 and 20 ps the gap is
   0.017 dB at ss_cold and 0.021 dB at ss_hot. A first func timing with phases of 0.4 us read the
   maximum gain 0.09 dB high at ss_hot: after the wake the gain overshoots by 0.15 dB and settles with
   a tail of about 100 ns, so the first phase now runs to 0.9 us.

## Stage 2 headroom
These runs are `signoff sim` of the gain and noise benches and of a scratch operating-point deck on
the schematic netlists, at ss_cold, ss_hot, ff_hot, tt and the crossing fs, 1.62 V, 85 C, res low
(fs_hot_lv_rlow), each design variant on the tree of a538fd2 with the edits named. At 1.62 V the
stack is vdd = V(RL) + Vds4 + Vds3 + V(Rs), and M4's gate is at vdd, so x3 = vdd - Vgs4; before these
edits M3 kept 0.078 V over Vdsat at ss_hot and M4 0.178 V, V(Rs) 0.556 V and V(RL) 0.59 V.

28. **An lvt cascode alone squeezed M4.** M4 made nfet_01v8_lvt at its old size: M3 rose to 0.170 V
   over Vdsat at ss_hot but M4 fell to 0.056 V, and with 8 um fingers to -0.04 V at sf, 1.62 V,
   85 C, res high. Cause: the lower Vgs4 lifts x3 while out stays where RL puts it, and the lvt
   device's Vdsat is 0.02 V higher. Fix: RL shortened from 7 to 5.5 um (455 to 385 ohm); out is
   mostly capacitive (175 fF of mixer and wire against RL), so the gain fell only 0.23 dB at tt.
29. **An 8 um cascode finger cost NF and gain.** lvt M4 of 40 x 8 um: Vgs4 0.72 V at ss_hot, but NF
   4.219 dB at ss_hot against 4.179 dB with 4 um fingers, and the maximum gain 2.0 dB lower at tt.
   Cause: x3's and out's junction and gate capacitance. Fix: 6 um fingers, Vgs4 0.74 V.
30. **A wider M3 lowered the span.** M3 and its replica finger at 6 um instead of 4 um, same current:
   gm3 up 9 %, but the span fell from 12.89 to 12.57 dB at fs_hot_lv_rlow and from 13.84 to 13.59 dB
   at ss_hot. Cause: M3's larger source junction on src raises the minimum gain more than gm3 lifts
   the maximum. Not taken.
31. **Less stage-2 current for headroom cost span and NF.** The replica's current 7 to 10 % lower
   (MP3 narrower), Rs unchanged or longer: M3 0.25 to 0.26 V at ss_hot, but the span fell 0.1 dB
   at ss_hot and 0.2 to 0.3 dB at fs_hot_lv_rlow, and NF rose to 4.229 dB at ss_hot. Cause: the
   maximum gain follows gm3, and stage 2's noise rises as its current falls. Fix: the current stays,
   and Rs and Rrep are both drawn of 5.6 um units instead of 6.5 um, so V(Rs) falls 10 % (0.507 V at
   ss_hot); with the 6 um lvt cascode M3 keeps 0.259 V at ss_hot and 0.266 V at ss_cold, and NF at
   ss_hot is 4.164 dB.
32. **With M3's headroom restored the span lost 0.3 dB at ss_hot.** Signoff run at the design of 28
   to 31: span 12.88 dB at ss_hot (13.12 before), the worst NF 4.142 dB. Cause: M3 near triode had
   been lowering the minimum gain at the slow corners; in saturation its output resistance is higher
   at every setting, and the minimum gain rose more than the maximum. Fix: MB and MBL, the wide
   segment, made lvt, since MB's gate drive at the top of the range is only vdd - V(src): span 14.43
   dB at ss_hot and 12.93 dB at fs_hot_lv_rlow on the schematic (13.78 and 12.52 without). MB alone
   as lvt narrowed the high range's window to 0.474 V at ss_cold (stretch row law_window_high, at
   least 0.5 V), as MB then overtook MBL's early conduction; with both lvt the window is 0.585 V at
   worst. Signoff run at 13ca5c3: span 13.53 dB at ss_hot, NF 4.124 dB, model IIP3 at minimum gain
   -9.71 dBm at ss_hot.

33. **The span misses its 12.5 dB target at one crossing.** `make crossings` at 13ca5c3 on the
   extracted blocks: 12.28 dB at fs, 1.62 V, 85 C, res and cap low (fs_hot_lv_rlow), against the
   design target of 12.5 dB at every crossing (the locked row's 12 dB holds); 12.97 dB at the next
   thinnest case, fs, 1.98 V, 85 C, res low. Cause: with the sheet low, V(Rs) is 0.39 V and gm3 Rs
   5.6, and at 1.62 V and 85 C MB's gate drive, vdd - V(src), is at its least. Attempts, each a
   `signoff sim` of the gain bench at that crossing on the schematic (12.52 dB with the design of
   31): MB and MBL lvt, kept, 12.93 dB (12.13 to 12.28 dB extracted); MB widened from 120 to 130 or
   140 um, 12.90 and 12.87 dB, as its junction on src raises the minimum gain more than its lower
   resistance lifts the maximum; on the design of 28, stage 2's current 8 % higher, 13.10 against
   12.89 dB, but M3 loses 0.04 V at ss_hot; M3 of 6 um fingers, 12.57 against 12.89 dB (30). Not mended: the remaining lever is a stage-2
   bias that holds V(Rs) against the poly sheet, a new reference in the bias block; listed in
   signoff/pending with its figure.

## Gain-control interface

34. **A 3 dB vctrl step took up to 570 ns to settle.** Steps bench (tb/steps.sp) on the extracted
   blocks at f16c9fe: at tt and ss_cold none of the three steps settled within its 350 ns window, and
   at every corner at least one did not. Causes: the standard 1 um and 2 um transmission gates are nearly off near
   0.95 V at ss_cold and 1.62 V (38 kohm read off the gate's charging current even with the pair
   widened eight times), and MB's gate held 7.3 pF of MIM besides MB's and MBL's own 1.2 pF through
   the DAC's 10 kohm. Fix: lvt gates (nfet 8 um, pfet 24 um at L 0.35), and the MIM halved to 3.65 pF;
   the gain bench on the extracted blocks keeps the monotonic row with it (4.7e-7 dB at ss_cold,
   1.1e-6 dB at ff_cold, the corners where 1.8 pF failed). Slowest step 163 ns at ss_hot (signoff
   run at 956201b).
35. **The range change dipped by the overlap.** Steps bench at f16c9fe, extracted: -7.0 dB at tt,
   -5.5 ss_cold, -4.1 ss_hot, -9.8 ff_cold, -6.2 ff_hot. Cause: the leaving gate was pulled down at
   once while the arriving one charged through the DAC to its segment's onset. Attempts, on the
   schematic with the range change alone:
   - The leaving gate's pull-down turned on through an RC (22 to 88 kohm, 0.45 pF): -4.0 to -9.0 dB.
     MA's arrival through the DAC took 20-40 ns at ff_cold and 70-120 ns at ss_cold, so no fixed delay
     fits both.
   - Each arriving gate discharges the leaving one through its own device over a diode, which lifts
     the device's source so that it turns on near the arriving segment's onset, with weak pull-downs:
     +0.8 dB at tt, -1.1 ss_cold, -2.2 ff_cold; the weak pull-down let the leaving gate drift, the two
     stacks fought each other, and with both weaker the operating point at ss_cold did not converge.
   - The stacks enabled by the range through a series switch; the pull-downs turned on through 88
     kohm and 1.25 pF and off at once through a series switch; the arriving gate's transmission gate
     widened like the other: -0.38 dB at tt, +1.41 ss_cold, +1.60 ss_hot, -0.93 ff_cold, -0.60 ff_hot,
     settled to 0.5 dB within 111 ns (kept). Diode widths from 4 to 60 um, stack widths from 5 to 40
     um, lvt or standard for either device, and a switch four times wider trade ss against ff and
     leave the worst at 1.1 to 1.5 dB.
   Signoff run at 956201b, extracted: +1.62 dB at ss_hot, +1.40 ss_cold, -1.31 ff_cold, -0.94
   ff_hot, -0.43 tt. What remains: the stack
   turns on at two thresholds, its diode's and its own, where the segment turns on at V(src) plus one,
   so the stack is late at ss and early at ff by 0.1 to 0.2 V of the arriving gate. Not mended: an
   onset reference that carries V(src) needs a net from the bias block's Rrep replica that can take
   the discharge current without moving vb2; listed in signoff/pending.
36. **The tran settles up to 0.53 dB under the .ac in the middle of the high range's law.** The wake
   bench moved to the middle of the high range read the whole record at tt (schematic), because its
   settled envelope sat 0.38 dB under the .ac against measure/envelope.py's 0.3 dB; the steps bench
   showed 0.35 dB at vctrl 1.15 V at tt and 0.53 dB at ss_hot. Held at that vctrl from t = 0, the gap
   is the same at 10 ps as at 20 ps and with the old transmission gates; its cause in the models was
   not found. Fix, in the measurements: the wake's tolerance is 0.6 dB, and the steps bench calls an
   event settled when the envelope moved less than 0.1 dB between its window's last two 50 ns and
   stays within 1 dB of the .ac.

## Stage 1 drawn
37. **The drawn input missed NF by 0.2 to 0.5 dB.** Signoff sim of noise and s11 with stage 1 first
   extracted (layout/stage1.tcl at 6f1c5c9 before the retune, Cex 12 x 12 um, Lg 8.0 nH, Rcount_g
   2.24 ohm): NF 3.73 dB at tt against nf_typical's 3.5 dB and 4.94 dB at ss_hot against 4.5 dB,
   S11 -13.3 dB at tt. Cause: the drawn gate adds about 58 fF (g to s1 23 fF, g to x 16 fF, g to vss
   19 fF; taken out of the noise deck one at a time they cost 0.14, 0.16 and 0.08 dB at tt), and the
   counted gate path 2.24 ohm more; the match had been tuned around the schematic's Cex. Fix: Cex and
   Lg retuned on the extraction by a sweep of the noise and .ac at tt and ss_hot (Cex 8 to 13 um,
   Lg 5.5 to 9.1 nH). Smaller Cex lowers NF and raises stage 1's gain, which at minimum gain lowers
   IIP3: 10 x 10 um with 7.5 nH gave 4.10 dB at ss_hot but -10.04 dBm at ss_hot against the -10 dBm
   stretch row (model bench); 11 x 11 um with 7.0 nH gave 4.28 dB and -9.51 dBm. Taken first: 10.5 x
   10.5 um with Lg 7.2 nH (signoff run at 6f1c5c9: NF 3.24 dB at tt, 4.18 dB at ss_hot, IIP3 -9.78
   dBm); retuned again with Ld in 41.
38. **The gate path counted 2.24 ohm against 2.0 ohm with M1's 2.25 um fingers.** First drawing, 48
   fingers of 2.25 um, both ends joined by poly bars with three rows of poly contacts: 1.87 ohm
   counted as the plan's estimate counts (fingers at R/12, contacts, wiring), but the poly between
   the channel and the first contact row, 0.075 um of finger and 0.115 um of bar at each end, adds
   0.37 ohm, and the fingers alone are 1.26 ohm, so no number of contacts brings the path under 2.0
   ohm. Fix: 96 fingers of 1.125 um, the bias replica's M1 fingers with them (four of 1.125 um
   instead of two of 2.25 um); the gate path counts 1.54 ohm with two contact rows, which take less
   gate capacitance than three, and straps fed from both ends of the row instead of a metal-4 plane
   over it. The longer poly bars put g at 33.5 fF to vss against 18.9 fF; g to s1 and g to x fell to
   19.6 and 14.4 fF. NF at ss_hot went from 4.19 to 4.23 dB (signoff sim, extracted).
39. **A narrower replica finger alone ran M1 18 % hot.** Signoff sim of the power bench at tt with the
   bias replica on 1.125 um fingers and stage 1 still on 2.25 um: stage 1 drew 2.88 mA against 2.45
   mA: the 1.125 um finger carries less current at a given Vgs, so vb1 rose 21 mV. The replica and M1
   keep one finger, so the two changed together: stage 1 then draws 2.43 mA (signoff run at 134f153,
   power bench at tt).
40. **CI took 1304 s with stage 1 extracted.** Fresh-clone `.ci/run` at 134f153: 138 CPU-minutes
   against 81 at ecdd943, and func at ff_cold alone 500 s. Cause: Magic writes one instance per
   finger, and stage 1's 96 + 40 fingers (with the dummies 138 transistors, against 2 instances of
   the schematic) brought the core to 359 transistor instances; ngspice evaluates each every step.
   Fix: the sign-off simulates each block's extraction with the parallel fingers of a transistor
   merged into one instance with m and mult set to their number (tools/merge_fingers.py, `make
   extracted`), which leaves 107 instances and every capacitor as extracted. The whole barloop
   sign-off then took 149 s and 15 CPU-minutes on the working tree of 134f153; every corner figure
   agrees with the unmerged run within 0.008 dB (S11 at ss_cold) and 0.07 of K, and the mismatch
   samples, which draw once a transistor instead of once a finger, have the same spread (maximum
   gain: standard deviation 0.356 against 0.352 dB; power 0.50 against 0.41 mW over 30 samples).
41. **The drawn stage 1 left the span 0.05 dB over 12 dB at one crossing.** `make crossings` on the
   tree of 9b07814 (Cex 10.5 um, Lg 7.2 nH, Ld 9.8 nH): gain span 12.05 dB at fs, 1.62 V, 85 C, res
   low (12.28 dB at 13ca5c3 with stage 1 schematic), and NF 4.37 dB there. Cause: the drawn d1 adds
   about 44 fF (to x, vcas and vss) beside the core's 40 fF estimate, which detunes the d1 tank, and
   the retune of 37 had spent the minimum-gain IIP3 margin on NF. Fix: Ld, Cex and Lg retuned together
   on the extraction (candidates run on the noise, gain, s11 and model benches at tt, ss_cold, ss_hot,
   ff_cold and that crossing). At Cex 10.5 um, Ld 9.2 nH against 9.8 nH gave 0.13 dB more span there
   and 0.36 dB more IIP3 at ss_cold, for 0.29 dB less maximum gain at ss_hot; the IIP3 won back then
   paid for a smaller Cex. Kept: Cex 9 x 9 um, Lg 7.95 nH, Ld 8.4 nH: span 12.34 dB and NF 4.28 dB at
   that crossing, NF 4.07 dB at ss_hot, IIP3 -9.51 dBm at ss_cold, S11 -13.0 dB at ff_cold (from
   -13.8), maximum gain 24.09 dB at ss_hot (from 24.32).

## Gain law with a signal
42. **The gain law reversed near the wide segment's onset with a -50 dBm tone.** law_tone bench on
   the design of eb42c12 (gainctl schematic, the other blocks extracted, 400 ns from the operating
   point at each setting): the smallest step of about 14.3 mV was -0.077 dB at tt and -0.101 dB at
   ss_hot, with the settled tone up to 0.50 and 0.54 dB under the .ac, while the .ac law rose. Cause:
   Rbl's 4.6 uA left 1 to 3 mV of DC across the conducting channel where the high range's law
   flattens (0.6 mV at 1.15 V), less than the 4 to 6 mV of RF swing across it, so its source and
   drain swapped every cycle, where BSIM4 is not symmetric (the gap that 36 absorbed). Diagnostic
   runs with an ideal sink on mid: 10 uA closed the gap to under 0.01 dB up to 1.09 V at tt, 30 uA
   up to 1.15 V, but a fixed sink also holds the off channel's Vds at I x Rtie. Attempts, each on
   the schematic with the other blocks extracted:
   - A replica of MBL with its source on src, its current mirrored through a pfet and an nfet mirror
     into a sink on mid: the tone gain tracked the .ac within 0.03 dB at tt, but the resistor that
     capped the replica's current set a cap of 6 uA at ss_cold and over 200 uA at ff, and its vdd
     leg needed en. Dropped.
   - A follower of MBL from src (q a Vgs under gb) and a pair of natives that steers a tail from src
     to mid as q reaches src's DC: the pair's reference device on src raised the minimum gain by
     0.45 to 2.3 dB (its drain capacitance, and a channel near triode behind z's capacitance).
     Dropped.
   - The same with the reference device's drain on vdd through a switch on en, Rq 150 kohm: the tone
     within 0.07 dB of the .ac at every corner, but the range change rose to 1.96 dB at ss_hot
     against the listed 1.59 dB on the same bench, since the sink held mid 30 to 60 mV under src at
     the handover setting and the arriving MA then conducted from a low mid until Rtie and Cgc
     recovered it; an MA follower beside Mr made ss_hot 1.43 to 1.69 dB and ss_cold 1.82 to 1.86 dB.
     Dropped.
   - Rq 46 kohm: 1.67 dB at ss_hot and a tone margin of 0.03 dB at ss_cold. Rq 65 kohm kept: the
     sink turns on later and the channel holds 4 to 8 mV at tt where the law flattens, under the
     bleed's 35 to 45 mV while off. Without the switch on en the native leaked 1.2 uA from vdd in power-down
     at ff_hot (1.94 uA into vdd in all).
   Signoff runs in CI's fresh clones of 7b9dbec and 804a704, every block extracted: law_tone_step
   +0.063 dB at worst (ss_hot), the tone within 0.19 dB of the .ac; the range change 1.71 dB at
   ss_hot (pending, 35); the wake at mid-law within 0.16 dB of the .ac, so its tolerance is 0.3 dB
   again. The cost,
   from `make crossings` at 7b9dbec: at the top of the law the tail comes from src, so M3 and RL
   carry about 36 uA more, and at sf, 1.98 V, 85 C, res high stage 2's cascode M4 went from 11.6 mV
   over its Vdsat to 10.4 mV under it (listed in signoff/pending). A third branch of the pair that
   hands the tail back to vdd once the wide segment is fully on would mend it, and was not tried.
