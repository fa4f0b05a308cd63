# Crossings of the specification's ranges

Barloop's short benches run at the 5 corners of the lock and at 19 crossings of the specification's
ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, process and passives), on the whole amplifier
with every block (stage1, stage2, gainctl, bias) extracted from its layout, the parallel fingers of each transistor merged into one instance (make extracted).

The thinnest gain span is 12.36 dB, at fs_hot_lv_rlow (fs, 1.62 V, 85 C, res low, cap low): 0.14 dB under its 12.5 dB design target and 0.36 dB over the locked 12 dB.
1 of the 24 cases falls under the target: fs_hot_lv_rlow.

This page is typed out by tools/crossings_table.py from `make crossings`, run at commit 7b9dbec with uncommitted changes to ip/, tb/ or measure/
(`signoff sim tools/crossings.toml gain s11 noise stab wake headroom --samples 0 -j 3`, 543 s for the whole run).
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
| tt | 26.48 | 14.98 | 8.221 | 3.477e-06 | 0.6746 | 29.39 | 0.4587 | 19.46 | +2.48 |
| ss_cold | 27.45 | 15.19 | 6.533 | 4.27e-07 | 0.6037 | 34.29 | 0.2871 | 21.73 | +2.69 |
| ss_hot | 24.21 | 13.68 | 5.309 | 1.128e-05 | 0.7526 | 22.16 | 0.3343 | 15.4 | +1.18 |
| ff_cold | 28.04 | 15.89 | 11.1 | 1.108e-06 | 0.5882 | 38.29 | 0.532 | 28.59 | +3.39 |
| ff_hot | 24.77 | 14.26 | 8.094 | 1.548e-05 | 0.7471 | 25.51 | 0.6026 | 15.67 | +1.76 |
| ss_cold_rlow | 25.45 | 13.99 | 6.852 | 1.448e-06 | 0.6344 | 34.14 | 0.3653 | 19.28 | +1.49 |
| ff_hot_lv_rlow | 23.32 | 13.49 | 6.584 | 1.728e-05 | 0.726 | 24.27 | 0.4346 | 15.3 | +0.99 |
| ff_hot_lv_rhigh | 23.7 | 14.45 | 6.514 | 7.326e-06 | 0.6871 | 25.27 | 0.359 | 18.05 | +1.95 |
| sf_cold_lv_rlow | 26.49 | 15.06 | 8.517 | 1.652e-06 | 0.5732 | 36.4 | 0.3933 | 23.41 | +2.56 |
| sf_cold_lv_rhigh | 28.25 | 16.51 | 8.662 | 6.603e-07 | 0.5456 | 39.68 | 0.3204 | 27.35 | +4.01 |
| sf_cold_hv_rlow | 27.65 | 15.71 | 10.07 | 1.551e-06 | 0.5908 | 38.9 | 0.5568 | 23.72 | +3.21 |
| sf_cold_hv_rhigh | 29.33 | 17.21 | 10.96 | 7.181e-07 | 0.5688 | 39.53 | 0.4906 | 27.69 | +4.71 |
| sf_hot_lv_rlow | 23.61 | 13.78 | 7.015 | 2.663e-05 | 0.7342 | 24.5 | 0.4531 | 15.85 | +1.28 |
| sf_hot_lv_rhigh | 23.98 | 14.73 | 7.088 | 1.086e-05 | 0.6956 | 24.84 | 0.3703 | 18.94 | +2.23 |
| sf_hot_hv_rlow | 24.7 | 14.36 | 8.413 | 2.496e-05 | 0.7595 | 25.13 | 0.6324 | 16.03 | +1.86 |
| sf_hot_hv_rhigh | 24.7 | 15.32 | 9.098 | 9.307e-06 | 0.7204 | 25.28 | 0.5529 | 19.06 | +2.82 |
| fs_cold_lv_rlow | 25.16 | 13.73 | 7.123 | 9.082e-07 | 0.6365 | 32.61 | 0.3575 | 20.61 | +1.23 |
| fs_cold_lv_rhigh | 27.12 | 14.9 | 6.823 | 2.99e-07 | 0.6068 | 34.76 | 0.2828 | 23.37 | +2.40 |
| fs_cold_hv_rlow | 26.58 | 14.48 | 8.797 | 7.829e-07 | 0.6546 | 34.56 | 0.5257 | 20.95 | +1.98 |
| fs_cold_hv_rhigh | 28.67 | 15.81 | 9.335 | 2.648e-07 | 0.6283 | 36.57 | 0.4576 | 23.78 | +3.31 |
| fs_hot_lv_rlow | 22.19 | 12.36 | 5.345 | 2.048e-05 | 0.7933 | 21.97 | 0.398 | 13.46 | **-0.14** |
| fs_hot_lv_rhigh | 23.92 | 13.26 | 4.85 | 7.858e-06 | 0.7463 | 22.51 | 0.3276 | 15.13 | +0.76 |
| fs_hot_hv_rlow | 23.72 | 13.13 | 6.979 | 1.832e-05 | 0.8264 | 22.06 | 0.575 | 13.76 | +0.63 |
| fs_hot_hv_rhigh | 25.5 | 14.24 | 7.256 | 6.454e-06 | 0.7861 | 23.57 | 0.4941 | 15.82 | +1.74 |

- gain_max, maximum gain at 2.44 GHz into 150 fF, every corner, extracted: at least 14; met, worst 22.191 dB at fs_hot_lv_rlow.
- gain_span, monotonic gain span across both ranges at 2.44 GHz, every corner, extracted: at least 12; met, worst 12.364 dB at fs_hot_lv_rlow.
- gain_monotonic, smallest gain step as vctrl rises within either range (monotonic tuning): at least 0; met, worst 2.6482e-07 dB at fs_cold_hv_rhigh.
- range_overlap, overlap of the gain intervals of the low and high ranges: at least 1; met, worst 4.8496 dB at fs_hot_lv_rhigh.
- law_slope_high, steepest gain slope against vctrl in the high range, at 2.44 GHz: at most 40; met (stretch), worst 39.684 dB/V at sf_cold_lv_rhigh.
- law_window_high, vctrl from 10 % to 90 % of the high range's gain span: at least 0.5; met (stretch), worst 0.54563 V at sf_cold_lv_rhigh.
- span_target, monotonic gain span against its 12.5 dB design target: at least 12.5; **missed (stretch)**, worst 12.364 dB at fs_hot_lv_rlow.

## s11

| case | worst_db |
|---|---|
| tt | -15.81 |
| ss_cold | -18.9 |
| ss_hot | -19.17 |
| ff_cold | -13.01 |
| ff_hot | -13.93 |
| ss_cold_rlow | -13.01 |
| ff_hot_lv_rlow | -14.11 |
| ff_hot_lv_rhigh | -20.95 |
| sf_cold_lv_rlow | -13.03 |
| sf_cold_lv_rhigh | -18.96 |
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
| tt | 3.144 |
| ss_cold | 2.697 |
| ss_hot | 4.058 |
| ff_cold | 2.51 |
| ff_hot | 3.684 |
| ss_cold_rlow | 2.879 |
| ff_hot_lv_rlow | 3.871 |
| ff_hot_lv_rhigh | 3.629 |
| sf_cold_lv_rlow | 2.697 |
| sf_cold_lv_rhigh | 2.545 |
| sf_cold_hv_rlow | 2.605 |
| sf_cold_hv_rhigh | 2.472 |
| sf_hot_lv_rlow | 4.016 |
| sf_hot_lv_rhigh | 3.744 |
| sf_hot_hv_rlow | 3.851 |
| sf_hot_hv_rhigh | 3.617 |
| fs_cold_lv_rlow | 2.815 |
| fs_cold_lv_rhigh | 2.644 |
| fs_cold_hv_rlow | 2.689 |
| fs_cold_hv_rhigh | 2.541 |
| fs_hot_lv_rlow | 4.27 |
| fs_hot_lv_rhigh | 3.952 |
| fs_hot_hv_rlow | 4.023 |
| fs_hot_hv_rhigh | 3.76 |

- nf_max_gain, noise figure at maximum gain and 2.44 GHz from .noise, source at 290 K, every corner, extracted: at most 4.5; met, worst 4.2698 dB at fs_hot_lv_rlow.
- nf_typical, noise figure at maximum gain, typical, extracted: at most 3.5; met (stretch), worst 3.144 dB at tt.

## stab

| case | k_min | delta_max |
|---|---|---|
| tt | 468.1 | 0.7712 |
| ss_cold | 511.4 | 0.7987 |
| ss_hot | 536.7 | 0.7976 |
| ff_cold | 367.7 | 0.7338 |
| ff_hot | 410.8 | 0.7324 |
| ss_cold_rlow | 874.1 | 0.7502 |
| ff_hot_lv_rlow | 494 | 0.7336 |
| ff_hot_lv_rhigh | 205.4 | 0.7888 |
| sf_cold_lv_rlow | 590.3 | 0.7419 |
| sf_cold_lv_rhigh | 320.4 | 0.7862 |
| sf_cold_hv_rlow | 521.2 | 0.7415 |
| sf_cold_hv_rhigh | 268 | 0.784 |
| sf_hot_lv_rlow | 609.2 | 0.7431 |
| sf_hot_lv_rhigh | 215.4 | 0.7896 |
| sf_hot_hv_rlow | 537.9 | 0.7417 |
| sf_hot_hv_rhigh | 163.3 | 0.7894 |
| fs_cold_lv_rlow | 694.1 | 0.7449 |
| fs_cold_lv_rhigh | 426.5 | 0.7925 |
| fs_cold_hv_rlow | 611.3 | 0.7443 |
| fs_cold_hv_rhigh | 365.6 | 0.7918 |
| fs_hot_lv_rlow | 815.4 | 0.7516 |
| fs_hot_lv_rhigh | 457 | 0.7928 |
| fs_hot_hv_rlow | 725.3 | 0.7503 |
| fs_hot_hv_rhigh | 378.1 | 0.7908 |

- stability_k, least Rollett K from 0.1 to 10 GHz at both ends of each range: at least 1; met, worst 163.33 at sf_hot_hv_rhigh.
- stability_delta, largest |S11*S22 - S12*S21| from 0.1 to 10 GHz at both ends of each range: at most 1; met, worst 0.79868 at ss_cold.

## wake

| case | t_us | final_db | ac_db | t_us, ctl=0.5 | final_db, ctl=0.5 | ac_db, ctl=0.5 |
|---|---|---|---|---|---|---|
| tt | 0.2524 | 26.43 | 26.48 | 0.1581 | 19.04 | 18.99 |
| ss_cold | 0.3028 | 27.4 | 27.45 | 0.2155 | 19.92 | 19.86 |
| ss_hot | 0.2868 | 24.16 | 24.21 | 0.2323 | 17.43 | 17.37 |
| ff_cold | 0.2032 | 27.99 | 28.04 | 0.2208 | 19.93 | 20.08 |
| ff_hot | 0.1975 | 24.72 | 24.77 | 0.1294 | 17.67 | 17.63 |
| ss_cold_rlow | 0.2065 | 25.4 | 25.45 | 0.1389 | 18.37 | 18.45 |
| ff_hot_lv_rlow | 0.1987 | 23.28 | 23.32 | 0.145 | 16.61 | 16.57 |
| ff_hot_lv_rhigh | 0.2532 | 23.63 | 23.7 | 0.2036 | 16.52 | 16.47 |
| sf_cold_lv_rlow | 0.2036 | 26.46 | 26.49 | 0.2061 | 18.91 | 18.97 |
| sf_cold_lv_rhigh | 0.2905 | 28.19 | 28.25 | 0.2561 | 20.06 | 19.99 |
| sf_cold_hv_rlow | 0.2024 | 27.62 | 27.65 | 0.2208 | 19.7 | 19.8 |
| sf_cold_hv_rhigh | 0.284 | 29.27 | 29.33 | 0.3126 | 20.67 | 20.73 |
| sf_hot_lv_rlow | 0.195 | 23.58 | 23.61 | 0.136 | 16.77 | 16.72 |
| sf_hot_lv_rhigh | 0.2401 | 23.91 | 23.98 | 0.186 | 16.67 | 16.62 |
| sf_hot_hv_rlow | 0.195 | 24.67 | 24.7 | 0.1262 | 17.57 | 17.52 |
| sf_hot_hv_rhigh | 0.2286 | 24.64 | 24.7 | 0.1631 | 17.1 | 17.04 |
| fs_cold_lv_rlow | 0.2098 | 25.11 | 25.16 | 0.1422 | 18.17 | 18.29 |
| fs_cold_lv_rhigh | 0.309 | 27.06 | 27.12 | 0.2499 | 19.73 | 19.67 |
| fs_cold_hv_rlow | 0.2098 | 26.53 | 26.58 | 0.1897 | 19.16 | 19.34 |
| fs_cold_hv_rhigh | 0.3122 | 28.61 | 28.67 | 0.1852 | 20.72 | 20.76 |
| fs_hot_lv_rlow | 0.2028 | 22.14 | 22.19 | 0.1737 | 16.05 | 16.01 |
| fs_hot_lv_rhigh | 0.2979 | 23.86 | 23.92 | 0.2426 | 17.35 | 17.29 |
| fs_hot_hv_rlow | 0.2073 | 23.68 | 23.72 | 0.1561 | 17.19 | 17.15 |
| fs_hot_hv_rhigh | 0.302 | 25.44 | 25.5 | 0.2434 | 18.44 | 18.38 |

- wake, enable to within 1 dB of final gain at 2.44 GHz, transient, every corner: at most 2; met, worst 0.31224 us at fs_cold_hv_rhigh.
- wake_min_gain, enable to within 1 dB of final gain at 2.44 GHz, high range with vctrl in the middle of its law (halfway in dB between the range's ends, from the corner's .ac), transient, every corner: at most 2; met, worst 0.31264 us at sf_cold_hv_rhigh ctl=0.5.

## headroom

| case | m1_margin_v | m2_margin_v | m3_margin_v | m4_margin_v | mp0_margin_v | mp1_margin_v | mp2_margin_v | mp3_margin_v | mn1_margin_v | m1r_margin_v | m2r_margin_v | margin_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1352 | 1.313 | 0.5186 | 0.1739 | 0.3204 | 0.7871 | 0.3191 | 0.4114 | 0.5441 | 0.1015 | 0.4595 | 0.1015 |
| ss_cold | 0.1487 | 1.155 | 0.2644 | 0.2317 | 0.1252 | 0.5614 | 0.06176 | 0.1446 | 0.2897 | 0.1229 | 0.5342 | 0.06176 |
| ss_hot | 0.1236 | 1.072 | 0.2567 | 0.1199 | 0.2063 | 0.5804 | 0.06986 | 0.1442 | 0.41 | 0.09131 | 0.4127 | 0.06986 |
| ff_cold | 0.1313 | 1.555 | 0.7991 | 0.2072 | 0.4482 | 0.9954 | 0.5819 | 0.6987 | 0.6909 | 0.0967 | 0.5048 | 0.0967 |
| ff_hot | 0.11 | 1.474 | 0.7889 | 0.1046 | 0.5166 | 1.002 | 0.5932 | 0.6953 | 0.8148 | 0.06688 | 0.3991 | 0.06688 |
| ss_cold_rlow | 0.08827 | 1.214 | 0.3793 | 0.3387 | 0.1252 | 0.5551 | 0.1328 | 0.2717 | 0.2897 | 0.06454 | 0.5981 | 0.06454 |
| ff_hot_lv_rlow | 0.0899 | 1.134 | 0.4816 | 0.1236 | 0.2413 | 0.6449 | 0.2543 | 0.3578 | 0.4546 | 0.05742 | 0.4117 | 0.05742 |
| ff_hot_lv_rhigh | 0.1602 | 1.066 | 0.3508 | 0.01774 | 0.2414 | 0.6532 | 0.1728 | 0.2229 | 0.4546 | 0.124 | 0.3369 | 0.01774 |
| sf_cold_lv_rlow | 0.1101 | 1.204 | 0.4679 | 0.2246 | 0.09985 | 0.6573 | 0.2866 | 0.3426 | 0.2601 | 0.08396 | 0.4867 | 0.08396 |
| sf_cold_lv_rhigh | 0.177 | 1.138 | 0.3476 | 0.1168 | 0.09989 | 0.6641 | 0.2078 | 0.2125 | 0.2602 | 0.1485 | 0.4157 | 0.09989 |
| sf_cold_hv_rlow | 0.1267 | 1.547 | 0.7823 | 0.2125 | 0.3886 | 1.015 | 0.6303 | 0.6834 | 0.6209 | 0.092 | 0.477 | 0.092 |
| sf_cold_hv_rhigh | 0.1982 | 1.478 | 0.6521 | 0.09551 | 0.3886 | 1.022 | 0.5465 | 0.5449 | 0.621 | 0.1605 | 0.4017 | 0.09551 |
| sf_hot_lv_rlow | 0.08408 | 1.126 | 0.4666 | 0.1215 | 0.1822 | 0.6716 | 0.3017 | 0.3489 | 0.383 | 0.0511 | 0.3758 | 0.0511 |
| sf_hot_lv_rhigh | 0.1555 | 1.057 | 0.3354 | 0.009882 | 0.1822 | 0.6798 | 0.2186 | 0.2122 | 0.383 | 0.1182 | 0.3003 | 0.009882 |
| sf_hot_hv_rlow | 0.1022 | 1.468 | 0.7784 | 0.1097 | 0.4645 | 1.029 | 0.6431 | 0.6881 | 0.7436 | 0.05912 | 0.3651 | 0.05912 |
| sf_hot_hv_rhigh | 0.1785 | 1.395 | 0.6343 | -0.0104 | 0.4646 | 1.037 | 0.5548 | 0.5424 | 0.7436 | 0.1302 | 0.2852 | -0.0104 |
| fs_cold_lv_rlow | 0.08976 | 1.224 | 0.3892 | 0.3478 | 0.1829 | 0.5361 | 0.08675 | 0.2761 | 0.3591 | 0.06675 | 0.6279 | 0.06675 |
| fs_cold_lv_rhigh | 0.1431 | 1.172 | 0.2748 | 0.2449 | 0.1829 | 0.5422 | 0.02445 | 0.1507 | 0.3591 | 0.1184 | 0.5709 | 0.02445 |
| fs_cold_hv_rlow | 0.1126 | 1.561 | 0.6985 | 0.3341 | 0.4732 | 0.8933 | 0.4216 | 0.6128 | 0.7198 | 0.08084 | 0.6112 | 0.08084 |
| fs_cold_hv_rhigh | 0.1815 | 1.494 | 0.5725 | 0.2203 | 0.4733 | 0.9005 | 0.3411 | 0.4771 | 0.7198 | 0.1473 | 0.5383 | 0.1473 |
| fs_hot_lv_rlow | 0.06164 | 1.145 | 0.3895 | 0.2437 | 0.2655 | 0.5493 | 0.1007 | 0.2813 | 0.4818 | 0.03357 | 0.5165 | 0.03357 |
| fs_hot_lv_rhigh | 0.1216 | 1.089 | 0.2678 | 0.1353 | 0.2655 | 0.5574 | 0.03218 | 0.1494 | 0.4818 | 0.09029 | 0.4527 | 0.03218 |
| fs_hot_hv_rlow | 0.08598 | 1.48 | 0.6962 | 0.2299 | 0.5281 | 0.9062 | 0.433 | 0.6161 | 0.8422 | 0.04753 | 0.4986 | 0.04753 |
| fs_hot_hv_rhigh | 0.1601 | 1.41 | 0.562 | 0.1103 | 0.5282 | 0.9149 | 0.3479 | 0.4731 | 0.8422 | 0.1174 | 0.4205 | 0.1103 |

| figure | least | case |
|---|---|---|
| m1_margin_v | 0.06164 | fs_hot_lv_rlow |
| m2_margin_v | 1.057 | sf_hot_lv_rhigh |
| m3_margin_v | 0.2567 | ss_hot |
| m4_margin_v | -0.0104 | sf_hot_hv_rhigh |
| mp0_margin_v | 0.09985 | sf_cold_lv_rlow |
| mp1_margin_v | 0.5361 | fs_cold_lv_rlow |
| mp2_margin_v | 0.02445 | fs_cold_lv_rhigh |
| mp3_margin_v | 0.1442 | ss_hot |
| mn1_margin_v | 0.2601 | sf_cold_lv_rlow |
| m1r_margin_v | 0.03357 | fs_hot_lv_rlow |
| m2r_margin_v | 0.2852 | sf_hot_hv_rhigh |
| margin_min_v | -0.0104 | sf_hot_hv_rhigh |

- mirror_headroom, least Vds - Vdsat over the bias mirrors' outputs and the signal path's saturated devices: at least 0; **missed**, worst -0.010397 V at sf_hot_hv_rhigh.
