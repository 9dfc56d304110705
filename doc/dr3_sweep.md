# Local trim steps at 31/32 and 47/48 over 20 seeds

Written by `make dr3-sweep`, which runs `signoff sim benches/dr3.toml range --corner ss_m40C_1v08,ff_85C_1v32 --samples 20` on the schematic; exit status 1.
The rows of benches/dr3.toml set local = 1 on the range bench, whose last two searches then run at codes 47 and 48 in place of the pair that holds +34 mV. step_31_32_mv is the step from code 31 to 32 and step_hi_mv the step from 47 to 48, each against the 1.9 mV bound that the offset bench holds the local step to. The nominal lines are the included trim-range rows, at local = 0.

```
range ss_m40C_1v08: vdn=-0.0436..0.04398, tcn=0..63, xflag=0, railed=0, vrs=0.28232, ibg=9.181e-06, v31=-0.00063981, v33=0.0020395, low_mv=-43.595, high_mv=43.985, cover_mv=43.595, step_31_32_mv=1.42, centre_step_mv=1.38, step_lo_mv=1.42, step_hi_mv=1.4, dc_step_mv=1.3397, step_ratio=1.0301, compression=1.029, code_lo=7, code_hi=56, rsh_kit=286, rsh_sim=281.62, ibias_ua=9.181, cap_carea=1.65e-15
range ff_85C_1v32: vdn=-0.04819..0.0481, tcn=0..63, xflag=0, railed=0, vrs=0.23588, ibg=1.0989e-05, v31=-0.00075111, v33=0.0023151, low_mv=-48.185, high_mv=48.105, cover_mv=48.105, step_31_32_mv=1.56, centre_step_mv=1.55, step_lo_mv=1.54, step_hi_mv=1.57, dc_step_mv=1.5331, step_ratio=1.011, compression=1.0129, code_lo=9, code_hi=54, rsh_kit=234, rsh_sim=235.18, ibias_ua=10.989, cap_carea=1.35e-15
range ss_m40C_1v08 local=1 mismatch: 1 of 20 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65776e-05, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 3 more; see build/dr3_sweep/spec/range/ss_m40C_1v08_local_1_sample_4/run.log
range ff_85C_1v32 local=1 mismatch: 1 of 20 runs failed: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.15255e-05, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 2 more; see build/dr3_sweep/spec/range/ff_85C_1v32_local_1_sample_12/run.log
row trim_range_low, met on the schematic: -43.595 mV (at most -40) at ss_m40C_1v08; 2 values from -48.185 to -43.595
row trim_range_high, met on the schematic: 43.985 mV (at least 40) at ss_m40C_1v08; 2 values from 43.985 to 48.105
row local_step_31_32, not measured: 2 of 40 runs gave no value: at ss_m40C_1v08 local=1 sample 4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65776e-05, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 3 more; see build/dr3_sweep/spec/range/ss_m40C_1v08_local_1_sample_4/run.log
row local_step_47_48, not measured: 2 of 40 runs gave no value: at ss_m40C_1v08 local=1 sample 4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65776e-05, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 3 more; see build/dr3_sweep/spec/range/ss_m40C_1v08_local_1_sample_4/run.log
row local_step_codes, not measured: 2 of 40 runs gave no value: at ss_m40C_1v08 local=1 sample 4, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.65776e-05, timestep = 6.25e-21: cause unrecorded., tran simulation(s) aborted and 3 more; see build/dr3_sweep/spec/range/ss_m40C_1v08_local_1_sample_4/run.log
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/dr3_sweep/spec
```

ss_m40C_1v08, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.36 | 1.43 | 1.335 |  |
| 2 | 1.46 | 1.49 | 1.38 |  |
| 3 | 1.24 | 1.39 | 1.295 |  |
| 4 |  |  |  | Timestep too small; time = 1.65776e-05, timestep = 6.25e-21: cause unrecorded. |
| 5 | 1.5 | 1.39 | 1.4 |  |
| 6 | 1.47 | 1.4 | 1.395 |  |
| 7 | 1.42 | 1.39 | 1.4 |  |
| 8 | 1.56 | 1.43 | 1.49 |  |
| 9 | 1.42 | 1.39 | 1.4 |  |
| 10 | 1.5 | 1.3 | 1.445 |  |
| 11 | 1.47 | 1.49 | 1.445 |  |
| 12 | 1.41 | 1.45 | 1.395 |  |
| 13 | 1.33 | 1.41 | 1.34 |  |
| 14 | 1.45 | 1.41 | 1.42 |  |
| 15 | 1.41 | 1.48 | 1.375 |  |
| 16 | 1.32 | 1.51 | 1.34 |  |
| 17 | 1.17 | 1.53 | 1.28 |  |
| 18 | 1.55 | 1.48 | 1.45 |  |
| 19 | 1.4 | 1.45 | 1.405 |  |
| 20 | 1.3 | 1.29 | 1.31 |  |
| largest | 1.56 (seed 8) | 1.53 (seed 17) | 1.49 (seed 8) | 1 of 20 runs without a figure |

ff_85C_1v32, each seed from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | step_31_32_mv | step_hi_mv | centre_step_mv | note |
|---|---|---|---|---|
| 1 | 1.55 | 1.54 | 1.53 |  |
| 2 | 1.58 | 1.56 | 1.56 |  |
| 3 | 1.42 | 1.49 | 1.48 |  |
| 4 | 1.67 | 1.53 | 1.58 |  |
| 5 | 1.54 | 1.42 | 1.525 |  |
| 6 | 1.6 | 1.46 | 1.58 |  |
| 7 | 1.49 | 1.49 | 1.555 |  |
| 8 | 1.75 | 1.57 | 1.67 |  |
| 9 | 1.6 | 1.52 | 1.605 |  |
| 10 | 1.64 | 1.43 | 1.65 |  |
| 11 | 1.58 | 1.53 | 1.59 |  |
| 12 |  |  |  | Timestep too small; time = 2.15255e-05, timestep = 6.25e-21: cause unrecorded. |
| 13 | 1.44 | 1.52 | 1.52 |  |
| 14 | 1.6 | 1.57 | 1.57 |  |
| 15 | 1.41 | 1.68 | 1.54 |  |
| 16 | 1.52 | 1.67 | 1.54 |  |
| 17 | 1.37 | 1.61 | 1.475 |  |
| 18 | 1.68 | 1.4 | 1.595 |  |
| 19 | 1.56 | 1.55 | 1.59 |  |
| 20 | 1.52 | 1.36 | 1.48 |  |
| largest | 1.75 (seed 8) | 1.68 (seed 15) | 1.67 (seed 8) | 1 of 20 runs without a figure |
