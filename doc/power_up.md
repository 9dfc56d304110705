# Trim reference after power-up

Written by `make power-up`, which runs `signoff sim benches/power_up.toml power_up --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32` on the schematic; exit status 0.
settle_us is the last time a probe unit on the trim DAC's reference gate lies 1% away from its current at 60 us, after a 200 ns supply ramp with the clock held high. itr_a_headroom_v is avdd less the itr_a pin, against the bias tree's output limit of about 0.26 V.

```
power_up typ_27C_1v20: iu_na=-8.7753e-08, itr_a_v=0.52843..0.52843, avdd_v=1.2, unit_na=87.753, settle_us=5.6086, itr_a_headroom_v=0.67157
power_up ss_m40C_1v08: iu_na=-9.4796e-08, itr_a_v=0.7002..0.7002, avdd_v=1.08, unit_na=94.796, settle_us=4.6245, itr_a_headroom_v=0.3798
power_up ff_85C_1v32: iu_na=-8.0631e-08, itr_a_v=0.36467..0.36467, avdd_v=1.32, unit_na=80.631, settle_us=6.8123, itr_a_headroom_v=0.95533
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim; runs in build/power_up/spec
```
