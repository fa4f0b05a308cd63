# Barloop

Barloop is a 2.4 GHz variable-gain low-noise amplifier for the Bluetooth Low Energy receiver of a
wearable patient monitor, on SKY130 (sky130A). Its gain is tuned continuously by a triode
`nfet_01v8` in series with a `cap_mim_m3_1` across the second stage's degeneration resistor: a
two-segment gate (a narrow and a wide channel) and a `range` pin give two overlapping ranges, and
`vctrl` tunes the gain within each. It wakes from power-down in well under 2 us, because the radio
keeps the receiver off for more than 99% of the time. Supply 1.62-1.98 V, -20 to 85 C; the output
drives a mixer input of 150 fF. Everything is hand-written SPICE on the kit's devices.

## Block diagram

```
             off-core coils (Q 10)                      core: ip/barloop_core.sp
 rfin --[Lg 8.0n]-- g1 -+                      +--------------------------------------------------+
  50 ohm                |  stage1 (ip/stage1.sp)|  stage2 (ip/stage2.sp)                             |
                        +-|Cdc|-+-- M1 (nfet)   |   d1 --|Cc|-- M3 --- out ----------------------+--> out
                     Rb1 <- vb1 |  +Cex g-s     |          Rb2 <- vb2   |     RL to vdd          | 150 fF
 s1 --[Ls 1.2n]-- vss           M2 (5 V cascode, gate vcas, bypassed)   src -- Rs (4 poly units) -- vss
 vdd --[Ld 9.8n]-- d1 ----------+ Rd shunt (tank Q <= 1.5)  |            |
                                               |  gainctl (ip/gainctl.sp): src -+- MB (wide)  -+- mid -|Cgc 6.1p|- vss
                                               |                               +- MA (narrow) -+
                                               |    range -> inverter + 2 TGs: vctrl to one gate, the other
                                               |    held at vss; gates bypassed; Rtie src-mid, Rbl mid-vss
                                               |  bias (ip/bias.sp): iref (50 uA) -> cascoded replicas of M1
                                               |    (vb1), M2 (vcas), M3 over 10 Rs units (vb2); en low opens
                                               |    the reference and pulls vb1, vcas, vb2 to vss
                                               +--------------------------------------------------+
```

Files: ip/stage1.sp, ip/stage2.sp, ip/gainctl.sp, ip/bias.sp (the leaf blocks), ip/barloop_core.sp
(the blocks with estimated wire loads on inter-block and pin nets), ip/barloop.sp (core plus Lg, Ls,
Ld), ip/coil.sp (lumped coil of Q 10); benches in tb/ (plain ngspice decks; tb/fixture.sp is the
common fixture), measurements in measure/ with their tests in tests/, sign-off in signoff/, design
notes in doc/ (failures.md, review.md, design_review.rst).

## Results

Every locked row, from `signoff run signoff/barloop.toml` at commit @RUN_COMMIT@ on the schematic
netlists (no block is drawn yet, so nothing here is extracted): the value at typical (tt, 1.80 V,
27 C) and the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or the 30 mismatch
samples at tt. The run ended SIGNOFF OPEN: everything failing is in signoff/pending.

@RESULTS@

Pending (signoff/pending, printed by CI): the model and its agreement row, the layout of stage 2,
the gain control and the bias, the layout and model faults, the largest-input sweep, the crossings
runs, and the datasheet.

## Commands

- `make` runs every bench at typical (`signoff sim signoff/barloop.toml BENCH --corner tt`, one at a
  time) and prints the table of rows at tt with their limits.
- `make test` is CI: the tests of the measurement code (pytest), then `signoff run` on every
  configuration in signoff/. `bash .ci/run` installs the Python packages it uses, runs `make test`,
  prints signoff/pending and its own elapsed time.

## Tools

The project needs the sign-off command `signoff` (on PATH on the project's machines), ngspice 45 and
the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy and pytest. `signoff` is the sign-off: its
last line is the verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
still failing stands in signoff/pending.

There is no clocked or synthesised logic in Barloop: `en` and `range` are decoded by transistor
inverters and transmission gates inside the bias and gain-control blocks. Hence there is no OpenROAD
flow, no logic bench and no planted logic fault. The planted circuit fault is
tests/faults/gainctl_pulldown_polarity.patch (a [[fault]] of signoff/barloop.toml on the .ac gain
bench).
