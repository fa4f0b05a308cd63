# Barloop datasheet

Barloop is a 2.4 GHz variable-gain low-noise amplifier for a Bluetooth Low Energy receiver, on
SKY130. It is a two-stage inductively degenerated cascode LNA. Stage 1 is matched to 50 ohm by the
off-core Lg and Ls, and its drain tank Ld feeds stage 2. Stage 2 is a cascoded common-source stage
with a resistive degeneration, and that degeneration is shunted by a triode nfet branch in series
with a MIM capacitor. The branch's gate is split into a wide and a narrow segment, and the `range`
pin steers `vctrl` to one of them, which gives two overlapping gain ranges. The amplifier wakes from
power-down within 2 us, because the radio keeps the receiver off for most of the time.

All figures below come from simulation, and each names its run. The tables are copied from
doc/datasheet_tables.md, which tools/datasheet.py generates (`make datasheet`) from the sign-off run
that CI made in a fresh clone of commit 804a704 (`bash .ci/run`, `signoff run signoff/barloop.toml`,
whole amplifier, every corner, SIGNOFF OPEN: every row met but range_change_excursion, which stands in
signoff/pending) and from the freq bench at tt. In both runs every block of the core is simulated
from signoff's extraction of its layout (capacitance only), with the parallel fingers of each
transistor merged into one instance (`make extracted`), and M1's counted gate and source paths as
estimate resistors in ip/barloop_core.sp (1.54 and 0.34 ohm). The coils are lumped models of
Q 10 at 2.44 GHz. The compression figures come from `make stress` at 6b7f060 on the schematic, the
two-tone figures from `make twotone` at 6b7f060, and the model's from its bench in the sign-off run.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | 50 ohm source, DC-blocked inside the core | RF input, through the off-core Lg |
| out | out | DC 1.12 to 1.57 V over the corners | RF output into the mixer's 150 fF |
| vctrl | in | 0 to vdd, from the AGC DAC's 10 kohm; vctrl draws no DC except near vdd, where the deselected segment's pass gate leaks into its pulled-down gate, most at the fast, hot corner, and with en low too; park vctrl at 0 in power-down | gain control |
| range | in | CMOS at vdd | 1: high range (vctrl drives the wide segment), 0: low range (the narrow one) |
| en | in | CMOS at vdd | 1: on, 0: power-down |
| iref | in | 50 uA sourced into the pin | bias reference |
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | supply | 0 V | ground |

The benches drive `en` and `range` through 1 kohm and `vctrl` through 10 kohm, and they feed `iref`
from a pfet mirror on its own supply that keeps driving in power-down. The output DC level at each
corner is under Output level below.

## External components

The three coils are off the core, and the sign-off simulates them as lumped coils whose loss gives
Q 10 at 2.44 GHz (ip/coil.sp, ip/barloop.sp).

| part | value | between | role |
|---|---|---|---|
| Lg | 7.95 nH | rfin and g1 | series input match, with g1's plate capacitance |
| Ls | 1.2 nH | s1 and vss | M1's degeneration, which sets the input's real part |
| Ld | 8.4 nH | vdd and d1 | stage 1's drain tank, with Rd inside the core |

## Operating conditions

The sign-off corners are the specification's, from signoff/barloop.limits.toml.

| corner | process | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -20 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -20 | low |
| ff_hot | ff | 1.98 | 85 | low |

Gain is the voltage gain from the available source voltage (half the EMF of the 50 ohm source) to
`out` across 150 fF. Maximum gain is range high with vctrl at vdd, and minimum gain is range low
with vctrl at 0. Mismatch is run at tt with 30 fixed seeds.

## Specification

Min, typ and max are over the corners at which each row is simulated, and typ is the value at tt.
For the two mismatch rows they are over the 30 samples, and typ is the samples' mean. Rows marked
stretch are printed and gate nothing. The law rows, wake_min_gain, the steps bench's three rows,
handover_step and law_tone_step are the project's own, from signoff/barloop.toml.

| row | limit | min | typ | max | unit | worst at | status |
|---|---|---|---|---|---|---|---|
| gain_max | >= 14 | 24.21 | 26.48 | 28.04 | dB | ss_hot | met |
| gain_span | >= 12 | 13.68 | 14.98 | 15.89 | dB | ss_hot | met |
| gain_monotonic | >= 0 | 4.27e-07 | 3.477e-06 | 1.548e-05 | dB | ss_cold | met |
| range_overlap | >= 1 | 5.309 | 8.221 | 11.1 | dB | ss_hot | met |
| nf_max_gain | <= 4.5 | 2.51 | 3.144 | 4.058 | dB | ss_hot | met |
| s11 | <= -10 | -19.17 | -15.81 | -13.01 | dB | ff_cold | met |
| wake | <= 2 | 0.1975 | 0.2524 | 0.3028 | us | ss_cold | met |
| power | <= 10 | 7.072 | 7.072 | 7.072 | mW | tt | met |
| pd_current | <= 2 | 0.05185 | - | 0.05185 | uA | ff_hot | met |
| stability_k | >= 1 | 367.7 | 468.1 | 536.7 |  | ff_cold | met |
| stability_delta | <= 1 | 0.7324 | 0.7712 | 0.7987 |  | ss_cold | met |
| function_typical | >= 14 | 26.43 | 26.43 | 26.43 | dB | tt | met |
| function | >= 12 | 13.59 | 14.91 | 15.83 | dB | ss_hot | met |
| gain_max_mismatch | >= 14 | 25.56 | 26.39 | 26.78 | dB | tt sample 18 | met |
| power_mismatch | <= 10 | 6.214 | 7.001 | 7.485 | mW | tt sample 3 | met |
| model_match | <= 0.5 | 0.1324 | 0.1324 | 0.1324 | dB | tt | met |
| iip3_min_gain | >= -10 | -9.609 | -8.416 | -8.371 | dBm | ss_cold | met (stretch) |
| nf_typical | <= 3.5 | 3.144 | 3.144 | 3.144 | dB | tt | met (stretch) |
| wake_min_gain | <= 2 | 0.1294 | 0.1581 | 0.2323 | us | ss_hot | met |
| law_slope_high | <= 40 | 22.16 | 29.39 | 38.29 | dB/V | ff_cold | met (stretch) |
| law_window_high | >= 0.5 | 0.5882 | 0.6746 | 0.7526 | V | ff_cold | met (stretch) |
| step_settle | <= 200 | 89.75 | 97.13 | 121.7 | ns | ss_hot | met |
| range_change_excursion | <= 1.0 | 0.3886 | 0.3886 | 1.711 | dB | ss_hot | pending |
| range_change_settle | <= 200 | 0 | 0 | 112.7 | ns | ss_cold | met |
| handover_step | <= 0.3 | 0.0226 | 0.0226 | 0.1024 | dB | ff_hot | met |
| law_tone_step | >= -0.01 | 0.06316 | 0.1003 | 0.1253 | dB | ss_hot | met |

The row definitions (band, settings, time windows) are the `about` texts of
signoff/barloop.limits.toml. Every locked row and every stretch row is met.

## Gain law

The gain at 2.44 GHz is swept against vctrl in steps of vdd/32 in each range. The window is the
vctrl span from 10 % to 90 % of the range's own gain span, and the slope is the steepest rise
between adjacent points.

| corner | high range window (V) | high range slope (dB/V) | low range window (V) | low range slope (dB/V) |
|---|---|---|---|---|
| tt | 0.6746 | 29.39 | 0.4587 | 19.46 |
| ss_cold | 0.6037 | 34.29 | 0.2871 | 21.73 |
| ss_hot | 0.7526 | 22.16 | 0.3343 | 15.4 |
| ff_cold | 0.5882 | 38.29 | 0.532 | 28.59 |
| ff_hot | 0.7471 | 25.51 | 0.6026 | 15.67 |

![Gain against vctrl at the five corners](datasheet_gain_law.png)

The curves are the gain bench's sweeps of the sign-off run. At low vctrl the channel is off and the
gain sits at its minimum in either range. This dead zone follows from the channel's place on the
source side of the branch (doc/failures.md 5). The two ranges overlap by at least 5.3 dB
(range_overlap at ss_hot). These figures leave out the resistance of MA's local-interconnect stripes,
which the capacitance-only extraction does not hold and the src path's count does not include;
counted, the low range's top and the overlap are smaller than stated here, and the 5.3 dB is not
met. The AGC loop should expect the steepest law at ff_cold.

The law holds with a signal present. The law_tone bench sweeps the high range from 35 to 70 % of its
span in dB (found from the corner's .ac) in steps of 15 mV or less, each setting a 400 ns transient
from the operating point with a -50 dBm tone, and reads the settled envelope over the last 100 ns.
The smallest step of that tone law is +0.063 dB at ss_hot (law_tone_step, at least -0.01 dB), and
the tone sits within 0.19 dB of the .ac. A sink on the branch's mid node keeps 4 to 8 mV of DC at tt
across the conducting channel where the law flattens, so that at -50 dBm its source and drain do not
swap with the signal (doc/blocks.md).

## Frequency response

![S11, gain and noise figure from 1 to 4 GHz at tt](datasheet_freq.png)

The curves are the freq bench (tb/freq.sp, `signoff sim tools/datasheet.toml freq --corner tt`) at
tt, run by `make datasheet` on the layouts built from layout/*.tcl at 804a704. S11 and gain come from
one .ac, and NF from .noise with a noiseless source, as in the sign-off's s11, gain and noise benches.
At 2.44 GHz the bench reads the same gain and NF at maximum gain as the sign-off's gain and noise
benches at tt.

| figure | maximum gain | minimum gain |
|---|---|---|
| gain at 2.44 GHz (dB) | 26.48 | 11.5 |
| S11 at 2.44 GHz (dB) | -18.79 | -18.37 |
| NF at 2.44 GHz (dB) | 3.144 | 5.316 |
| peak gain (dB) | 26.51 | 11.58 |
| frequency of peak gain (GHz) | 2.37 | 2.56 |
| lower -3 dB frequency (GHz) | 1.675 | 1.801 |
| upper -3 dB frequency (GHz) | 2.994 | 3.327 |
| S11 under -10 dB from (GHz) | 2.245 | 2.25 |
| S11 under -10 dB to (GHz) | 2.906 | 2.903 |
| least NF (dB) | 3.141 | 5.262 |
| frequency of least NF (GHz) | 2.41 | 2.55 |

The input match does not move with the gain setting, because the gain is set in stage 2, behind
stage 1's cascode. At maximum gain the peak lies at 2.37 GHz, and the gain at 2.44 GHz is 0.04 dB
under it.

## Output level

From the operating point that the gain bench prints before its sweep (range high, vctrl = vdd).

| corner | vdd (V) | out (V) | current into vdd (mA) |
|---|---|---|---|
| tt | 1.8 | 1.326 | 3.879 |
| ss_cold | 1.62 | 1.128 | 3.702 |
| ss_hot | 1.62 | 1.097 | 3.744 |
| ff_cold | 1.98 | 1.556 | 4.029 |
| ff_hot | 1.98 | 1.528 | 4.087 |

## Power on and off

![Wake transient envelope at ss_cold](datasheet_wake.png)

The curve is the wake bench of the sign-off run at ss_cold, its slowest corner. The envelope is the
per-cycle fit of measure/envelope.py over a -50 dBm tone at 2.44 GHz, with en rising at 20 ns with
a 1 ns edge; each setting is its own run. The record ends 2.01 us after en at maximum gain and 1.01
us after en in the second setting, where a run whose envelope has not settled by then fails. The
second setting puts vctrl in the middle of the high range's law (halfway in dB between the range's ends, found from
the corner's own .ac), where a slow gate node would show. The wake time runs from en's 50 % crossing
to the envelope's last exit from the .ac gain +-1 dB. The last column is how far the settled
envelope sits under the .ac gain at maximum gain, mostly the transient's 20 ps step (doc/failures.md
27); the bench fails a run where it exceeds 0.3 dB. In the middle of the law the settled envelope
sits within 0.16 dB of the .ac.

| corner | maximum gain (us) | middle of the high range (us) | settled gain at maximum, .ac (dB) | settled envelope under .ac (dB) |
|---|---|---|---|---|
| tt | 0.2524 | 0.1581 | 26.48 | 0.04706 |
| ss_cold | 0.3028 | 0.2155 | 27.45 | 0.05528 |
| ss_hot | 0.2868 | 0.2323 | 24.21 | 0.05429 |
| ff_cold | 0.2032 | 0.2208 | 28.04 | 0.04366 |
| ff_hot | 0.1975 | 0.1294 | 24.77 | 0.04436 |

Supply current comes from the power bench at tt (a 200 ns transient at maximum gain, averaged over
its last 100 ns) and the pd bench at ff_hot (en low, averaged over the last 200 ns of 1 us). Both
count the current into vdd and into iref.

| figure | corner | value | unit |
|---|---|---|---|
| supply power, enabled, maximum gain | tt | 7.072 | mW |
| current into vdd | tt | 3.879 | mA |
| current into iref | tt | 49.57 | uA |
| stage 1 current | tt | 2.427 | mA |
| stage 2 current | tt | 1.173 | mA |
| power-down current, vdd and iref | ff_hot | 0.05185 | uA |
| power-down current into vdd | ff_hot | 0.05158 | uA |
| power-down current into iref | ff_hot | 0.0002681 | uA |

## Gain control

![Range change at every corner](datasheet_range_change.png)

The receiver's AGC drives `vctrl` from a DAC (10 kohm in the benches) and `range` from logic during
the preamble. The steps bench of the sign-off run records 1.6 us at 20 ps with a -50 dBm tone: three
3 dB vctrl steps down the high range's law about its middle (edges of 2 ns through 10 kohm), a return
to equal gain, and then the range change from high to low at equal gain, 1 dB under the low range's
top, with vctrl stepped to the low range's value at the same instant (range through 1 kohm, 1 ns
edge). The levels come from the corner's own .ac inside the deck. Times run to within 0.5 dB of the
final gain; a window's final gain is its last 50 ns, and an event whose envelope still moves by more
than 0.1 dB over its last 100 ns reads its whole window (200 ns for the return, which no row judges).
The settled step is the tran's; the .ac's own step at the model's values is the handover table's.
vctrl draws no DC except near vdd, where the deselected segment's pass gate leaks into its
pulled-down gate, most at the fast, hot corner, and with en low too; park vctrl at 0 in power-down.
Its load is the selected gate's capacitance, read at 1 MHz with vctrl at vdd / 2.

| corner | 3 dB steps (ns) | slowest (ns) | return (ns) | range change, worst excursion (dB) | range change, to 0.5 dB (ns) | settled step, tran (dB) | vctrl load, high / low range (pF) |
|---|---|---|---|---|---|---|---|
| tt | 97.13 / 95.08 / 85.25 | 97.13 | 69.67 | -0.389 | 0 | -0.032 | 4.741 / 2.123 |
| ss_cold | 100.8 / 118.4 / 106.6 | 118.4 | 200 | +1.439 | 112.7 | +0.018 | 4.906 / 2.31 |
| ss_hot | 87.7 / 121.7 / 74.18 | 121.7 | 61.07 | +1.711 | 111.9 | -0.090 | 5.049 / 2.34 |
| ff_cold | 93.03 / 50 / 94.26 | 94.26 | 200 | -1.198 | 58.2 | +0.402 | 4.525 / 1.914 |
| ff_hot | 89.75 / 77.87 / 65.98 | 89.75 | 200 | -0.463 | 0 | -0.013 | 4.527 / 1.917 |

On a range change the leaving gate keeps its charge until the arriving gate, charged through the DAC,
passes about its segment's onset, and then discharges it (doc/blocks.md). The crossfade is late at ss,
where the envelope overshoots by up to 1.7 dB, and early at ff, where it dips by up to 1.2 dB; the
1.0 dB target is in signoff/pending (doc/failures.md 35 and 42). Every corner settles to 0.5 dB within
113 ns, against -4.1 to -9.8 dB dips settling in 64 to 130 ns before the crossfade (steps bench at
f16c9fe).

The handover an AGC takes from the model: at each corner, the model's two vctrl values of equal gain
1 dB under the low range's top (found by bisection in the model's testbench), and the transistors'
.ac gain at each (model bench of the sign-off run).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| the model's gain, 1 dB under the low range's top (dB) | 18.73 | 17.81 | 14.86 | 22.27 | 17.67 |
| the model's vctrl, low range (V) | 1.65 | 1.547 | 1.527 | 1.726 | 1.704 |
| the model's vctrl, high range (V) | 1.022 | 0.9693 | 0.8291 | 1.107 | 0.9713 |
| transistors' gain there, low range (dB) | 18.72 | 17.78 | 14.82 | 22.27 | 17.67 |
| transistors' gain there, high range (dB) | 18.7 | 17.83 | 14.8 | 22.29 | 17.57 |
| settled step (dB) | 0.0226 | 0.0495 | 0.0234 | 0.0234 | 0.1024 |

These figures leave out the resistance of MA's local-interconnect stripes, which the
capacitance-only extraction does not hold and the src path's count does not include; counted, the
low range's top and the overlap are smaller than stated here, and the 5.3 dB is not met.

## Mismatch

![Maximum gain against supply power over 30 mismatch samples](datasheet_mismatch.png)

The points are the gain_max_mismatch and power_mismatch rows of the sign-off run at tt. Sample N of
both benches runs with seed N, so each point is one die.

| figure | samples | nominal (tt) | mean | sigma | min | max |
|---|---|---|---|---|---|---|
| maximum gain (dB) | 30 | 26.48 | 26.39 | 0.2875 | 25.56 | 26.78 |
| supply power (mW) | 30 | 7.072 | 7.001 | 0.3435 | 6.214 | 7.485 |

## Linearity

We step one 2.44 GHz tone from -45 to -5 dBm of available power at both ends of each range, at
ff_cold and ss_cold (`make stress`, schematic, doc/stress.md, commit 6b7f060). The input 1 dB
compression point is:

| corner | high range, vctrl = vdd | low range, vctrl = vdd | vctrl = 0, either range |
|---|---|---|---|
| ff_cold | -29.6 dBm | -24.3 dBm | -16.9 dBm |
| ss_cold | -30.6 dBm | -23.0 dBm | -18.4 dBm |

At maximum gain the output limits: it compresses near -3.5 dBm (ff_cold) and -4.4 dBm (ss_cold) of
output power into 50 ohm. At minimum gain stage 2's M3 sets the limit, since src follows the gate.
Stage 2 is split at 1.62 V so that M3 keeps at least 0.25 V of Vds over Vdsat at every corner
(doc/crossings.md; doc/failures.md 28 to 32), and the slow corners now compress within 1.5 dB of
ff_cold (-24.6 dBm at ss_cold before the re-split).

The model's IIP3 at minimum gain is at least -9.61 dBm at every corner (ss_cold; Model below). A
two-tone run on the transistors at minimum gain (`make twotone`, tones at 2.42 and 2.46 GHz, Hann
window over whole periods, doc/stress.md) reads:

| corner | IIP3 at -45 dBm a tone | at -40 dBm | at -35 dBm | IM3 slope | model IIP3 |
|---|---|---|---|---|---|
| tt | -7.50 dBm | -7.22 dBm | -8.21 dBm | 3.14 | -8.42 dBm |
| ss_cold | -8.94 dBm | -8.95 dBm | -9.22 dBm | 3.05 | -9.61 dBm |

No device exceeds its rating at ss_cold. At ff_cold, where the supply is itself the thin oxide's
1.98 V, the range decode's switches and pull-downs stand at their rating before any signal and the RF
ripple on MB's bypassed gate takes them up to 23 mV over it at -10 dBm (listed in signoff/pending).
The 5 V cascode M2 stays under 1.5 V of its 5 V gate rating and 2.4 V of its 10.5 V drain rating.

## Model

model/barloop.sv is the real-number model (see README). Its bench fits it at every corner to block
runs of that corner and compares its gain with the whole amplifier's at 33 points a range, of which
the even ones are the fit's table and the odd ones lie between (model bench of the sign-off run).
IIP3 is the input 1 dB compression point of tb/compress.sp plus 9.6 dB, which holds for a memoryless
cubic, and the model's own two-tone run at minimum gain reads it back as iip3_dbm. The model's wake
follows the supply current's approach after en rises, which is slower than the gain's, so it reads
0.03 to 0.06 us longer than the wake bench.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest gain error (dB) | 0.1324 | 0.1434 | 0.1721 | 0.1286 | 0.1087 |
| between table points (dB) | 0.1324 | 0.1434 | 0.1721 | 0.1286 | 0.0831 |
| IIP3 at minimum gain, two tones (dBm) | -8.416 | -9.609 | -9.578 | -8.371 | -9.043 |
| IIP3 at maximum gain (dBm) | -20.78 | -21.68 | -20.39 | -21.3 | -19.6 |
| IIP3 at the low range's top (dBm) | -14.63 | -14.45 | -13.07 | -16.84 | -14.15 |
| maximum gain (dB) | 26.46 | 27.42 | 24.17 | 28.08 | 24.79 |
| NF at maximum gain (dB) | 3.2 | 2.756 | 4.142 | 2.533 | 3.751 |
| wake (us) | 0.289 | 0.357 | 0.351 | 0.233 | 0.232 |

![Model against transistors at tt](datasheet_model.png)

model_match is judged at tt, where the model is within 0.13 dB of the transistors; over the corners
the largest error is 0.17 dB, at ss_hot.

## Layout

All four blocks are drawn in Magic (layout/*.tcl on layout/common.tcl, `make layout`). The sizes
are the bounding boxes of the top cells of the GDS that the sign-off run extracted, read with
KLayout's Python module. The three coils are off-core. The four blocks take 26645 um2; no core
level is drawn, and the core's wiring estimates in ip/barloop_core.sp assume blocks placed in about
300 x 250 um.

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| stage1 | 100.00 | 77.35 | 7735 |
| stage2 | 91.87 | 31.00 | 2848 |
| gainctl | 176.04 | 75.56 | 13301 |
| bias | 64.81 | 42.60 | 2761 |
| all blocks | - | - | 26645 |

The gain control, with 14.5 pF of MIM capacitance (Cgc 6.1 pF, the gates' bypass 5.5 pF, the
decode's two delays 2.5 pF and the sink's two filters 0.4 pF), is the largest block; stage 1 is mostly its 7.3 pF of input DC block and
1.8 pF of cascode bypass. The pictures of the blocks are doc/layout_stage1.png, doc/layout_stage2.png,
doc/layout_gainctl.png and doc/layout_bias.png (`make plots`).

## Regenerating

`make datasheet RUN=FOLDER` runs the freq bench at tt in this tree and then tools/datasheet.py on the
sign-off run in FOLDER (default build/signoff/barloop, as `make test` leaves it). It writes the
doc/datasheet_*.png pictures and doc/datasheet_tables.md. The script stops with an error on a missing
file or a line it cannot read, and it refuses a run whose source files differ from its clone's.
