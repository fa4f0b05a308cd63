# Design-review findings and what answers them

The plan's design review (findings D1 to D10) asked for a test or a run for each finding. Below, each
finding with the test or run that answers it, or the pending row that still stands for it. "The
signoff run" is `signoff run signoff/barloop.toml` at commit 3a27070 (schematic netlists, five
corners, 30 mismatch samples at tt), whose figures README.md tabulates; "block run" is a stand-alone
ngspice deck of one block, not kept in the repository.

| finding | answered by | result |
|---|---|---|
| D1 span set by parasitics at src | gain bench at every corner (signoff run) | span 13.12 dB at ss_hot (the least; limit 12), 14.53 dB at tt. The off capacitance is not yet printed by a gainctl block row: that row comes with the drawn block (pending `gainctl_layout`). Block run at tt: off branch 92 fF plus M3's source junction 54 fF = 148 fF, over the 110 fF budget; gm3 Rs = 8.1 at tt (>= 6.8 at every corner in the block run) makes up for it. The branch topology is the plan's alternative (channel on src, Cgc to vss), doc/failures.md 5. |
| D2 power and pd counted the bench reference | tb/fixture.sp (reference on its own supply, 0 V meters into the vdd and iref pins, each term printed); power and pd benches (signoff run) | power at tt: iref pin 49.56 uA (within 1% of 50 uA), vdd pin 3.853 mA, 7.03 mW. pd at ff_hot: vdd pin 0.0515 uA, iref pin 0.00026 uA, 0.052 uA in all. Tests: tests/test_power.py (both terms and their signs kept, in either order). |
| D3 NF relied on a resistor temperature | tb/noise.sp (source noisy=0, F = 1 + inoise^2/(4 k 290 50)); tests/test_noise.py | the matched 3 dB pad of tests/cases/pad_noise.sp reads 3.48 dB at 85 C and 2.72 dB at -20 C in ngspice 45 (theory for its 10^0.3 loss: 3.48 and 2.72; 3.49 and 2.73 for a loss of exactly 2), checked by the test. |
| D4 stab bench's port short | tb/stab.sp (.sp analysis, 50 ohm ports behind 1 nF bench DC blocks); tests/test_stab.py | out's DC 1.1379 V and the vdd-pin current 3.8534 mA at tt equal the gain bench's. K >= 40.9 and abs(delta) <= 0.840 over 0.1-10 GHz at both ends of each range, every corner. Tests: a matched 3 dB pad K = 1.25, a T network with a -40 ohm shunt K = 0.125, checked against K from the Z parameters. |
| D5 stage 1 gain too low for the NF split | noise bench contributions at tt and ss_hot (signoff run, post.log of the noise bench); block run of stage 1 | stage 1 gives 20.8 dB to d1 at tt with tank Q 1.37 (1.50 at ss_hot, Rd 350 ohm), block run. NF 2.95 dB at tt, 3.91 dB at ss_hot. Shares of the added noise at tt: M1 39.6 %, Lg 26.1 %, Rd 8.7 %, M3 6.4 %, M2 5.4 %, Rb1 4.1 %; at ss_hot M1 44.1 %, Lg 20.8 %. As NF terms at tt: M1 1.41 dB (budget 1.2) and Lg 0.98 dB (budget 0.8) are over their shares; Rb1 0.17 dB and d1 shunt plus stage 2 about 0.6 dB are within theirs; the total is within the 3.2 dB target. |
| D6 Cex was optional | stage 1 has Cex; s11 bench at every corner and gain setting (signoff run) | worst S11 -15.39 dB (ss_hot), -25.31 dB at tt. Cgs1 + Cex is 0.38 pF and Lg 8.0 nH, not the plan's 0.7 pF and 5.3 nH (doc/failures.md 2); Lg's loss is the second noise share. |
| D7 monotonicity through numerical noise | tb/gain.sp (steps from .ac vectors, each range ending exactly at vdd, both ends rerun); measure/gain.py; tests/test_gain.py | the rerun floor reads 0 dB in every run (ngspice's .ac operating point repeats exactly). The smallest step is +8.4e-8 dB (ss_cold). A real dip of 1.9e-5 dB at the bottom of the high range at cold corners was found by this bench and fixed in the circuit (doc/failures.md 7). Tests: a -0.01 dB dip fails in either range and place; +-1e-7 dB noise inside a 2.5e-7 dB floor passes; a missing point or rerun, uneven steps, or a floor above 1e-4 dB fail. |
| D8 wake-up measured against itself | tb/wake.sp (reference: the same deck's .ac gain at the same setting; time from en's 50 % crossing; both ends of the high range); measure/envelope.py; tests/test_envelope.py | 0.27 us at ss_cold (the worst), 0.23 us at tt. The settled envelope sits 0.15-0.22 dB under the .ac gain at maximum gain (the -40 dBm tone compresses stage 2 slightly; 5 ps steps moved it by 0.02 dB), inside the 0.3 dB check. Tests: an exponential step with a known 1 dB time (2.216 tau), a slow tail and a dead output (both read the whole 3 us record), an enable that never rises (fails). |
| D9 strong input overstresses stage 1 | not built: pending `stress_sweep` | M2 is a 5 V device from the first cut (second review, case 2). A 30 ns block run at ff_cold with -10 dBm available (bias not settled) showed d1 from 0.96 to 2.79 V, M2's Vds up to 2.32 V, M1 at most 1.12 V Vgs and 0.51 V Vds, stage 2's gate from 0.32 to 1.96 V; the sweep itself is still to be built. |
| D10 CI time | .ci/run prints its own elapsed time | the signoff run took about 2 minutes on 8 cores (RF transients 3 us and 2 us, power from .op plus 200 ns, the fault on the .ac gain bench). |
