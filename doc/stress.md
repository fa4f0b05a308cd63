# Largest-input sweep

We drive the whole amplifier with one 2.44 GHz tone from the 50 ohm source (tb/compress.sp), its
available power stepped from -45 to -5 dBm in 1 dB levels of 24 cycles, with en high
and the operating point first. It runs at the cold corners and at both ends of each range, on the
schematic netlists of every block, one run for each case:

```
signoff sim tools/stress.toml stress --schematic --corner CORNER --at rng=R --at ctl=C
```

The sweep's sections are typed out by tools/stress_table.py from `make stress`,
run at commit 6b7f060; the two-tone section at the end, by tools/twotone_table.py from `make twotone`.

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
moved more than 0.002 dB between its last 8 cycles and the 8 before. At vctrl = 0 every
gain-control device is off in either range, so high_0 and low_0 give the same gain.

The last column shows how far the gain has fallen at -30 dBm, by up to 1.14 dB. A sweep
that started there would take a compressed gain for the small-signal one, so the sweep starts at -45 dBm.

| corner | setting | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | compression at -30 dBm (dB) |
|---|---|---|---|---|---|
| ff_cold | high_vdd | 27.09 | -29.6 | -3.5 | 0.91 |
| ff_cold | high_0 | 10.74 | -16.9 | -7.1 | 0.04 |
| ff_cold | low_vdd | 21.60 | -24.3 | -3.7 | 0.26 |
| ff_cold | low_0 | 10.74 | -16.9 | -7.1 | 0.04 |
| ss_cold | high_vdd | 27.19 | -30.6 | -4.4 | 1.14 |
| ss_cold | high_0 | 11.25 | -18.4 | -8.1 | 0.05 |
| ss_cold | low_vdd | 18.19 | -23.0 | -5.8 | 0.22 |
| ss_cold | low_0 | 11.25 | -18.4 | -8.1 | 0.05 |

## Device voltages

For every transistor inside barloop, as listed from the simulated deck (measure/terminals.py), we take
the largest |Vgs|, |Vgd| and |Vds| over all the samples of a level, the step into it included. The
thin-oxide devices are held to the highest supply, and the 5 V cascode and the gain control's 5 V
natives to the kit's own ratings (libs.tech/xschem/sky130_fd_pr/README.md of sky130A: "10.5V Vds, 5V
Vgs" and "5V"), whose gate figure also bounds Vgd. The bench's own reference mirror is left out.

| device | Vgs, Vgd | Vds |
|---|---|---|
| sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and their lvt | 1.98 V | 1.98 V |
| sky130_fd_pr__nfet_g5v0d10v5 | 5.0 V | 10.5 V |
| sky130_fd_pr__nfet_05v0_nvt | 5.0 V | 5.0 V |

Each cell names the device and voltage nearest its rating.

| corner | setting | level (dBm) | thin oxide, of 1.98 V | 5 V cascode |
|---|---|---|---|---|
| ff_cold | high_vdd | -10 | xdut.xcore.x3.xmpdb Vgd 2.003 V | xdut.xcore.x1.xm2 Vgs 1.190 V of 5 V |
| ff_cold | high_vdd | -5 | xdut.xcore.x3.xmpdb Vgd 2.002 V | xdut.xcore.x1.xm2 Vgd 1.278 V of 5 V |
| ff_cold | high_0 | -10 | xdut.xcore.x3.xmtbn Vgd 1.983 V | xdut.xcore.x1.xm2 Vgd 1.200 V of 5 V |
| ff_cold | high_0 | -5 | xdut.xcore.x3.xmtbn Vgd 1.983 V | xdut.xcore.x1.xm2 Vgd 1.344 V of 5 V |
| ff_cold | low_vdd | -10 | xdut.xcore.x3.xmpda Vgd 1.981 V | xdut.xcore.x1.xm2 Vgd 1.198 V of 5 V |
| ff_cold | low_vdd | -5 | xdut.xcore.x3.xmpda Vgd 1.981 V | xdut.xcore.x1.xm2 Vgd 1.332 V of 5 V |
| ff_cold | low_0 | -10 | xdut.xcore.x4.xmip Vgd 1.980 V | xdut.xcore.x1.xm2 Vgd 1.200 V of 5 V |
| ff_cold | low_0 | -5 | xdut.xcore.x4.xmip Vgd 1.980 V | xdut.xcore.x1.xm2 Vgd 1.344 V of 5 V |
| ss_cold | high_vdd | -10 | xdut.xcore.x3.xmpdb Vgd 1.633 V | xdut.xcore.x1.xm2 Vgs 1.340 V of 5 V |
| ss_cold | high_vdd | -5 | xdut.xcore.x3.xmpdb Vgd 1.631 V | xdut.xcore.x1.xm2 Vgs 1.379 V of 5 V |
| ss_cold | high_0 | -10 | xdut.xcore.x3.xmtbn Vgd 1.622 V | xdut.xcore.x1.xm2 Vgs 1.340 V of 5 V |
| ss_cold | high_0 | -5 | xdut.xcore.x3.xmtbn Vgd 1.622 V | xdut.xcore.x1.xm2 Vgs 1.379 V of 5 V |
| ss_cold | low_vdd | -10 | xdut.xcore.x3.xmxa Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.340 V of 5 V |
| ss_cold | low_vdd | -5 | xdut.xcore.x3.xmxa Vgs 1.621 V | xdut.xcore.x1.xm2 Vgs 1.379 V of 5 V |
| ss_cold | low_0 | -10 | xdut.xcore.x4.xmip Vgd 1.620 V | xdut.xcore.x1.xm2 Vgs 1.340 V of 5 V |
| ss_cold | low_0 | -5 | xdut.xcore.x4.xmip Vds 1.621 V | xdut.xcore.x1.xm2 Vgs 1.379 V of 5 V |

## Over the rating at -10 dBm

Each row is a device over a rating at -10 dBm in one case, with its largest excess. The last
column is the same voltage's excess at the lowest level, -45 dBm, where a negative figure is a
margin.
At ff_cold the supply is itself 1.98 V, the thin-oxide rating, so a device with the
whole supply across it stands at the rating before any signal.
No device exceeds a rating in ss_cold high_vdd, ss_cold high_0, ss_cold low_vdd, ss_cold low_0.

| corner | setting | device | voltage | at -10 dBm (V) | rating (V) | over (mV) | over at -45 dBm (mV) |
|---|---|---|---|---|---|---|---|
| ff_cold | high_vdd | xdut.xcore.x3.xminvn | Vgd | 1.9852 | 1.98 | 5.17 | 0.38 |
| ff_cold | high_vdd | xdut.xcore.x3.xminvp | Vgd | 1.9852 | 1.98 | 5.17 | 0.38 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtbp | Vgd | 1.9953 | 1.98 | 15.35 | -0.09 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtan | Vds | 2.0019 | 1.98 | 21.88 | 0.12 |
| ff_cold | high_vdd | xdut.xcore.x3.xmtap | Vds | 2.0019 | 1.98 | 21.88 | 0.12 |
| ff_cold | high_vdd | xdut.xcore.x3.xmxa | Vgd | 2.0028 | 1.98 | 22.80 | 0.15 |
| ff_cold | high_vdd | xdut.xcore.x3.xmxb | Vgs | 2.0028 | 1.98 | 22.81 | 0.15 |
| ff_cold | high_vdd | xdut.xcore.x3.xmsb | Vgd | 1.9810 | 1.98 | 0.99 | -0.07 |
| ff_cold | high_vdd | xdut.xcore.x3.xmpda | Vgd | 1.9801 | 1.98 | 0.10 | -0.08 |
| ff_cold | high_vdd | xdut.xcore.x3.xmqa | Vgs | 1.9815 | 1.98 | 1.49 | 0.04 |
| ff_cold | high_vdd | xdut.xcore.x3.xmpdb | Vgd | 2.0033 | 1.98 | 23.27 | 0.26 |
| ff_cold | high_vdd | xdut.xcore.x4.xmip | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | high_vdd | xdut.xcore.x4.xmin | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | high_vdd | xdut.xcore.x4.xmsr | Vgs | 1.9802 | 1.98 | 0.16 | 0.00 |
| ff_cold | high_vdd | xdut.xcore.x4.xmsn | Vgs | 1.9802 | 1.98 | 0.16 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x3.xminvn | Vgs | 1.9815 | 1.98 | 1.52 | 0.03 |
| ff_cold | high_0 | xdut.xcore.x3.xminvp | Vgd | 1.9802 | 1.98 | 0.15 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x3.xmtbn | Vgd | 1.9828 | 1.98 | 2.75 | 0.08 |
| ff_cold | high_0 | xdut.xcore.x3.xmtap | Vgd | 1.9828 | 1.98 | 2.75 | 0.08 |
| ff_cold | high_0 | xdut.xcore.x3.xmsb | Vgs | 1.9809 | 1.98 | 0.86 | 0.02 |
| ff_cold | high_0 | xdut.xcore.x3.xmpda | Vgd | 1.9806 | 1.98 | 0.63 | 0.02 |
| ff_cold | high_0 | xdut.xcore.x3.xmqa | Vgs | 1.9815 | 1.98 | 1.52 | 0.03 |
| ff_cold | high_0 | xdut.xcore.x4.xmip | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | high_0 | xdut.xcore.x4.xmin | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | high_0 | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.14 | 0.00 |
| ff_cold | high_0 | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.14 | 0.00 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtbn | Vgd | 1.9802 | 1.98 | 0.22 | -0.41 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtbp | Vds | 1.9802 | 1.98 | 0.20 | -0.49 |
| ff_cold | low_vdd | xdut.xcore.x3.xmtap | Vgd | 1.9802 | 1.98 | 0.22 | -0.41 |
| ff_cold | low_vdd | xdut.xcore.x3.xmxa | Vgs | 1.9802 | 1.98 | 0.16 | -0.49 |
| ff_cold | low_vdd | xdut.xcore.x3.xmxb | Vgd | 1.9801 | 1.98 | 0.14 | -0.49 |
| ff_cold | low_vdd | xdut.xcore.x3.xmpda | Vgd | 1.9809 | 1.98 | 0.88 | -0.40 |
| ff_cold | low_vdd | xdut.xcore.x4.xmip | Vgd | 1.9802 | 1.98 | 0.23 | 0.01 |
| ff_cold | low_vdd | xdut.xcore.x4.xmin | Vgd | 1.9802 | 1.98 | 0.23 | 0.01 |
| ff_cold | low_vdd | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.13 | 0.00 |
| ff_cold | low_vdd | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.13 | 0.00 |
| ff_cold | low_0 | xdut.xcore.x4.xmip | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | low_0 | xdut.xcore.x4.xmin | Vgd | 1.9802 | 1.98 | 0.22 | 0.01 |
| ff_cold | low_0 | xdut.xcore.x4.xmsr | Vgs | 1.9801 | 1.98 | 0.14 | 0.00 |
| ff_cold | low_0 | xdut.xcore.x4.xmsn | Vgs | 1.9801 | 1.98 | 0.14 | 0.00 |

## Two-tone IIP3 at minimum gain

We drive the whole amplifier at minimum gain, low range with vctrl = 0, with two tones of equal
available power at 2.42 and 2.46 GHz from the 50 ohm source (tb/twotone.sp). Each tone steps
from -45 to -35 dBm in 5 dB levels of 300 ns, with en high and the operating point first.
Every block (stage1, stage2, gainctl and bias) is extracted from its layout.
One run a corner:

```
signoff sim tools/stress.toml twotone --corner CORNER --samples 0
```

A level is read over its last 100 ns, whole periods of both tones and of the IM3 products at
2.38 and 2.50 GHz, through a Hann window (measure/twotone.py). The IIP3 is input-referred, in
dBm of available power a tone: Pin + (Pfund - PIM3) / 2, with the mean of both tones and of both
products at out. Over every run, no level's IIP3 moved more than 0.006 dB from the 100 ns
before, and the IM3 products stood at least 51 dB above the numerical floor.

The model's figure is its own two-tone run at the same corner and setting, from the model bench,
which sets the model's cubic from the transistors' single-tone input 1 dB point plus 9.6 dB
(model/bench.py); both are shown beside the two-tone figures:

```
signoff sim signoff/barloop.toml model --corner CORNER --samples 0
```

This section is typed out by tools/twotone_table.py from `make twotone`,
run at commit 6b7f060.

| corner | process, supply, temperature, passives |
|---|---|
| tt | tt, 1.8 V, 27 C, res typical, cap typical |
| ss_cold | ss, 1.62 V, -20 C, res high, cap high |

| corner | tone gain (dB) | IIP3 at -45 dBm (dBm) | IIP3 at -40 dBm (dBm) | IIP3 at -35 dBm (dBm) | IM3 slope, -45 to -35 dBm (dB/dB) | model IIP3 (dBm) | single-tone P1dB + 9.6 dB (dBm) | transistors at -45 dBm less model (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.49 | -7.50 | -7.22 | -8.21 | 3.14 | -8.42 | -8.33 | +0.91 |
| ss_cold | 12.26 | -8.94 | -8.95 | -9.22 | 3.05 | -9.61 | -9.49 | +0.67 |
