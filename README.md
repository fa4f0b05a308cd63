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
                                               |  gainctl (drawn): src -+- MB  (130 um, L 0.15) -+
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
in doc/ (failures.md, design_review.rst, crossings.md, blocks.md).

## Results

RESULTS

## Commands

- `make` runs every bench at typical side by side (`signoff sim signoff/barloop.toml BENCH --corner
  tt`, one run folder each) and prints the table of rows at tt with their limits.
- `make test` is CI: the tests of the measurement code (pytest), the layouts from their Magic scripts
  (`make layout`), then `signoff run` on every configuration in signoff/. `bash .ci/run` checks the
  tools, installs the Python packages, runs `make test`, and prints signoff/pending and its own time.
- `make crossings` runs the short benches on the schematic at the crossings of the specification's
  ranges (tools/crossings.toml) and types out doc/crossings.md. It is outside CI.
- `make plots` draws doc/layout_*.png from the built layouts with KLayout's Python module
  (`$PYTHON_EXE`).

## Tools

The project needs the sign-off command `signoff` (on PATH on the project's machines), ngspice 45,
Magic with the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy and pytest; `make plots` also
needs KLayout's Python module. `signoff` is the sign-off: its last line is the verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything still failing stands in
signoff/pending.

There is no clocked or synthesised logic in Barloop: `en` and `range` are decoded by transistor
inverters and transmission gates inside the bias and gain-control blocks. Hence there is no OpenROAD
flow, no logic bench and no planted logic fault. The planted circuit fault is
tests/faults/gainctl_pulldown_polarity.patch (a [[fault]] of signoff/barloop.toml on the .ac gain
bench), and the planted layout fault is tests/faults/bias_rrep_short.patch (a [[fault]] of
signoff/bias.toml, caught by LVS).
