# Crossings of the specification's ranges

This page is typed out by tools/crossings_table.py from `make crossings`, run at
commit 6de71a9 with uncommitted changes to ip/, tb/ or measure/, on the schematic netlists (`signoff sim tools/crossings.toml BENCH --schematic --samples 0`).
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
| max_db | 29.34 | 29.22 | 26.46 | 30.75 | 27.75 | 28.41 | 26 | 26.66 |
| span_db | 15.98 | 15.8 | 14.53 | 16.89 | 15.15 | 14.76 | 14.21 | 15.52 |
| overlap_db | 8.462 | 6.576 | 5.523 | 11.2 | 8.564 | 6.938 | 7.094 | 7.152 |
| min_step_db | 1.184e-06 | 1.097e-07 | 5.201e-06 | 1.759e-07 | 7.284e-06 | 6.3e-07 | 9.217e-06 | 2.736e-06 |
| window_hi_v | 0.5994 | 0.5099 | 0.6424 | 0.5241 | 0.7097 | 0.5557 | 0.6839 | 0.6249 |
| slope_hi_db_per_v | 31.13 | 35.99 | 29.59 | 40.4 | 26.11 | 33.21 | 24.79 | 34.31 |
| window_lo_v | 0.4258 | 0.2561 | 0.2996 | 0.505 | 0.5838 | 0.3364 | 0.4181 | 0.3359 |
| slope_lo_db_per_v | 21.64 | 24.76 | 18.04 | 29.99 | 17.3 | 20.82 | 17.11 | 20.79 |

- maximum gain at 2.44 GHz into 150 fF, every corner, extracted: at least 14; met on the schematic.
- monotonic gain span across both ranges at 2.44 GHz, every corner, extracted: at least 12; met on the schematic.
- smallest gain step as vctrl rises within either range (monotonic tuning): at least 0; met on the schematic.
- overlap of the gain intervals of the low and high ranges: at least 1; met on the schematic.
- steepest gain slope against vctrl in the high range, at 2.44 GHz: at most 40; **missed**.
- vctrl from 10 % to 90 % of the high range's gain span: at least 0.5; met on the schematic (stretch).

## s11

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| worst_db | -24.86 | -17.75 | -15.28 | -17.44 | -19.34 | -17.71 | -19.72 | -15.42 |

- worst S11 from 2.40 to 2.48 GHz over every gain setting of both ranges, every corner: at most -10; met on the schematic.

## noise

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| nf_db | 2.987 | 2.702 | 3.972 | 2.344 | 3.406 | 2.626 | 3.569 | 3.682 |

- noise figure at maximum gain and 2.44 GHz from .noise, source at 290 K, every corner, extracted: at most 4.5; met on the schematic.
- noise figure at maximum gain, typical, extracted: at most 3.5; met on the schematic (stretch).

## stab

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| k_min | 614.2 | 730.9 | 807.3 | 407.1 | 500.6 | 1081 | 595.7 | 356.2 |
| delta_max | 0.7976 | 0.8161 | 0.8239 | 0.7637 | 0.7733 | 0.7641 | 0.7729 | 0.8227 |

- least Rollett K from 0.1 to 10 GHz at both ends of each range: at least 1; met on the schematic.

## wake

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| t_us | 0.2441 | 0.2605 | 0.2437 | 0.1958 | 0.1941 | 0.1888 | 0.1884 | 0.2753 |
| final_db | 29.16 | 28.95 | 26.25 | 30.55 | 27.62 | 28.23 | 25.88 | 26.49 |
| ac_db | 29.34 | 29.22 | 26.46 | 30.75 | 27.75 | 28.41 | 26 | 26.66 |

- enable to within 1 dB of final gain at 2.44 GHz, transient, every corner: at most 2; met on the schematic.

## headroom

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_rlow | ff_hot_lv_rlow | ff_hot_lv_rhigh |
|---|---|---|---|---|---|---|---|---|
| m1_margin_v | 0.132 | 0.1446 | 0.1219 | 0.1281 | 0.1071 | 0.08446 | 0.08703 | 0.1578 |
| m1r_margin_v | 0.099 | 0.1229 | 0.09383 | 0.09079 | 0.06104 | 0.06468 | 0.05167 | 0.1182 |
| m2_margin_v | 1.306 | 1.148 | 1.066 | 1.549 | 1.468 | 1.207 | 1.128 | 1.06 |
| m2r_margin_v | 0.4394 | 0.5052 | 0.3845 | 0.4934 | 0.3851 | 0.5693 | 0.3977 | 0.3229 |
| m3_margin_v | 0.3247 | 0.09382 | 0.07846 | 0.6015 | 0.5805 | 0.215 | 0.2867 | 0.147 |
| m4_margin_v | 0.254 | 0.2792 | 0.178 | 0.3118 | 0.2263 | 0.3986 | 0.2415 | 0.1198 |
| margin_min_v | 0.099 | 0.06269 | 0.07069 | 0.09079 | 0.06104 | 0.06468 | 0.05167 | 0.1182 |
| mn1_margin_v | 0.5414 | 0.288 | 0.4083 | 0.6872 | 0.8111 | 0.2879 | 0.4508 | 0.4509 |
| mp0_margin_v | 0.3187 | 0.1244 | 0.2054 | 0.4457 | 0.5141 | 0.1243 | 0.239 | 0.239 |
| mp1_margin_v | 0.8059 | 0.5894 | 0.6076 | 1.005 | 1.014 | 0.5828 | 0.6574 | 0.6657 |
| mp2_margin_v | 0.3183 | 0.06269 | 0.07069 | 0.5791 | 0.5906 | 0.1334 | 0.2517 | 0.17 |
| mp3_margin_v | 0.348 | 0.0862 | 0.08196 | 0.6401 | 0.6336 | 0.2221 | 0.2994 | 0.1514 |

- least Vds - Vdsat over the bias mirrors' outputs and the signal path's saturated devices: at least 0; met on the schematic.
