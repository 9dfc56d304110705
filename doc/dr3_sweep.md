# Local trim steps at 31/32 and 47/48 over 20 seeds

Written by `make dr3-sweep`, which runs `signoff sim benches/dr3.toml range --corner ss_m40C_1v08,ff_85C_1v32 --samples 20` on the merged extraction of the drawn core (slicer_trim) and the schematic of the other blocks; exit status 1.
The rows of benches/dr3.toml set local = 1 on the range bench, whose last two searches then run at codes 47 and 48 in place of the pair that holds +34 mV. step_31_32_mv is the step from code 31 to 32 and step_hi_mv the step from 47 to 48, each against the 1.9 mV bound that the offset bench holds the local step to. The nominal lines are the included trim-range rows, at local = 0.

```
range ss_m40C_1v08: vdn=-0.04776..0.04875, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.00065007, v33=0.0020733, low_mv=-47.755, high_mv=48.755, cover_mv=47.755, step_31_32_mv=1.24, centre_step_mv=1.365, step_lo_mv=1.53, step_hi_mv=1.55, dc_step_mv=1.3617, step_ratio=1.0024, compression=1.1355, code_lo=9, code_hi=53, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
range ff_85C_1v32: vdn=-0.05076..0.05255, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00075681, v33=0.0023321, low_mv=-50.755, high_mv=52.555, cover_mv=50.755, step_31_32_mv=1.75, centre_step_mv=1.685, step_lo_mv=1.61, step_hi_mv=1.61, dc_step_mv=1.5444, step_ratio=1.091, compression=0.95549, code_lo=10, code_hi=52, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
range ss_m40C_1v08 local=1 mismatch: vdn=-0.0601..0.05826(sigma 0.0303), tcn=0..63(sigma 19.7), xflag=0, railed=0, vrs=0.2821..0.28365(sigma 0.000478), ibg=9.1525e-06..9.1982e-06(sigma 1.38e-08), v31=-0.0050724..0.0043181(sigma 0.00272), v33=-0.0023238..0.0070533(sigma 0.00268), low_mv=-60.095..-41.515(sigma 3.71), high_mv=36.595..58.265(sigma 4.5), cover_mv=36.595..49.535(sigma 2.85), step_31_32_mv=1.21..1.56(sigma 0.0978), centre_step_mv=1.34..1.54(sigma 0.0546), step_lo_mv=1.45..1.71(sigma 0.0606), step_hi_mv=1.35..1.67(sigma 0.0976), dc_step_mv=1.2662..1.4842(sigma 0.0564), step_ratio=0.93979..1.1452(sigma 0.0544), compression=1.0195..1.2234(sigma 0.0522), code_lo=5..17(sigma 2.43), code_hi=47, rsh_kit=286, rsh_sim=281.4..282.95(sigma 0.478), ibias_ua=9.1525..9.1982(sigma 0.0138), cap_carea=1.65e-15
range ff_85C_1v32 local=1 mismatch: vdn=-0.0631..0.06263(sigma 0.0325), tcn=0..63(sigma 19.5), xflag=0, railed=0, vrs=0.2357..0.23699(sigma 0.0004), ibg=1.0954e-05..1.1009e-05(sigma 1.65e-08), v31=-0.00964..0.007661(sigma 0.00526), v33=-0.0064408..0.01078(sigma 0.00523), low_mv=-63.095..-40.635(sigma 5.21), high_mv=40.455..62.635(sigma 5.92), cover_mv=40.455..52.365(sigma 3.56), step_31_32_mv=1.32..1.95(sigma 0.126), centre_step_mv=1.485..1.805(sigma 0.0697), step_lo_mv=1.46..1.7(sigma 0.0518), step_hi_mv=1.61..1.85(sigma 0.0701), dc_step_mv=1.4691..1.6488(sigma 0.049), step_ratio=0.93337..1.1572(sigma 0.0498), compression=0.95291..1.2458(sigma 0.0619), code_lo=4..18(sigma 3.24), code_hi=47, rsh_kit=234, rsh_sim=235..236.29(sigma 0.4), ibias_ua=10.954..11.009(sigma 0.0165), cap_carea=1.35e-15
row trim_range_low, met on the schematic: -47.755 mV (at most -40) at ss_m40C_1v08; 2 values from -50.755 to -47.755
row trim_range_high, met on the schematic: 48.755 mV (at least 40) at ss_m40C_1v08; 2 values from 48.755 to 52.555
row local_step_31_32, missed on the schematic: 1.95 mV (at most 1.9) at ff_85C_1v32 local=1 sample 11; 40 values from 1.21 to 1.95, 1 outside
row local_step_47_48, met on the schematic: 1.85 mV (at most 1.9) at ff_85C_1v32 local=1 sample 4; 40 values from 1.35 to 1.85
row local_step_codes, met on the schematic: 47 (at least 47, at most 47) at ss_m40C_1v08 local=1 sample 1; 40 values from 47 to 47
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1; runs in build/dr3_sweep/spec
```

ss_m40C_1v08, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.22 | 1.41 | 1.345 |  |
| 2 | 1.27 | 1.49 | 1.365 |  |
| 3 | 1.28 | 1.53 | 1.375 |  |
| 4 | 1.21 | 1.67 | 1.365 |  |
| 5 | 1.33 | 1.6 | 1.395 |  |
| 6 | 1.3 | 1.43 | 1.39 |  |
| 7 | 1.22 | 1.6 | 1.35 |  |
| 8 | 1.28 | 1.58 | 1.465 |  |
| 9 | 1.34 | 1.52 | 1.445 |  |
| 10 | 1.34 | 1.66 | 1.41 |  |
| 11 | 1.56 | 1.51 | 1.54 |  |
| 12 | 1.39 | 1.51 | 1.455 |  |
| 13 | 1.21 | 1.38 | 1.35 |  |
| 14 | 1.4 | 1.64 | 1.465 |  |
| 15 | 1.4 | 1.46 | 1.45 |  |
| 16 | 1.51 | 1.37 | 1.47 |  |
| 17 | 1.21 | 1.35 | 1.34 |  |
| 18 | 1.29 | 1.46 | 1.365 |  |
| 19 | 1.33 | 1.47 | 1.435 |  |
| 20 | 1.4 | 1.41 | 1.43 |  |
| largest | 1.56 (seed 11) | 1.67 (seed 4) | 1.54 (seed 11) | 0 of 20 runs without a figure |

ff_85C_1v32, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.68 | 1.64 | 1.64 |  |
| 2 | 1.68 | 1.7 | 1.645 |  |
| 3 | 1.69 | 1.74 | 1.645 |  |
| 4 | 1.32 | 1.85 | 1.485 |  |
| 5 | 1.72 | 1.75 | 1.645 |  |
| 6 | 1.71 | 1.66 | 1.66 |  |
| 7 | 1.66 | 1.81 | 1.635 |  |
| 8 | 1.84 | 1.8 | 1.795 |  |
| 9 | 1.78 | 1.77 | 1.725 |  |
| 10 | 1.77 | 1.82 | 1.695 |  |
| 11 | 1.95 | 1.72 | 1.805 |  |
| 12 | 1.77 | 1.74 | 1.7 |  |
| 13 | 1.66 | 1.64 | 1.63 |  |
| 14 | 1.81 | 1.81 | 1.73 |  |
| 15 | 1.77 | 1.68 | 1.7 |  |
| 16 | 1.88 | 1.64 | 1.725 |  |
| 17 | 1.61 | 1.61 | 1.605 |  |
| 18 | 1.78 | 1.71 | 1.68 |  |
| 19 | 1.78 | 1.75 | 1.725 |  |
| 20 | 1.78 | 1.67 | 1.685 |  |
| largest | 1.95 (seed 11) | 1.85 (seed 4) | 1.805 (seed 11) | 0 of 20 runs without a figure |
