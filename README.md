# Barloop

Barloop is a 2.4 GHz variable-gain low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable patient monitor, on SKY130 (sky130A). Its gain is tuned continuously by a triode
`nfet_01v8` in series with a `cap_mim_m3_1` across the second stage's degeneration resistor. The
channel's gate is split into a narrow and a wide segment, and the `range` pin steers `vctrl` to one of
them, which gives two overlapping ranges. It wakes from power-down in well under 2 us, because the
radio keeps the receiver off for more than 99 % of the time. The supply is 1.62-1.98 V over -20 to
85 C, and the output drives a mixer input of 150 fF. The circuits are hand-written SPICE on the kit's
devices. Stage 2, the gain control and the bias are drawn in Magic from the kit's device generators.

## Block diagram

```
             off-core coils (Q 10)                      core: ip/barloop_core.sp
 rfin --[Lg 8.0n]-- g1 -+                      +---------------------------------------------------+
  50 ohm                |  stage1               |  stage2 (drawn)                                    |
                        +-|Cdc|-+-- M1 (nfet)   |   d1 --|Cc|-- M3 -- M4 (cascode, gate at vdd) --+--> out
                     Rb1 <- vb1 |  +Cex g-s     |          Rb2 <- vb2 |    RL to vdd             | 150 fF
 s1 --[Ls 1.2n]-- vss           M2 (5 V cascode, gate vcas)       src -- Rs (4 poly units) -- vss
 vdd --[Ld 9.8n]-- d1 ----------+ Rd shunt (tank Q <= 1.5)         |
                                               |  gainctl (drawn): src -+- MB  (120 um, L 0.15) -+
                                               |                        +- MBL (40 um, L 3)      +- mid -|Cgc 6.1p|- vss
                                               |                        +- MA  (12 um, L 0.15)   +
                                               |    range -> inverter + 2 TGs: vctrl to MB/MBL or MA,
                                               |    the other gate held at vss; gates bypassed
                                               |  bias (drawn): iref (50 uA) -> cascoded replicas of M1
                                               |    (vb1), M2 (vcas), M3 over 10 Rs units (vb2); en low
                                               |    opens the reference and pulls vb1, vcas, vb2 to vss
                                               +---------------------------------------------------+
```

| pin | direction | function |
|---|---|---|
| rfin | in | RF input from the 50 ohm antenna side, through Lg |
| out | out | RF output to the mixer's 150 fF |
| vctrl | in | gain control, 0 to vdd, draws no DC |
| range | in | CMOS, 1 = high range (vctrl drives MB and MBL), 0 = low range (vctrl drives MA) |
| en | in | CMOS, 1 = on |
| iref | in | 50 uA sourced into the pin by the radio's reference |
| vdd, vss | supply | 1.62-1.98 V |

Files: ip/stage1.sp, ip/stage2.sp, ip/gainctl.sp, ip/bias.sp (the leaf blocks), ip/barloop_core.sp (the
blocks with estimated wiring between them and to the pins, and the counted via and wire resistance of
the gain path), ip/barloop.sp (core plus Lg, Ls, Ld), ip/coil.sp (lumped coil of Q 10); layout/*.tcl
(Magic scripts of the drawn blocks); benches in tb/ (tb/fixture.sp is the common fixture);
measurements in measure/ with their tests in tests/; sign-off configurations in signoff/; design notes
in doc/ (failures.md, design_review.rst, crossings.md, blocks.md); the first draft of the datasheet in
doc/datasheet.md.

## Results

Every row of the specification and the project's own stretch rows, from `signoff run
signoff/barloop.toml` in CI's fresh clone of commit 91c2788 (`bash .ci/run`, 978 s): the value at
typical (tt, 1.80 V, 27 C) and the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot)
or the 30 mismatch samples at tt. The run ended SIGNOFF OPEN, with only model_match pending. The table
is typed out by tools/results_table.py from that run's spec/values.csv.

| row | limit | at tt | worst | where | status |
|---|---|---|---|---|---|
| gain_max | >= 14 dB | 27.15 | 24.45 | ss_hot | met |
| gain_span | >= 12 dB | 14.59 | 13.05 | ss_hot | met |
| gain_monotonic | >= 0 dB | 1.408e-06 | 1.342e-07 | ss_cold | met |
| range_overlap | >= 1 dB | 7.948 | 4.866 | ss_hot | met |
| nf_max_gain | <= 4.5 dB | 3.158 | 4.169 | ss_hot | met |
| s11 | <= -10 dB | -25.23 | -15.42 | ss_hot | met |
| wake | <= 2 us | 0.2507 | 0.263 | ss_cold | met |
| power | <= 10 mW | 6.899 | 6.899 | tt | met |
| pd_current | <= 2 uA | - | 0.04941 | ff_hot | met |
| stability_k | >= 1 | 893.6 | 632.4 | ff_cold | met |
| stability_delta | <= 1 | 0.7975 | 0.8239 | ss_hot | met |
| function_typical | >= 14 dB | 27.01 | 27.01 | tt | met |
| function | >= 12 dB | 14.46 | 12.91 | ss_hot | met |
| gain_max_mismatch | >= 14 dB | - | 26.61 | tt sample 21 | met |
| power_mismatch | <= 10 mW | - | 7.441 | tt sample 4 | met |
| model_match | <= 0.5 dB | - | - | - | pending |
| iip3_min_gain | >= -10 dBm | - | - | - | not measured (stretch) |
| nf_typical | <= 3.5 dB | 3.158 | 3.158 | tt | met (stretch) |
| law_slope_high | <= 40 dB/V | 28.47 | 37.19 | ff_cold | met (stretch) |
| law_window_high | >= 0.5 V | 0.6187 | 0.5254 | ss_cold | met (stretch) |

Every row is simulated on the whole amplifier with stage2, gainctl, bias extracted from their layouts and stage1 as schematic; signoff's own table labels these figures schematic.

The drawn blocks' own configurations ended SIGNOFF PASS for stage 2 and the bias, and SIGNOFF OPEN for
the gain control, whose off-capacitance row (157.4 fF at ss_hot against 150 fF) stands in
signoff/pending. The gain law at every corner, the crossings of the specification's ranges and the
blocks' operating points are in doc/crossings.md and doc/blocks.md; pictures of the drawn blocks are
doc/layout_stage2.png, doc/layout_gainctl.png and doc/layout_bias.png (`make plots`).

Pending (signoff/pending, printed by CI): the model and its agreement row, the gain control's off
capacitance, the model fault, the largest-input sweep, the datasheet's linearity and model sections,
and a monotonicity dip of 7.9e-6 dB at one crossing.

## Commands

- `make` runs every bench at typical side by side (`signoff sim signoff/barloop.toml BENCH --corner
  tt`, one run folder each) and prints the table of rows at tt with their limits.
- `make test` is CI: the tests of the measurement code (pytest), the layouts from their Magic scripts
  (`make layout`), then `signoff run` on every configuration in signoff/. `bash .ci/run` checks the
  tools, installs the Python packages, runs `make test`, and prints signoff/pending and its own time.
- `make crossings` runs the short benches on the schematic at the crossings of the specification's
  ranges (tools/crossings.toml) and types out doc/crossings.md. It is outside CI.
- `make stress` runs the largest-input sweep on the schematic at ff_cold and ss_cold, both ends of each
  range (tools/stress.toml, tb/compress.sp, three runs side by side), and types out doc/stress.md with
  the compression points and the largest device voltages. It is outside CI.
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
tests/faults/stage1_cex_to_ground.patch (a net slip in stage 1, caught by the s11 row),
tests/faults/stage2_ground_on_s1.patch (stage 2's ground pin on stage 1's source at the core's top
level, so that the whole amplifier no longer equals its blocks, caught by model_match), both
[[fault]] entries of signoff/barloop.toml, and tests/faults/bias_rrep_short.patch (a [[fault]] of
signoff/bias.toml that rebuilds the layout, caught by LVS).
