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
that CI made in a fresh clone of commit 956201b (`bash .ci/run`, `signoff run signoff/barloop.toml`,
whole amplifier, every corner, SIGNOFF OPEN: every row met but range_change_excursion, which stands in
signoff/pending) and from the freq bench at tt. In both runs stage 2, the
gain control and the bias are extracted from their layouts and stage 1 is schematic. signoff's own
table labels every figure "schematic", because stage 1 is not drawn. The coils are lumped models of
Q 10 at 2.44 GHz. The compression figures come from `make stress` at 13ca5c3 on the schematic, the
two-tone figures from `make twotone` at 13ca5c3, and the model's from its bench in the sign-off run.
`make stress` and `make twotone` were not run again on the gain control's new decode.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| rfin | in | 50 ohm source, DC-blocked inside the core | RF input, through the off-core Lg |
| out | out | DC 1.02 to 1.49 V over the corners | RF output into the mixer's 150 fF |
| vctrl | in | 0 to vdd, from the AGC DAC's 10 kohm, no DC drawn | gain control |
| range | in | CMOS at vdd | 1: high range (vctrl drives the wide segment), 0: low range (the narrow one) |
| en | in | CMOS at vdd | 1: on, 0: power-down |
| iref | in | 50 uA sourced into the pin | bias reference |
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | supply | 0 V | ground |

The benches drive `en` and `range` through 1 kohm and `vctrl` through 10 kohm, and they feed `iref`
from a pfet mirror on its own supply that keeps driving in power-down. The output DC level at each
corner is under Output level below.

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
stretch are printed and gate nothing. The law rows, wake_min_gain, the steps bench's three rows and
handover_step are the project's own, from signoff/barloop.toml.

| row | limit | min | typ | max | unit | worst at | status |
|---|---|---|---|---|---|---|---|
| gain_max | >= 14 | 24.37 | 26.49 | 27.92 | dB | ss_hot | met |
| gain_span | >= 12 | 13.52 | 14.78 | 15.72 | dB | ss_hot | met |
| gain_monotonic | >= 0 | 4.685e-07 | 3.509e-06 | 1.902e-05 | dB | ss_cold | met |
| range_overlap | >= 1 | 5.375 | 8.279 | 11.13 | dB | ss_hot | met |
| nf_max_gain | <= 4.5 | 2.496 | 3.147 | 4.125 | dB | ss_hot | met |
| s11 | <= -10 | -25.23 | -25.23 | -15.44 | dB | ss_hot | met |
| wake | <= 2 | 0.1983 | 0.2487 | 0.2938 | us | ss_cold | met |
| power | <= 10 | 6.957 | 6.957 | 6.957 | mW | tt | met |
| pd_current | <= 2 | 0.05171 | - | 0.05171 | uA | ff_hot | met |
| stability_k | >= 1 | 652.5 | 852.8 | 975.3 |  | ff_cold | met |
| stability_delta | <= 1 | 0.7241 | 0.7602 | 0.7909 |  | ss_hot | met |
| function_typical | >= 14 | 26.39 | 26.39 | 26.39 | dB | tt | met |
| function | >= 12 | 13.41 | 14.7 | 15.65 | dB | ss_hot | met |
| gain_max_mismatch | >= 14 | 25.73 | 26.45 | 26.96 | dB | tt sample 5 | met |
| power_mismatch | <= 10 | 6.054 | 6.919 | 7.679 | mW | tt sample 16 | met |
| model_match | <= 0.5 | 0.1712 | 0.1712 | 0.1712 | dB | tt | met |
| iip3_min_gain | >= -10 | -9.703 | -8.49 | -8.352 | dBm | ss_hot | met (stretch) |
| nf_typical | <= 3.5 | 3.147 | 3.147 | 3.147 | dB | tt | met (stretch) |
| wake_min_gain | <= 2 | 0.127 | 0.1557 | 0.2401 | us | ss_cold | met |
| law_slope_high | <= 40 | 21.93 | 29.22 | 38.11 | dB/V | ff_cold | met (stretch) |
| law_window_high | >= 0.5 | 0.5848 | 0.6718 | 0.7575 | V | ff_cold | met (stretch) |
| step_settle | <= 200 | 97.95 | 118.9 | 163.1 | ns | ss_hot | met |
| range_change_excursion | <= 1.0 | 0.4345 | 0.4345 | 1.619 | dB | ss_hot | pending |
| range_change_settle | <= 200 | 0 | 0 | 111.1 | ns | ss_cold | met |
| handover_step | <= 0.3 | 0.0082 | 0.0082 | 0.1455 | dB | ff_hot | met |

The row definitions (band, settings, time windows) are the `about` texts of
signoff/barloop.limits.toml. Every locked row and every stretch row is met.

## Gain law

The gain at 2.44 GHz is swept against vctrl in steps of vdd/32 in each range. The window is the
vctrl span from 10 % to 90 % of the range's own gain span, and the slope is the steepest rise
between adjacent points.

| corner | high range window (V) | high range slope (dB/V) | low range window (V) | low range slope (dB/V) |
|---|---|---|---|---|
| tt | 0.6718 | 29.22 | 0.4586 | 19.71 |
| ss_cold | 0.6037 | 34.01 | 0.2873 | 22.05 |
| ss_hot | 0.7575 | 21.93 | 0.3347 | 15.61 |
| ff_cold | 0.5848 | 38.11 | 0.5312 | 28.82 |
| ff_hot | 0.7505 | 25.33 | 0.6019 | 15.84 |

![Gain against vctrl at the five corners](datasheet_gain_law.png)

The curves are the gain bench's sweeps of the sign-off run. At low vctrl the channel is off and the
gain sits at its minimum in either range. This dead zone follows from the channel's place on the
source side of the branch (doc/failures.md 5). The two ranges overlap by at least 5.4 dB
(range_overlap at ss_hot). The AGC loop should expect the steepest law at ff_cold.

## Frequency response

![S11, gain and noise figure from 1 to 4 GHz at tt](datasheet_freq.png)

The curves are the freq bench (tb/freq.sp, `signoff sim tools/datasheet.toml freq --corner tt`) at
tt, run by `make datasheet` on the layouts built from layout/*.tcl at 956201b. S11 and gain come from
one .ac, and NF from .noise with a noiseless source, as in the sign-off's s11, gain and noise benches.
At 2.44 GHz the bench reads the same gain and NF at maximum gain as the sign-off's gain and noise
benches at tt.

| figure | maximum gain | minimum gain |
|---|---|---|
| gain at 2.44 GHz (dB) | 26.49 | 11.71 |
| S11 at 2.44 GHz (dB) | -35.96 | -35.94 |
| NF at 2.44 GHz (dB) | 3.147 | 5.233 |
| peak gain (dB) | 26.86 | 11.73 |
| frequency of peak gain (GHz) | 2.23 | 2.38 |
| lower -3 dB frequency (GHz) | 1.539 | 1.638 |
| upper -3 dB frequency (GHz) | 2.849 | 3.158 |
| S11 under -10 dB from (GHz) | 2.132 | 2.134 |
| S11 under -10 dB to (GHz) | 2.773 | 2.771 |
| least NF (dB) | 3.046 | 5.222 |
| frequency of least NF (GHz) | 2.26 | 2.39 |

The input match does not move with the gain setting, because the gain is set in stage 2, behind
stage 1's cascode. At maximum gain the peak lies at 2.23 GHz, and the gain at 2.44 GHz is 0.4 dB
under it.

## Output level

From the operating point that the gain bench prints before its sweep (range high, vctrl = vdd).

| corner | vdd (V) | out (V) | current into vdd (mA) |
|---|---|---|---|
| tt | 1.8 | 1.342 | 3.815 |
| ss_cold | 1.62 | 1.142 | 3.785 |
| ss_hot | 1.62 | 1.115 | 3.793 |
| ff_cold | 1.98 | 1.569 | 3.823 |
| ff_hot | 1.98 | 1.545 | 3.89 |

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
27); the bench fails a run where it exceeds 0.6 dB, since in the middle of the law the tran sits up
to 0.53 dB under the .ac (doc/failures.md 36).

| corner | maximum gain (us) | middle of the high range (us) | settled gain at maximum, .ac (dB) | settled envelope under .ac (dB) |
|---|---|---|---|---|
| tt | 0.2487 | 0.1557 | 26.49 | 0.1011 |
| ss_cold | 0.2938 | 0.2401 | 27.37 | 0.1151 |
| ss_hot | 0.2807 | 0.2176 | 24.37 | 0.1256 |
| ff_cold | 0.2016 | 0.2167 | 27.92 | 0.08502 |
| ff_hot | 0.1983 | 0.127 | 24.83 | 0.09016 |

Supply current comes from the power bench at tt (a 200 ns transient at maximum gain, averaged over
its last 100 ns) and the pd bench at ff_hot (en low, averaged over the last 200 ns of 1 us). Both
count the current into vdd and into iref.

| figure | corner | value | unit |
|---|---|---|---|
| supply power, enabled, maximum gain | tt | 6.957 | mW |
| current into vdd | tt | 3.815 | mA |
| current into iref | tt | 49.57 | uA |
| stage 1 current | tt | 2.42 | mA |
| stage 2 current | tt | 1.178 | mA |
| power-down current, vdd and iref | ff_hot | 0.05171 | uA |
| power-down current into vdd | ff_hot | 0.05145 | uA |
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
The settled step is the tran's, which sits up to 0.5 dB off the .ac (doc/failures.md 36); the .ac's
own step at the model's values is the handover table's. vctrl draws no DC; its load is the selected
gate's capacitance, read at 1 MHz with vctrl at vdd / 2.

| corner | 3 dB steps (ns) | slowest (ns) | return (ns) | range change, worst excursion (dB) | range change, to 0.5 dB (ns) | settled step, tran (dB) | vctrl load, high / low range (pF) |
|---|---|---|---|---|---|---|---|
| tt | 100.8 / 118.9 / 93.44 | 118.9 | 72.13 | -0.435 | 0 | -0.035 | 4.707 / 2.123 |
| ss_cold | 104.1 / 140.2 / 109 | 140.2 | 200 | +1.399 | 111.1 | +0.054 | 4.887 / 2.31 |
| ss_hot | 96.31 / 163.1 / 88.93 | 163.1 | 200 | +1.619 | 99.59 | -0.001 | 5.016 / 2.34 |
| ff_cold | 93.44 / 27.05 / 98.77 | 98.77 | 200 | -1.306 | 58.2 | +0.464 | 4.499 / 1.914 |
| ff_hot | 95.08 / 97.95 / 81.56 | 97.95 | 39.75 | -0.945 | 46.31 | +0.470 | 4.504 / 1.917 |

On a range change the leaving gate keeps its charge until the arriving gate, charged through the DAC,
passes about its segment's onset, and then discharges it (doc/blocks.md). The crossfade is late at ss,
where the envelope overshoots by up to 1.6 dB, and early at ff, where it dips by up to 1.3 dB; the
1.0 dB target is in signoff/pending (doc/failures.md 35). Every corner settles to 0.5 dB within
111 ns, against -4.1 to -9.8 dB dips settling in 64 to 130 ns before the crossfade (steps bench at
f16c9fe).

The handover an AGC takes from the model: at each corner, the model's two vctrl values of equal gain
1 dB under the low range's top (found by bisection in the model's testbench), and the transistors'
.ac gain at each (model bench of the sign-off run).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| the model's gain, 1 dB under the low range's top (dB) | 19 | 17.98 | 15.24 | 22.36 | 17.93 |
| the model's vctrl, low range (V) | 1.649 | 1.547 | 1.527 | 1.725 | 1.703 |
| the model's vctrl, high range (V) | 1.016 | 0.966 | 0.8113 | 1.11 | 0.9694 |
| transistors' gain there, low range (dB) | 18.99 | 17.95 | 15.21 | 22.36 | 17.93 |
| transistors' gain there, high range (dB) | 18.98 | 18 | 15.14 | 22.38 | 17.79 |
| settled step (dB) | 0.0082 | 0.0501 | 0.0715 | 0.0131 | 0.1455 |

## Mismatch

![Maximum gain against supply power over 30 mismatch samples](datasheet_mismatch.png)

The points are the gain_max_mismatch and power_mismatch rows of the sign-off run at tt. Sample N of
both benches runs with seed N, so each point is one die.

| figure | samples | nominal (tt) | mean | sigma | min | max |
|---|---|---|---|---|---|---|
| maximum gain (dB) | 30 | 26.49 | 26.45 | 0.2803 | 25.73 | 26.96 |
| supply power (mW) | 30 | 6.957 | 6.919 | 0.3594 | 6.054 | 7.679 |

## Linearity

We step one 2.44 GHz tone from -45 to -5 dBm of available power at both ends of each range, at
ff_cold and ss_cold (`make stress`, schematic, doc/stress.md, commit 13ca5c3). The input 1 dB
compression point is:

| corner | high range, vctrl = vdd | low range, vctrl = vdd | vctrl = 0, either range |
|---|---|---|---|
| ff_cold | -30.6 dBm | -25.3 dBm | -17.3 dBm |
| ss_cold | -30.8 dBm | -23.1 dBm | -18.1 dBm |

At maximum gain the output limits: it compresses near -3.7 dBm (ff_cold) and -4.5 dBm (ss_cold) of
output power into 50 ohm. At minimum gain stage 2's M3 sets the limit, since src follows the gate.
Stage 2 is split at 1.62 V so that M3 keeps at least 0.25 V of Vds over Vdsat at every corner
(doc/crossings.md; doc/failures.md 28 to 32), and the slow corners now compress within 0.8 dB of
ff_cold (-24.6 dBm at ss_cold before the re-split).

The model's IIP3 at minimum gain is at least -9.71 dBm at every corner (ss_hot; Model below). A
two-tone run on the transistors at minimum gain (`make twotone`, tones at 2.42 and 2.46 GHz, Hann
window over whole periods, doc/stress.md) reads:

| corner | IIP3 at -45 dBm a tone | at -40 dBm | at -35 dBm | IM3 slope | model IIP3 |
|---|---|---|---|---|---|
| tt | -7.75 dBm | -7.39 dBm | -8.82 dBm | 3.21 | -8.49 dBm |
| ss_cold | -9.24 dBm | -9.25 dBm | -9.69 dBm | 3.08 | -9.48 dBm |

No device exceeds its rating at ss_cold. At ff_cold, where the supply is itself the thin oxide's
1.98 V, the range decode's switches and pull-downs stand at their rating before any signal and the RF
ripple on MB's bypassed gate takes them up to 20 mV over it at -10 dBm (listed in signoff/pending).
The 5 V cascode M2 stays under 1.5 V of its 5 V gate rating and 2.4 V of its 10.5 V drain rating.

## Model

model/barloop.sv is the real-number model (see README). Its bench fits it at every corner to block
runs of that corner and compares its gain with the whole amplifier's at 33 points a range, of which
the even ones are the fit's table and the odd ones lie between (model bench of the sign-off run).
IIP3 is the input 1 dB compression point of tb/compress.sp plus 9.6 dB, which holds for a memoryless
cubic, and the model's own two-tone run at minimum gain reads it back as iip3_dbm. The model's wake
follows the supply current's approach after en rises, which is slower than the gain's, so it reads
0.03 to 0.09 us longer than the wake bench.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest gain error (dB) | 0.1712 | 0.1804 | 0.2433 | 0.1278 | 0.1524 |
| between table points (dB) | 0.1712 | 0.1804 | 0.2433 | 0.1278 | 0.1375 |
| IIP3 at minimum gain, two tones (dBm) | -8.49 | -9.48 | -9.703 | -8.352 | -9.002 |
| IIP3 at maximum gain (dBm) | -20.84 | -21.79 | -20.49 | -21.34 | -19.74 |
| IIP3 at the low range's top (dBm) | -14.82 | -14.47 | -13.24 | -16.95 | -14.32 |
| maximum gain (dB) | 26.47 | 27.33 | 24.31 | 27.96 | 24.85 |
| NF at maximum gain (dB) | 3.2 | 2.85 | 4.201 | 2.518 | 3.692 |
| wake (us) | 0.28 | 0.343 | 0.34 | 0.226 | 0.225 |

![Model against transistors at tt](datasheet_model.png)

model_match is judged at tt, where the model is within 0.18 dB of the transistors; over the corners
the largest error is 0.24 dB, at ss_hot.

## Layout

Stage 2, the gain control and the bias are drawn in Magic (layout/*.tcl, `make layout`). The sizes
are the bounding boxes of the top cells of the GDS that the sign-off run extracted, read with
KLayout's Python module. Stage 1 is not drawn yet, and the three coils are off-core.

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| stage2 | 91.87 | 31.00 | 2848 |
| gainctl | 164.10 | 75.56 | 12399 |
| bias | 64.81 | 42.60 | 2761 |

The gain control, with 14.1 pF of MIM capacitance (Cgc 6.1 pF, the gates' bypass 5.5 pF and the
decode's two delays 2.5 pF), is the largest block. The pictures of the
blocks are doc/layout_stage2.png, doc/layout_gainctl.png and doc/layout_bias.png (`make plots`).

## Regenerating

`make datasheet RUN=FOLDER` runs the freq bench at tt in this tree and then tools/datasheet.py on the
sign-off run in FOLDER (default build/signoff/barloop, as `make test` leaves it). It writes the
doc/datasheet_*.png pictures and doc/datasheet_tables.md. The script stops with an error on a missing
file or a line it cannot read, and it refuses a run whose source files differ from its clone's.
