# Barloop

Barloop is a 2.4 GHz variable-gain low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable patient monitor, on SKY130 (sky130A). Its gain is tuned continuously by a triode
`nfet_01v8` in series with a `cap_mim_m3_1` across the second stage's degeneration resistor. The
channel's gate is split into a narrow and a wide segment, and the `range` pin steers `vctrl` to one of
them, which gives two overlapping ranges. It wakes from power-down in well under 2 us, because the
radio keeps the receiver off for more than 99 % of the time. The supply is 1.62-1.98 V over -20 to
85 C, and the output drives a mixer input of 150 fF. The circuits are hand-written SPICE on the kit's
devices. All four blocks of the core are drawn in Magic from the kit's device generators, and the
sign-off simulates every one of them from its extraction.
A real-number SystemVerilog model, fitted at each corner to block runs, is compared with the
transistors in CI, and the datasheet is doc/datasheet.md.

## Block diagram

```
             off-core coils (Q 10)                      core: ip/barloop_core.sp
 rfin --[Lg 7.95n]- g1 -+                      +---------------------------------------------------+
  50 ohm                |  stage1 (drawn)       |  stage2 (drawn)                                    |
                        +-|Cdc|-+-- M1 (nfet)   |   d1 --|Cc|-- M3 -- M4 (cascode, gate at vdd) --+--> out
                     Rb1 <- vb1 |  +Cex g-s     |          Rb2 <- vb2 |    RL to vdd             | 150 fF
 s1 --[Ls 1.2n]-- vss           M2 (5 V cascode, gate vcas)       src -- Rs (4 poly units) -- vss
 vdd --[Ld 8.4n]-- d1 ----------+ Rd shunt (tank Q <= 1.5)         |
                                               |  gainctl (drawn): src -+- MB  (120 um, L 0.15) -+
                                               |                        +- MBL (40 um, L 3)      +- mid -|Cgc 6.1p|- vss
                                               |                        +- MA  (12 um, L 0.15)   +
                                               |    range -> inverter + 2 lvt TGs: vctrl to MB/MBL or MA;
                                               |    crossfade: the arriving gate discharges the leaving
                                               |    one at its onset, a delayed pull-down finishes it
                                               |    sink on mid: an MBL follower and a native pair move a
                                               |    40 uA tail from vdd onto mid as MB conducts (en gates
                                               |    the vdd leg), for 4-8 mV of DC across the channel
                                               |  bias (drawn): iref (50 uA) -> cascoded replicas of M1
                                               |    (vb1), M2 (vcas), M3 over 10 Rs units (vb2); en low
                                               |    opens the reference and pulls vb1, vcas, vb2 to vss
                                               +---------------------------------------------------+
```

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna side, through Lg |
| out | out | RF output to the mixer's 150 fF |
| vctrl | in | gain control, 0 to vdd; vctrl draws no DC except near vdd, where the deselected segment's pass gate leaks into its pulled-down gate, most at the fast, hot corner, and with en low too; park vctrl at 0 in power-down |
| range | in | CMOS, 1 = high range (vctrl drives MB and MBL), 0 = low range (vctrl drives MA) |
| en | in | CMOS, 1 = on |
| iref | in | 50 uA sourced into the pin by the radio's reference |
| vdd, vss | supply | 1.62-1.98 V |

Files: ip/stage1.sp, ip/stage2.sp, ip/gainctl.sp, ip/bias.sp (the leaf blocks), ip/barloop_core.sp (the
blocks with estimated wiring between them and to the pins, and the counted via, wire and gate poly
resistance of the gain path and M1's gate and source), ip/barloop.sp (core plus Lg, Ls, Ld),
ip/coil.sp (lumped coil of Q 10); layout/*.tcl (Magic scripts of the drawn blocks, on the shared
procedures of layout/common.tcl); benches in tb/ (tb/fixture.sp is the common fixture, tb/supply.sp
its supply and pins, tb/model_*.sp the model's block runs); the model in model/ (barloop.sv, its
testbench barloop_tb.sv, the fit and the bench's driver); measurements in measure/ with their tests in
tests/; sign-off configurations in signoff/; the datasheet doc/datasheet.md with its generated tables
and curves; design notes in doc/ (failures.md, design_review.rst, crossings.md, stress.md, blocks.md).

## Results

Every row of the specification and the project's own stretch rows, from `signoff run
signoff/barloop.toml` in CI's fresh clone of commit 804a704 (`bash .ci/run` with HOME empty): the value
at typical (tt, 1.80 V, 27 C) and the worst over the five corners (tt, ss_cold, ss_hot, ff_cold,
ff_hot) or the 30 mismatch samples at tt. The run ended SIGNOFF OPEN: every row is met but
range_change_excursion, which stands in signoff/pending. The table is typed out by
tools/results_table.py from that run's spec/values.csv. wake_min_gain is the project's own row: the
wake bench's second setting (vctrl in the middle of the high range's law), which runs beside the
first. step_settle, range_change_excursion, range_change_settle and handover_step are the project's rows
for the receiver's AGC: the steps bench's three 3 dB vctrl steps and range change at equal gain, and
the settled step at the two vctrl values of equal gain that the model gives. law_tone_step is the
project's row for the law with a signal present: the law_tone bench's smallest step of the settled
gain with a -50 dBm tone as vctrl rises in steps of 15 mV or less across the high range's onset (35
to 70 % of its span in dB, from the corner's .ac).

| row | limit | at tt | worst | where | status |
|---|---|---|---|---|---|
| gain_max | >= 14 dB | 26.48 | 24.21 | ss_hot | met |
| gain_span | >= 12 dB | 14.98 | 13.68 | ss_hot | met |
| gain_monotonic | >= 0 dB | 3.477e-06 | 4.27e-07 | ss_cold | met |
| range_overlap | >= 1 dB | 8.221 | 5.309 | ss_hot | met |
| nf_max_gain | <= 4.5 dB | 3.144 | 4.058 | ss_hot | met |
| s11 | <= -10 dB | -15.81 | -13.01 | ff_cold | met |
| wake | <= 2 us | 0.2524 | 0.3028 | ss_cold | met |
| power | <= 10 mW | 7.072 | 7.072 | tt | met |
| pd_current | <= 2 uA | - | 0.05185 | ff_hot | met |
| stability_k | >= 1 | 468.1 | 367.7 | ff_cold | met |
| stability_delta | <= 1 | 0.7712 | 0.7987 | ss_cold | met |
| function_typical | >= 14 dB | 26.43 | 26.43 | tt | met |
| function | >= 12 dB | 14.91 | 13.59 | ss_hot | met |
| gain_max_mismatch | >= 14 dB | - | 25.56 | tt sample 18 | met |
| power_mismatch | <= 10 mW | - | 7.485 | tt sample 3 | met |
| model_match | <= 0.5 dB | 0.1324 | 0.1324 | tt | met |
| iip3_min_gain | >= -10 dBm | -8.416 | -9.609 | ss_cold | met (stretch) |
| nf_typical | <= 3.5 dB | 3.144 | 3.144 | tt | met (stretch) |
| wake_min_gain | <= 2 us | 0.1581 | 0.2323 | ss_hot ctl=0.5 | met |
| law_slope_high | <= 40 dB/V | 29.39 | 38.29 | ff_cold | met (stretch) |
| law_window_high | >= 0.5 V | 0.6746 | 0.5882 | ff_cold | met (stretch) |
| step_settle | <= 200 ns | 97.13 | 121.7 | ss_hot | met |
| range_change_excursion | <= 1.0 dB | 0.3886 | 1.711 | ss_hot | pending |
| range_change_settle | <= 200 ns | 0 | 112.7 | ss_cold | met |
| handover_step | <= 0.3 dB | 0.0226 | 0.1024 | ff_hot | met |
| law_tone_step | >= -0.01 dB | 0.1003 | 0.06316 | ss_hot part=1 | met |

Every row is simulated on the whole amplifier with every block (stage1, stage2, gainctl, bias) extracted from its layout, the parallel fingers of each transistor merged into one instance (make extracted).

range_overlap and the low range's figures leave out the resistance of MA's local-interconnect stripes,
which the capacitance-only extraction does not hold and the src path's count does not include;
counted, the low range's top and the overlap are smaller than stated here, and the 5.3 dB is not met.

Each block is simulated from signoff's own extraction of its layout (Magic, capacitance only): `make
extracted` takes it from `signoff extract` and merges the parallel fingers of each transistor into one
instance with m and mult set to their number (tools/merge_fingers.py), which signoff/barloop.toml names
as each block's extracted netlist. Every capacitor stays as extracted, and the kit's mismatch scales
with mult, so the merged netlist simulates as the unmerged one did: at 134f153 every corner figure
agreed within 0.008 dB and the sign-off took 15 CPU-minutes instead of 138 (doc/failures.md 40). M1's
gate and source paths, which a capacitance-only extraction cannot show, are counted from the drawing
(1.54 and 0.34 ohm, ip/barloop_core.sp); without them NF read 3.02 dB at tt and 3.92 dB at ss_hot
instead of 3.15 and 4.07 dB (noise bench at eb42c12, before the gain control's sink).

The drawn blocks' own configurations (signoff/stage1.toml, signoff/stage2.toml, signoff/gainctl.toml,
signoff/bias.toml) ended SIGNOFF PASS in the same run. Stage 2 is split at 1.62 V so that M3 keeps
0.25 V over Vdsat at every corner: the input 1 dB compression point at minimum gain is -18.4 dBm at
ss_cold and -16.9 dBm at ff_cold (`make stress`, schematic), and the two-tone IIP3 at minimum gain
-7.50 dBm at tt and -8.94 dBm at ss_cold (`make twotone`), beside the model's -8.42 and -9.61 dBm
(doc/stress.md, doc/failures.md 28 to 32). `make stress` and `make twotone` were run at 6b7f060, and
`make crossings` at 7b9dbec. The gain law at every corner, the crossings of the specification's ranges, the
skewed processes included, the largest-input and two-tone runs and the blocks' operating points are
in doc/datasheet.md, doc/crossings.md, doc/stress.md and doc/blocks.md; pictures of the drawn blocks
are doc/layout_stage1.png, doc/layout_stage2.png, doc/layout_gainctl.png and doc/layout_bias.png
(`make plots`); the four blocks take 26645 um2 (doc/datasheet.md, Layout).

Pending (signoff/pending, printed by CI): the range change at equal gain leaves the envelope up to
1.7 dB from its final value at ss_hot against 1.0 dB, though it settles to 0.5 dB within 113 ns
(doc/failures.md 35 and 42); at ff_cold and -10 dBm the range decode's switches stand up to 23 mV over the
thin oxide's 1.98 V (doc/stress.md); the counted src - branch - vss path, 2.19 ohm against its 2.0 ohm
budget; the gain span at one crossing of the specification's ranges, 12.36 dB at fs, 1.62 V, 85 C,
res low, against the 12.5 dB design target, and stage 2's cascode 10 mV under its Vdsat at maximum
gain at sf, 1.98 V, 85 C, res high, where the sink's tail at the top of the law lowers out
(doc/crossings.md, doc/failures.md 42). Parts not
built: the gain law's gate drive scaled per range with its 25 dB/V slope row (law_gate_drive, design
review G3) and that drive's phase-margin row (gate_drive_stability, G5); the mid-law compression rows
of design review H6 (h6_compression); the other findings on the law drive, the core netlist and the
model bench (H1 to H5, H7, H8); and the fully differential version (DV1 to DV5).

CI time, whole `.ci/run` on a fresh clone with HOME empty, 8 cores:

| commit | elapsed | CPU | longest bench run | verdict |
|---|---|---|---|---|
| 709e38e (before) | 1349 s here; elsewhere 1704 s, and 2380 s | 172 CPU-minutes (the 1704 s run) | wake, about 19 minutes (both settings in one run) | SIGNOFF PASS; the 2380 s run SIGNOFF FAIL, wake over signoff's 30 minutes |
| 53bf829 | 551 s (barloop 488 s, bias 10 s, gainctl 9 s, stage2 6 s) | 54 CPU-minutes | wake at tt, vctrl = 0, 187 s | SIGNOFF PASS, all four |
| 13ca5c3 | 702 s (barloop 627 s, bias 13 s, gainctl 9 s, stage2 9 s), beside `make crossings` at three simulations | 58 CPU-minutes | wake at tt, vctrl = 0, 240 s | SIGNOFF PASS, all four |
| 956201b | 882 s (barloop 844 s, bias 14 s, gainctl 11 s, stage2 8 s; the configurations one after the other, the unit tests beside them) | 91 CPU-minutes | wake at tt, vctrl in the middle of the high range, 279 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other three |
| ecdd943 | 742 s (barloop 736 s, bias 17 s, gainctl 15 s, stage2 10 s, side by side, the unit tests beside them) | 81 CPU-minutes | func at ff_cold, 263 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other three; rows equal to 956201b's |
| 134f153 | 1304 s (barloop 1297 s, bias 24 s, gainctl 17 s, stage1 16 s, stage2 12 s), stage 1 extracted one instance a finger | 141 CPU-minutes | func at ff_cold, 500 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other four |
| 9b07814 | 206 s (barloop 191 s, bias 19 s, gainctl 16 s, stage1 13 s, stage2 11 s), every block's fingers merged | 21 CPU-minutes | func at ff_hot, 54 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other four |
| eb42c12 | 179 s (barloop 163 s, bias 18 s, gainctl 14 s, stage1 13 s, stage2 9 s) | 18 CPU-minutes | wake at tt, 41 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other four |
| 7b9dbec | 761 s (barloop 744 s, bias 19 s, gainctl 17 s, stage1 13 s, stage2 11 s), with the law_tone bench in one run a corner | 63 CPU-minutes | law_tone at ss_hot, 544 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other four |
| 804a704 | 597 s (barloop 580 s, bias 21 s, gainctl 18 s, stage1 14 s, stage2 12 s), law_tone in three parts a corner | 65 CPU-minutes | law_tone at ss_hot, part 0, 197 s | SIGNOFF OPEN barloop (range_change_excursion pending), PASS the other four; rows equal to 7b9dbec's |


## Model

model/barloop.sv is a real-number, timed SystemVerilog model of the amplifier at 2.44 GHz. Its RF
ports are complex amplitudes of the carrier, as two reals each: `rf_re`, `rf_im` for the source EMF
and `out_re`, `out_im` for v(out) into the mixer. `en` and `range_high` are logic and `vctrl` is real
volts; `gain_db`, `nf_db`, `iip3_dbm` and `i_supply` report the current setting. The gain is the
circuit's equation: stage 1 as a Norton source at d1, loaded by stage 2's input admittance, and stage
2 as A0 / (1 + GM Zs), where Zs is Rs in parallel with the src path and the branch. The branch's
channel follows a smooth law through weak and strong inversion for each segment, and the long segment
MBL is a distributed RC line. The output is compressed by a bandpass cubic set by the IIP3, the gain
approaches its value after en rises with a delay and a time constant, and the noise figure is
F1 + F2 |1 + GM Zs|^2.

The model bench (`model` in signoff/barloop.toml, `python3 -m model.bench`) runs at every corner. It
makes the block runs at that corner through signoff's header and netlists (tb/model_stage1.sp,
tb/model_stage2.sp, tb/model_noise.sp, tb/model_wake.sp and tb/compress.sp at the top of each range
and at its bottom), fits the parameters (model/fit.py), writes them as fit_params.svh into its run
folder, runs the model's self-checking testbench (model/barloop_tb.sv) in Icarus, and compares the
model's gain with the gain bench's deck at the same corner: 33 points a range, of which the even ones
are the fit's table and the odd ones lie between. IIP3 is the input 1 dB compression point plus
9.6 dB, which holds for a memoryless cubic. To run it alone: `signoff sim signoff/barloop.toml model
--corner tt`.

The receiver's AGC changes range where the model's gain is equal in both ranges. The testbench takes
the low range's top gain less 1 dB, finds by bisection the vctrl in each range whose model gain equals
it, and the bench runs the transistors' .ac at those two settings (tb/model_handover.sp, on the gain
bench's netlist). The row handover_step bounds the settled gain step between them to 0.3 dB at every
corner.

In the sign-off run of 804a704 the model is within 0.13 dB of the transistors at tt (model_match),
and within 0.17 dB at every corner (ss_hot). Its IIP3 at minimum gain is -8.42 dBm at tt and at least
-9.61 dBm at every corner (ss_cold). Every corner's figures are in doc/datasheet.md.

## Commands

- `make` builds the layouts, runs every bench at typical side by side without mismatch samples
  (`signoff sim signoff/barloop.toml BENCH --corner tt --samples 0`, one run folder each under
  build/typical, on every block's extraction), and prints the table of rows at tt
  with their limits, the model's rows included (tools/typical_table.py). It took 191 s on a fresh
  clone of 804a704.
- `make extracted` builds the layouts and takes each block's extraction from `signoff extract`, with
  the parallel fingers of each transistor merged (tools/merge_fingers.py) into
  build/layout/BLOCK/BLOCK.merged.spice, the netlists that signoff/barloop.toml simulates.
- `make test` is CI: the tests of the measurement code (pytest), the layouts from their Magic scripts
  and their merged extractions (`make extracted`), then `signoff run` on every configuration in signoff/: each runs whatever the one before gave,
  each verdict is printed with its time, and the target fails at the end if any failed. `bash .ci/run`
  checks the tools, installs what it uses, runs `make test`, and prints signoff/pending, each
  configuration's time, the whole run's time and the CPU time of its processes.
- `make crossings` builds the layouts, runs the short benches on the extracted blocks at the
  sign-off's corners and the crossings of the specification's ranges, the skewed
  processes included (tools/crossings.toml, three simulations at once), and types out doc/crossings.md
  with each case's figures and the gain span against its 12.5 dB design target. It is outside CI.
- `make stress` runs the largest-input sweep on the schematic at ff_cold and ss_cold, both ends of each
  range (tools/stress.toml, tb/compress.sp, three runs side by side), and types out the sweep's sections
  of doc/stress.md, the compression points and the largest device voltages; the page's two-tone section
  is kept. It is outside CI.
- `make twotone` builds the layouts and runs the two-tone bench at minimum gain (tools/stress.toml,
  tb/twotone.sp, measure/twotone.py) at tt and ss_cold side by side, on the extracted blocks, then
  the model bench at each corner, one run at a time. It types out the two-tone
  section of doc/stress.md, the transistors' IIP3 and IM3 slope beside the model's IIP3, and keeps the
  sweep's sections. It is outside CI.
- `make plots` draws doc/layout_*.png from the built layouts with KLayout's Python module
  (`$PYTHON_EXE`).
- `make datasheet RUN=FOLDER` runs the freq bench at tt (`signoff sim tools/datasheet.toml freq
  --corner tt`), then tools/datasheet.py on the sign-off run in FOLDER (default
  build/signoff/barloop), which draws doc/datasheet_*.png and writes doc/datasheet_tables.md. It is
  outside CI.

## Tools

The project needs the sign-off command `signoff` (on PATH on the project's machines), ngspice 45,
Magic with the sky130A kit under `$PDK_ROOT`, Icarus Verilog for the model (`.ci/run` installs the
distribution's package where it is missing), and Python 3 with numpy and pytest; `make plots` also
needs KLayout's Python module, and `make datasheet` needs KLayout's module and matplotlib under
`$PYTHON_EXE` (the target installs matplotlib there when it is missing). `signoff` is the sign-off:
its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything still failing stands in signoff/pending.

There is no clocked or synthesised logic in Barloop: `en` and `range` are decoded by transistor
inverters and transmission gates inside the bias and gain-control blocks. Hence there is no OpenROAD
flow, no logic bench and no planted logic fault. The planted faults are patches applied to a copy:
tests/faults/stage1_source_to_vss.patch (M1's source path on vss instead of the s1 pin, a net slip on
the core's instance line of stage 1's counted paths, caught by the s11 row),
tests/faults/stage2_ground_on_s1.patch (stage 2's ground pin on stage 1's source at the core's top
level, so that the whole amplifier no longer equals its blocks, caught by model_match), both
[[fault]] entries of signoff/barloop.toml, and tests/faults/bias_rrep_short.patch (a [[fault]] of
signoff/bias.toml that rebuilds the layout, caught by LVS).
