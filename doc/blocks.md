# Blocks: operating points and block figures

These are the operating points and figures that the block files used to carry in their headers. They
come from the block benches of the drawn blocks (`signoff run signoff/bias.toml`, `signoff/gainctl.toml`
and `signoff/stage2.toml`, extracted), run by CI in a fresh clone of commit 6bae205, and from the headroom
bench of `make crossings` (schematic, doc/crossings.md). Stage 1 is not drawn, so its figures are schematic.

## Stage 1

M1 is 48 fingers of the bias replica's 2.25 um finger at L 0.15, about 2.5 mA, with Cex padding its
gate-source capacitance to 0.38 pF. The off-core Lg (8.0 nH) and Ls (1.2 nH) match it to 50 ohm. M2 is
a 5 V cascode, because d1 swings beyond a thin oxide at large inputs. Rd (265 ohm) sets the Q of the
d1 tank, which Ld (9.8 nH) resonates with d1's own capacitance.

We keep M1 in saturation with vcas from the bias block. The least Vds - Vdsat of M1 over the five
corners is 0.112 V (ff_hot), and 0.080 V at the crossing ss_cold with res and cap low. M2 keeps at
least 1.06 V.

## Stage 2

M3 and its cascode M4 are 40 fingers of 4 um at L 0.15 each, biased at 40 times the vb2 replica's
30 uA. Rs is four poly units in parallel, so V(Rs) copies the replica's drop over Rrep. The cascode
gate sits at vdd through a 1.5 ns RC filter.

| corner | src (V) | out (V) | vdd current of stage 2, bias and gain control (mA) | gain at maximum, 200 ohm source (dB) |
|---|---|---|---|---|
| tt | 0.509 | 1.258 | 1.365 | 12.08 |
| ss_cold | 0.523 | 1.060 | 1.274 | 11.43 |
| ss_hot | 0.554 | 1.027 | 1.283 | 9.81 |
| ff_cold | 0.460 | 1.493 | 1.449 | 13.44 |
| ff_hot | 0.485 | 1.466 | 1.458 | 11.32 |

The gain is referred to the 200 ohm source's available voltage. M3 keeps at least 0.078 V over Vdsat
(ss_hot) and M4 at least 0.12 V (the crossing ff, 1.62 V, 85 C, res high).

## Gain control

The branch is seen from stage 2's source through the 0.5 ohm wire estimate. On is range high at vctrl
= vdd, off is vctrl = 0.

| corner | on, Re(Z) (ohm) | on, Im(Z) (ohm) | off capacitance (fF) | off, parallel resistance (kohm) |
|---|---|---|---|---|
| tt | 8.52 | -9.17 | 143.0 | 9.89 |
| ss_cold | 14.96 | -9.95 | 149.0 | 10.63 |
| ss_hot | 19.02 | -11.44 | 149.9 | 11.16 |
| ff_cold | 4.35 | -9.51 | 135.4 | 8.61 |
| ff_hot | 7.89 | -9.94 | 136.5 | 9.05 |

The off resistance is mostly Rtie (10 kohm, src to mid). The off capacitance meets the block's own
150 fF row with 0.1 fF to spare at ss_hot, and the on resistance its 20 ohm with 1 ohm, so MB's width
is bounded from both sides (doc/failures.md 19).

## Bias

| corner | vb1 (V) | vcas (V) | vb2 (V) | iref pin (uA) | settling (us) |
|---|---|---|---|---|---|
| tt | 0.879 | 1.370 | 1.341 | 49.67 | 0.323 |
| ss_cold | 0.929 | 1.457 | 1.436 | 49.26 | 0.371 |
| ss_hot | 0.890 | 1.427 | 1.418 | 49.20 | 0.385 |
| ff_cold | 0.867 | 1.297 | 1.236 | 49.84 | 0.255 |
| ff_hot | 0.836 | 1.265 | 1.222 | 49.96 | 0.266 |

Settling runs from en's 50 % crossing to the last exit of vb1, vcas and vb2 from +-1 % of their final
values. The mirror's tightest output is MP2 (vcas), 0.063 V over Vdsat at ss_cold, and the replica
finger M1R has 0.051 V at the crossing ff, 1.62 V, 85 C, res low.
