# Crossings of the specification's ranges

Barloop's short benches run at the 5 corners of the lock and at 19 crossings of the specification's
ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, process and passives), on the whole amplifier
with stage2, gainctl, bias extracted from their layouts and stage1 as schematic.

The thinnest gain span is 12.28 dB, at fs_hot_lv_rlow (fs, 1.62 V, 85 C, res low, cap low): 0.22 dB under its 12.5 dB design target and 0.28 dB over the locked 12 dB.
1 of the 24 cases falls under the target: fs_hot_lv_rlow.

This page is typed out by tools/crossings_table.py from `make crossings`, run at commit 13ca5c3
(`signoff sim tools/crossings.toml gain s11 noise stab wake headroom --samples 0 -j 3`, 2186 s for the whole run).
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
| tt | 26.5 | 14.79 | 8.277 | 2.406e-06 | 0.6716 | 28.54 | 0.4589 | 19.7 | +2.29 |
| ss_cold | 27.39 | 15.02 | 6.603 | 2.81e-07 | 0.6045 | 33.26 | 0.2873 | 22.03 | +2.52 |
| ss_hot | 24.39 | 13.53 | 5.381 | 9.95e-06 | 0.7584 | 22.15 | 0.335 | 15.6 | +1.03 |
| ff_cold | 27.93 | 15.73 | 11.13 | 4e-07 | 0.5854 | 36.77 | 0.5314 | 28.81 | +3.23 |
| ff_hot | 24.86 | 14.13 | 8.224 | 1.273e-05 | 0.7531 | 24.46 | 0.6172 | 15.83 | +1.63 |
| ss_cold_rlow | 25.57 | 13.87 | 6.906 | 1.221e-06 | 0.6334 | 33.03 | 0.3651 | 19.49 | +1.37 |
| ff_hot_lv_rlow | 23.43 | 13.36 | 6.811 | 1.495e-05 | 0.7383 | 23.08 | 0.4479 | 15.44 | +0.86 |
| ff_hot_lv_rhigh | 23.81 | 14.63 | 6.876 | 5.085e-06 | 0.6984 | 27.17 | 0.3685 | 18.29 | +2.13 |
| sf_cold_lv_rlow | 26.31 | 14.89 | 8.565 | 1.074e-06 | 0.5721 | 34.73 | 0.393 | 23.6 | +2.39 |
| sf_cold_lv_rhigh | 27.83 | 16.38 | 8.733 | 2.426e-07 | 0.5449 | 38.44 | 0.3205 | 27.67 | +3.88 |
| sf_cold_hv_rlow | 27.45 | 15.54 | 10.11 | 8.864e-07 | 0.5868 | 37.54 | 0.5561 | 23.92 | +3.04 |
| sf_cold_hv_rhigh | 28.96 | 17.13 | 11.02 | 1.63e-07 | 0.5676 | 37.77 | 0.4902 | 27.99 | +4.63 |
| sf_hot_lv_rlow | 23.7 | 13.6 | 7.064 | 2.507e-05 | 0.7443 | 23.42 | 0.4534 | 16.02 | +1.10 |
| sf_hot_lv_rhigh | 24.1 | 14.93 | 7.16 | 8.777e-06 | 0.7027 | 27.68 | 0.3706 | 19.15 | +2.43 |
| sf_hot_hv_rlow | 24.77 | 14.2 | 8.458 | 2.28e-05 | 0.7653 | 24.27 | 0.6318 | 16.16 | +1.70 |
| sf_hot_hv_rhigh | 24.91 | 15.61 | 9.159 | 8.276e-06 | 0.7276 | 28.73 | 0.5521 | 19.26 | +3.11 |
| fs_cold_lv_rlow | 25.35 | 13.61 | 7.186 | 6.843e-07 | 0.6361 | 31.43 | 0.3584 | 20.82 | +1.11 |
| fs_cold_lv_rhigh | 27.14 | 14.72 | 6.907 | 1.468e-07 | 0.6081 | 33.6 | 0.284 | 23.53 | +2.22 |
| fs_cold_hv_rlow | 26.79 | 14.34 | 8.846 | 5.231e-07 | 0.6514 | 33.73 | 0.5261 | 21.16 | +1.84 |
| fs_cold_hv_rhigh | 28.69 | 15.61 | 9.393 | 8.184e-08 | 0.6285 | 35.32 | 0.4586 | 24.07 | +3.11 |
| fs_hot_lv_rlow | 22.52 | 12.28 | 5.706 | 1.926e-05 | 0.8048 | 21.04 | 0.4172 | 13.61 | **-0.22** |
| fs_hot_lv_rhigh | 24.25 | 13.25 | 5.419 | 6.545e-06 | 0.7609 | 21.63 | 0.3346 | 15.66 | +0.75 |
| fs_hot_hv_rlow | 24.05 | 12.97 | 7.182 | 1.665e-05 | 0.8293 | 21.39 | 0.6014 | 13.89 | +0.47 |
| fs_hot_hv_rhigh | 25.77 | 14.13 | 7.551 | 4.917e-06 | 0.7931 | 22.64 | 0.5213 | 16.01 | +1.63 |

- gain_max, maximum gain at 2.44 GHz into 150 fF, every corner, extracted: at least 14; met, worst 22.523 dB at fs_hot_lv_rlow.
- gain_span, monotonic gain span across both ranges at 2.44 GHz, every corner, extracted: at least 12; met, worst 12.279 dB at fs_hot_lv_rlow.
- gain_monotonic, smallest gain step as vctrl rises within either range (monotonic tuning): at least 0; met, worst 8.1838e-08 dB at fs_cold_hv_rhigh.
- range_overlap, overlap of the gain intervals of the low and high ranges: at least 1; met, worst 5.3813 dB at ss_hot.
- law_slope_high, steepest gain slope against vctrl in the high range, at 2.44 GHz: at most 40; met (stretch), worst 38.443 dB/V at sf_cold_lv_rhigh.
- law_window_high, vctrl from 10 % to 90 % of the high range's gain span: at least 0.5; met (stretch), worst 0.54494 V at sf_cold_lv_rhigh.
- span_target, monotonic gain span against its 12.5 dB design target: at least 12.5; **missed (stretch)**, worst 12.279 dB at fs_hot_lv_rlow.

## s11

| case | worst_db |
|---|---|
| tt | -25.23 |
| ss_cold | -17.96 |
| ss_hot | -15.44 |
| ff_cold | -17.59 |
| ff_hot | -19.4 |
| ss_cold_rlow | -17.73 |
| ff_hot_lv_rlow | -19.76 |
| ff_hot_lv_rhigh | -15.39 |
| sf_cold_lv_rlow | -17.81 |
| sf_cold_lv_rhigh | -17.41 |
| sf_cold_hv_rlow | -17.42 |
| sf_cold_hv_rhigh | -17.84 |
| sf_hot_lv_rlow | -18.83 |
| sf_hot_lv_rhigh | -15.36 |
| sf_hot_hv_rlow | -18.67 |
| sf_hot_hv_rhigh | -15.79 |
| fs_cold_lv_rlow | -18.1 |
| fs_cold_lv_rhigh | -17.86 |
| fs_cold_hv_rlow | -17.3 |
| fs_cold_hv_rhigh | -18.49 |
| fs_hot_lv_rlow | -19.34 |
| fs_hot_lv_rhigh | -15.47 |
| fs_hot_hv_rlow | -19.11 |
| fs_hot_hv_rhigh | -16.26 |

- s11, worst S11 from 2.40 to 2.48 GHz over every gain setting of both ranges, every corner: at most -10; met, worst -15.358 dB at sf_hot_lv_rhigh.

## noise

| case | nf_db |
|---|---|
| tt | 3.147 |
| ss_cold | 2.794 |
| ss_hot | 4.124 |
| ff_cold | 2.495 |
| ff_hot | 3.628 |
| ss_cold_rlow | 2.787 |
| ff_hot_lv_rlow | 3.807 |
| ff_hot_lv_rhigh | 3.846 |
| sf_cold_lv_rlow | 2.705 |
| sf_cold_lv_rhigh | 2.76 |
| sf_cold_hv_rlow | 2.613 |
| sf_cold_hv_rhigh | 2.679 |
| sf_hot_lv_rlow | 3.951 |
| sf_hot_lv_rhigh | 3.981 |
| sf_hot_hv_rlow | 3.794 |
| sf_hot_hv_rhigh | 3.85 |
| fs_cold_lv_rlow | 2.707 |
| fs_cold_lv_rhigh | 2.713 |
| fs_cold_hv_rlow | 2.578 |
| fs_cold_hv_rhigh | 2.606 |
| fs_hot_lv_rlow | 4.089 |
| fs_hot_lv_rhigh | 3.997 |
| fs_hot_hv_rlow | 3.833 |
| fs_hot_hv_rhigh | 3.808 |

- nf_max_gain, noise figure at maximum gain and 2.44 GHz from .noise, source at 290 K, every corner, extracted: at most 4.5; met, worst 4.1236 dB at ss_hot.
- nf_typical, noise figure at maximum gain, typical, extracted: at most 3.5; met (stretch), worst 3.1466 dB at tt.

## stab

| case | k_min | delta_max |
|---|---|---|
| tt | 852.6 | 0.7602 |
| ss_cold | 910.8 | 0.787 |
| ss_hot | 973.9 | 0.7909 |
| ff_cold | 652.7 | 0.724 |
| ff_hot | 760.9 | 0.7321 |
| ss_cold_rlow | 1339 | 0.7405 |
| ff_hot_lv_rlow | 874.3 | 0.7317 |
| ff_hot_lv_rhigh | 419.5 | 0.7889 |
| sf_cold_lv_rlow | 1092 | 0.7321 |
| sf_cold_lv_rhigh | 653.3 | 0.7817 |
| sf_cold_hv_rlow | 986.4 | 0.7317 |
| sf_cold_hv_rhigh | 562.5 | 0.7819 |
| sf_hot_lv_rlow | 1161 | 0.7323 |
| sf_hot_lv_rhigh | 491.9 | 0.7897 |
| sf_hot_hv_rlow | 1068 | 0.7324 |
| sf_hot_hv_rhigh | 397.8 | 0.7895 |
| fs_cold_lv_rlow | 1015 | 0.7354 |
| fs_cold_lv_rhigh | 684.5 | 0.7819 |
| fs_cold_hv_rlow | 946.2 | 0.7347 |
| fs_cold_hv_rhigh | 621.4 | 0.7821 |
| fs_hot_lv_rlow | 1187 | 0.7407 |
| fs_hot_lv_rhigh | 751.6 | 0.7908 |
| fs_hot_hv_rlow | 1139 | 0.7392 |
| fs_hot_hv_rhigh | 678.9 | 0.7909 |

- stability_k, least Rollett K from 0.1 to 10 GHz at both ends of each range: at least 1; met, worst 397.77 at sf_hot_hv_rhigh.
- stability_delta, largest |S11*S22 - S12*S21| from 0.1 to 10 GHz at both ends of each range: at most 1; met, worst 0.79087 at fs_hot_hv_rhigh.

## wake

| case | t_us | final_db | ac_db | t_us, ctl=0 | final_db, ctl=0 | ac_db, ctl=0 |
|---|---|---|---|---|---|---|
| tt | 0.2487 | 26.4 | 26.5 | 0.2094 | 11.7 | 11.71 |
| ss_cold | 0.2934 | 27.27 | 27.39 | 0.2553 | 12.35 | 12.37 |
| ss_hot | 0.2807 | 24.26 | 24.39 | 0.2393 | 10.84 | 10.86 |
| ff_cold | 0.2012 | 27.85 | 27.93 | 0.1741 | 12.19 | 12.2 |
| ff_hot | 0.1979 | 24.77 | 24.86 | 0.168 | 10.71 | 10.73 |
| ss_cold_rlow | 0.1971 | 25.49 | 25.57 | 0.1684 | 11.69 | 11.71 |
| ff_hot_lv_rlow | 0.1987 | 23.34 | 23.43 | 0.1717 | 10.04 | 10.07 |
| ff_hot_lv_rhigh | 0.2643 | 23.68 | 23.81 | 0.2262 | 9.144 | 9.176 |
| sf_cold_lv_rlow | 0.2045 | 26.23 | 26.31 | 0.179 | 11.4 | 11.42 |
| sf_cold_lv_rhigh | 0.2995 | 27.71 | 27.83 | 0.2643 | 11.42 | 11.44 |
| sf_cold_hv_rlow | 0.2032 | 27.37 | 27.45 | 0.1766 | 11.9 | 11.91 |
| sf_cold_hv_rhigh | 0.2963 | 28.84 | 28.96 | 0.2561 | 11.81 | 11.83 |
| sf_hot_lv_rlow | 0.1999 | 23.61 | 23.7 | 0.1721 | 10.08 | 10.1 |
| sf_hot_lv_rhigh | 0.2594 | 23.96 | 24.1 | 0.2237 | 9.137 | 9.168 |
| sf_hot_hv_rlow | 0.1995 | 24.69 | 24.77 | 0.1692 | 10.56 | 10.58 |
| sf_hot_hv_rhigh | 0.2487 | 24.78 | 24.91 | 0.2102 | 9.277 | 9.3 |
| fs_cold_lv_rlow | 0.1954 | 25.26 | 25.35 | 0.1655 | 11.72 | 11.74 |
| fs_cold_lv_rhigh | 0.2938 | 27.02 | 27.14 | 0.2512 | 12.41 | 12.42 |
| fs_cold_hv_rlow | 0.1979 | 26.7 | 26.79 | 0.1647 | 12.43 | 12.44 |
| fs_cold_hv_rhigh | 0.3004 | 28.58 | 28.69 | 0.2491 | 13.07 | 13.08 |
| fs_hot_lv_rlow | 0.1881 | 22.42 | 22.52 | 0.1573 | 10.23 | 10.24 |
| fs_hot_lv_rhigh | 0.2872 | 24.12 | 24.25 | 0.2422 | 10.98 | 11 |
| fs_hot_hv_rlow | 0.1954 | 23.96 | 24.05 | 0.1594 | 11.07 | 11.08 |
| fs_hot_hv_rhigh | 0.295 | 25.66 | 25.77 | 0.2385 | 11.63 | 11.64 |

- wake, enable to within 1 dB of final gain at 2.44 GHz, transient, every corner: at most 2; met, worst 0.30036 us at fs_cold_hv_rhigh.
- wake_min_gain, enable to within 1 dB of final gain at 2.44 GHz, high range at vctrl = 0, transient, every corner: at most 2; met, worst 0.26429 us at sf_cold_lv_rhigh ctl=0.

## headroom

| case | m1_margin_v | m2_margin_v | m3_margin_v | m4_margin_v | mp0_margin_v | mp1_margin_v | mp2_margin_v | mp3_margin_v | mn1_margin_v | m1r_margin_v | m2r_margin_v | margin_min_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.135 | 1.307 | 0.5203 | 0.1879 | 0.3204 | 0.8084 | 0.3192 | 0.4114 | 0.5442 | 0.1027 | 0.4386 | 0.1027 |
| ss_cold | 0.1435 | 1.148 | 0.2655 | 0.244 | 0.1251 | 0.5881 | 0.06169 | 0.1445 | 0.2896 | 0.1262 | 0.5078 | 0.06169 |
| ss_hot | 0.1205 | 1.065 | 0.2587 | 0.136 | 0.2062 | 0.6064 | 0.06982 | 0.1442 | 0.4099 | 0.09702 | 0.3872 | 0.06982 |
| ff_cold | 0.1347 | 1.552 | 0.8005 | 0.2183 | 0.4483 | 1.011 | 0.5821 | 0.6989 | 0.6911 | 0.09469 | 0.4893 | 0.09469 |
| ff_hot | 0.1149 | 1.47 | 0.7912 | 0.1193 | 0.5167 | 1.021 | 0.5934 | 0.6954 | 0.815 | 0.06509 | 0.3808 | 0.06509 |
| ss_cold_rlow | 0.08338 | 1.206 | 0.3799 | 0.346 | 0.1251 | 0.5816 | 0.1327 | 0.2716 | 0.2896 | 0.06789 | 0.572 | 0.06789 |
| ff_hot_lv_rlow | 0.09472 | 1.131 | 0.4836 | 0.1361 | 0.2415 | 0.6638 | 0.2544 | 0.3579 | 0.4547 | 0.0556 | 0.3934 | 0.0556 |
| ff_hot_lv_rhigh | 0.1653 | 1.063 | 0.3547 | 0.0348 | 0.2415 | 0.6718 | 0.1729 | 0.2231 | 0.4548 | 0.1219 | 0.319 | 0.0348 |
| sf_cold_lv_rlow | 0.121 | 1.203 | 0.4694 | 0.2355 | 0.1001 | 0.6665 | 0.2869 | 0.3429 | 0.2604 | 0.08525 | 0.478 | 0.08525 |
| sf_cold_lv_rhigh | 0.1883 | 1.138 | 0.3497 | 0.133 | 0.1001 | 0.6733 | 0.2081 | 0.2128 | 0.2605 | 0.1497 | 0.407 | 0.1001 |
| sf_cold_hv_rlow | 0.1376 | 1.547 | 0.7839 | 0.2251 | 0.3889 | 1.024 | 0.6306 | 0.6837 | 0.6213 | 0.09334 | 0.4682 | 0.09334 |
| sf_cold_hv_rhigh | 0.2095 | 1.477 | 0.6546 | 0.1146 | 0.3889 | 1.031 | 0.5468 | 0.5452 | 0.6213 | 0.1618 | 0.3929 | 0.1146 |
| sf_hot_lv_rlow | 0.09828 | 1.125 | 0.4689 | 0.1358 | 0.1824 | 0.6809 | 0.3019 | 0.3491 | 0.3832 | 0.05392 | 0.367 | 0.05392 |
| sf_hot_lv_rhigh | 0.1702 | 1.056 | 0.3398 | 0.0292 | 0.1824 | 0.6889 | 0.2189 | 0.2124 | 0.3833 | 0.1209 | 0.2917 | 0.0292 |
| sf_hot_hv_rlow | 0.1165 | 1.467 | 0.7809 | 0.126 | 0.4648 | 1.038 | 0.6434 | 0.6883 | 0.7439 | 0.06201 | 0.3562 | 0.06201 |
| sf_hot_hv_rhigh | 0.1933 | 1.393 | 0.6403 | 0.01159 | 0.4648 | 1.046 | 0.5551 | 0.5427 | 0.7439 | 0.133 | 0.2765 | 0.01159 |
| fs_cold_lv_rlow | 0.07725 | 1.214 | 0.3897 | 0.3539 | 0.1827 | 0.569 | 0.08657 | 0.2759 | 0.3589 | 0.06686 | 0.5953 | 0.06686 |
| fs_cold_lv_rhigh | 0.1301 | 1.162 | 0.2756 | 0.2556 | 0.1828 | 0.5752 | 0.02432 | 0.1505 | 0.3589 | 0.1184 | 0.5383 | 0.02432 |
| fs_cold_hv_rlow | 0.09996 | 1.551 | 0.6991 | 0.3418 | 0.4731 | 0.9265 | 0.4214 | 0.6126 | 0.7196 | 0.08107 | 0.5785 | 0.08107 |
| fs_cold_hv_rhigh | 0.1684 | 1.484 | 0.5737 | 0.2338 | 0.4731 | 0.9336 | 0.3409 | 0.4769 | 0.7196 | 0.1474 | 0.5055 | 0.1474 |
| fs_hot_lv_rlow | 0.04961 | 1.136 | 0.3906 | 0.253 | 0.2653 | 0.5827 | 0.1006 | 0.2811 | 0.4816 | 0.03509 | 0.4836 | 0.03509 |
| fs_hot_lv_rhigh | 0.1086 | 1.079 | 0.2694 | 0.1494 | 0.2654 | 0.5907 | 0.03207 | 0.1493 | 0.4817 | 0.09159 | 0.4199 | 0.03207 |
| fs_hot_hv_rlow | 0.07374 | 1.471 | 0.6975 | 0.2412 | 0.528 | 0.9399 | 0.4329 | 0.616 | 0.842 | 0.0492 | 0.4654 | 0.0492 |
| fs_hot_hv_rhigh | 0.1471 | 1.4 | 0.5641 | 0.1276 | 0.5281 | 0.9484 | 0.3477 | 0.4729 | 0.8421 | 0.1188 | 0.3876 | 0.1188 |

| figure | least | case |
|---|---|---|
| m1_margin_v | 0.04961 | fs_hot_lv_rlow |
| m2_margin_v | 1.056 | sf_hot_lv_rhigh |
| m3_margin_v | 0.2587 | ss_hot |
| m4_margin_v | 0.01159 | sf_hot_hv_rhigh |
| mp0_margin_v | 0.1001 | sf_cold_lv_rlow |
| mp1_margin_v | 0.569 | fs_cold_lv_rlow |
| mp2_margin_v | 0.02432 | fs_cold_lv_rhigh |
| mp3_margin_v | 0.1442 | ss_hot |
| mn1_margin_v | 0.2604 | sf_cold_lv_rlow |
| m1r_margin_v | 0.03509 | fs_hot_lv_rlow |
| m2r_margin_v | 0.2765 | sf_hot_hv_rhigh |
| margin_min_v | 0.01159 | sf_hot_hv_rhigh |

- mirror_headroom, least Vds - Vdsat over the bias mirrors' outputs and the signal path's saturated devices: at least 0; met, worst 0.011586 V at sf_hot_hv_rhigh.
