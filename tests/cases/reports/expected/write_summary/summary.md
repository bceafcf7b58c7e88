# Run 20260101-000000_0000000000_run

Written by `fimra run --structures tests/cases/reports/structures.toml --workers 2` (fimra/run.py) at typ, 1.2 V, 25 C. Switch pair NMOS 0.15 um and PMOS 0.3 um wide, 0.13 um long, clock edges 4 ns, dead time 1 ns. The switch resistance of the window is 11077 ohm.

Only the switches follow the corner: the MOS models, the supply and the temperature are those of typ, while every wire is the typical extraction, because the wire corners are not built yet.

Metal2 extracted with the calibrated sidewall rule a = 44.868 aF/um, b = 0.160 um (the kit's is a = 40.981 aF/um, b = -0.033 um).

## Notes

- no prediction for sg13g2_inv_1: sg13g2_inv_1 has 3 lengths; holding one out and keeping a residual needs 5
- no prediction for sg13g2_inv_4: sg13g2_inv_4 has 3 lengths; holding one out and keeping a residual needs 5

## Extraction

| structure | length_um | c_sub_ff | c_ab_ff | c_b_sub_ff | c_total_ff | c_per_um_ff | c_sub_kit_ff | c_ab_kit_ff | c_sub_field_ff | c_ab_field_ff | total_field_ratio | r_w_ohm | r_drawn_ohm | r_target_ohm | c_ratio | r_ratio | m1_ps | m1_ratio | t50_ps | t50_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.0261 | 12.1265 | 4.0261 | 16.1526 | 0.1615 | 4.0261 | 22.7672 | 4.1628 | 12.4779 | 0.9707 | 47.826 | 44.000 | 47.826 | 1.0000 | 1.0000 | 0.38626 | 1.0000 | 0.29258 | 1.0046 |
| pl_m2_w200_s210_l200 | 200 | 8.0384 | 24.2530 | 8.0384 | 32.2914 | 0.1615 | 8.0384 | 45.5344 | 8.3256 | 24.9558 | 0.9703 | 95.652 | 88.000 | 95.652 | 1.0000 | 1.0000 | 1.5444 | 1.0000 | 1.1698 | 1.0046 |
| pl_m2_w200_s210_l300 | 300 | 12.0506 | 36.3795 | 12.0506 | 48.4301 | 0.1614 | 12.0506 | 68.3017 | 12.4884 | 37.4337 | 0.9701 | 143.478 | 132.000 | 143.478 | 1.0000 | 1.0000 | 3.4743 | 1.0000 | 2.6317 | 1.0046 |
| cb_m2_w200_s210_l10 | 10 | 0.9099 | 10.8787 | 0.9099 | 11.7886 | 1.1789 | 0.9099 | 20.4245 | nan | nan | nan | 6.363 | 5.854 | 6.399 | 1.0000 | 0.9944 | 0.016354 | 1.0000 | 0.012552 | nan |

## Window plan

| structure | r_switch_ohm | r_w_ohm | c_ff | tau_ns | frequencies_mhz | top_over_5tau |
| --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 11077 | 47.83 | 16.1526 | 0.1793 | 4.58 8.14 14.4 25.7 45.8 | 1.0228 |
| pl_m2_w200_s210_l200 | 11077 | 95.65 | 32.2914 | 0.3592 | 4.23 7.52 13.3 23.7 42.3 | 1.0134 |
| pl_m2_w200_s210_l300 | 11077 | 143.5 | 48.4301 | 0.5399 | 3.93 6.98 12.4 22.1 39.3 | 1.0085 |
| cb_m2_w200_s210_l10 | 11077 | 6.363 | 11.7886 | 0.1306 | 4.69 8.34 14.8 26.3 46.9 | 1.0121 |

## CBCM

| structure | length_um | c_ff | c_error_ff | c_ref_ff | c_netlist_ff | ref_deviation_pct | error_pct | bound_ratio | worst_point_ratio | middle_hz | c_middle_ff | c_ideal_ff | switch_charge_ff | replica_ratio | overlap_ps | charge_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 16.2176 | 5.00e-05 | 16.1526 | 16.1526 | +0.00001 | +0.402 | 0.201 | 0.202 | 1.44e+07 | 16.2178 | 16.1526 | 0.0652 | 1.016 | 0 | 2.800 |
| pl_m2_w200_s210_l200 | 200 | 32.3786 | 6.07e-05 | 32.2914 | 32.2914 | -0.00001 | +0.270 | 0.135 | 0.136 | 1.33e+07 | 32.3790 | 32.2914 | 0.0877 | 1.016 | 0 | 2.582 |
| pl_m2_w200_s210_l300 | 300 | 48.5337 | 9.88e-05 | 48.4301 | 48.4301 | -0.00000 | +0.214 | 0.107 | 0.108 | 1.24e+07 | 48.5342 | 48.4301 | 0.1042 | 1.016 | 0 | 2.237 |
| cb_m2_w200_s210_l10 | 10 | 11.8453 | 2.15e-05 | 11.7886 | 11.7886 | +0.00003 | +0.481 | 0.241 | 0.243 | 1.48e+07 | 11.8455 | 11.7886 | 0.0569 | 1.016 | 0 | 2.800 |

## Frequency fits

| structure | variant | length_um | lowest_hz | highest_hz | c_ff | c_error_ff | leakage_na | leakage_error_na | leakage_bound_na | signal_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+06 | 4.58e+07 | 16.2176 | 5.00e-05 | +0.002397 | 0.0015 | 0.005362 | 1662 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+06 | 4.23e+07 | 32.3786 | 6.07e-05 | +0.004325 | 0.0017 | 0.007648 | 2149 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.93e+06 | 3.93e+07 | 48.5337 | 9.88e-05 | +0.005531 | 0.0025 | 0.01056 | 2167 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+06 | 4.69e+07 | 11.8453 | 2.15e-05 | +0.002618 | 0.00065 | 0.003925 | 1698 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+06 | 4.58e+07 | 16.1397 | 6.44e-05 | +6.8 | 0.0019 | 6.804 | 1.304 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+06 | 4.23e+07 | 32.2238 | 1.11e-04 | +12.36 | 0.003 | 12.36 | 1.323 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.93e+06 | 3.93e+07 | 48.3076 | 1.99e-04 | +16.99 | 0.0051 | 17 | 1.34 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+06 | 4.69e+07 | 11.7888 | 4.12e-05 | +5.109 | 0.0013 | 5.112 | 1.298 |

## Leak-free intercepts

| structure | length_um | leakage_na | leakage_errors | without_top_na | without_top_errors | capped_low_na | capped_low_errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | +0.002397 | +1.62 | +0.003361 | +1.60 | +0.001856 | +1.13 |
| pl_m2_w200_s210_l200 | 200 | +0.004325 | +2.60 | +0.003111 | +1.37 | +nan | +nan |
| pl_m2_w200_s210_l300 | 300 | +0.005531 | +2.20 | +0.002163 | +1.58 | +0.004411 | +1.43 |
| cb_m2_w200_s210_l10 | 10 | +0.002618 | +4.01 | +0.002833 | +2.80 | +0.001534 | +1.53 |

## Leaky variant

| structure | length_um | r_leak_mohm | c_ff | c_error_ff | c_ref_ff | error_pct | bound_ratio | intercept_na | intercept_hand_na | intercept_ratio | dividing_low_pct | dividing_high_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 88.29 | 16.1397 | 6.44e-05 | 16.1526 | -0.080 | 0.040 | 6.8 | 6.796 | 1.0006 | +7.58 | +0.69 |
| pl_m2_w200_s210_l200 | 200 | 48.59 | 32.2238 | 1.11e-04 | 32.2914 | -0.209 | 0.105 | 12.36 | 12.35 | 1.0005 | +7.33 | +0.54 |
| pl_m2_w200_s210_l300 | 300 | 35.34 | 48.3076 | 1.99e-04 | 48.4301 | -0.253 | 0.126 | 16.99 | 16.98 | 1.0005 | +7.18 | +0.49 |
| cb_m2_w200_s210_l10 | 10 | 117.5 | 11.7888 | 4.12e-05 | 11.7886 | +0.002 | 0.001 | 5.109 | 5.105 | 1.0009 | +7.70 | +0.77 |

## Sweep points

| structure | variant | length_um | frequency_hz | current_na | residual_na | c_dividing_ff | dividing_error_pct | c_replica_ff | overlap_ps | far_residual_mv | charge_margin |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+06 | 89.133 | -0.000858 | 16.2178 | +0.404 | 0.4615 | 0 | 3.76e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 8.14e+06 | 158.42 | +0.000398 | 16.2179 | +0.404 | 0.4607 | 0 | 4.29e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 1.44e+07 | 280.24 | +0.00219 | 16.2178 | +0.404 | 0.4603 | 0 | 3.68e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 2.57e+07 | 500.15 | -0.00241 | 16.2176 | +0.402 | 0.4608 | 0 | 3.56e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leak-free | 100 | 4.58e+07 | 891.32 | +0.000678 | 16.2176 | +0.402 | 0.4608 | 0 | 6.59e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+06 | 164.36 | -0.00223 | 32.3790 | +0.271 | 0.4617 | 0 | 4.09e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 7.52e+06 | 292.19 | -0.00025 | 32.3790 | +0.271 | 0.4608 | 0 | 3.43e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 1.33e+07 | 516.77 | +0.00303 | 32.3790 | +0.272 | 0.4603 | 0 | 2.75e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 2.37e+07 | 920.85 | +0.000294 | 32.3787 | +0.271 | 0.4607 | 0 | 5.1e-05 | 2.800 |
| pl_m2_w200_s210_l200 | leak-free | 200 | 4.23e+07 | 1643.5 | -0.000851 | 32.3786 | +0.270 | 0.4608 | 0 | 0.00296 | 2.582 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.93e+06 | 228.89 | -0.0029 | 48.5343 | +0.215 | 0.4618 | 0 | 0.000522 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 6.98e+06 | 406.52 | -0.000891 | 48.5343 | +0.215 | 0.4609 | 0 | 3.51e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 1.24e+07 | 722.19 | +0.00259 | 48.5342 | +0.215 | 0.4604 | 0 | 4.5e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 2.21e+07 | 1287.1 | +0.00359 | 48.5340 | +0.215 | 0.4605 | 0 | 7.2e-05 | 2.800 |
| pl_m2_w200_s210_l300 | leak-free | 300 | 3.93e+07 | 2288.9 | -0.00238 | 48.5338 | +0.214 | 0.4609 | 0 | 0.0167 | 2.237 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+06 | 66.668 | +8.97e-06 | 11.8458 | +0.485 | 0.4612 | 0 | 3.91e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 8.34e+06 | 118.55 | -0.000593 | 11.8455 | +0.483 | 0.4607 | 0 | 4.29e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 1.48e+07 | 210.38 | +0.00118 | 11.8455 | +0.483 | 0.4603 | 0 | 4.33e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 2.63e+07 | 373.84 | -0.000746 | 11.8454 | +0.482 | 0.4607 | 0 | 3.58e-05 | 2.800 |
| cb_m2_w200_s210_l10 | leak-free | 10 | 4.69e+07 | 666.66 | +0.000151 | 11.8453 | +0.482 | 0.4608 | 0 | 5.94e-05 | 2.800 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+06 | 95.502 | -0.002 | 17.3766 | +7.577 | 0.4615 | 0 | 0.0782 | 1.928 |
| pl_m2_w200_s210_l100 | leaky | 100 | 8.14e+06 | 164.45 | +0.000168 | 16.8358 | +4.230 | 0.4607 | 0 | 0.0782 | 1.928 |
| pl_m2_w200_s210_l100 | leaky | 100 | 1.44e+07 | 285.7 | +0.00356 | 16.5334 | +2.357 | 0.4603 | 0 | 0.0782 | 1.928 |
| pl_m2_w200_s210_l100 | leaky | 100 | 2.57e+07 | 504.55 | -0.00178 | 16.3601 | +1.284 | 0.4608 | 0 | 0.0782 | 1.928 |
| pl_m2_w200_s210_l100 | leaky | 100 | 4.58e+07 | 893.84 | +4.81e-05 | 16.2634 | +0.686 | 0.4608 | 0 | 0.0782 | 1.928 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+06 | 175.92 | -0.00409 | 34.6571 | +7.326 | 0.4617 | 0 | 0.143 | 1.807 |
| pl_m2_w200_s210_l200 | leaky | 200 | 7.52e+06 | 303.14 | -0.0007 | 33.5929 | +4.031 | 0.4608 | 0 | 0.143 | 1.807 |
| pl_m2_w200_s210_l200 | leaky | 200 | 1.33e+07 | 526.65 | +0.00502 | 32.9983 | +2.189 | 0.4603 | 0 | 0.143 | 1.807 |
| pl_m2_w200_s210_l200 | leaky | 200 | 2.37e+07 | 928.8 | +0.00185 | 32.6583 | +1.136 | 0.4607 | 0 | 0.143 | 1.807 |
| pl_m2_w200_s210_l200 | leaky | 200 | 4.23e+07 | 1648 | -0.00208 | 32.4672 | +0.545 | 0.4608 | 0 | 0.146 | 1.803 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.93e+06 | 244.8 | -0.00595 | 51.9080 | +7.181 | 0.4618 | 0 | 0.198 | 1.741 |
| pl_m2_w200_s210_l300 | leaky | 300 | 6.98e+06 | 421.61 | -0.00175 | 50.3352 | +3.934 | 0.4609 | 0 | 0.198 | 1.741 |
| pl_m2_w200_s210_l300 | leaky | 300 | 1.24e+07 | 735.81 | +0.00551 | 49.4494 | +2.105 | 0.4604 | 0 | 0.198 | 1.741 |
| pl_m2_w200_s210_l300 | leaky | 300 | 2.21e+07 | 1298.1 | +0.00691 | 48.9483 | +1.070 | 0.4605 | 0 | 0.198 | 1.741 |
| pl_m2_w200_s210_l300 | leaky | 300 | 3.93e+07 | 2295.2 | -0.00472 | 48.6676 | +0.490 | 0.4609 | 0 | 0.215 | 1.725 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+06 | 71.456 | -0.00104 | 12.6964 | +7.701 | 0.4612 | 0 | 0.0583 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 8.34e+06 | 123.09 | -0.000764 | 12.2993 | +4.332 | 0.4607 | 0 | 0.0583 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 1.48e+07 | 214.48 | +0.00256 | 12.0766 | +2.444 | 0.4603 | 0 | 0.0583 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 2.63e+07 | 377.16 | -0.000426 | 11.9507 | +1.375 | 0.4607 | 0 | 0.0583 | 1.986 |
| cb_m2_w200_s210_l10 | leaky | 10 | 4.69e+07 | 668.58 | -0.000329 | 11.8796 | +0.772 | 0.4608 | 0 | 0.0583 | 1.986 |

## Step check

| structure | length_um | frequency_hz | c_ff | c_capped_ff | step_ratio | c_replica_ff |
| --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l100 | 100 | 4.58e+06 | 16.2178 | 16.2176 | 0.0065 | 0.4615 |
| pl_m2_w200_s210_l100 | 100 | 4.58e+07 | 16.2176 | 16.2176 | 0.0000 | 0.4608 |
| pl_m2_w200_s210_l300 | 300 | 3.93e+06 | 48.5343 | 48.5338 | 0.0052 | 0.4618 |
| pl_m2_w200_s210_l300 | 300 | 3.93e+07 | 48.5338 | 48.5337 | 0.0002 | 0.4609 |
| cb_m2_w200_s210_l10 | 10 | 4.69e+06 | 11.8458 | 11.8454 | 0.0173 | 0.4612 |
| cb_m2_w200_s210_l10 | 10 | 4.69e+07 | 11.8453 | 11.8453 | 0.0000 | 0.4608 |

## Length fit

| kind | layer | width_um | space_um | capacitance | c_per_um_ff | c_per_um_error_ff | c0_ff | c0_error_ff | hand_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm | 0.16158 | 1.70e-05 | 0.0605 | 0.0037 | 0.862 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm dividing, middle point | 0.16158 | 1.73e-05 | 0.0606 | 0.0037 | 0.862 |
| parallel_lines | Metal2 | 0.2 | 0.21 | ideal switches | 0.16139 | 1.15e-07 | 0.0139 | 0.0000 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | charge reference | 0.16139 | 7.22e-08 | 0.0139 | 0.0000 | 0.861 |
| parallel_lines | Metal2 | 0.2 | 0.21 | cbcm, leaky | 0.16084 | 1.14e-06 | 0.0558 | 0.0002 | 0.858 |

No length fit for comb Metal2 0.2 / 0.21 um: 1 length(s), and a fit needs 3.

Hand estimate for Metal2 0.2 / 0.21 um: plate 0.00351, fringe 0.07844 and coupling 0.10551, in all 0.18746 fF/um.

## Wire models

Worst of each figure against ngspice (wire-models.md, factors.csv).

| structure | length_um | figure | quantity | source_ohm | load_ff | model_ps | ngspice_ps | error_pct | bound_ratio | judged | reason |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| pl_m2_w200_s210_l300 | 300 | factor_038 | far-end 50% delay | 0 | 0 | 2.64049 | 2.63172 | +0.333 | 0.004 | yes |  |
| pl_m2_w200_s210_l300 | 300 | factor_050 | far-end first moment | 0 | 0 | 3.47433 | 3.47433 | +0.000 | 0.000 | yes |  |
| pl_m2_w200_s210_l200 | 200 | factor_069 | far-end 50% delay | 9565.2 | 0 | 214.189 | 215.325 | -0.528 | 0.106 | yes |  |
| pl_m2_w200_s210_l300 | 300 | elmore | far-end first moment | 1434.8 | 0 | 72.961 | 72.9601 | +0.001 | 0.000 | yes |  |
| pl_m2_w200_s210_l300 | 300 | d2m | far-end 50% delay | 1434.8 | 20 | 73.0754 | 73.0126 | +0.086 | 0.017 | yes |  |
| pl_m2_w200_s210_l300 | 300 | driving_pi | near-end 50% delay | 143.48 | 20 | 6.39052 | 4.09604 | +56.017 | 1.147 | yes |  |
| pl_m2_w200_s210_l300 | 300 | transfer_pi | far-end 50% delay | 0 | 20 | 4.39719 | 4.71077 | -6.657 | 0.157 | yes |  |

Models left out:

- driving_pi of pl_m2_w200_s210_l300: near-end 50% delay +56.02% at R_s 143.5 ohm and 20 fF (bound ratio 1.15); not written

## Driver cells and stage delay

Cell check against the kit's table (stage.md).

| cell | edge | load_ff | input_slew_ps | ngspice_ps | table_ps | error_pct |
| --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 23.4 | 102.42 | 124.81 | 129.91 | -3.92 |
| sg13g2_inv_1 | fall | 23.4 | 119.83 | 126.58 | 128.07 | -1.16 |
| sg13g2_inv_4 | rise | 93.6 | 98.907 | 120.9 | 127.82 | -5.41 |
| sg13g2_inv_4 | fall | 93.6 | 115.77 | 122.52 | 126.08 | -2.83 |

Load check of C_L (stage.md, load_check.csv).

| cell | edge | load_ff | c_l_ff | r_dr_ohm | c_int_ff | ngspice_ps | model_ps | error_pct | swapped_error_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | rise | 13.277 | 1.7772 | 6591.9 | 4.0405 | 86.8461 | 86.8497 | +0.004 | -1.132 |
| sg13g2_inv_1 | fall | 13.277 | 1.5603 | 6642.7 | 4.2288 | 87.3634 | 87.3882 | +0.028 | +1.167 |
| sg13g2_inv_4 | rise | 14.903 | 6.1252 | 1674.5 | 12.0938 | 38.2504 | 38.269 | +0.049 | -1.890 |
| sg13g2_inv_4 | fall | 14.903 | 5.4833 | 1686.4 | 12.8027 | 38.5502 | 38.6179 | +0.176 | +2.113 |

Worst of each judged figure against the ngspice chain (stage.md, chain.csv).

| cell | edge | length_um | structure | stage | figure | quantity | model_ps | ngspice_ps | error_pct | bound_ratio | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_4 | rise | 100 | pl_m2_w200_s210_l100 | 1 | stage_model | stage delay | 40.2049 | 41.2382 | -2.506 | 0.501 | yes |
| sg13g2_inv_4 | rise | 300 | pl_m2_w200_s210_l300 | 1 | transfer_pi | stage delay | 81.7015 | 81.4998 | +0.248 | 0.050 | yes |
| sg13g2_inv_4 | rise | 300 | pl_m2_w200_s210_l300 | 5 | driving_pi | near-end slew | 69.0614 | 71.9135 | -3.966 | 0.793 | yes |

Models left out:

None.

## OpenSTA chain

Worst judged stage and chain error (chain.md, sta.csv).

| cell | length_um | structure | calculator | analysis | stage | edge | sta_ps | ngspice_ps | error_pct | judged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sg13g2_inv_4 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | 1 | fall | 57.738 | 60.8428 | -5.103 | yes |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | dmp_ceff_elmore | max | chain | rise | 913.976 | 877.918 | +4.107 | yes |

Chains left out:

None.

## Ring oscillators

Period against OpenSTA and the worst unseen length (ring.md).

| cell | length_um | structure | period_ps | sta_period_ps | error_pct |
| --- | --- | --- | --- | --- | --- |
| sg13g2_inv_1 | 200 | pl_m2_w200_s210_l200 | 3861.67 | 4008.21 | +3.795 |

| cell | length_um | predicted_ps | ring_ps | error_pct | bound_ratio |
| --- | --- | --- | --- | --- | --- |

## Plots

- error_pl_m2_w200_s210_l100_slope.png
- error_pl_m2_w200_s210_l100_dividing.png
- error_pl_m2_w200_s210_l200_slope.png
- error_pl_m2_w200_s210_l200_dividing.png
- error_pl_m2_w200_s210_l300_slope.png
- error_pl_m2_w200_s210_l300_dividing.png
- error_cb_m2_w200_s210_l10_slope.png
- error_cb_m2_w200_s210_l10_dividing.png
- current_frequency_parallel_lines.png
- current_frequency_comb.png
- capacitance_length_parallel_lines.png
- capacitance_length_comb.png
- wire_error_pl_m2_w200_s210_l100.png
- wire_error_pl_m2_w200_s210_l200.png
- wire_error_pl_m2_w200_s210_l300.png
- wire_error_cb_m2_w200_s210_l10.png
- stage_error_pl_m2_w200_s210_l100_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l100_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l100_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l100_driving_pi_near_end_slew.png
- stage_error_pl_m2_w200_s210_l200_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l200_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l200_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l200_driving_pi_near_end_slew.png
- stage_error_pl_m2_w200_s210_l300_stage_model_stage_delay.png
- stage_error_pl_m2_w200_s210_l300_transfer_pi_stage_delay.png
- stage_error_pl_m2_w200_s210_l300_driving_pi_near_end_delay.png
- stage_error_pl_m2_w200_s210_l300_driving_pi_near_end_slew.png
- chain_delay_sg13g2_inv_1.png
- chain_delay_sg13g2_inv_4.png
- ring_frequency_sg13g2_inv_1.png
- ring_frequency_sg13g2_inv_4.png

## Stages

Wall time of each stage before the summary.

| stage | seconds | state |
| --- | --- | --- |
| corner header | 0.0 | finished |
| sidewall calibration | 12.2 | finished |
| drawing and extraction | 1.8 | finished |
| kit-rule extraction and field solutions | 1.6 | finished |
| switch resistance and window plans | 4.1 | finished |
| leak-free sweeps, ideal switches and charge reference | 22.4 | finished |
| leaky sweeps | 11.2 | finished |
| step check | 18.5 | finished |
| sweep report | 2.8 | finished |
| wire models and factor tests | 12.7 | finished |
| wire-model report | 1.7 | finished |
| driver cells and chain | 28.5 | finished |
| stage report | 2.2 | finished |
| OpenSTA chain | 1.8 | finished |
| extracted cells | 39.6 | finished |
| chain report | 0.3 | finished |
| rings | 93.5 | finished |
| ring report | 0.6 | finished |
