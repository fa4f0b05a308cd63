# Crossings of the specification's ranges

This page is typed out by tools/crossings_table.py from `make crossings`, run at
commit 6bae205, on the schematic netlists (`signoff sim tools/crossings.toml BENCH --schematic --samples 0`).
The three crossings that are no sign-off corner stand beside the five corners of the lock. Every
figure is the bench's own print at that case; a row that misses is marked **missed**.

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

## gain

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| max_db | 27.14 | 27.08 | 24.38 | 28.41 | 25.52 | 26.14 | 23.8 | 24.53 |
| span_db | 15.47 | 15.28 | 14.09 | 16.32 | 14.69 | 14.26 | 13.78 | 15.07 |
| overlap_db | 8.428 | 6.605 | 5.57 | 11.05 | 8.507 | 6.923 | 7.075 | 7.17 |
| min_step_db | 1.351e-06 | 1.317e-07 | 5.98e-06 | 1.985e-07 | 8.115e-06 | 7.084e-07 | 1.016e-05 | 3.083e-06 |
| window_hi_v | 0.6133 | 0.5198 | 0.6581 | 0.5335 | 0.7268 | 0.5674 | 0.6972 | 0.6378 |
| slope_hi_db_per_v | 30.03 | 34.71 | 28.35 | 38.41 | 24.46 | 31.51 | 23.3 | 32.26 |
| window_lo_v | 0.4252 | 0.2562 | 0.2997 | 0.5018 | 0.5821 | 0.3366 | 0.4179 | 0.3359 |
| slope_lo_db_per_v | 21.72 | 24.94 | 18.2 | 29.78 | 17.29 | 20.84 | 17.17 | 20.87 |

- maximum gain at 2.44 GHz into 150 fF, every corner, extracted: at least 14; met on the schematic.
- monotonic gain span across both ranges at 2.44 GHz, every corner, extracted: at least 12; met on the schematic.
- smallest gain step as vctrl rises within either range (monotonic tuning): at least 0; met on the schematic.
- overlap of the gain intervals of the low and high ranges: at least 1; met on the schematic.
- steepest gain slope against vctrl in the high range, at 2.44 GHz: at most 40; met on the schematic (stretch).
- vctrl from 10 % to 90 % of the high range's gain span: at least 0.5; met on the schematic (stretch).

## s11

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| worst_db | -25.49 | -18.08 | -15.48 | -17.39 | -19.24 | -17.64 | -19.61 | -15.54 |

- worst S11 from 2.40 to 2.48 GHz over every gain setting of both ranges, every corner: at most -10; met on the schematic.

## noise

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| nf_db | 3.169 | 2.841 | 4.202 | 2.502 | 3.652 | 2.82 | 3.862 | 3.928 |

- noise figure at maximum gain and 2.44 GHz from .noise, source at 290 K, every corner, extracted: at most 4.5; met on the schematic.
- noise figure at maximum gain, typical, extracted: at most 3.5; met on the schematic (stretch).

## stab

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| k_min | 927.5 | 1046 | 1159 | 648.2 | 790.9 | 1561 | 936.9 | 558 |
| delta_max | 0.7976 | 0.8161 | 0.8239 | 0.7637 | 0.7733 | 0.7641 | 0.7729 | 0.8227 |

- least Rollett K from 0.1 to 10 GHz at both ends of each range: at least 1; met on the schematic.

## wake

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| t_us | 0.2392 | 0.254 | 0.2388 | 0.1925 | 0.1933 | 0.1835 | 0.1884 | 0.2745 |
| final_db | 27.01 | 26.89 | 24.21 | 28.28 | 25.43 | 26.02 | 23.71 | 24.4 |
| ac_db | 27.14 | 27.08 | 24.38 | 28.41 | 25.52 | 26.14 | 23.8 | 24.53 |

- enable to within 1 dB of final gain at 2.44 GHz, transient, every corner: at most 2; met on the schematic.

## headroom

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| m1_margin_v | 0.132 | 0.1401 | 0.117 | 0.1325 | 0.112 | 0.08018 | 0.09194 | 0.1629 |
| m1ra_margin_v | 0.099 | 0.123 | 0.09401 | 0.09061 | 0.06081 | 0.06481 | 0.05143 | 0.118 |
| m2_margin_v | 1.307 | 1.149 | 1.066 | 1.55 | 1.469 | 1.207 | 1.129 | 1.061 |
| m2r_margin_v | 0.4394 | 0.5083 | 0.3876 | 0.4904 | 0.382 | 0.5724 | 0.3947 | 0.3199 |
| m3_margin_v | 0.3248 | 0.09379 | 0.07845 | 0.6016 | 0.5806 | 0.215 | 0.2868 | 0.1471 |
| m4_margin_v | 0.2542 | 0.2794 | 0.1782 | 0.312 | 0.2264 | 0.3987 | 0.2416 | 0.1199 |
| margin_min_v | 0.099 | 0.06263 | 0.07065 | 0.09061 | 0.06081 | 0.06481 | 0.05143 | 0.118 |
| mn1_margin_v | 0.5414 | 0.2879 | 0.4082 | 0.6872 | 0.8111 | 0.2879 | 0.4509 | 0.4509 |
| mp0_margin_v | 0.3187 | 0.1243 | 0.2053 | 0.4457 | 0.5141 | 0.1243 | 0.239 | 0.2391 |
| mp1_margin_v | 0.8059 | 0.5862 | 0.6044 | 1.008 | 1.017 | 0.5796 | 0.6606 | 0.6688 |
| mp2_margin_v | 0.3183 | 0.06263 | 0.07065 | 0.5792 | 0.5907 | 0.1334 | 0.2517 | 0.1701 |
| mp3_margin_v | 0.348 | 0.08615 | 0.08192 | 0.6401 | 0.6337 | 0.2221 | 0.2994 | 0.1515 |

- least Vds - Vdsat over the bias mirrors' outputs and the signal path's saturated devices: at least 0; met on the schematic.
