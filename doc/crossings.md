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

This file is written by `benches/crossings.py` (`make crossings`) from commit 774ad21.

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
| reflo_v | 0.67228 | 0.66913 | 0.67141 | 0.66904 |
| trip16_v | 1.6206 | 1.6193 | 1.6185 | 1.6213 |
| step_mv | 5.0092 | 5.0228 | 5.0025 | 5.0349 |
| trip0_v | 1.5442 | 1.5427 | 1.5422 | 1.5445 |
| trip31_v | 1.6995 | 1.6984 | 1.6972 | 1.7005 |
| linearity_mv | 0.00082447 | 0.025746 | 0.00061376 | 0.033678 |
| hyst_mv | 26.094 | 25.789 | 25.572 | 26.266 |
| zsense0_kohm | 567.96 | 459.49 | 434.85 | 608.39 |
| zreflo0_kohm | 567.64 | 460.15 | 436.01 | 607.4 |
| zsense16_kohm | 628.3 | 523.61 | 474.08 | 695.63 |
| zreflo16_kohm | 627.78 | 524.09 | 475.08 | 694.4 |
| zsense31_kohm | 536.31 | 449.23 | 403.6 | 597.19 |
| zreflo31_kohm | 535.71 | 449.64 | 404.54 | 595.88 |
| dz_max_kohm | 0.59958 | 0.65487 | 1.1597 | 1.3087 |
| dz_code | 31 | 0 | 0 | 31 |
| tree_sense_kohm | 34.488 | 13.963 | 35.092 | 13.795 |
| tree_reflo_kohm | 34.489 | 13.972 | 35.094 | 13.808 |
| reflo_tau_us | 0.91035 | 0.62887 | 0.58786 | 0.97551 |
| sense_tau_us | 0.71411 | 0.51294 | 0.47989 | 0.75977 |
| load_shift_mv | 0.075659 | 0.075194 | 0.13056 | 0.16606 |
| idd_ua | 0.82945 | 1.0263 | 1.1069 | 0.77734 |
| iref_ua | 0.35614 | 0.43038 | 0.47461 | 0.32395 |
| trip16_cold_v | 1.6206 | 1.6187 | 1.6185 | 1.6208 |
| trip16_room_v | 1.6208 | 1.6189 | 1.6187 | 1.621 |
| trip16_hot_v | 1.6211 | 1.6193 | 1.6191 | 1.6213 |
| drift_mv | 0.47656 | 0.62437 | 0.63878 | 0.46619 |

- ss_cold_1v5: `signoff sim benches/crossings.toml divider_tb --corner ss_cold_1v5`, 7 s
- ff_hot_1v5: `signoff sim benches/crossings.toml divider_tb --corner ff_hot_1v5`, 4 s
- ss_passives_low: `signoff sim benches/crossings.toml divider_tb --corner ss_passives_low`, 6 s
- ff_passives_high: `signoff sim benches/crossings.toml divider_tb --corner ff_passives_high`, 4 s

## comparator_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| tup | 1.0815e-05 | 7.469e-06 | 7.0077e-06 | 6.6769e-06 |
| tdn | 1.3333e-05 | 1.255e-05 | 1.2946e-05 | 1.2431e-05 |
| vcmp_lo | 0.67537 | 0.67723 | 0.67882 | 0.68561 |
| vcmp_hi | 0.67121 | 0.66822 | 0.66948 | 0.67092 |
| sump_max | 0.69956 | 0.70088 | 0.69242 | 0.72745 |
| sumn_max | 0.707 | 0.70871 | 0.69975 | 0.73888 |
| vcmp_max | 0.78468 | 0.71536 | 0.69155 | 0.76397 |
| delay_up_us | 4.8099 | 1.464 | 1.0027 | 0.67189 |
| delay_down_us | 1.3276 | 0.54534 | 0.94126 | 0.42623 |
| vcmp_low_state_v | 0.67537 | 0.67723 | 0.67881 | 0.68561 |
| vcmp_v | 0.67121 | 0.66822 | 0.66948 | 0.67092 |
| summer_max_v | 0.78468 | 0.71536 | 0.69975 | 0.76397 |
| idd_lo | -5.7506e-06 | -9.686e-06 | -3.1697e-06 | -9.845e-06 |
| idd_hi | -1.6033e-06 | -7.6541e-06 | -1.6001e-06 | -7.6531e-06 |
| idd_low_state_ua | -5.7506e-06 | -9.6859e-06 | -3.1697e-06 | -9.845e-06 |
| idd_ua | 5.7506 | 9.686 | 3.1697 | 9.845 |

- ss_cold_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ss_cold_1v5`, 14 s
- ff_hot_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ff_hot_1v5`, 14 s
- ss_passives_low: `signoff sim benches/crossings.toml comparator_tb --corner ss_passives_low`, 14 s
- ff_passives_high: `signoff sim benches/crossings.toml comparator_tb --corner ff_passives_high`, 14 s

## deglitch_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| dip1_min | 1.4993 | 1.4993 | 1.4994 | 1.4994 |
| dip2_min | 1.4994 | 1.4993 | -4.7147e-07 | 1.4994 |
| t_reject | 3.106e-05 | 3.0756e-05 | 3.0641e-05 | 3.1266e-05 |
| reject_us | 1.0549 | 0.7507 | 0.63629 | 1.2613 |
| filt_reject | 0.64058 | 0.6239 | 0.62987 | 0.62604 |
| schmitt_low_170_v | 0.64058 | 0.6239 | 0.62987 | 0.62604 |
| nrst_min_060_v | 1.4993 | 1.4993 | 1.4994 | 1.4994 |
| nrst_min_074_v | 1.4993 | 1.4993 | -4.7147e-07 | 1.4994 |
| t_nrst | 5.2157e-05 | 5.1742e-05 | 5.1698e-05 | 5.2264e-05 |
| t_reset | 5.2147e-05 | 5.174e-05 | 5.1689e-05 | 5.2262e-05 |
| delay_us | 1.1517 | 0.73713 | 0.69252 | 1.259 |
| driver_ns | 9.66 | 1.98 | 8.57 | 1.99 |
| hold_max07 | 0.4499 | 6.4133e-07 | 0.37293 | 6.4133e-07 |
| hold_max10 | 8.5445e-08 | 1.2024e-07 | 8.54e-08 | 1.2024e-07 |
| nrst_max_from_07_v | 0.4499 | 6.4133e-07 | 0.37293 | 6.4133e-07 |
| nrst_max_from_10_v | 8.5445e-08 | 1.2024e-07 | 8.54e-08 | 1.2024e-07 |
| vdd_v | 1.5 | 1.5 | 1.62 | 1.98 |
| droop | -3.1357e-05 | 1.6862e-05 | 5.347e-07 | 0.00023073 |
| droop_mv | -0.031357 | 0.016862 | 0.0005347 | 0.23073 |
| t_tau | 0.00019108 | 0.00019076 | 0.00019065 | 0.00019127 |
| tau_us | 1.0788 | 0.7515 | 0.6401 | 1.261 |
| t_rise | 0.00034388 | 0.00034166 | 0.00034212 | 0.00035301 |
| t_fall | 0.00053315 | 0.00052043 | 0.00052859 | 0.00050807 |
| vth_lo | 0.57979 | 0.59371 | 0.63706 | 0.67655 |
| schmitt_low_v | 0.57979 | 0.59371 | 0.63706 | 0.67655 |
| vth_hi | 0.83927 | 0.74561 | 0.87281 | 0.85764 |
| schmitt_high_v | 0.83927 | 0.74561 | 0.87281 | 0.85764 |
| schmitt_hysteresis_v | 0.25948 | 0.1519 | 0.23575 | 0.18109 |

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
