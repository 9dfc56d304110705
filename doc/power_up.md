# Trim reference after power-up, and the lowest P and Q

Written by `make power-up`, which runs `signoff sim benches/power_up.toml power_up pq_low --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32` on the schematic; exit status 0.
settle_us is the last time a probe unit on the trim DAC's reference gate lies 1% away from its current at 60 us, after a 200 ns supply ramp with the clock held high. itr_a_headroom_v is avdd less the itr_a pin, against the bias tree's output limit of about 0.26 V.
pq_low clocks a slicer at code 63 (hi) and one at code 0 (lo) with the input at 0: the lowest P and Q and trim cascode drain-source voltages over 10 cycles, and in the evaluation from the falling edge at 7.475 us the times (ns after the edge) of the decision (done) and of the lowest point, with both voltages at done.

```
power_up typ_27C_1v20: iu_na=-3.9566e-08, itr_a_v=0.52845..0.52845, avdd_v=1.2, unit_na=39.566, settle_us=9.3658, itr_a_headroom_v=0.67155
power_up ss_m40C_1v08: iu_na=-3.9805e-08, itr_a_v=0.6937..0.6937, avdd_v=1.08, unit_na=39.805, settle_us=8.2828, itr_a_headroom_v=0.3863
power_up ff_85C_1v32: iu_na=-3.9784e-08, itr_a_v=0.37546..0.37546, avdd_v=1.32, unit_na=39.784, settle_us=10.48, itr_a_headroom_v=0.94454
pq_low typ_27C_1v20: hi_p_min_v=0.72031, hi_q_min_v=0.52333, lo_p_min_v=0.49425, lo_q_min_v=0.69906, hi_cq_vds_min_v=0.28414, hi_cp_vds_min_v=0.3079, lo_cp_vds_min_v=0.2554, lo_cq_vds_min_v=0.28644, hi_tq_v=0.24428, lo_tp_v=0.24428, t_hi_q_min=7.4757e-06, t_hi_done=7.4757e-06, t_lo_p_min=7.4758e-06, t_lo_done=7.4757e-06, hi_q_at_done_v=0.65243, hi_cq_vds_at_done_v=0.41179, lo_p_at_done_v=0.62848, lo_cp_vds_at_done_v=0.38811, hi_q_min_ns=0.749, hi_done_ns=0.662, lo_p_min_ns=0.761, lo_done_ns=0.681
pq_low ss_m40C_1v08: hi_p_min_v=0.57707, hi_q_min_v=0.33275, lo_p_min_v=0.31553, lo_q_min_v=0.56054, hi_cq_vds_min_v=0.037082, hi_cp_vds_min_v=0.13111, lo_cp_vds_min_v=0.021355, lo_cq_vds_min_v=0.11467, hi_tq_v=0.30724, lo_tp_v=0.30724, t_hi_q_min=7.476e-06, t_hi_done=7.4758e-06, t_lo_p_min=7.476e-06, t_lo_done=7.4758e-06, hi_q_at_done_v=0.49251, hi_cq_vds_at_done_v=0.19181, lo_p_at_done_v=0.47053, lo_cp_vds_at_done_v=0.17024, hi_q_min_ns=0.977, hi_done_ns=0.826, lo_p_min_ns=0.996, lo_done_ns=0.847
pq_low ff_85C_1v32: hi_p_min_v=0.83836, hi_q_min_v=0.68099, lo_p_min_v=0.64406, lo_q_min_v=0.80761, hi_cq_vds_min_v=0.49825, hi_cp_vds_min_v=0.46111, lo_cp_vds_min_v=0.4614, lo_cq_vds_min_v=0.43041, hi_tq_v=0.18451, lo_tp_v=0.18451, t_hi_q_min=7.4756e-06, t_hi_done=7.4756e-06, t_lo_p_min=7.4756e-06, t_lo_done=7.4756e-06, hi_q_at_done_v=0.77523, hi_cq_vds_at_done_v=0.59211, lo_p_at_done_v=0.75128, lo_cp_vds_at_done_v=0.56825, hi_q_min_ns=0.633, hi_done_ns=0.572, lo_p_min_ns=0.643, lo_done_ns=0.589
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/power_up/spec
```
