# Trim reference after power-up, and the lowest P and Q

Written by `make power-up`, which runs `signoff sim benches/power_up.toml power_up pq_low --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32` on the merged extraction of the drawn core (slicer_trim) and the schematic of the other blocks; exit status 0.
settle_us is the last time a probe unit on the trim DAC's reference gate lies 1% away from its current at 60 us, after a 200 ns supply ramp with the clock held high. itr_a_headroom_v is avdd less the itr_a pin, against the bias tree's output limit of about 0.26 V.
pq_low clocks a slicer at code 63 (hi) and one at code 0 (lo) with the input at 0: the lowest P and Q and trim cascode drain-source voltages over 10 cycles, and in the evaluation from the falling edge at 7.475 us the times (ns after the edge) of the decision (done) and of the lowest point, with both voltages at done.

```
power_up typ_27C_1v20: iu_na=-3.9567e-08, itr_a_v=0.52845, avdd_v=1.2, unit_na=39.567, settle_us=9.9123, itr_a_headroom_v=0.67155
power_up ss_m40C_1v08: iu_na=-3.9805e-08, itr_a_v=0.6937..0.6937, avdd_v=1.08, unit_na=39.805, settle_us=8.844, itr_a_headroom_v=0.3863
power_up ff_85C_1v32: iu_na=-3.9785e-08, itr_a_v=0.37546..0.37546, avdd_v=1.32, unit_na=39.785, settle_us=11.004, itr_a_headroom_v=0.94454
pq_low typ_27C_1v20: hi_p_min_v=0.46146, hi_q_min_v=0.34248, lo_p_min_v=0.33628, lo_q_min_v=0.45102, hi_cq_vds_min_v=0.10644, hi_cp_vds_min_v=0.059675, lo_cp_vds_min_v=0.10123, lo_cq_vds_min_v=0.050058, hi_tq_v=0.24439, lo_tp_v=0.24439, t_hi_q_min=7.4769e-06, t_hi_done=7.4767e-06, t_lo_p_min=7.4769e-06, t_lo_done=7.4767e-06, hi_q_at_done_v=0.58144, hi_cq_vds_at_done_v=0.34236, lo_p_at_done_v=0.57717, lo_cp_vds_at_done_v=0.33906, hi_q_min_ns=1.894, hi_done_ns=1.669, lo_p_min_ns=1.919, lo_done_ns=1.687
pq_low ss_m40C_1v08: hi_p_min_v=0.3346, hi_q_min_v=0.21147, lo_p_min_v=0.20872, lo_q_min_v=0.32805, hi_cq_vds_min_v=-0.069223, hi_cp_vds_min_v=-0.095974, lo_cp_vds_min_v=-0.068989, lo_cq_vds_min_v=-0.10237, hi_tq_v=0.30738, lo_tp_v=0.30738, t_hi_q_min=7.4774e-06, t_hi_done=7.477e-06, t_lo_p_min=7.4774e-06, t_lo_done=7.477e-06, hi_q_at_done_v=0.45193, hi_cq_vds_at_done_v=0.15229, lo_p_at_done_v=0.44782, lo_cp_vds_at_done_v=0.14896, hi_q_min_ns=2.361, hi_done_ns=1.977, lo_p_min_ns=2.361, lo_done_ns=1.994
pq_low ff_85C_1v32: hi_p_min_v=0.57878, hi_q_min_v=0.4944, lo_p_min_v=0.48588, lo_q_min_v=0.56564, hi_cq_vds_min_v=0.3137, hi_cp_vds_min_v=0.21094, lo_cp_vds_min_v=0.30582, lo_cq_vds_min_v=0.19829, hi_tq_v=0.18447, lo_tp_v=0.18447, t_hi_q_min=7.4767e-06, t_hi_done=7.4765e-06, t_lo_p_min=7.4767e-06, t_lo_done=7.4765e-06, hi_q_at_done_v=0.66924, hi_cq_vds_at_done_v=0.48745, lo_p_at_done_v=0.66559, lo_cp_vds_at_done_v=0.48442, hi_q_min_ns=1.663, hi_done_ns=1.502, lo_p_min_ns=1.663, lo_done_ns=1.519
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, sg13g2_buf_1; runs in build/power_up/spec
```
