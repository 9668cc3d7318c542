# Crossing runs

Before the corners count as closed, each block testbench is run once at the crossings that
the specification's ranges allow, outside CI. The slow process is taken cold and the fast
process hot, both at the lowest supply of the trip range, and the passives are taken against
the transistors (low with slow and cold, high with fast and hot). The figures are printed by
the testbenches and are not judged here, so every figure is to be read against the block's
own targets. A figure that a run prints more than once (for example at each temperature) is
given as its least and greatest value (a..b).

Note that a testbench which sets its own supply sees only the process, temperature and
passives of a corner.

This file is written by `benches/crossings.py` (`make crossings`) from commit 801acf8.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v5 | ss | 1.5 V | -40 C | high and high |
| ff_hot_1v5 | ff | 1.5 V | 125 C | low and low |
| ss_passives_low | ss | 1.62 V | -40 C | low and low |
| ff_passives_high | ff | 1.98 V | 125 C | high and high |

## divider_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| k16 | 0.41482 | 0.41322 | 0.41483 | 0.41267 |
| reflo_v | 0.67228 | 0.66915 | 0.67141 | 0.66907 |
| trip16_v | 1.6206 | 1.6194 | 1.6185 | 1.6213 |
| step_mv | 5.0092 | 5.023 | 5.0025 | 5.0351 |
| trip0_v | 1.5442 | 1.5428 | 1.5422 | 1.5445 |
| trip31_v | 1.6995 | 1.6985 | 1.6972 | 1.7006 |
| linearity_mv | 0.00092061 | 0.021954 | 0.00068524 | 0.030104 |
| hyst_mv | 26.094 | 25.79 | 25.572 | 26.267 |
| zsense0_kohm | 567.96 | 459.49 | 434.86 | 608.39 |
| zreflo0_kohm | 567.65 | 460.15 | 436.02 | 607.4 |
| zsense16_kohm | 628.3 | 523.61 | 474.08 | 695.63 |
| zreflo16_kohm | 627.78 | 524.09 | 475.08 | 694.4 |
| zsense31_kohm | 536.31 | 449.22 | 403.6 | 597.19 |
| zreflo31_kohm | 535.71 | 449.64 | 404.55 | 595.88 |
| dz_max_kohm | 0.59926 | 0.65724 | 1.1633 | 1.3077 |
| dz_code | 31 | 0 | 0 | 31 |
| tree_sense_kohm | 34.485 | 13.96 | 35.09 | 13.792 |
| tree_reflo_kohm | 34.484 | 13.972 | 35.088 | 13.807 |
| reflo_tau_us | 0.90844 | 0.62747 | 0.58637 | 0.97371 |
| sense_tau_us | 0.71411 | 0.51295 | 0.47989 | 0.75978 |
| load_shift_mv | 0.07562 | 0.075436 | 0.13082 | 0.16594 |
| idd_ua | 0.82945 | 1.0263 | 1.1069 | 0.77733 |
| iref_ua | 0.35613 | 0.43023 | 0.47461 | 0.32381 |
| trip16_cold_v | 1.6206 | 1.6187 | 1.6185 | 1.6208 |
| trip16_room_v | 1.6208 | 1.6189 | 1.6187 | 1.621 |
| trip16_hot_v | 1.6212 | 1.6194 | 1.6192 | 1.6213 |
| drift_mv | 0.5523 | 0.68327 | 0.69635 | 0.54371 |

- ss_cold_1v5: `signoff sim benches/crossings.toml divider_tb --corner ss_cold_1v5`, 6 s
- ff_hot_1v5: `signoff sim benches/crossings.toml divider_tb --corner ff_hot_1v5`, 4 s
- ss_passives_low: `signoff sim benches/crossings.toml divider_tb --corner ss_passives_low`, 8 s
- ff_passives_high: `signoff sim benches/crossings.toml divider_tb --corner ff_passives_high`, 4 s

## comparator_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| tup | 1.3059e-05 | 7.688e-06 | 8.198e-06 | 6.7762e-06 |
| tdn | 1.4088e-05 | 1.2744e-05 | 1.3217e-05 | 1.2628e-05 |
| vcmp_lo | 0.68222 | 0.67437 | 0.68694 | 0.68052 |
| vcmp_hi | 0.67854 | 0.66823 | 0.66926 | 0.67078 |
| sump_max | 0.6987 | 0.70396 | 0.69495 | 0.72587 |
| sumn_max | 0.70611 | 0.71156 | 0.7022 | 0.73509 |
| vcmp_max | 0.8088 | 0.72332 | 0.69768 | 0.76701 |
| delay_up_us | 7.054 | 1.683 | 2.193 | 0.77123 |
| delay_down_us | 2.0829 | 0.73854 | 1.2123 | 0.62342 |
| vcmp_low_state_v | 0.68222 | 0.67437 | 0.68694 | 0.68053 |
| vcmp_v | 0.67854 | 0.66823 | 0.66926 | 0.67078 |
| summer_max_v | 0.8088 | 0.72332 | 0.7022 | 0.76701 |
| idd_lo | -3.7134e-06 | -8.2572e-06 | -3.7063e-06 | -8.2958e-06 |
| idd_hi | -1.6308e-06 | -7.1126e-06 | -1.6122e-06 | -7.1144e-06 |
| idd_low_state_ua | -3.7134e-06 | -8.2572e-06 | -3.7062e-06 | -8.2958e-06 |
| idd_ua | 3.7134 | 8.2572 | 3.7062 | 8.2958 |

- ss_cold_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ss_cold_1v5`, 12 s
- ff_hot_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ff_hot_1v5`, 13 s
- ss_passives_low: `signoff sim benches/crossings.toml comparator_tb --corner ss_passives_low`, 12 s
- ff_passives_high: `signoff sim benches/crossings.toml comparator_tb --corner ff_passives_high`, 12 s

## deglitch_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| dip1_min | 1.4994 | 1.4993 | 1.4993 | 1.4993 |
| dip2_min | 1.4993 | 1.4994 | 1.4994 | 1.4994 |
| t_reject | 3.1307e-05 | 3.0935e-05 | 3.0789e-05 | 3.1568e-05 |
| reject_us | 1.3015 | 0.93023 | 0.78364 | 1.5632 |
| filt_reject | 0.64428 | 0.62495 | 0.63472 | 0.62678 |
| schmitt_low_170_v | 0.64428 | 0.62495 | 0.63472 | 0.62678 |
| nrst_min_060_v | 1.4994 | 1.4993 | 1.4993 | 1.4993 |
| nrst_min_074_v | 1.4993 | 1.4993 | 1.4994 | 1.4994 |
| t_nrst | 5.2429e-05 | 5.1925e-05 | 5.1858e-05 | 5.2575e-05 |
| t_reset | 5.2419e-05 | 5.1923e-05 | 5.1849e-05 | 5.2573e-05 |
| delay_us | 1.4239 | 0.91964 | 0.85334 | 1.5701 |
| driver_ns | 10.09 | 2 | 9.06 | 1.98 |
| hold_max07 | 0.49683 | 6.4133e-07 | 0.39576 | 6.4133e-07 |
| hold_max10 | 8.547e-08 | 1.2024e-07 | 8.5408e-08 | 1.2024e-07 |
| nrst_max_from_07_v | 0.49683 | 6.4133e-07 | 0.39576 | 6.4133e-07 |
| nrst_max_from_10_v | 8.547e-08 | 1.2024e-07 | 8.5408e-08 | 1.2024e-07 |
| vdd_v | 1.5 | 1.5 | 1.62 | 1.98 |
| droop | -9.7808e-05 | 1.2661e-05 | -2.9817e-07 | 0.0011472 |
| droop_mv | -0.097808 | 0.012661 | -0.00029817 | 1.1472 |
| t_tau | 0.00019134 | 0.00019094 | 0.0001908 | 0.00019157 |
| tau_us | 1.3396 | 0.9328 | 0.7948 | 1.565 |
| t_rise | 0.00034414 | 0.00034181 | 0.00034228 | 0.00035332 |
| t_fall | 0.00053339 | 0.00052061 | 0.00052875 | 0.00050838 |
| vth_lo | 0.5798 | 0.59404 | 0.63708 | 0.67664 |
| schmitt_low_v | 0.5798 | 0.59404 | 0.63708 | 0.67664 |
| vth_hi | 0.83914 | 0.74557 | 0.87284 | 0.85778 |
| schmitt_high_v | 0.83914 | 0.74557 | 0.87284 | 0.85778 |
| schmitt_hysteresis_v | 0.25934 | 0.15153 | 0.23576 | 0.18114 |

- ss_cold_1v5: `signoff sim benches/crossings.toml deglitch_tb --corner ss_cold_1v5`, 2 s
- ff_hot_1v5: `signoff sim benches/crossings.toml deglitch_tb --corner ff_hot_1v5`, 2 s
- ss_passives_low: `signoff sim benches/crossings.toml deglitch_tb --corner ss_passives_low`, 2 s
- ff_passives_high: `signoff sim benches/crossings.toml deglitch_tb --corner ff_passives_high`, 2 s

## holdoff_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| t_ho | 0.00040504..0.00046675 | 0.00039777..0.00046215 | 0.00041844..0.00047557 | 0.00038426..0.0004529 |
| t_hf | 0.00091296..0.00097227 | 0.00089943..0.00097348 | 0.00090385..0.00096024 | 0.00090719..0.00098564 |
| idd | 4.6007e-07..5.9899e-07 | 6.7964e-07..1.007e-06 | 6.0626e-07..7.8301e-07 | 5.1607e-07..8.0242e-07 |
| hold_before | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 |
| hold_early | 1.7442e-08..1.2 | 6.5869e-08..1.2 | 1.7442e-08..1.2 | 5.3707e-08..1.1 |
| hold_late | 1.7442e-08..1.2 | 6.5869e-08..1.2 | 1.7442e-08..1.2 | 5.342e-08..1.1 |
| level | 0.7..1.5 | 0.7..1.5 | 0.7..1.5 | 0.7..1.5 |
| dip_max | 0.00044617..0.0011633 | 0.00036151..0.0042924 | 0.00047386..0.0011663 | 0.00034634..0.0049125 |
| pulse_max | 1.3499..1.5979 | 1.2732..1.5044 | 1.3536..1.5936 | 1.2433..1.5085 |
| hold_end | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 |
| v_ho_v | 1.3256 | 1.3045 | 1.3578 | 1.2719 |
| v_hf_v | 1.107 | 1.1144 | 1.1344 | 1.0864 |
| hyst_v | 0.21863 | 0.19011 | 0.22338 | 0.18542 |
| v_ho_cold_v | 1.4002 | 1.3864 | 1.4267 | 1.3587 |
| v_hf_cold_v | 1.1611 | 1.2017 | 1.1884 | 1.1784 |
| v_ho_hot_v | 1.2151 | 1.1933 | 1.2553 | 1.1528 |
| v_hf_hot_v | 0.98318 | 0.97957 | 1.0193 | 0.94308 |
| v_ho_max_v | 1.4002 | 1.3864 | 1.4267 | 1.3587 |
| v_ho_min_v | 1.2151 | 1.1933 | 1.2553 | 1.1528 |
| v_hf_max_v | 1.1611 | 1.2017 | 1.1884 | 1.1784 |
| v_hf_min_v | 0.98318 | 0.97957 | 1.0193 | 0.94308 |
| hyst_min_v | 0.21863 | 0.18474 | 0.22338 | 0.18029 |
| dip_hold_max_v | 0.0011633 | 0.0042924 | 0.0011663 | 0.0049125 |
| startup_hold_peak_v | 1.3499 | 1.2732 | 1.3536 | 1.2433 |
| idd_ua | 0.51692 | 0.76549 | 0.67895 | 0.58298 |
| errors | 0 | 0 | 0 | 0 |

- ss_cold_1v5: `signoff sim benches/crossings.toml holdoff_tb --corner ss_cold_1v5`, 2 s
- ff_hot_1v5: `signoff sim benches/crossings.toml holdoff_tb --corner ff_hot_1v5`, 2 s
- ss_passives_low: `signoff sim benches/crossings.toml holdoff_tb --corner ss_passives_low`, 2 s
- ff_passives_high: `signoff sim benches/crossings.toml holdoff_tb --corner ff_passives_high`, 2 s
