# Crossings of the specification's ranges

Barloop's short benches run at the 5 corners of the lock and at 19 crossings of the specification's
ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, process and passives), on the whole amplifier
with every block (stage1, stage2, gainctl, bias) extracted from its layout, the parallel fingers of each transistor merged into one instance (make extracted).

The thinnest gain span is 12.34 dB, at fs_hot_lv_rlow (fs, 1.62 V, 85 C, res low, cap low): 0.16 dB under its 12.5 dB design target and 0.34 dB over the locked 12 dB.
1 of the 24 cases falls under the target: fs_hot_lv_rlow.

This page is typed out by tools/crossings_table.py from `make crossings`, run at commit eb42c12
(`signoff sim tools/crossings.toml gain s11 noise stab wake headroom --samples 0 -j 3`, 457 s for the whole run).
Every figure is the bench's own print at that case. Each row's limit, worst case and verdict come from
signoff's table, less the words "on the schematic" that it adds while any block is schematic; a row
that misses is marked **missed**.

## Cases

| case | process, supply, temperature, passives |
|---|---|
| tt | tt, 1.8 V, 27 C, res typical, cap typical |
| ss_cold | ss, 1.62 V, -20 C, res high, cap high |
| ss_hot | ss, 1.62 V, 85 C, res high, cap high |
| ff_cold | ff, 1.98 V, -20 C, res low, cap low |
| ff_hot | ff, 1.98 V, 85 C, res low, cap low |
| ss_cold_rlow | ss, 1.62 V, -20 C, res low, cap low |
| ff_hot_lv_rlow | ff, 1.62 V, 85 C, res low, cap low |
| ff_hot_lv_rhigh | ff, 1.62 V, 85 C, res high, cap high |
| sf_cold_lv_rlow | sf, 1.62 V, -20 C, res low, cap low |
| sf_cold_lv_rhigh | sf, 1.62 V, -20 C, res high, cap high |
| sf_cold_hv_rlow | sf, 1.98 V, -20 C, res low, cap low |
| sf_cold_hv_rhigh | sf, 1.98 V, -20 C, res high, cap high |
| sf_hot_lv_rlow | sf, 1.62 V, 85 C, res low, cap low |
| sf_hot_lv_rhigh | sf, 1.62 V, 85 C, res high, cap high |
| sf_hot_hv_rlow | sf, 1.98 V, 85 C, res low, cap low |
| sf_hot_hv_rhigh | sf, 1.98 V, 85 C, res high, cap high |
| fs_cold_lv_rlow | fs, 1.62 V, -20 C, res low, cap low |
| fs_cold_lv_rhigh | fs, 1.62 V, -20 C, res high, cap high |
| fs_cold_hv_rlow | fs, 1.98 V, -20 C, res low, cap low |
| fs_cold_hv_rhigh | fs, 1.98 V, -20 C, res high, cap high |
| fs_hot_lv_rlow | fs, 1.62 V, 85 C, res low, cap low |
| fs_hot_lv_rhigh | fs, 1.62 V, 85 C, res high, cap high |
| fs_hot_hv_rlow | fs, 1.98 V, 85 C, res low, cap low |
| fs_hot_hv_rhigh | fs, 1.98 V, 85 C, res high, cap high |

## gain

| case | max_db | span_db | overlap_db | min_step_db | window_hi_v | slope_hi_db_per_v | window_lo_v | slope_lo_db_per_v | span - 12.5 dB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 26.31 | 14.97 | 8.352 | 3.443e-06 | 0.6723 | 29.94 | 0.4586 | 19.86 | +2.47 |
| ss_cold | 27.31 | 15.22 | 6.664 | 4.231e-07 | 0.6032 | 34.99 | 0.2872 | 22.23 | +2.72 |
| ss_hot | 24.09 | 13.72 | 5.43 | 1.136e-05 | 0.7563 | 22.67 | 0.3343 | 15.78 | +1.22 |
| ff_cold | 27.88 | 15.87 | 11.22 | 1.072e-06 | 0.585 | 38.78 | 0.5316 | 28.99 | +3.37 |
| ff_hot | 24.64 | 14.26 | 8.208 | 1.553e-05 | 0.7503 | 25.87 | 0.602 | 15.95 | +1.76 |
| ss_cold_rlow | 25.33 | 14.01 | 6.962 | 1.439e-06 | 0.6329 | 34.87 | 0.3651 | 19.64 | +1.51 |
| ff_hot_lv_rlow | 23.17 | 13.47 | 6.686 | 1.764e-05 | 0.7335 | 24.52 | 0.4344 | 15.57 | +0.97 |
| ff_hot_lv_rhigh | 23.85 | 14.77 | 6.643 | 7.245e-06 | 0.6926 | 26.39 | 0.359 | 18.43 | +2.27 |
| sf_cold_lv_rlow | 26.33 | 15.02 | 8.627 | 1.614e-06 | 0.5703 | 36.78 | 0.3931 | 23.75 | +2.52 |
| sf_cold_lv_rhigh | 28.15 | 16.57 | 8.802 | 6.396e-07 | 0.5446 | 40.45 | 0.3205 | 27.87 | +4.07 |
| sf_cold_hv_rlow | 27.48 | 15.67 | 10.19 | 1.509e-06 | 0.5869 | 39.42 | 0.5563 | 24.07 | +3.17 |
| sf_cold_hv_rhigh | 29.28 | 17.33 | 11.11 | 6.904e-07 | 0.5679 | 40.13 | 0.4905 | 28.18 | +4.83 |
| sf_hot_lv_rlow | 23.44 | 13.73 | 7.119 | 2.758e-05 | 0.7436 | 24.8 | 0.453 | 16.14 | +1.23 |
| sf_hot_lv_rhigh | 24.2 | 15.12 | 7.222 | 1.081e-05 | 0.7023 | 26.85 | 0.3703 | 19.32 | +2.62 |
| sf_hot_hv_rlow | 24.55 | 14.34 | 8.526 | 2.531e-05 | 0.7643 | 25.56 | 0.6316 | 16.28 | +1.84 |
| sf_hot_hv_rhigh | 25.03 | 15.81 | 9.246 | 9.225e-06 | 0.728 | 27.86 | 0.5521 | 19.43 | +3.31 |
| fs_cold_lv_rlow | 25.05 | 13.76 | 7.236 | 8.997e-07 | 0.6352 | 33.37 | 0.3574 | 20.99 | +1.26 |
| fs_cold_lv_rhigh | 26.99 | 14.93 | 6.957 | 2.921e-07 | 0.6064 | 35.46 | 0.283 | 23.78 | +2.43 |
| fs_cold_hv_rlow | 26.46 | 14.49 | 8.918 | 7.714e-07 | 0.6509 | 35.25 | 0.5253 | 21.33 | +1.99 |
| fs_cold_hv_rhigh | 28.52 | 15.84 | 9.485 | 2.553e-07 | 0.6266 | 37.31 | 0.4576 | 24.29 | +3.34 |
| fs_hot_lv_rlow | 22.03 | 12.34 | 5.447 | 2.098e-05 | 0.7964 | 22.35 | 0.3977 | 13.73 | **-0.16** |
| fs_hot_lv_rhigh | 23.79 | 13.29 | 4.966 | 7.889e-06 | 0.7497 | 22.99 | 0.3275 | 15.5 | +0.79 |
| fs_hot_hv_rlow | 23.54 | 13.09 | 7.094 | 1.855e-05 | 0.8256 | 22.46 | 0.5742 | 14.03 | +0.59 |
| fs_hot_hv_rhigh | 25.4 | 14.31 | 7.396 | 6.445e-06 | 0.787 | 24.11 | 0.4936 | 16.19 | +1.81 |

- gain_max, maximum gain at 2.44 GHz into 150 fF, every corner, extracted: at least 14; met, worst 22.03 dB at fs_hot_lv_rlow.
- gain_span, monotonic gain span across both ranges at 2.44 GHz, every corner, extracted: at least 12; met, worst 12.336 dB at fs_hot_lv_rlow.
- gain_monotonic, smallest gain step as vctrl rises within either range (monotonic tuning): at least 0; met, worst 2.553e-07 dB at fs_cold_hv_rhigh.
- range_overlap, overlap of the gain intervals of the low and high ranges: at least 1; met, worst 4.9657 dB at fs_hot_lv_rhigh.
- law_slope_high, steepest gain slope against vctrl in the high range, at 2.44 GHz: at most 40; **missed (stretch)**, worst 40.448 dB/V at sf_cold_lv_rhigh.
- law_window_high, vctrl from 10 % to 90 % of the high range's gain span: at least 0.5; met (stretch), worst 0.54457 V at sf_cold_lv_rhigh.
- span_target, monotonic gain span against its 12.5 dB design target: at least 12.5; **missed (stretch)**, worst 12.336 dB at fs_hot_lv_rlow.

## s11

| case | worst_db |
|---|---|
| tt | -15.8 |
| ss_cold | -18.9 |
| ss_hot | -19.17 |
| ff_cold | -13.01 |
| ff_hot | -13.93 |
| ss_cold_rlow | -13.01 |
| ff_hot_lv_rlow | -14.11 |
| ff_hot_lv_rhigh | -20.95 |
| sf_cold_lv_rlow | -13.03 |
| sf_cold_lv_rhigh | -18.95 |
| sf_cold_hv_rlow | -12.84 |
| sf_cold_hv_rhigh | -18.62 |
| sf_hot_lv_rlow | -13.59 |
| sf_hot_lv_rhigh | -19.95 |
| sf_hot_hv_rlow | -13.48 |
| sf_hot_hv_rhigh | -19.87 |
| fs_cold_lv_rlow | -13.21 |
| fs_cold_lv_rhigh | -19.24 |
| fs_cold_hv_rlow | -12.95 |
| fs_cold_hv_rhigh | -18.81 |
| fs_hot_lv_rlow | -13.7 |
| fs_hot_lv_rhigh | -20.07 |
| fs_hot_hv_rlow | -13.58 |
| fs_hot_hv_rhigh | -20.08 |

- s11, worst S11 from 2.40 to 2.48 GHz over every gain setting of both ranges, every corner: at most -10; met, worst -12.839 dB at sf_cold_hv_rlow.

## noise

| case | nf_db |
|---|---|
| tt | 3.151 |
| ss_cold | 2.702 |
| ss_hot | 4.071 |
| ff_cold | 2.514 |
| ff_hot | 3.696 |
| ss_cold_rlow | 2.884 |
| ff_hot_lv_rlow | 3.886 |
| ff_hot_lv_rhigh | 3.642 |
| sf_cold_lv_rlow | 2.703 |
| sf_cold_lv_rhigh | 2.551 |
| sf_cold_hv_rlow | 2.61 |
| sf_cold_hv_rhigh | 2.476 |
| sf_hot_lv_rlow | 4.033 |
| sf_hot_lv_rhigh | 3.759 |
| sf_hot_hv_rlow | 3.865 |
| sf_hot_hv_rhigh | 3.629 |
| fs_cold_lv_rlow | 2.82 |
| fs_cold_lv_rhigh | 2.648 |
| fs_cold_hv_rlow | 2.693 |
| fs_cold_hv_rhigh | 2.544 |
| fs_hot_lv_rlow | 4.284 |
| fs_hot_lv_rhigh | 3.964 |
| fs_hot_hv_rlow | 4.035 |
| fs_hot_hv_rhigh | 3.77 |

- nf_max_gain, noise figure at maximum gain and 2.44 GHz from .noise, source at 290 K, every corner, extracted: at most 4.5; met, worst 4.2839 dB at fs_hot_lv_rlow.
- nf_typical, noise figure at maximum gain, typical, extracted: at most 3.5; met (stretch), worst 3.1514 dB at tt.

## stab

| case | k_min | delta_max |
|---|---|---|
| tt | 487.6 | 0.7713 |
| ss_cold | 526 | 0.7988 |
| ss_hot | 571 | 0.7977 |
| ff_cold | 378.7 | 0.734 |
| ff_hot | 438.2 | 0.7325 |
| ss_cold_rlow | 890.2 | 0.7503 |
| ff_hot_lv_rlow | 520.2 | 0.7337 |
| ff_hot_lv_rhigh | 237 | 0.7888 |
| sf_cold_lv_rlow | 608.5 | 0.742 |
| sf_cold_lv_rhigh | 339.9 | 0.7863 |
| sf_cold_hv_rlow | 539.1 | 0.7416 |
| sf_cold_hv_rhigh | 290.2 | 0.7841 |
| sf_hot_lv_rlow | 649.1 | 0.7432 |
| sf_hot_lv_rhigh | 261.6 | 0.7896 |
| sf_hot_hv_rlow | 579.6 | 0.7418 |
| sf_hot_hv_rhigh | 205.8 | 0.7895 |
| fs_cold_lv_rlow | 705.1 | 0.745 |
| fs_cold_lv_rhigh | 437 | 0.7925 |
| fs_cold_hv_rlow | 622.4 | 0.7444 |
| fs_cold_hv_rhigh | 377.1 | 0.7919 |
| fs_hot_lv_rlow | 839.8 | 0.7516 |
| fs_hot_lv_rhigh | 481.5 | 0.7928 |
| fs_hot_hv_rlow | 749.7 | 0.7504 |
| fs_hot_hv_rhigh | 406.1 | 0.7908 |

- stability_k, least Rollett K from 0.1 to 10 GHz at both ends of each range: at least 1; met, worst 205.76 at sf_hot_hv_rhigh.
- stability_delta, largest |S11*S22 - S12*S21| from 0.1 to 10 GHz at both ends of each range: at most 1; met, worst 0.79877 at ss_cold.

## wake

| case | t_us | final_db | ac_db | t_us, ctl=0.5 | final_db, ctl=0.5 | ac_db, ctl=0.5 |
|---|---|---|---|---|---|---|
| tt | 0.2545 | 26.26 | 26.31 | 0.1598 | 18.47 | 18.83 |
| ss_cold | 0.3045 | 27.25 | 27.31 | 0.2602 | 19.74 | 19.7 |
| ss_hot | 0.2926 | 24.02 | 24.09 | 0.2352 | 17.28 | 17.22 |
| ff_cold | 0.204 | 27.84 | 27.88 | 0.2172 | 19.6 | 19.95 |
| ff_hot | 0.2012 | 24.58 | 24.64 | 0.1311 | 17.06 | 17.51 |
| ss_cold_rlow | 0.2069 | 25.27 | 25.33 | 0.1385 | 17.96 | 18.32 |
| ff_hot_lv_rlow | 0.2016 | 23.11 | 23.17 | 0.1581 | 16.28 | 16.43 |
| ff_hot_lv_rhigh | 0.2659 | 23.77 | 23.85 | 0.2139 | 16.51 | 16.46 |
| sf_cold_lv_rlow | 0.2045 | 26.28 | 26.33 | 0.2004 | 18.44 | 18.82 |
| sf_cold_lv_rhigh | 0.2963 | 28.08 | 28.15 | 0.2377 | 19.44 | 19.86 |
| sf_cold_hv_rlow | 0.2032 | 27.44 | 27.48 | 0.2155 | 19.29 | 19.64 |
| sf_cold_hv_rhigh | 0.2922 | 29.22 | 29.28 | 0.3016 | 20.16 | 20.62 |
| sf_hot_lv_rlow | 0.1983 | 23.39 | 23.44 | 0.1438 | 16.38 | 16.57 |
| sf_hot_lv_rhigh | 0.2553 | 24.12 | 24.2 | 0.202 | 16.7 | 16.64 |
| sf_hot_hv_rlow | 0.1987 | 24.5 | 24.55 | 0.1278 | 16.96 | 17.38 |
| sf_hot_hv_rhigh | 0.2454 | 24.95 | 25.03 | 0.1725 | 17.18 | 17.12 |
| fs_cold_lv_rlow | 0.2098 | 25 | 25.05 | 0.1409 | 17.8 | 18.17 |
| fs_cold_lv_rhigh | 0.3102 | 26.92 | 26.99 | 0.2725 | 19.58 | 19.52 |
| fs_cold_hv_rlow | 0.2098 | 26.41 | 26.46 | 0.1926 | 18.86 | 19.21 |
| fs_cold_hv_rhigh | 0.3135 | 28.46 | 28.52 | 0.1848 | 20.18 | 20.6 |
| fs_hot_lv_rlow | 0.204 | 21.97 | 22.03 | 0.177 | 15.9 | 15.86 |
| fs_hot_lv_rhigh | 0.3024 | 23.72 | 23.79 | 0.2446 | 17.19 | 17.14 |
| fs_hot_hv_rlow | 0.2086 | 23.49 | 23.54 | 0.1684 | 16.9 | 17 |
| fs_hot_hv_rhigh | 0.3086 | 25.33 | 25.4 | 0.2479 | 18.31 | 18.24 |

- wake, enable to within 1 dB of final gain at 2.44 GHz, transient, every corner: at most 2; met, worst 0.31347 us at fs_cold_hv_rhigh.
- wake_min_gain, enable to within 1 dB of final gain at 2.44 GHz, high range with vctrl in the middle of its law (halfway in dB between the range's ends, from the corner's .ac), transient, every corner: at most 2; met, worst 0.30158 us at sf_cold_hv_rhigh ctl=0.5.

## headroom

| case | m1_margin_v | m2_margin_v | m3_margin_v | m4_margin_v | mp0_margin_v | mp1_margin_v | mp2_margin_v | mp3_margin_v | mn1_margin_v | m1r_margin_v | m2r_margin_v | margin_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1352 | 1.313 | 0.5203 | 0.1879 | 0.3204 | 0.7871 | 0.3192 | 0.4114 | 0.5442 | 0.1015 | 0.4595 | 0.1015 |
| ss_cold | 0.1487 | 1.155 | 0.2656 | 0.244 | 0.1252 | 0.5614 | 0.0618 | 0.1446 | 0.2898 | 0.1229 | 0.5342 | 0.0618 |
| ss_hot | 0.1236 | 1.072 | 0.2588 | 0.136 | 0.2063 | 0.5805 | 0.06991 | 0.1443 | 0.41 | 0.09131 | 0.4127 | 0.06991 |
| ff_cold | 0.1313 | 1.555 | 0.8004 | 0.2183 | 0.4482 | 0.9954 | 0.5819 | 0.6988 | 0.6909 | 0.0967 | 0.5048 | 0.0967 |
| ff_hot | 0.11 | 1.474 | 0.7911 | 0.1193 | 0.5167 | 1.002 | 0.5932 | 0.6953 | 0.8149 | 0.06688 | 0.3991 | 0.06688 |
| ss_cold_rlow | 0.08828 | 1.214 | 0.3801 | 0.346 | 0.1252 | 0.5552 | 0.1328 | 0.2717 | 0.2897 | 0.06454 | 0.5981 | 0.06454 |
| ff_hot_lv_rlow | 0.08991 | 1.134 | 0.4835 | 0.1361 | 0.2414 | 0.645 | 0.2543 | 0.3578 | 0.4546 | 0.05742 | 0.4117 | 0.05742 |
| ff_hot_lv_rhigh | 0.1602 | 1.066 | 0.3546 | 0.03481 | 0.2414 | 0.6533 | 0.1728 | 0.223 | 0.4547 | 0.124 | 0.3369 | 0.03481 |
| sf_cold_lv_rlow | 0.1101 | 1.204 | 0.4691 | 0.2355 | 0.0999 | 0.6574 | 0.2866 | 0.3427 | 0.2602 | 0.08396 | 0.4867 | 0.08396 |
| sf_cold_lv_rhigh | 0.177 | 1.138 | 0.3494 | 0.1331 | 0.09993 | 0.6642 | 0.2079 | 0.2125 | 0.2602 | 0.1485 | 0.4157 | 0.09993 |
| sf_cold_hv_rlow | 0.1267 | 1.548 | 0.7837 | 0.2251 | 0.3886 | 1.015 | 0.6304 | 0.6834 | 0.621 | 0.092 | 0.477 | 0.092 |
| sf_cold_hv_rhigh | 0.1982 | 1.478 | 0.6543 | 0.1146 | 0.3887 | 1.022 | 0.5466 | 0.5449 | 0.6211 | 0.1605 | 0.4017 | 0.1146 |
| sf_hot_lv_rlow | 0.08408 | 1.126 | 0.4687 | 0.1358 | 0.1822 | 0.6717 | 0.3017 | 0.3489 | 0.383 | 0.0511 | 0.3758 | 0.0511 |
| sf_hot_lv_rhigh | 0.1555 | 1.057 | 0.3396 | 0.02921 | 0.1823 | 0.6798 | 0.2187 | 0.2123 | 0.3831 | 0.1182 | 0.3003 | 0.02921 |
| sf_hot_hv_rlow | 0.1023 | 1.468 | 0.7807 | 0.126 | 0.4646 | 1.029 | 0.6432 | 0.6881 | 0.7437 | 0.05913 | 0.3651 | 0.05913 |
| sf_hot_hv_rhigh | 0.1785 | 1.395 | 0.6402 | 0.01159 | 0.4646 | 1.037 | 0.5548 | 0.5425 | 0.7437 | 0.1302 | 0.2852 | 0.01159 |
| fs_cold_lv_rlow | 0.08976 | 1.224 | 0.3899 | 0.3538 | 0.1829 | 0.5361 | 0.08678 | 0.2761 | 0.3591 | 0.06676 | 0.6279 | 0.06676 |
| fs_cold_lv_rhigh | 0.1431 | 1.172 | 0.2758 | 0.2556 | 0.183 | 0.5422 | 0.02448 | 0.1508 | 0.3592 | 0.1184 | 0.5709 | 0.02448 |
| fs_cold_hv_rlow | 0.1126 | 1.561 | 0.6993 | 0.3418 | 0.4733 | 0.8934 | 0.4216 | 0.6129 | 0.7198 | 0.08084 | 0.6112 | 0.08084 |
| fs_cold_hv_rhigh | 0.1815 | 1.494 | 0.5739 | 0.2338 | 0.4733 | 0.9005 | 0.3411 | 0.4771 | 0.7198 | 0.1473 | 0.5383 | 0.1473 |
| fs_hot_lv_rlow | 0.06165 | 1.145 | 0.3907 | 0.253 | 0.2655 | 0.5494 | 0.1007 | 0.2813 | 0.4818 | 0.03357 | 0.5165 | 0.03357 |
| fs_hot_lv_rhigh | 0.1216 | 1.089 | 0.2696 | 0.1494 | 0.2655 | 0.5574 | 0.03222 | 0.1494 | 0.4819 | 0.0903 | 0.4527 | 0.03222 |
| fs_hot_hv_rlow | 0.08599 | 1.48 | 0.6977 | 0.2412 | 0.5282 | 0.9062 | 0.4331 | 0.6162 | 0.8422 | 0.04753 | 0.4986 | 0.04753 |
| fs_hot_hv_rhigh | 0.1601 | 1.41 | 0.5643 | 0.1276 | 0.5282 | 0.9149 | 0.3479 | 0.4731 | 0.8423 | 0.1174 | 0.4205 | 0.1174 |

| figure | least | case |
|---|---|---|
| m1_margin_v | 0.06165 | fs_hot_lv_rlow |
| m2_margin_v | 1.057 | sf_hot_lv_rhigh |
| m3_margin_v | 0.2588 | ss_hot |
| m4_margin_v | 0.01159 | sf_hot_hv_rhigh |
| mp0_margin_v | 0.0999 | sf_cold_lv_rlow |
| mp1_margin_v | 0.5361 | fs_cold_lv_rlow |
| mp2_margin_v | 0.02448 | fs_cold_lv_rhigh |
| mp3_margin_v | 0.1443 | ss_hot |
| mn1_margin_v | 0.2602 | sf_cold_lv_rlow |
| m1r_margin_v | 0.03357 | fs_hot_lv_rlow |
| m2r_margin_v | 0.2852 | sf_hot_hv_rhigh |
| margin_min_v | 0.01159 | sf_hot_hv_rhigh |

- mirror_headroom, least Vds - Vdsat over the bias mirrors' outputs and the signal path's saturated devices: at least 0; met, worst 0.011593 V at sf_hot_hv_rhigh.
