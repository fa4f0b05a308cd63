Design review: findings and what answers them
=============================================

Each finding of the reviews of the plan (D1 to D10), of the second review of the plan (R1 to R3), of
the review of the first cut (E1 to E6), of the model step (M1 to M4) and of the review of the drawn
core (F1, F2 and F4 to F9; F3 is not answered yet and is not listed here; it stands in
signoff/pending as stress_overvoltage) and of the
review of the gain-control interface (G1, G2, G4, G6 and G7; G3 and G5 are not answered yet and are not
listed here; they stand in signoff/pending as law_gate_drive and gate_drive_stability) and of the
review of the law drive (H6 in part; its compression rows, H1 to H5, H7, H8 and DV1 to DV5 are not
answered yet and stand in signoff/pending) is listed with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. "The signoff run" is ``signoff run
signoff/barloop.toml`` at the commit named in README.md, with every block extracted (stage 1 from
134f153 on; before it stage 1 was schematic); "crossings" is ``make crossings`` (doc/crossings.md, on the same
extracted blocks, at the five corners and 19 crossings, the skewed processes sf and fs included).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - D1
     - The span is set by the capacitance at src (M3's source, segment junctions, MIM plate, wire),
       not by current; 110 fF is 590 ohm at 2.44 GHz, and ff_hot was feared the worst corner.
     - critical
     - Channel on the src side with Cgc's plate on vss, so the MIM hides behind the off channel;
       stage 2 cascoded (doc/failures.md 14), which lifted the span by 1.7 dB.
     - Gain bench at every corner (signoff run, extracted: worst 13.53 dB at ss_hot). The gainctl block rows
       print the branch's on resistance and off capacitance (signoff/gainctl.toml: 13.2 ohm against 20
       and 140.0 fF against 150 at ss_hot, MB 120 um and lvt, doc/failures.md 19 and 32).
   * - D2
     - The power and pd benches counted the bench reference; pd failed about 25x.
     - serious
     - Bench reference on its own supply, 0 V meters into the vdd and iref pins, each term printed.
     - Power and pd benches (signoff run); tests/test_power.py keeps both terms and their signs.
   * - D3
     - NF relied on a resistor temperature in .noise.
     - serious
     - Source resistor noisy=0, F = 1 + inoise^2 / (4 k 290 50).
     - tests/test_noise.py: the matched 3 dB pad of tests/cases/pad_noise.sp reads 3.48 dB at 85 C and
       2.72 dB at -20 C in ngspice 45.
   * - D4
     - A 0 V port at out killed stage 2's bias, so K passed falsely.
     - serious
     - ngspice .sp with 50 ohm ports behind bench DC blocks; out's DC and I(vdd) printed.
     - Stab bench (signoff run); tests/test_stab.py: a passive pad K > 1, a negative-resistance shunt
       K < 1.
   * - D5
     - Stage 1's gain of 16-20 dB left too much noise to the d1 tank and stage 2.
     - serious
     - Stage 1 20-23 dB with a poly shunt Rd setting the tank's Q; Rd later cut to 265 ohm when the
       cascode raised stage 1's gain (doc/failures.md 20).
     - Noise bench with its contributions at every corner (signoff run: worst 4.17 dB at ss_hot).
   * - D6
     - Without Cex, Lg's loss costs about 3 dB of NF and S11 sits at the band edge.
     - serious
     - Cex in place; Cgs1 + Cex 0.38 pF with Lg 8 nH (doc/failures.md 2).
     - S11 bench at every corner and setting (signoff run: worst -15.4 dB at ss_hot); the planted fault
       tests/faults/stage1_cex_to_ground.patch is caught by it.
   * - D7
     - Monotonicity judged through numerical noise; a failed meas hides a dip; steps miss vdd.
     - serious
     - Steps from .ac vectors, each range ending at vdd, end points rerun for the floor.
     - tests/test_gain.py: a -0.01 dB dip fails, +-1e-7 dB noise passes, a missing point fails.
   * - D8
     - The wake bench measured against itself, so a slow or dead output passed.
     - serious
     - Reference the same deck's .ac gain; fail when the final envelope is 0.3 dB off; harmonics
       in the envelope fit (doc/failures.md 15).
     - tests/test_envelope.py (known step, slow tail, dead output, harmonics);
       tests/test_bench_files.py (a known exponential's time and settled gap, a wake past the record,
       a missing .ac). Each setting is its own run: row wake at vctrl = vdd, wake_min_gain at 0.
   * - D9
     - A strong input overstresses stage 1, and gain control cannot help.
     - serious
     - M2 is a 5 V device; the largest-input sweep is still to be built.
     - ``make stress`` (doc/stress.md): no device over its rating at ss_cold; at ff_cold, -10 dBm,
       the range decode's switches are up to 18 mV over 1.98 V (signoff/pending); M2 under 1.4 V of
       its 5 V gate rating.
   * - D10
     - RF transients, mismatch samples and faults at every corner would take CI past 30 minutes.
     - minor
     - Short transients, power from .op plus 200 ns, the circuit fault on the .ac S11 bench.
     - Superseded by F4: the wake bench alone later passed signoff's 30 minute limit.
   * - R1
     - A capacitance-only extraction hides the via and wire resistance of the 8-20 ohm gain branch.
     - serious
     - The vias and wire squares of src - branch - vss in the drawn stage 2 and gainctl are counted
       (2.19 ohm) and stand as Rcount_src in ip/barloop_core.sp.
     - Gain and func benches on the extracted blocks (signoff run).
   * - R2
     - A thin-oxide cascode M2 cannot take d1's swing.
     - serious
     - M2 is a 5 V nfet_g5v0d10v5 from the first cut; vcas budgeted at ss_cold.
     - Headroom bench in the crossings (M2 margin at least 1.06 V); ``make stress`` (M2 at most
       2.31 V Vds and 1.39 V Vgd at -5 dBm).
   * - R3
     - Wires between blocks vanish from every simulation once the blocks are drawn.
     - serious
     - ip/barloop_core.sp keeps its inter-block and pin loads; only the drawn stage 2's own Cpar_cc
       went.
     - Gain bench (signoff run); removing the 20 fF src load raised the span by 0.48 dB at tt in a
       first-cut run.
   * - E1
     - The high range's law was nearly a step: 54 dB/V peak, 0.34 V window at tt.
     - serious
     - One bounded attempt, kept: a 40 um, L 3 part of the wide segment turns on about 0.2 V earlier
       (doc/failures.md 16). Window and slope are printed per range, with stretch rows of 40 dB/V and
       0.5 V on the high range.
     - Gain bench at every corner (signoff run: high range 0.59-0.76 V and 22-37 dB/V over the corners) and crossings.
   * - E2
     - Moving the channel to the vss side would put Cgc's plate on src and save little slope.
     - serious if taken
     - Rejected; the topology stays.
     - None needed beyond E1's.
   * - E3
     - The span had about 1 dB for the whole layout.
     - serious
     - Schematic span raised to at least 13.8 dB at every corner and crossing (cascode; 13.1 dB before); path
       resistance counted at 2.19 ohm of vias and wires, which misses its 2.0 ohm budget (F2). The
       15 fF budget at src was missed:
       the extraction adds about 23 fF in gainctl and 27 fF in stage 2.
     - Gain and func benches on the extracted blocks, every corner (signoff run: span 13.53 dB at ss_hot,
       function 13.40 dB at ss_hot); crossings (F5).
   * - E4
     - vcas 0.16 V under vdd at ss_cold leaves the mirror a few tens of millivolts.
     - minor
     - Every mirror output's Vds - Vdsat is printed at each case; the least is 0.024 V (MP2 at the crossing fs, 1.62 V, -20 C, res high).
     - Headroom bench, ``make crossings`` (doc/crossings.md).
   * - E5
     - Block files read as reports.
     - minor
     - Headers removed, one short reason a device, section labels in capitals; operating points
       moved to doc/blocks.md.
     - Reading of ip/ and tb/.
   * - E6
     - Two review records in two formats.
     - minor
     - This one table; doc/review.md is folded into it and removed.
     - None.
   * - M1
     - The model's stage 1 as a fixed gain: stage 2's input admittance follows 1 / (1 + gm3 Zs), so
       stage 1's gain to d1 moves by 0.6 dB over the high range at tt.
     - serious
     - Stage 1 enters as a Norton source at d1 (tb/model_stage1.sp), loaded by stage 2's input
       admittance from its own run (doc/failures.md 22).
     - Model bench at every corner (gain_err_db; model_match at tt).
   * - M2
     - A lumped law for the long segment: MBL at L 3 um is a distributed RC line at 2.44 GHz, and a
       lumped fit leaves 0.26 dB at the shoulder of the high range.
     - minor
     - MBL modelled as g gamma coth(gamma) (doc/failures.md 23).
     - Model bench: gain_err_table_db and gain_err_between_db.
   * - M3
     - The model bench's own ngspice runs, outside signoff's start-up file, read the kit's models
       without HSPICE compatibility and drew 9 % more current.
     - serious
     - model/spice.py writes its own start-up file with ngbehavior=hsa (doc/failures.md 24).
     - Model bench: model_i_on_ma against the power bench.
   * - M4
     - Block runs that each carry their own copy of the core's wiring can agree with the model while
       the whole amplifier does not.
     - serious
     - The comparison is always against the whole amplifier's gain deck at the same corner; a planted
       slip in the core's top level (tests/faults/stage2_ground_on_s1.patch) must fail model_match.
     - [[fault]] of signoff/barloop.toml on spec:model_match.
   * - F2
     - Two figures not true: the review table said the src - branch - vss path was kept under 2 ohm,
       while ip/barloop_core.sp counts 2.19 ohm; doc/datasheet_tables.md named the run folders of
       the machine that made it.
     - serious
     - 2.19 ohm recorded as a missed budget (E3 above; signoff/pending row src_path_ohm) rather than
       redrawn; tools/datasheet.py names each run by its command and commit, and no committed file
       holds a machine path.
     - Read: ip/barloop_core.sp's count against this table; ``grep -rn /tmp`` and ``grep -rn /work``
       over the tree find nothing outside .git.
   * - F4
     - CI not robust in time: a fresh clone ran 2380 s and ended SIGNOFF FAIL, every wake run (two
       3 us transients at 10 ps in one run) over signoff's 30 minute limit; 1704 s and 172 CPU-minutes
       when it passed; make stopped at the first failing configuration.
     - serious
     - One wake setting a run, the record 2.01 us after en, -50 dBm, 20 ps chosen from the settled
       gap at ss_cold and ss_hot (0.139 and 0.148 dB against the 0.3 dB check; 0.248 and 0.222 dB
       for the old 10 ps at -40 dBm), func in 1.7 us, the model bench's runs four side by side,
       every configuration run and judged at the end, each configuration's time and the CPU time
       printed (doc/failures.md 27).
     - Two fresh-clone runs of .ci/run with HOME empty (README.md, Results): 551 s at 53bf829, the
       longest bench run 187 s (wake at tt, vctrl = 0), 54 CPU-minutes.
   * - F1
     - Minimum-gain linearity failed at the slow corners and was not listed: at ss_cold, low range,
       vctrl = 0, input P1dB -24.6 dBm and model IIP3 -17.1 dBm (ss_hot -16.6) against -10 dBm, as M3
       kept only 0.094 V of Vds over Vdsat at 1.62 V (0.078 V at ss_hot).
     - serious
     - Listed in signoff/pending at once, then stage 2 re-split at 1.62 V (doc/failures.md 28 to 32):
       M4 an lvt cascode of 6 um fingers, RL 455 to 385 ohm, Rs and Rrep of 5.6 um units (V(Rs)
       10 % lower), MB and MBL lvt to win back the span. M3 keeps at least 0.259 V and M4 0.119 V at
       the corners; the maximum gain fell 0.5 dB at tt (26.50 dB) and stays 24.39 dB at ss_hot.
     - ``make stress`` at 13ca5c3 (doc/stress.md): input P1dB at minimum gain -18.1 dBm at ss_cold
       and -17.3 dBm at ff_cold. Signoff run at 13ca5c3: model IIP3 at minimum gain -8.35 to -9.71 dBm
       over the corners (ss_hot), span 13.53 dB and NF 4.12 dB at worst. Headroom bench in the
       crossings.
   * - F5
     - The span was thin at a skewed crossing of the extracted core: fs, 85 C, 1.62 V, res and cap
       low gave 12.13 dB against 12 dB; the crossings ran on the schematic without skews.
     - serious
     - ``make crossings`` runs on the extracted blocks with sf and fs at both temperature and supply
       ends and both passive corners (24 cases); its headroom bench finds the drawn fingers by their
       nets. MB and MBL lvt raised that crossing to 12.28 dB; the 12.5 dB target is still missed
       there after three recorded attempts (doc/failures.md 33) and stands in signoff/pending
       (span_crossings).
     - ``make crossings`` at 13ca5c3 (doc/crossings.md): 12.28 dB at fs_hot_lv_rlow, at least
       12.97 dB in every other case, 13.53 dB at the worst corner.
   * - F6
     - A rectangular-window two-tone record read IIP3 far too low (-19.4 dBm against -8.3 dBm Hann
       at tt), because out's slow drift after the tones start leaks into the IM3 bins.
     - measurement trap
     - ``make twotone``: tb/twotone.sp steps two tones at 2.42 and 2.46 GHz from -45 to -35 dBm,
       and measure/twotone.py reads each level over 100 ns of whole periods through a Hann window,
       checks the level against the window before, and fails on a missing tone, an IM3 product near
       the numerical floor, a broken window or an empty record.
     - tests/test_twotone.py (an ideal cubic within 0.5 dB, the same with an exponential drift, a
       factor on the cubic, a missing tone, an empty record, and the rectangular window's error on the
       drift). ``make twotone`` at 13ca5c3 (doc/stress.md): -7.75 dBm at tt and -9.24 dBm at ss_cold
       at -45 dBm a tone, beside the model's -8.49 and -9.48 dBm.
   * - G1
     - A range change at equal gain (1 dB under the low range's top, vctrl stepped at the same
       instant) dipped by the overlap less 1 dB: -7.0 dB at tt, -5.5 ss_cold, -4.1 ss_hot, -9.8
       ff_cold (steps bench at f16c9fe, extracted), because the leaving gate was pulled down before
       the arriving one reached its segment's onset through the DAC.
     - serious
     - A crossfade in the decode: the arriving gate discharges the leaving one through a stack that
       turns on near the arriving segment's onset, and a delayed pull-down finishes it. The
       excursion is now -1.31 to +1.62 dB and settles to 0.5 dB within 111 ns; the 1.0 dB target
       is still missed at ss_cold, ss_hot and ff_cold after three recorded attempts (doc/failures.md
       35) and stands in signoff/pending (range_change_excursion).
     - Rows range_change_excursion and range_change_settle of the steps bench (tb/steps.sp,
       measure/steps.py, tests/test_steps.py: a known exponential within 5 %, a dip of known depth
       and width, the slowest of unequal steps in both orders, missing and truncated records) at
       every corner in the signoff run at 956201b.
   * - G2
     - A vctrl step of 0.95 to 1.05 V took 294 ns at tt and 570 ns at ss_cold to settle to 0.5 dB;
       the 1 um and 2 um transmission gates are nearly off near 0.95 V at ss_cold.
     - serious
     - lvt transmission gates (nfet 8 um, pfet 24 um at L 0.35) and MB's gate MIM halved to 3.65 pF
       (doc/failures.md 34).
     - Row step_settle (slowest of three 3 dB steps about the middle of the high range) in the
       signoff run at 956201b: 163 ns at worst, ss_hot.
   * - G4
     - Cutting MB's gate bypass for speed could break the locked monotonic row, which fails any dip
       above the deck's floor (1.8 pF gave -1.9e-5 dB at the cold corners).
     - serious
     - 3.65 pF of MIM beside MB's and MBL's own 1.2 pF, checked on the gain bench at ss_cold and
       ff_cold first.
     - Gain bench on the extracted blocks at ss_cold and ff_cold before the steps bench: smallest
       step 4.7e-7 and 1.1e-6 dB; row gain_monotonic at every corner in the signoff run at 956201b.
   * - G6
     - model_match allows 0.5 dB a point, so vctrl values taken from the model for a range change
       could leave a settled step of up to 1 dB.
     - serious
     - The model's testbench finds the two vctrl values of equal gain (1 dB under the low range's
       top) by bisection, and the model bench runs the transistors' .ac at both (tb/model_handover.sp).
     - Row handover_step (at most 0.3 dB) at every corner in the signoff run at 956201b: 0.146 dB at
       worst, ff_hot; tests/test_model.py (the step's arithmetic in both orders, a garbled .ac output,
       the testbench's bisection against a Python bisection of the same law).
   * - G7
     - The wake bench's second run sat at vctrl = 0, where the branch is off, so a slow gate node
       could not show.
     - moderate
     - That run (row wake_min_gain) sits in the middle of the high range's law, found from the
       corner's own .ac inside tb/wake.sp; measure/envelope.py's tolerance between the settled
       envelope and the .ac is 0.6 dB, since the tran sits up to 0.53 dB under the .ac there
       (doc/failures.md 36).
     - Row wake_min_gain in the signoff run at 956201b: 0.240 us at worst, ss_cold; tests/test_envelope.py
       (a settled level 0.5 dB and 0.7 dB under the .ac).
   * - F7
     - Extraction hides the gate resistance that NF pays for: the MOS models have rgatemod = 0 and the
       extraction is capacitance only, and M1's 48 fingers of 2.25 um with one contact at each end
       counted about 2.8 ohm against 0.32 dB of NF margin at ss_hot.
     - serious
     - M1 drawn as 96 fingers of 1.125 um (the bias replica's fingers with them), both ends of every
       finger joined by poly bars with two rows of poly contacts, strapped in metal 1 fed from both
       ends of the row. Counted gate path 1.54 ohm (budget 2.0), s1 path 0.34 ohm (budget 0.5), with
       the poly between the channel and the first contacts included; both are estimate resistors in
       ip/barloop_core.sp (subcircuit m1_paths) with their counts. The first drawing, 48 fingers of
       2.25 um, counted 2.24 ohm (doc/failures.md 38). Cex and Lg were retuned on the extraction
       (doc/failures.md 37), and Ld with them for the drawn d1 (doc/failures.md 41).
     - Noise bench at tt and ss_hot at eb42c12, with the counted resistors 3.15 and 4.07 dB, with
       them set to 1 micro-ohm 3.02 and 3.92 dB; rows nf_max_gain (4.07 dB at worst, ss_hot) and
       nf_typical (3.15 dB) in the signoff run at eb42c12, and 4.28 dB at worst in ``make crossings``
       (fs, 1.62 V, 85 C, res low).
   * - F8
     - layout/stage2.tcl, gainctl.tcl and bias.tcl each defined their own micron, rectangle, via, pin
       and device procedures in different shapes.
     - minor
     - layout/common.tcl holds them (um, rect, horizontal, vertical, via1 to via3, via_area, device,
       place, pin, block_begin, block_end); the four block scripts source it and keep only their own
       procedures.
     - A KLayout XOR of every layer and every label of the three blocks' GDS, built at 195ae0e and
       with the scripts on layout/common.tcl: empty on all 22, 27 and 26 layers of bias, stage2 and
       gainctl. The same XOR finds the bias fault's one-unit slip (two layers differ).
   * - F9
     - Drawing stage 1 would disarm the stage 1 circuit fault: tests/faults/stage1_cex_to_ground.patch
       edited ip/stage1.sp, which the sign-off no longer simulates once stage 1's layout key is set;
       the other two patches rested on line contexts that F7 and F8 change.
     - serious for CI
     - The stage 1 slip is now tests/faults/stage1_source_to_vss.patch: M1's source path lands on vss
       instead of the s1 pin on the core's instance line of m1_paths, in ip/barloop_core.sp, which
       the s11 row simulates. The bias and stage 2 patches are re-based on the new layout/bias.tcl
       and ip/barloop_core.sp.
     - Every [[fault]] caught in the fresh-clone runs at 134f153, 9b07814 and eb42c12 (faults check of
       signoff/barloop.toml, two of two; signoff/bias.toml, one of one).
   * - H6
     - -50 dBm tone, tt: gain falls 0.08 dB per 15 mV near the wide segment's onset.
     - serious
     - A sink on mid following the segment's conductance holds 4 to 8 mV across the channel.
     - law_tone_step, every corner; wake tolerance 0.3 dB.
