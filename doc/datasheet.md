# Barloop datasheet (first draft)

Barloop is a 2.4 GHz variable-gain low-noise amplifier for a Bluetooth Low Energy receiver, on
SKY130. It is a two-stage inductively degenerated cascode LNA. Stage 1 is matched to 50 ohm by the
off-core Lg and Ls, and its drain tank Ld feeds stage 2. Stage 2 is a cascoded common-source stage
with a resistive degeneration, and that degeneration is shunted by a triode nfet branch in series
with a MIM capacitor. The branch's gate is split into a wide and a narrow segment, and the `range`
pin steers `vctrl` to one of them, which gives two overlapping gain ranges. The amplifier wakes from
power-down within 2 us, because the radio keeps the receiver off for most of the time.

All figures below come from simulation. We name the run behind each one. The tables are
doc/datasheet_tables.md, which tools/datasheet.py generates (`make datasheet`) from the sign-off run
of commit f7ff992 (`signoff run signoff/barloop.toml`, whole amplifier, every corner) and from the
freq bench at tt. In both runs stage 2, the gain control and the bias are extracted from their
layouts and stage 1 is schematic. The coils are lumped models of Q 10 at 2.44 GHz. The sign-off's
own table labels every figure "schematic", because stage 1 is not drawn.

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
corner is in the tables (output DC level at maximum gain).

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
stretch are printed and gate nothing. The two law rows are the project's own, from
signoff/barloop.toml.

| row | limit | min | typ | max | unit | worst at | status |
|---|---|---|---|---|---|---|---|
| gain_max | >= 14 | 24.45 | 27.15 | 28.37 | dB | ss_hot | met |
| gain_span | >= 12 | 13.05 | 14.59 | 15.7 | dB | ss_hot | met |
| gain_monotonic | >= 0 | 1.342e-07 | 1.408e-06 | 8.9e-06 | dB | ss_cold | met |
| range_overlap | >= 1 | 4.866 | 7.948 | 11.08 | dB | ss_hot | met |
| nf_max_gain | <= 4.5 | 2.503 | 3.158 | 4.169 | dB | ss_hot | met |
| s11 | <= -10 | -25.23 | -25.23 | -15.42 | dB | ss_hot | met |
| wake | <= 2 | 0.2019 | 0.2507 | 0.263 | us | ss_cold | met |
| power | <= 10 | 6.899 | 6.899 | 6.899 | mW | tt | met |
| pd_current | <= 2 | 0.04941 | - | 0.04941 | uA | ff_hot | met |
| stability_k | >= 1 | 632.4 | 893.6 | 1096 |  | ff_cold | met |
| stability_delta | <= 1 | 0.7635 | 0.7975 | 0.8239 |  | ss_hot | met |
| function_typical | >= 14 | 27.01 | 27.01 | 27.01 | dB | tt | met |
| function | >= 12 | 12.91 | 14.46 | 15.57 | dB | ss_hot | met |
| gain_max_mismatch | >= 14 | 26.61 | 27.07 | 27.45 | dB | tt sample 21 | met |
| power_mismatch | <= 10 | 6.129 | 6.816 | 7.441 | mW | tt sample 4 | met |
| model_match | <= 0.5 | - | - | - | dB | - | pending |
| iip3_min_gain | >= -10 | - | - | - | dBm | - | not measured (stretch) |
| nf_typical | <= 3.5 | 3.158 | 3.158 | 3.158 | dB | tt | met (stretch) |
| law_slope_high | <= 40 | 23.46 | 28.47 | 37.19 | dB/V | ff_cold | met (stretch) |
| law_window_high | >= 0.5 | 0.5254 | 0.6187 | 0.7345 | V | ss_cold | met (stretch) |

The row definitions (band, settings, time windows) are the `about` texts of
signoff/barloop.limits.toml. The run ended SIGNOFF OPEN with only model_match open, and that row
stands in signoff/pending.

## Gain law

The gain at 2.44 GHz is swept against vctrl in steps of vdd/32 in each range. The window is the
vctrl span from 10 % to 90 % of the range's own gain span, and the slope is the steepest rise
between adjacent points.

| corner | high range window (V) | high range slope (dB/V) | low range window (V) | low range slope (dB/V) |
|---|---|---|---|---|
| tt | 0.6187 | 28.47 | 0.4263 | 19.67 |
| ss_cold | 0.5254 | 32.61 | 0.2548 | 22.19 |
| ss_hot | 0.6665 | 26.45 | 0.299 | 15.91 |
| ff_cold | 0.5365 | 37.19 | 0.5127 | 29.14 |
| ff_hot | 0.7345 | 23.46 | 0.5891 | 16.18 |

![Gain against vctrl at the five corners](datasheet_gain_law.png)

The curves are the gain bench's sweeps of the sign-off run of f7ff992 (extracted stage 2, gain
control and bias, schematic stage 1). At low vctrl the channel is off and the gain sits at its
minimum in either range. This dead zone follows from the channel's place on the source side of the
branch (doc/failures.md 5). The two ranges overlap by at least 4.9 dB (range_overlap at ss_hot). The
AGC loop should expect the steepest law at ff_cold.

## Frequency response

![S11, gain and noise figure from 1 to 4 GHz at tt](datasheet_freq.png)

The curves are the freq bench (tb/freq.sp, `signoff sim tools/datasheet.toml freq --corner tt`) at
tt, run by `make datasheet` on the layouts built from layout/*.tcl at f7ff992, with stage 2, the gain
control and the bias extracted and stage 1 schematic. S11 and gain come from one .ac, and NF from
.noise with a noiseless source, as in the sign-off's s11, gain and noise benches. At 2.44 GHz the
bench reads 27.15 dB of gain and 3.158 dB of NF at maximum gain, the same as the sign-off's gain and
noise benches at tt.

| figure | maximum gain | minimum gain |
|---|---|---|
| gain at 2.44 GHz (dB) | 27.15 | 12.56 |
| S11 at 2.44 GHz (dB) | -35.99 | -35.89 |
| NF at 2.44 GHz (dB) | 3.158 | 5.087 |
| peak gain (dB) | 27.55 | 12.56 |
| frequency of peak gain (GHz) | 2.22 | 2.41 |
| lower -3 dB frequency (GHz) | 1.52 | 1.665 |
| upper -3 dB frequency (GHz) | 2.838 | 3.184 |
| S11 under -10 dB from (GHz) | 2.131 | 2.134 |
| S11 under -10 dB to (GHz) | 2.773 | 2.771 |
| least NF (dB) | 3.058 | 5.08 |
| frequency of least NF (GHz) | 2.27 | 2.4 |

The input match does not move with the gain setting, because the gain is set in stage 2, behind
stage 1's cascode. At maximum gain the peak lies at 2.22 GHz, and the gain at 2.44 GHz is 0.4 dB under it.

## Power on and off

![Wake transient envelope at ss_cold](datasheet_wake.png)

The curve is the wake bench of the sign-off run at ss_cold, its slowest corner. The envelope is the
per-cycle fit of measure/envelope.py over a -40 dBm tone at 2.44 GHz, with en rising at 0.1 us with
a 1 ns edge. The wake time runs from en's 50 % crossing to the envelope's last exit from the .ac gain
+-1 dB.

| corner | wake at maximum gain (us) | wake at minimum gain (us) |
|---|---|---|
| tt | 0.2507 | 0.206 |
| ss_cold | 0.263 | 0.2302 |
| ss_hot | 0.2486 | 0.213 |
| ff_cold | 0.2019 | 0.1691 |
| ff_hot | 0.2027 | 0.1687 |

Supply current comes from the power bench at tt (a 200 ns transient at maximum gain, averaged over
its last 100 ns) and the pd bench at ff_hot (en low, averaged over the last 200 ns of 1 us). Both
count the current into vdd and into iref.

| figure | corner | value | unit |
|---|---|---|---|
| supply power, enabled, maximum gain | tt | 6.899 | mW |
| current into vdd | tt | 3.783 | mA |
| current into iref | tt | 49.57 | uA |
| stage 1 current | tt | 2.42 | mA |
| stage 2 current | tt | 1.146 | mA |
| power-down current, vdd and iref | ff_hot | 0.04941 | uA |
| power-down current into vdd | ff_hot | 0.04914 | uA |
| power-down current into iref | ff_hot | 0.0002681 | uA |

## Mismatch

![Maximum gain against supply power over 30 mismatch samples](datasheet_mismatch.png)

The points are the gain_max_mismatch and power_mismatch rows of the sign-off run at tt. Sample N of
both benches runs with seed N, so each point is one die. Gain and power rise together across the
samples.

| figure | samples | nominal (tt) | mean | sigma | min | max |
|---|---|---|---|---|---|---|
| maximum gain (dB) | 30 | 27.15 | 27.07 | 0.1749 | 26.61 | 27.45 |
| supply power (mW) | 30 | 6.899 | 6.816 | 0.2777 | 6.129 | 7.441 |

## Linearity and model

These parts wait on the largest-input sweep and the real-number model (signoff/pending), and this
draft gives no figure for them.

- Compression: see doc/stress.md
- Model: see the model section

## Layout

Stage 2, the gain control and the bias are drawn in Magic (layout/*.tcl, `make layout`). The sizes
are the bounding boxes of the top cells of the GDS that the sign-off run extracted, read with
KLayout's Python module. Stage 1 is not drawn yet, and the three coils are off-core.

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| stage2 | 91.87 | 31.00 | 2848 |
| gainctl | 164.10 | 80.10 | 13144 |
| bias | 64.81 | 43.50 | 2819 |

The gain control, with its 6.1 pF of MIM capacitance, is the largest block. The pictures of the
blocks are doc/layout_stage2.png, doc/layout_gainctl.png and doc/layout_bias.png (`make plots`).

## Regenerating

`make datasheet RUN=FOLDER` runs the freq bench at tt in this tree and then tools/datasheet.py on the
sign-off run in FOLDER (default build/signoff/barloop, as `make test` leaves it). It writes the four
doc/datasheet_*.png pictures and doc/datasheet_tables.md. The script stops with an error on a missing
file or a line it cannot read, and it refuses a run whose source files differ from its clone's.
