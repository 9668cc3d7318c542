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

This file is written by `benches/crossings.py` (`make crossings`) from commit fc3eb84.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v5 | ss | 1.5 V | -40 C | high and high |
| ff_hot_1v5 | ff | 1.5 V | 125 C | low and low |
| ss_passives_low | ss | 1.62 V | -40 C | low and low |
| ff_passives_high | ff | 1.98 V | 125 C | high and high |

## divider_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| k16 | 0.41482 | 0.41321 | 0.41483 | 0.41266 |
| reflo_v | 0.67227 | 0.66913 | 0.67139 | 0.66904 |
| trip16_v | 1.6206 | 1.6194 | 1.6185 | 1.6213 |
| step_mv | 5.0091 | 5.023 | 5.0024 | 5.0351 |
| trip0_v | 1.5442 | 1.5427 | 1.5421 | 1.5445 |
| trip31_v | 1.6995 | 1.6984 | 1.6972 | 1.7006 |
| linearity_mv | 0.00082069 | 0.025858 | 0.00061073 | 0.033814 |
| hyst_mv | 26.086 | 25.797 | 25.563 | 26.272 |
| zsense0_kohm | 565.51 | 461.61 | 433.16 | 611.03 |
| zreflo0_kohm | 565.23 | 462.24 | 434.34 | 610.01 |
| zsense16_kohm | 625.47 | 526.06 | 472.11 | 698.68 |
| zreflo16_kohm | 624.97 | 526.51 | 473.13 | 697.42 |
| zsense31_kohm | 533.87 | 451.33 | 401.91 | 599.81 |
| zreflo31_kohm | 533.3 | 451.72 | 402.87 | 598.47 |
| dz_max_kohm | 0.57115 | 0.63124 | 1.18 | 1.3393 |
| dz_code | 31 | 0 | 0 | 31 |
| tree_sense_kohm | 34.494 | 13.96 | 35.101 | 13.792 |
| tree_reflo_kohm | 34.492 | 13.97 | 35.101 | 13.805 |
| reflo_tau_us | 0.80473 | 0.56408 | 0.52454 | 0.86869 |
| sense_tau_us | 0.62961 | 0.45978 | 0.42787 | 0.67446 |
| load_shift_mv | 0.07207 | 0.072489 | 0.13277 | 0.16995 |
| idd_ua | 0.83329 | 1.0216 | 1.1116 | 0.77405 |
| iref_ua | 0.35778 | 0.42837 | 0.47663 | 0.32254 |
| trip16_cold_v | 1.6206 | 1.6187 | 1.6185 | 1.6208 |
| trip16_room_v | 1.6208 | 1.619 | 1.6187 | 1.621 |
| trip16_hot_v | 1.6211 | 1.6194 | 1.6191 | 1.6213 |
| drift_mv | 0.47428 | 0.61494 | 0.63546 | 0.45952 |

- ss_cold_1v5: `signoff sim benches/crossings.toml divider_tb --corner ss_cold_1v5`, 8 s
- ff_hot_1v5: `signoff sim benches/crossings.toml divider_tb --corner ff_hot_1v5`, 4 s
- ss_passives_low: `signoff sim benches/crossings.toml divider_tb --corner ss_passives_low`, 7 s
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

- ss_cold_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ss_cold_1v5`, 13 s
- ff_hot_1v5: `signoff sim benches/crossings.toml comparator_tb --corner ff_hot_1v5`, 15 s
- ss_passives_low: `signoff sim benches/crossings.toml comparator_tb --corner ss_passives_low`, 16 s
- ff_passives_high: `signoff sim benches/crossings.toml comparator_tb --corner ff_passives_high`, 15 s

## deglitch_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| dip1_min | 1.4993 | 1.4994 | 1.4993 | 1.4994 |
| dip2_min | 1.4994 | 1.4993 | -0.0028042 | 1.4994 |
| t_reject | 3.106e-05 | 3.0752e-05 | 3.0637e-05 | 3.1268e-05 |
| reject_us | 1.0549 | 0.74701 | 0.63212 | 1.2634 |
| filt_reject | 0.64184 | 0.62441 | 0.63141 | 0.6263 |
| schmitt_low_170_v | 0.64184 | 0.62441 | 0.63141 | 0.6263 |
| nrst_min_060_v | 1.4993 | 1.4994 | 1.4993 | 1.4994 |
| nrst_min_074_v | 1.4994 | 1.4993 | -0.0028042 | 1.4994 |
| t_nrst | 5.2155e-05 | 5.1738e-05 | 5.1692e-05 | 5.2266e-05 |
| t_reset | 5.2145e-05 | 5.1737e-05 | 5.1683e-05 | 5.2264e-05 |
| delay_us | 1.1498 | 0.73345 | 0.68653 | 1.261 |
| driver_ns | 9.29 | 1.9 | 8.27 | 1.91 |
| hold_max07 | 0.44485 | 6.4131e-07 | 0.371 | 6.4131e-07 |
| hold_max10 | 8.5333e-08 | 1.2024e-07 | 8.5437e-08 | 1.2024e-07 |
| nrst_max_from_07_v | 0.44485 | 6.4131e-07 | 0.371 | 6.4131e-07 |
| nrst_max_from_10_v | 8.5333e-08 | 1.2024e-07 | 8.5437e-08 | 1.2024e-07 |
| vdd_v | 1.5 | 1.5 | 1.62 | 1.98 |
| droop | -3.1818e-05 | 1.6909e-05 | 5.3875e-07 | 0.00023436 |
| droop_mv | -0.031818 | 0.01691 | 0.00053875 | 0.23436 |
| t_tau | 0.00019109 | 0.00019075 | 0.00019064 | 0.00019127 |
| tau_us | 1.0811 | 0.7485 | 0.6375 | 1.2636 |
| t_rise | 0.00034385 | 0.00034165 | 0.00034211 | 0.00035301 |
| t_fall | 0.00053309 | 0.00052042 | 0.00052858 | 0.00050808 |
| vth_lo | 0.57999 | 0.59374 | 0.63719 | 0.67664 |
| schmitt_low_v | 0.57999 | 0.59374 | 0.63719 | 0.67664 |
| vth_hi | 0.83889 | 0.74566 | 0.87236 | 0.85722 |
| schmitt_high_v | 0.83889 | 0.74566 | 0.87236 | 0.85722 |
| schmitt_hysteresis_v | 0.2589 | 0.15192 | 0.23517 | 0.18057 |

- ss_cold_1v5: `signoff sim benches/crossings.toml deglitch_tb --corner ss_cold_1v5`, 2 s
- ff_hot_1v5: `signoff sim benches/crossings.toml deglitch_tb --corner ff_hot_1v5`, 2 s
- ss_passives_low: `signoff sim benches/crossings.toml deglitch_tb --corner ss_passives_low`, 2 s
- ff_passives_high: `signoff sim benches/crossings.toml deglitch_tb --corner ff_passives_high`, 2 s

## holdoff_tb

| Figure | ss_cold_1v5 | ff_hot_1v5 | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| t_ho | 0.00040544..0.00046615 | 0.00039822..0.00046239 | 0.00041865..0.0004752 | 0.00038509..0.00045333 |
| t_hf | 0.00090998..0.00097183 | 0.00089916..0.00097358 | 0.00090201..0.00096001 | 0.00090676..0.0009857 |
| idd | 4.6007e-07..5.9899e-07 | 6.7964e-07..1.007e-06 | 6.0626e-07..7.8301e-07 | 5.1607e-07..8.0242e-07 |
| hold_before | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 |
| hold_early | 1.7442e-08..1.3 | 1.0783e-07..1.3 | 1.7442e-08..1.3 | 1.0783e-07..1.3 |
| hold_late | 1.7442e-08..1.3 | 1.0783e-07..1.3 | 1.7442e-08..1.3 | 1.0783e-07..1.3 |
| level | 0.7..1.5 | 0.7..1.5 | 0.7..1.5 | 0.7..1.5 |
| dip_max | 0.00043672..0.0011294 | 0.00036045..0.0042087 | 0.00047068..0.0011499 | 0.00033903..0.0047676 |
| pulse_max | 1.3497..1.5956 | 1.2284..1.5004 | 1.3373..1.5915 | 1.2383..1.5061 |
| hold_end | 2.3283e-08..0.0001165 | 2.4298e-07..0.001906 | 2.3284e-08..0.0001165 | 2.4298e-07..0.001906 |
| v_ho_v | 1.3257 | 1.3056 | 1.3578 | 1.2738 |
| v_hf_v | 1.1105 | 1.1143 | 1.1366 | 1.0864 |
| hyst_v | 0.21522 | 0.19132 | 0.22122 | 0.18732 |
| v_ho_cold_v | 1.3984 | 1.3872 | 1.4256 | 1.36 |
| v_hf_cold_v | 1.1701 | 1.2025 | 1.194 | 1.1797 |
| v_ho_hot_v | 1.2163 | 1.1947 | 1.2559 | 1.1553 |
| v_hf_hot_v | 0.9845 | 0.97927 | 1.02 | 0.94289 |
| v_ho_max_v | 1.3984 | 1.3872 | 1.4256 | 1.36 |
| v_ho_min_v | 1.2163 | 1.1947 | 1.2559 | 1.1553 |
| v_hf_max_v | 1.1701 | 1.2025 | 1.194 | 1.1797 |
| v_hf_min_v | 0.9845 | 0.97927 | 1.02 | 0.94289 |
| hyst_min_v | 0.21522 | 0.18466 | 0.22122 | 0.18028 |
| dip_hold_max_v | 0.0011294 | 0.0042087 | 0.00115 | 0.0047676 |
| startup_hold_peak_v | 1.3497 | 1.2284 | 1.3373 | 1.2383 |
| idd_ua | 0.51692 | 0.76549 | 0.67895 | 0.58298 |
| errors | 0 | 0 | 0 | 0 |

- ss_cold_1v5: `signoff sim benches/crossings.toml holdoff_tb --corner ss_cold_1v5`, 2 s
- ff_hot_1v5: `signoff sim benches/crossings.toml holdoff_tb --corner ff_hot_1v5`, 2 s
- ss_passives_low: `signoff sim benches/crossings.toml holdoff_tb --corner ss_passives_low`, 2 s
- ff_passives_high: `signoff sim benches/crossings.toml holdoff_tb --corner ff_passives_high`, 3 s
