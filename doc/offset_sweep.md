# Offset bench at -10 mV over 20 seeds

Written by `make offset-sweep`, which runs `signoff sim signoff/newtap.toml offset --corner ff_85C_1v32 --at level=-0.01` on the schematic.
The corner is the one with the largest local step in the 20-seed runs at +10 mV. signoff sim applies the level to every row of the bench, so each row line below is a -10 mV run, whatever its name; exit status 2. The rows that run once a corner are judged here on the one nominal run; when its residual is far below the 2 mV limit, signoff doubts that residual_mv is in mV and leaves those rows not measured, which makes the exit status non-zero.

```
offset ff_85C_1v32 level=-0.01 mismatch: held_on=1.865e-05..2.25e-05(sigma 1.34e-06), held_off=1.93e-05..2.315e-05(sigma 1.34e-06), bumped_on=1.935e-05..2.32e-05(sigma 1.34e-06), finished=2e-05..2.385e-05(sigma 1.34e-06), vdn=-0.03974..0.02204(sigma 0.00984), tcb=10..51(sigma 8.92), tca=10..51(sigma 8.92), xflag=0, railed=0, untoggled=0, tck=9..53(sigma 10.6), before_mv=-39.735..22.045(sigma 16.9), residual_mv=0.145..1.485(sigma 0.415), residual_signed_mv=-1.485..1.325(sigma 0.874), held_code=10..50(sigma 11.2), bump_dir=-1..1(sigma 1.01), held_step_mv=1.42..1.69(sigma 0.0746)
offset ff_85C_1v32 level=-0.01: held_on=2.21e-05, held_off=2.275e-05, bumped_on=2.28e-05, finished=2.345e-05, vdn=-0.01006..0.00072, tcb=25..32, tca=25..32, xflag=0, railed=0, untoggled=0, tck=23..32, before_mv=0.725, residual_mv=0.055, residual_signed_mv=-0.055, held_code=25, bump_dir=1, held_step_mv=1.51
row residual_offset, met on the schematic: 1.485 mV (at most 2) at ff_85C_1v32 level=-0.01 sample 12; 20 values from 0.145 to 1.485
row residual_offset_1mv, missed on the schematic: 1.485 mV (at most 1) at ff_85C_1v32 level=-0.01 sample 12; 20 values from 0.145 to 1.485, 6 outside
row offset_before_trim, measured on the schematic: 22.045 mV (no limit) at ff_85C_1v32 level=-0.01 sample 1; 20 values from -39.735 to 22.045
row residual_offset_34mv, not measured: residual_mv is 0.055 against at most 2 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["residual_mv"]
row residual_offset_minus_34mv, not measured: residual_mv is 0.055 against at most 2 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["residual_mv"]
row residual_offset_negative, not measured: residual_mv is 0.055 against at most 2 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["residual_mv"]
row largest_local_step, met on the schematic: 1.69 mV (at most 1.9) at ff_85C_1v32 level=-0.01 sample 7; 20 values from 1.42 to 1.69
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/offset_sweep/spec
```

Each seed, from its run log by scripts/seed_table.py (largest is the maximum over the runs with a figure):

| seed | residual_mv | held_step_mv | before_mv | held_code | note |
|---|---|---|---|---|---|
| 1 | 1.235 | 1.49 | 22.045 | 10 |  |
| 2 | 1.275 | 1.54 | -32.935 | 48 |  |
| 3 | 0.525 | 1.44 | -1.835 | 27 |  |
| 4 | 0.235 | 1.52 | -34.585 | 48 |  |
| 5 | 0.785 | 1.43 | 13.945 | 15 |  |
| 6 | 0.765 | 1.5 | -1.555 | 27 |  |
| 7 | 1.325 | 1.69 | 0.635 | 26 |  |
| 8 | 0.845 | 1.61 | 5.565 | 22 |  |
| 9 | 1.405 | 1.56 | -39.735 | 50 |  |
| 10 | 0.415 | 1.6 | -0.185 | 26 |  |
| 11 | 0.395 | 1.57 | 4.005 | 23 |  |
| 12 | 1.485 | 1.46 | 2.565 | 23 |  |
| 13 | 0.255 | 1.54 | -9.745 | 32 |  |
| 14 | 0.565 | 1.61 | -5.795 | 29 |  |
| 15 | 1.235 | 1.53 | -8.175 | 30 |  |
| 16 | 0.645 | 1.65 | -10.645 | 32 |  |
| 17 | 0.645 | 1.61 | -21.925 | 40 |  |
| 18 | 0.705 | 1.49 | 15.365 | 15 |  |
| 19 | 0.885 | 1.58 | -20.375 | 38 |  |
| 20 | 0.145 | 1.42 | 7.765 | 20 |  |
| largest | 1.485 (seed 12) | 1.69 (seed 7) | 22.045 (seed 1) | 50 (seed 9) | 0 of 20 runs without a figure |
