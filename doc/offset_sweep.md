# Offset bench at -10 mV over 20 seeds

Written by `make offset-sweep`, which runs `signoff sim signoff/newtap.toml offset --corner ff_85C_1v32 --at level=-0.01` on the merged extraction of the drawn core (slicer_trim) and the schematic of the other blocks.
The corner is the one with the largest local step in the 20-seed runs at +10 mV. signoff sim applies the level to every row of the bench, so each row line below is a -10 mV run, whatever its name; exit status 0. The rows that run once a corner are judged here on the one nominal run; when its residual is far below the 2 mV limit, signoff doubts that residual_mv is in mV and leaves those rows not measured, which makes the exit status non-zero.

```
offset ff_85C_1v32 level=-0.01 mismatch: held_on=1.87e-05..2.23e-05(sigma 1.65e-06), held_off=1.935e-05..2.295e-05(sigma 1.65e-06), bumped_on=1.94e-05..2.3e-05(sigma 1.65e-06), finished=2.005e-05..2.365e-05(sigma 1.65e-06), vdn=-0.01165..0.01001(sigma 0.00682), tcb=19..32(sigma 4.45), tca=19..32(sigma 4.45), xflag=0, railed=0, untoggled=0, tck=17..33(sigma 3.2), before_mv=-9.975..10.015(sigma 5.29), residual_mv=0.025..1.555(sigma 0.412), residual_signed_mv=-1.555..1.345(sigma 0.802), held_code=19..32(sigma 3.32), bump_dir=-1..1(sigma 0.979), held_step_mv=1.52..1.78(sigma 0.0532)
offset ff_85C_1v32 level=-0.01: held_on=1.87e-05, held_off=1.935e-05, bumped_on=1.94e-05, finished=2.005e-05, vdn=-0.01145..0.00179, tcb=24..32, tca=24..32, xflag=0, railed=0, untoggled=0, tck=23..32, before_mv=1.795, residual_mv=1.445, residual_signed_mv=-1.445, held_code=24, bump_dir=1, held_step_mv=1.63
row residual_offset, met on the schematic: 1.555 mV (at most 2) at ff_85C_1v32 level=-0.01 sample 9; 20 values from 0.025 to 1.555
row residual_offset_1mv, missed on the schematic: 1.555 mV (at most 1) at ff_85C_1v32 level=-0.01 sample 9; 20 values from 0.025 to 1.555, 3 outside
row offset_before_trim, measured on the schematic: -1.095 mV (no limit) at ff_85C_1v32 level=-0.01 sample 1; 20 values from -9.975 to 10.015
row residual_offset_34mv, met on the schematic: 1.445 mV (at most 2) at ff_85C_1v32 level=-0.01
row residual_offset_minus_34mv, met on the schematic: 1.445 mV (at most 2) at ff_85C_1v32 level=-0.01
row residual_offset_negative, met on the schematic: 1.445 mV (at most 2) at ff_85C_1v32 level=-0.01
row largest_local_step, met on the schematic: 1.78 mV (at most 1.9) at ff_85C_1v32 level=-0.01 sample 8; 20 values from 1.52 to 1.78
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1; runs in build/offset_sweep/spec
```

Each seed, from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | residual_mv | held_step_mv | before_mv | held_code | note |
|---|---|---|---|---|---|
| 1 | 0.725 | 1.63 | -1.095 | 27 |  |
| 2 | 0.575 | 1.67 | 4.185 | 23 |  |
| 3 | 0.025 | 1.67 | -9.975 | 32 |  |
| 4 | 0.325 | 1.65 | 1.305 | 25 |  |
| 5 | 0.715 | 1.52 | 10.015 | 19 |  |
| 6 | 0.925 | 1.62 | 8.985 | 20 |  |
| 7 | 1.205 | 1.62 | 9.475 | 21 |  |
| 8 | 0.395 | 1.78 | 7.465 | 22 |  |
| 9 | 1.555 | 1.69 | 5.475 | 22 |  |
| 10 | 1.345 | 1.63 | 3.025 | 25 |  |
| 11 | 0.055 | 1.68 | 0.315 | 26 |  |
| 12 | 0.785 | 1.65 | 6.025 | 22 |  |
| 13 | 0.855 | 1.62 | 9.035 | 20 |  |
| 14 | 0.325 | 1.74 | 4.995 | 23 |  |
| 15 | 0.925 | 1.66 | 3.975 | 23 |  |
| 16 | 0.825 | 1.66 | 0.845 | 26 |  |
| 17 | 0.265 | 1.64 | 0.005 | 26 |  |
| 18 | 0.585 | 1.59 | -3.985 | 28 |  |
| 19 | 0.995 | 1.68 | 2.935 | 25 |  |
| 20 | 0.345 | 1.63 | -5.335 | 29 |  |
| largest | 1.555 (seed 9) | 1.78 (seed 8) | 10.015 (seed 5) | 32 (seed 3) | 0 of 20 runs without a figure |
