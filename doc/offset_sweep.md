# Offset bench at -10 mV over 20 seeds

Written by `make offset-sweep`, which runs `signoff sim signoff/newtap.toml offset --corner ff_85C_1v32 --at level=-0.01` on the schematic.
The corner is the one with the largest local step in the 20-seed runs at +10 mV. signoff sim applies the level to every row of the bench, so each row line below is a -10 mV run, whatever its name; exit status 0. The rows that run once a corner are judged here on the one nominal run; when its residual is far below the 2 mV limit, signoff doubts that residual_mv is in mV and leaves those rows not measured, which makes the exit status non-zero.

```
offset ff_85C_1v32 level=-0.01 mismatch: held_on=1.865e-05..2.505e-05(sigma 1.68e-06), held_off=1.93e-05..2.57e-05(sigma 1.68e-06), bumped_on=1.935e-05..2.575e-05(sigma 1.68e-06), finished=2e-05..2.64e-05(sigma 1.68e-06), vdn=-0.01159..0.00346(sigma 0.00481), tcb=23..32(sigma 3.31), tca=23..32(sigma 3.31), xflag=0, railed=0, untoggled=0, tck=21..33(sigma 2.35), before_mv=-9.975..3.465(sigma 3.06), residual_mv=0.015..1.395(sigma 0.448), residual_signed_mv=-1.195..1.395(sigma 0.714), held_code=23..32(sigma 2.18), bump_dir=-1..1(sigma 1.02), held_step_mv=1.46..1.61(sigma 0.0429)
offset ff_85C_1v32 level=-0.01: held_on=1.87e-05, held_off=1.935e-05, bumped_on=1.94e-05, finished=2.005e-05, vdn=-0.01139..0.00078, tcb=24..32, tca=24..32, xflag=0, railed=0, untoggled=0, tck=23..32, before_mv=0.785, residual_mv=1.385, residual_signed_mv=-1.385, held_code=24, bump_dir=1, held_step_mv=1.5
row residual_offset, met on the schematic: 1.395 mV (at most 2) at ff_85C_1v32 level=-0.01 sample 3; 20 values from 0.015 to 1.395
row residual_offset_1mv, missed on the schematic: 1.395 mV (at most 1) at ff_85C_1v32 level=-0.01 sample 3; 20 values from 0.015 to 1.395, 4 outside
row offset_before_trim, measured on the schematic: 3.465 mV (no limit) at ff_85C_1v32 level=-0.01 sample 1; 20 values from -9.975 to 3.465
row residual_offset_34mv, met on the schematic: 1.385 mV (at most 2) at ff_85C_1v32 level=-0.01
row residual_offset_minus_34mv, met on the schematic: 1.385 mV (at most 2) at ff_85C_1v32 level=-0.01
row residual_offset_negative, met on the schematic: 1.385 mV (at most 2) at ff_85C_1v32 level=-0.01
row largest_local_step, met on the schematic: 1.61 mV (at most 1.9) at ff_85C_1v32 level=-0.01 sample 9; 20 values from 1.46 to 1.61
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/offset_sweep/spec
```

Each seed, from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | residual_mv | held_step_mv | before_mv | held_code | note |
|---|---|---|---|---|---|
| 1 | 0.095 | 1.55 | 3.465 | 23 |  |
| 2 | 0.015 | 1.51 | -5.445 | 29 |  |
| 3 | 1.395 | 1.54 | -2.605 | 28 |  |
| 4 | 0.595 | 1.5 | -1.705 | 27 |  |
| 5 | 0.575 | 1.46 | 2.535 | 23 |  |
| 6 | 0.395 | 1.47 | 1.745 | 24 |  |
| 7 | 0.635 | 1.58 | -0.015 | 26 |  |
| 8 | 0.725 | 1.59 | 2.285 | 24 |  |
| 9 | 0.025 | 1.61 | -9.975 | 32 |  |
| 10 | 1.105 | 1.54 | 1.455 | 24 |  |
| 11 | 0.925 | 1.61 | 0.485 | 26 |  |
| 12 | 1.185 | 1.54 | -1.025 | 27 |  |
| 13 | 0.945 | 1.52 | 0.045 | 26 |  |
| 14 | 0.385 | 1.56 | -0.275 | 26 |  |
| 15 | 0.025 | 1.55 | -0.795 | 26 |  |
| 16 | 0.115 | 1.56 | -0.695 | 26 |  |
| 17 | 0.055 | 1.55 | 0.595 | 25 |  |
| 18 | 0.295 | 1.52 | -0.445 | 26 |  |
| 19 | 0.335 | 1.56 | -4.095 | 28 |  |
| 20 | 1.195 | 1.47 | 0.635 | 24 |  |
| largest | 1.395 (seed 3) | 1.61 (seed 11) | 3.465 (seed 1) | 32 (seed 9) | 0 of 20 runs without a figure |
