# Blocks: operating points and block figures

These are the operating points and figures that the block files used to carry in their headers. They
come from the block benches of the drawn blocks (`signoff run` of signoff/stage1.toml, stage2.toml,
gainctl.toml and bias.toml, extracted), and from the headroom bench of `make crossings`
(doc/crossings.md), whose operating point is that of the extraction. Each section names its run.

## Stage 1

M1 is 96 fingers of the bias replica's 1.125 um finger at L 0.15, about 2.4 mA, with Cex (0.17 pF)
and about 20 fF of drawn g-s1 wiring beside its gate-source capacitance. The off-core Lg (7.95 nH) and
Ls (1.2 nH) match it to 50 ohm, with g1's 67 fF of plate to substrate as the L-match's shunt. M2 is a
5 V cascode, because d1 swings beyond a thin oxide at large inputs. Rd (265 ohm) sets the Q of the d1
tank, which Ld (8.4 nH) resonates with d1's own capacitance.

Both ends of every finger are joined by poly bars with two rows of poly contacts, strapped in metal 1
and fed from both ends of the row, so that the gate path counts 1.54 ohm and the s1 path 0.34 ohm;
the extraction shows neither, so both are estimate resistors in ip/barloop_core.sp. On the gate the
extraction puts 33.7 fF to vss, 18.6 fF to s1 and 14.4 fF to x; g1 has 67.7 fF to vss. The block is
100.0 x 77.35 um, most of it the 7.3 pF of Cdc and Ccas's 1.8 pF.

The gain is stage 1's block row (`signoff run signoff/stage1.toml` in CI's fresh clone of eb42c12):
the available voltage gain from the 50 ohm source through Lg and Ls to d1 at maximum setting, with
Ld, stage 2, the gain control and the bias as schematic beside the extracted stage 1. The current is
the whole amplifier's at maximum gain.

| corner | d1 (V) | s1 (mV) | vdd current, whole amplifier (mA) | gain to d1 (dB) |
|---|---|---|---|---|
| tt | 1.766 | 4.58 | 3.882 | 19.33 |
| ss_cold | 1.587 | 4.41 | 3.708 | 20.12 |
| ss_hot | 1.587 | 4.43 | 3.730 | 18.76 |
| ff_cold | 1.945 | 4.75 | 4.055 | 19.36 |
| ff_hot | 1.944 | 4.78 | 4.087 | 18.41 |

We keep M1 in saturation with vcas from the bias block. In `make crossings` at eb42c12 the least
Vds - Vdsat of M1 over the five corners is 0.110 V (ff_hot), and 0.062 V at the crossing fs, 1.62 V,
85 C, res low; M2 keeps at least 1.06 V (doc/crossings.md).

## Stage 2

M3 is 40 fingers of 4 um at L 0.15, biased at 40 times the vb2 replica's 30 uA. Rs is four poly units
in parallel, so V(Rs) copies the replica's drop over Rrep and follows the poly sheet. The cascode M4 is
40 lvt fingers of 6 um, its gate at vdd through a 1.5 ns RC filter, so M3's drain sits at vdd less
Vgs4. At 1.62 V the stack is split for M3's headroom: the lvt cascode raises x3 by about 0.1 V over a
standard one, Rs is 390 ohm (0.46 V at tt), and RL is 385 ohm, which costs little gain because out is
mostly capacitive.

| corner | src (V) | out (V) | vdd current of stage 2, bias and gain control (mA) | gain at maximum, 200 ohm source (dB) |
|---|---|---|---|---|
| tt | 0.462 | 1.344 | 1.397 | 11.48 |
| ss_cold | 0.478 | 1.146 | 1.309 | 11.68 |
| ss_hot | 0.505 | 1.119 | 1.320 | 9.80 |
| ff_cold | 0.419 | 1.568 | 1.487 | 13.08 |
| ff_hot | 0.443 | 1.545 | 1.499 | 10.73 |

The gain is referred to the 200 ohm source's available voltage. M3 keeps at least 0.259 V over Vdsat
at the corners (ss_hot) and 0.269 V at the crossings (fs, 1.62 V, 85 C, res high). M4 keeps at least
0.119 V at the corners (ff_hot), but only 0.012 V at the crossing sf, 1.98 V, 85 C, res high, where
the high sheet puts the most across RL.

## Gain control

The branch is seen from stage 2's source through the 0.5 ohm wire estimate. On is range high at vctrl
= vdd, off is vctrl = 0. The figures are the gain control's block run (`signoff run
signoff/gainctl.toml`) in CI's fresh clone of 804a704; the other blocks' are still those of 13ca5c3.

| corner | on, Re(Z) (ohm) | on, Im(Z) (ohm) | off capacitance (fF) | off, parallel resistance (kohm) |
|---|---|---|---|---|
| tt | 6.83 | -8.99 | 138.6 | 7.81 |
| ss_cold | 9.18 | -8.56 | 143.2 | 8.26 |
| ss_hot | 13.20 | -9.43 | 144.5 | 8.63 |
| ff_cold | 4.32 | -9.64 | 132.2 | 6.94 |
| ff_hot | 6.08 | -9.81 | 134.0 | 7.26 |

The off resistance is mostly Rtie (10 kohm, src to mid). The sink's connections to src (Mr's drain
and Rgd) lower it from 9.9 to 7.8 kohm at tt and add 4.7 fF at ss_hot; on the schematics the block
bench gives 9.08 and 7.92 kohm at tt without and with the sink. Both ends of the law rise together,
so the span holds (13.68 dB at ss_hot against 13.72 dB before). MB and MBL are lvt, because MB's gate
drive at the top of the range is vdd less V(src); the on resistance meets the block's 20 ohm row with
6.8 ohm to spare at ss_hot, and the off capacitance its 150 fF with 5.5 fF. MB's width stays at 120
um (doc/failures.md 19).

The range decode passes vctrl to the selected gate through lvt transmission gates (nfet 8 um, pfet 24
um at L 0.35), which add about 1 kohm at ss_cold near the law's middle, where the standard 1 um and 2
um pair added tens of kohm. MB's gate carries 3.65 pF of MIM besides MB's and MBL's own 1.2 pF (7.3 pF
before), so that a 3 dB step settles through the DAC's 10 kohm within about 150 ns (doc/failures.md
34). On a range change the leaving gate keeps its charge: the arriving gate, once past about its own
segment's onset, discharges it through a three-device stack (the arriving gate's device over a switch
enabled by the new range and a diode), and a pull-down turned on through an 88 kohm, 1.25 pF delay and
off at once by a series switch finishes the discharge. The stack turns on at two thresholds where the
segment turns on at V(src) plus one, so the crossfade is late at ss and early at ff (doc/failures.md 35).

The sink on mid keeps a conducting channel's DC Vds above its RF swing (doc/failures.md 42). Mr, a
2 um finger of MBL's L and type, follows gb from src into Rq (65 kohm), so q rises towards V(src) as
the wide segment turns on. A pair of 5 V natives with a tail of about 40 uA (Rz, 3.9 kohm) compares q,
filtered by Rfq and Cfq, with src's DC, taken through Rgd (110 kohm) onto Cd: while q is low the tail
comes from vdd through Md and Msw, and as q nears V(src) it moves to Ms, eight times wider, whose drain
is mid. Natives are used because the tail must sit under src's 0.46 V. en opens Msw in power-down,
since Md's native channel conducts at Vgs = 0. Operating points of the whole amplifier from op
sweeps of vctrl in 50 mV steps in the high range, gainctl as schematic with its values at 7b9dbec and
the other blocks extracted:

| corner | channel Vds, vctrl = 0 (mV) | where the law flattens (mV) | at the top (mV) | sink at the top (uA) |
|---|---|---|---|---|
| tt | 38.3 | 3.8 to 8.2 | 0.41 | 38.8 |
| ss_cold | 39.7 | 3.1 to 9.0 | 0.32 | 31.0 |
| ss_hot | 42.1 | 9.9 to 27.5 | 0.61 | 41.0 |
| ff_cold | 34.6 | 2.0 to 3.1 | 0.28 | 35.6 |
| ff_hot | 37.1 | 4.7 to 8.3 | 0.53 | 48.7 |

"Where the law flattens" is 50 to 56 % of the high range's span in dB, read between the sweep's
points. The fast corners' law is steep there, and none of them reversed on the bleed alone.

## Bias

The figures are the bias block's run (`signoff run signoff/bias.toml`) in CI's fresh clone of
eb42c12, with the M1 replica on four of M1's 1.125 um fingers; vb1 sits 21 to 27 mV higher than on
the two 2.25 um fingers before (doc/failures.md 39).

| corner | vb1 (V) | vcas (V) | vb2 (V) | iref pin (uA) | settling (us) |
|---|---|---|---|---|---|
| tt | 0.901 | 1.370 | 1.278 | 49.45 | 0.304 |
| ss_cold | 0.956 | 1.457 | 1.374 | 49.26 | 0.359 |
| ss_hot | 0.916 | 1.427 | 1.353 | 49.20 | 0.372 |
| ff_cold | 0.882 | 1.297 | 1.180 | 49.84 | 0.239 |
| ff_hot | 0.855 | 1.265 | 1.163 | 49.96 | 0.249 |

Settling runs from en's 50 % crossing to the last exit of vb1, vcas and vb2 from +-1 % of their final
values. The mirror's tightest output is MP2 (vcas), 0.062 V over Vdsat at ss_cold and 0.024 V at the
crossing fs, 1.62 V, -20 C, res high; the replica finger M1R has 0.034 V at the crossing fs, 1.62 V,
85 C, res low.
