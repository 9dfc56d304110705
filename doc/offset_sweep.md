# Offset bench at -10 mV over 20 seeds

Written by `make offset-sweep`, which runs `signoff sim signoff/newtap.toml offset --corner ss_m40C_1v08 --at level=-0.01` on the schematic.
The corner is the one with the largest local step in the 20-seed runs at +10 mV. signoff sim applies the level to every row of the bench, so each row line below is a -10 mV run, whatever its name; exit status 0.

```
offset ss_m40C_1v08 level=-0.01 mismatch: vdn=-0.01135..0.01281(sigma 0.00651), tca=16..32(sigma 5.07), tcb=16..32(sigma 5.07), xflag=0, railed=0, before_mv=-8.275..12.815(sigma 6.43), residual_mv=0.015..1.265(sigma 0.44), residual_signed_mv=-1.265..1.225(sigma 0.79), held_code=16..31(sigma 4.43), bump_dir=-1..1(sigma 1.01), held_step_mv=1.34..1.7(sigma 0.0889)
offset ss_m40C_1v08 level=-0.01: vdn=-0.01083..0.00085, tca=24..32, tcb=24..32, xflag=0, railed=0, before_mv=0.855, residual_mv=0.575, residual_signed_mv=0.575, held_code=25, bump_dir=-1, held_step_mv=1.4
row residual_offset, met on the schematic: 1.265 mV (at most 2) at ss_m40C_1v08 level=-0.01 sample 7; 20 values from 0.015 to 1.265
row residual_offset_1mv, missed on the schematic: 1.265 mV (at most 1) at ss_m40C_1v08 level=-0.01 sample 7; 20 values from 0.015 to 1.265, 8 outside
row offset_before_trim, measured on the schematic: 12.815 mV (no limit) at ss_m40C_1v08 level=-0.01 sample 1; 20 values from -8.275 to 12.815
row residual_offset_34mv, met on the schematic: 0.575 mV (at most 2) at ss_m40C_1v08 level=-0.01
row residual_offset_minus_34mv, met on the schematic: 0.575 mV (at most 2) at ss_m40C_1v08 level=-0.01
row residual_offset_negative, met on the schematic: 0.575 mV (at most 2) at ss_m40C_1v08 level=-0.01
row largest_local_step, met on the schematic: 1.7 mV (at most 1.9) at ss_m40C_1v08 level=-0.01 sample 15; 20 values from 1.34 to 1.7
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/signoff/newtap.sim.offset/spec
```
