# Local trim steps at 31/32 and 47/48 over 20 seeds

Written by `make dr3-sweep`, which runs `signoff sim benches/dr3.toml range --corner ss_m40C_1v08,ff_85C_1v32 --samples 20` on the schematic; exit status 0.
The rows of benches/dr3.toml set local = 1 on the range bench, whose last two searches then run at codes 47 and 48 in place of the pair that holds +34 mV. step_31_32_mv is the step from code 31 to 32 and step_hi_mv the step from 47 to 48, each against the 1.9 mV bound that the offset bench holds the local step to. The nominal lines are the included trim-range rows, at local = 0.

```
range ss_m40C_1v08: vdn=-0.0439..0.04391, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.00063986, v33=0.0020394, low_mv=-43.895, high_mv=43.915, cover_mv=43.895, step_31_32_mv=1.39, centre_step_mv=1.375, step_lo_mv=1.42, step_hi_mv=1.4, dc_step_mv=1.3397, step_ratio=1.0264, compression=1.0327, code_lo=7, code_hi=56, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
range ff_85C_1v32: vdn=-0.04752..0.04757, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00075115, v33=0.002315, low_mv=-47.515, high_mv=47.575, cover_mv=47.515, step_31_32_mv=1.6, centre_step_mv=1.555, step_lo_mv=1.47, step_hi_mv=1.5, dc_step_mv=1.5331, step_ratio=1.0143, compression=0.96463, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
range ss_m40C_1v08 local=1 mismatch: vdn=-0.05418..0.0482(sigma 0.0278), tcn=0..63(sigma 19.8), xflag=0, railed=0, vrs=0.2821..0.28365(sigma 0.000478), ibg=9.1525e-06..9.1982e-06(sigma 1.38e-08), v31=-0.0059018..0.0049098(sigma 0.00312), v33=-0.0030583..0.0077799(sigma 0.00315), low_mv=-54.175..-40.955(sigma 3.37), high_mv=35.815..48.205(sigma 3.35), cover_mv=35.815..47.175(sigma 2.49), step_31_32_mv=1.15..1.53(sigma 0.0958), centre_step_mv=1.275..1.48(sigma 0.0525), step_lo_mv=1.34..1.54(sigma 0.0643), step_hi_mv=1.28..1.52(sigma 0.06), dc_step_mv=1.2381..1.435(sigma 0.0582), step_ratio=0.93429..1.1114(sigma 0.0472), compression=0.99281..1.1922(sigma 0.0497), code_lo=5..14(sigma 2.35), code_hi=47, rsh_kit=286, rsh_sim=281.4..282.95(sigma 0.478), ibias_ua=9.1525..9.1982(sigma 0.0138), cap_carea=1.65e-15
range ff_85C_1v32 local=1 mismatch: vdn=-0.05988..0.05215(sigma 0.0298), tcn=0..63(sigma 19.4), xflag=0, railed=0, vrs=0.2357..0.23699(sigma 0.0004), ibg=1.0954e-05..1.1009e-05(sigma 1.65e-08), v31=-0.013539..0.0067885(sigma 0.00521), v33=-0.010339..0.009908(sigma 0.00521), low_mv=-59.875..-42.875(sigma 3.56), high_mv=37.955..52.155(sigma 3.14), cover_mv=37.955..49.475(sigma 2.81), step_31_32_mv=1.4..1.72(sigma 0.0826), centre_step_mv=1.47..1.66(sigma 0.0491), step_lo_mv=1.24..1.59(sigma 0.0749), step_hi_mv=1.42..1.6(sigma 0.0489), dc_step_mv=1.4489..1.6069(sigma 0.0504), step_ratio=0.95208..1.0661(sigma 0.0317), compression=0.93464..1.0884(sigma 0.0355), code_lo=6..17(sigma 2.34), code_hi=47, rsh_kit=234, rsh_sim=235..236.29(sigma 0.4), ibias_ua=10.954..11.009(sigma 0.0165), cap_carea=1.35e-15
row trim_range_low, met on the schematic: -43.895 mV (at most -40) at ss_m40C_1v08; 2 values from -47.515 to -43.895
row trim_range_high, met on the schematic: 43.915 mV (at least 40) at ss_m40C_1v08; 2 values from 43.915 to 47.575
row local_step_31_32, met on the schematic: 1.72 mV (at most 1.9) at ff_85C_1v32 local=1 sample 8; 40 values from 1.15 to 1.72
row local_step_47_48, met on the schematic: 1.6 mV (at most 1.9) at ff_85C_1v32 local=1 sample 16; 40 values from 1.28 to 1.6
row local_step_codes, met on the schematic: 47 (at least 47, at most 47) at ss_m40C_1v08 local=1 sample 1; 40 values from 47 to 47
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/dr3_sweep/spec
```

ss_m40C_1v08, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.35 | 1.42 | 1.335 |  |
| 2 | 1.43 | 1.48 | 1.375 |  |
| 3 | 1.22 | 1.37 | 1.29 |  |
| 4 | 1.41 | 1.39 | 1.37 |  |
| 5 | 1.47 | 1.38 | 1.39 |  |
| 6 | 1.45 | 1.39 | 1.385 |  |
| 7 | 1.39 | 1.38 | 1.39 |  |
| 8 | 1.52 | 1.41 | 1.48 |  |
| 9 | 1.4 | 1.38 | 1.395 |  |
| 10 | 1.47 | 1.3 | 1.43 |  |
| 11 | 1.44 | 1.46 | 1.43 |  |
| 12 | 1.39 | 1.44 | 1.39 |  |
| 13 | 1.31 | 1.41 | 1.335 |  |
| 14 | 1.42 | 1.4 | 1.41 |  |
| 15 | 1.38 | 1.46 | 1.365 |  |
| 16 | 1.29 | 1.5 | 1.33 |  |
| 17 | 1.15 | 1.52 | 1.275 |  |
| 18 | 1.53 | 1.46 | 1.44 |  |
| 19 | 1.38 | 1.44 | 1.395 |  |
| 20 | 1.28 | 1.28 | 1.3 |  |
| largest | 1.53 (seed 18) | 1.52 (seed 17) | 1.48 (seed 8) | 0 of 20 runs without a figure |

ff_85C_1v32, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.57 | 1.53 | 1.53 |  |
| 2 | 1.59 | 1.55 | 1.54 |  |
| 3 | 1.45 | 1.51 | 1.485 |  |
| 4 | 1.6 | 1.53 | 1.555 |  |
| 5 | 1.62 | 1.43 | 1.53 |  |
| 6 | 1.67 | 1.5 | 1.575 |  |
| 7 | 1.59 | 1.5 | 1.57 |  |
| 8 | 1.72 | 1.53 | 1.66 |  |
| 9 | 1.62 | 1.52 | 1.59 |  |
| 10 | 1.69 | 1.44 | 1.62 |  |
| 11 | 1.66 | 1.58 | 1.62 |  |
| 12 | 1.6 | 1.53 | 1.57 |  |
| 13 | 1.52 | 1.51 | 1.52 |  |
| 14 | 1.62 | 1.51 | 1.58 |  |
| 15 | 1.58 | 1.55 | 1.545 |  |
| 16 | 1.52 | 1.6 | 1.525 |  |
| 17 | 1.4 | 1.6 | 1.47 |  |
| 18 | 1.71 | 1.55 | 1.605 |  |
| 19 | 1.59 | 1.54 | 1.58 |  |
| 20 | 1.5 | 1.42 | 1.485 |  |
| largest | 1.72 (seed 8) | 1.6 (seed 17) | 1.66 (seed 8) | 0 of 20 runs without a figure |
