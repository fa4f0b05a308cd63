# Largest-input sweep

We drive the whole amplifier with one 2.44 GHz tone from the 50 ohm source (tb/compress.sp), its
available power stepped from -45 to -5 dBm in 1 dB levels of 24 cycles, with en high
and the operating point first. It runs at the cold corners and at both ends of each range, on the
schematic netlists of every block, one run for each case:

```
signoff sim tools/stress.toml stress --schematic --corner CORNER --at rng=R --at ctl=C
```

This page is typed out by tools/stress_table.py from `make stress`, run at commit 6bae205.

| corner | process, supply, temperature, passives |
|---|---|
| ff_cold | ff, 1.98 V, -20 C, res low, cap low |
| ss_cold | ss, 1.62 V, -20 C, res high, cap high |

| setting | range | vctrl | signoff options |
|---|---|---|---|
| high_vdd | high | vdd | `--at rng=1 --at ctl=1` |
| high_0 | high | 0 | `--at rng=1 --at ctl=0` |
| low_vdd | low | vdd | `--at rng=0 --at ctl=1` |
| low_0 | low | 0 | `--at rng=0 --at ctl=0` |

## Compression

Gain is from the available source voltage to out, as in the specification, and each level's gain is
its envelope over its last 8 cycles (measure/compress.py). The small-signal gain is the mean of the
lowest 2 levels, which agree within 0.03 dB. The 1 dB points are interpolated between levels, and
the output point is the output amplitude as power into 50 ohm. Over every run, no level's gain
moved more than 0.003 dB between its last 8 cycles and the 8 before. At vctrl = 0 every
gain-control device is off in either range, so high_0 and low_0 give the same gain.

The last column shows how far the gain has fallen at -30 dBm, by up to 1.28 dB. A sweep
that started there would take a compressed gain for the small-signal one, so the sweep starts at -45 dBm.

| corner | setting | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | compression at -30 dBm (dB) |
|---|---|---|---|---|---|
| ff_cold | high_vdd | 28.35 | -29.9 | -2.5 | 0.97 |
| ff_cold | high_0 | 12.08 | -17.0 | -6.0 | 0.04 |
| ff_cold | low_vdd | 23.11 | -24.7 | -2.6 | 0.29 |
| ff_cold | low_0 | 12.08 | -17.0 | -6.0 | 0.04 |
| ss_cold | high_vdd | 26.99 | -31.0 | -5.1 | 1.28 |
| ss_cold | high_0 | 11.79 | -24.6 | -13.8 | 0.25 |
| ss_cold | low_vdd | 18.37 | -24.9 | -7.5 | 0.30 |
| ss_cold | low_0 | 11.79 | -24.6 | -13.8 | 0.25 |

## Device voltages

For every transistor inside barloop, as listed from the simulated deck (measure/terminals.py), we take
the largest |Vgs|, |Vgd| and |Vds| over all the samples of a level, the step into it included. The
thin-oxide devices are held to the highest supply, and the 5 V cascode to the kit's own rating
(libs.tech/xschem/sky130_fd_pr/README.md of sky130A: "10.5V Vds, 5V Vgs"), whose gate figure also
bounds Vgd. The bench's own reference mirror is left out.

| device | Vgs, Vgd | Vds |
|---|---|---|
| sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 | 1.98 V | 1.98 V |
| sky130_fd_pr__nfet_g5v0d10v5 | 5.0 V | 10.5 V |

Each cell names the device and voltage nearest its rating.

| corner | setting | level (dBm) | thin oxide, of 1.98 V | 5 V cascode |
|---|---|---|---|---|
| ff_cold | high_vdd | -10 | xdut.xcore.x3.xmpdb Vds 1.998 V | xdut.xcore.x1.xm2 Vgs 1.199 V of 5 V |
| ff_cold | high_vdd | -5 | xdut.xcore.x3.xmpdb Vds 1.996 V | xdut.xcore.x1.xm2 Vgd 1.321 V of 5 V |
| ff_cold | high_0 | -10 | xdut.xcore.x3.xmtbn Vgs 1.982 V | xdut.xcore.x1.xm2 Vgd 1.240 V of 5 V |
| ff_cold | high_0 | -5 | xdut.xcore.x3.xmtbn Vgs 1.982 V | xdut.xcore.x1.xm2 Vgd 1.394 V of 5 V |
| ff_cold | low_vdd | -10 | xdut.xcore.x3.xmpda Vds 1.981 V | xdut.xcore.x1.xm2 Vgd 1.226 V of 5 V |
| ff_cold | low_vdd | -5 | xdut.xcore.x3.xmpda Vds 1.981 V | xdut.xcore.x1.xm2 Vgd 1.370 V of 5 V |
| ff_cold | low_0 | -10 | xdut.xcore.x4.xmip Vgd 1.980 V | xdut.xcore.x1.xm2 Vgd 1.240 V of 5 V |
| ff_cold | low_0 | -5 | xdut.xcore.x4.xmip Vgd 1.980 V | xdut.xcore.x1.xm2 Vgd 1.394 V of 5 V |
| ss_cold | high_vdd | -10 | xdut.xcore.x3.xmpdb Vds 1.626 V | xdut.xcore.x1.xm2 Vgs 1.344 V of 5 V |
| ss_cold | high_vdd | -5 | xdut.xcore.x3.xmpdb Vds 1.626 V | xdut.xcore.x1.xm2 Vgs 1.393 V of 5 V |
| ss_cold | high_0 | -10 | xdut.xcore.x3.xmtbn Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.343 V of 5 V |
| ss_cold | high_0 | -5 | xdut.xcore.x3.xmtbn Vgs 1.622 V | xdut.xcore.x1.xm2 Vgs 1.392 V of 5 V |
| ss_cold | low_vdd | -10 | xdut.xcore.x3.xmtbn Vgd 1.621 V | xdut.xcore.x1.xm2 Vgs 1.343 V of 5 V |
| ss_cold | low_vdd | -5 | xdut.xcore.x3.xminvp Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.393 V of 5 V |
| ss_cold | low_0 | -10 | xdut.xcore.x3.xminvp Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.343 V of 5 V |
| ss_cold | low_0 | -5 | xdut.xcore.x3.xminvp Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.392 V of 5 V |

## Over the rating at -10 dBm

Each row is a device over a rating at -10 dBm in one case, with its largest excess. The last
column is the same voltage's excess at the lowest level, -45 dBm, where a negative figure is a
margin.
At ff_cold the supply is itself 1.98 V, the thin-oxide rating, so a device with the
whole supply across it stands at the rating before any signal.
No device exceeds a rating in ss_cold high_vdd, ss_cold high_0, ss_cold low_vdd, ss_cold low_0.

| corner | setting | device | voltage | at -10 dBm (V) | rating (V) | over (mV) | over at -45 dBm (mV) |
|---|---|---|---|---|---|---|---|
| ff_cold | high_vdd | xdut.xcore.x3.xminvn | Vgd | 1.9802 | 1.98 | 0.23 | 0.02 |
| ff_cold | high_vdd | xdut.xcore.x3.xminvp | Vgd | 1.9802 | 1.98 | 0.23 | 0.02 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtbp | Vgs | 1.9973 | 1.98 | 17.31 | 0.38 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtan | Vgd | 1.9946 | 1.98 | 14.59 | 0.31 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtap | Vds | 1.9944 | 1.98 | 14.43 | 0.29 |
| ff_cold | high_vdd | xdut.xcore.x3.xmpda | Vgd | 1.9802 | 1.98 | 0.20 | 0.01 |
| ff_cold | high_vdd | xdut.xcore.x3.xmpdb | Vds | 1.9976 | 1.98 | 17.65 | 0.38 |
| ff_cold | high_vdd | xdut.xcore.x4.xmip | Vgd | 1.9803 | 1.98 | 0.34 | 0.01 |
| ff_cold | high_vdd | xdut.xcore.x4.xmin | Vgd | 1.9803 | 1.98 | 0.34 | 0.01 |
| ff_cold | high_vdd | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.09 | 0.00 |
| ff_cold | high_vdd | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.09 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x3.xminvn | Vgs | 1.9802 | 1.98 | 0.19 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x3.xminvp | Vgd | 1.9801 | 1.98 | 0.06 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x3.xmtbn | Vgs | 1.9820 | 1.98 | 2.02 | 0.06 |
| ff_cold | high_0 | xdut.xcore.x3.xmtap | Vgd | 1.9819 | 1.98 | 1.90 | 0.06 |
| ff_cold | high_0 | xdut.xcore.x3.xmpda | Vgd | 1.9806 | 1.98 | 0.60 | 0.02 |
| ff_cold | high_0 | xdut.xcore.x4.xmip | Vgd | 1.9803 | 1.98 | 0.30 | 0.01 |
| ff_cold | high_0 | xdut.xcore.x4.xmin | Vgd | 1.9803 | 1.98 | 0.30 | 0.01 |
| ff_cold | high_0 | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.10 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.10 | 0.00 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtbn | Vgd | 1.9810 | 1.98 | 1.04 | 0.02 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtbp | Vds | 1.9803 | 1.98 | 0.32 | 0.01 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtap | Vgs | 1.9812 | 1.98 | 1.20 | 0.03 |
| ff_cold | low_vdd | xdut.xcore.x3.xmpda | Vds | 1.9813 | 1.98 | 1.32 | 0.03 |
| ff_cold | low_vdd | xdut.xcore.x4.xmip | Vgd | 1.9803 | 1.98 | 0.32 | 0.01 |
| ff_cold | low_vdd | xdut.xcore.x4.xmin | Vgd | 1.9803 | 1.98 | 0.32 | 0.01 |
| ff_cold | low_vdd | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.09 | 0.00 |
| ff_cold | low_vdd | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.09 | 0.00 |
| ff_cold | low_0 | xdut.xcore.x4.xmip | Vgd | 1.9803 | 1.98 | 0.30 | 0.01 |
| ff_cold | low_0 | xdut.xcore.x4.xmin | Vgd | 1.9803 | 1.98 | 0.30 | 0.01 |
| ff_cold | low_0 | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.10 | 0.00 |
| ff_cold | low_0 | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.10 | 0.00 |
