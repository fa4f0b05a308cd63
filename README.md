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

Every locked row, from `signoff run signoff/barloop.toml` at commit 3a27070 on the schematic
netlists (no block is drawn yet, so nothing here is extracted): the value at typical (tt, 1.80 V,
27 C) and the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or the 30 mismatch
samples at tt. The run ended SIGNOFF OPEN: everything failing is in signoff/pending.

| row | limit | at tt | worst | where | netlist | status |
|---|---|---|---|---|---|---|
| gain_max | >= 14 dB | 28.24 | 25.85 | ss_hot | schematic | met |
| gain_span | >= 12 dB | 14.53 | 13.12 | ss_hot | schematic | met |
| gain_monotonic | >= 0 dB | 9.626e-07 | 8.368e-08 | ss_cold | schematic | met |
| range_overlap | >= 1 dB | 8.03 | 5.055 | ss_hot | schematic | met |
| nf_max_gain | <= 4.5 dB | 2.953 | 3.906 | ss_hot | schematic | met |
| s11 | <= -10 dB | -25.31 | -15.39 | ss_hot | schematic | met |
| wake | <= 2 us | 0.2331 | 0.2704 | ss_cold | schematic | met |
| power | <= 10 mW | 7.025 | 7.025 | tt | schematic | met |
| pd_current | <= 2 uA | - | 0.05177 | ff_hot | schematic | met |
| stability_k | >= 1 | 48.46 | 40.92 | ff_cold | schematic | met |
| stability_delta | <= 1 | 0.8146 | 0.8397 | ss_hot | schematic | met |
| function_typical | >= 14 dB | 28.07 | 28.07 | tt | schematic | met |
| function | >= 12 dB | 14.34 | 12.91 | ss_hot | schematic | met |
| gain_max_mismatch | >= 14 dB | - | 27.81 | tt sample 12 | schematic | met |
| power_mismatch | <= 10 mW | - | 7.702 | tt sample 16 | schematic | met |
| model_match | <= 0.5 dB | - | - | - | - | pending |
| iip3_min_gain | >= -10 dBm | - | - | - | - | not measured (stretch) |
| nf_typical | <= 3.5 dB | 2.953 | 2.953 | tt | schematic | met (stretch) |

The table is typed out by tools/results_table.py from that run's build/signoff/barloop/spec/values.csv.
pd_current is judged at ff_hot only; the mismatch rows give their worst sample at tt.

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
