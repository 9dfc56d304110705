# Trim reference after power-up, and the lowest P and Q

Written by `make power-up`, which runs `signoff sim benches/power_up.toml power_up pq_low --corner typ_27C_1v20,ss_m40C_1v08,ff_85C_1v32` on the schematic; exit status 0.
settle_us is the last time a probe unit on the trim DAC's reference gate lies 1% away from its current at 60 us, after a 200 ns supply ramp with the clock held high. itr_a_headroom_v is avdd less the itr_a pin, against the bias tree's output limit of about 0.26 V.
pq_low clocks a slicer at code 63 (hi) and one at code 0 (lo) with the input at 0: the lowest P and Q and trim cascode drain-source voltages over 10 cycles, and in the evaluation from the falling edge at 7.475 us the times (ns after the edge) of the decision (done) and of the lowest point, with both voltages at done.

```
power_up typ_27C_1v20: iu_na=-8.7753e-08, itr_a_v=0.52843..0.52843, avdd_v=1.2, unit_na=87.753, settle_us=5.6086, itr_a_headroom_v=0.67157
power_up ss_m40C_1v08: iu_na=-9.4796e-08, itr_a_v=0.7002..0.7002, avdd_v=1.08, unit_na=94.796, settle_us=4.6245, itr_a_headroom_v=0.3798
power_up ff_85C_1v32: iu_na=-8.0631e-08, itr_a_v=0.36467..0.36467, avdd_v=1.32, unit_na=80.631, settle_us=6.8123, itr_a_headroom_v=0.95533
pq_low typ_27C_1v20: hi_p_min_v=0.65723, hi_q_min_v=0.45146, lo_p_min_v=0.42144, lo_q_min_v=0.63475, hi_cq_vds_min_v=0.22644, hi_cp_vds_min_v=0.25786, lo_cp_vds_min_v=0.19679, lo_cq_vds_min_v=0.23557, hi_tq_v=0.23082, lo_tp_v=0.23082, t_hi_q_min=7.4759e-06, t_hi_done=7.4758e-06, t_lo_p_min=7.4759e-06, t_lo_done=7.4758e-06, hi_q_at_done_v=0.56444, hi_cq_vds_at_done_v=0.33841, lo_p_at_done_v=0.54209, lo_cp_vds_at_done_v=0.31629, hi_q_min_ns=0.885, hi_done_ns=0.81, lo_p_min_ns=0.912, lo_done_ns=0.831
pq_low ss_m40C_1v08: hi_p_min_v=0.54093, hi_q_min_v=0.28658, lo_p_min_v=0.26971, lo_q_min_v=0.52235, hi_cq_vds_min_v=0.015356, hi_cp_vds_min_v=0.1069, lo_cp_vds_min_v=0.00094974, lo_cq_vds_min_v=0.088501, hi_tq_v=0.29199, lo_tp_v=0.29199, t_hi_q_min=7.476e-06, t_hi_done=7.4759e-06, t_lo_p_min=7.4761e-06, t_lo_done=7.4759e-06, hi_q_at_done_v=0.43549, hi_cq_vds_at_done_v=0.15541, lo_p_at_done_v=0.41231, lo_cp_vds_at_done_v=0.13294, hi_q_min_ns=1.032, hi_done_ns=0.898, lo_p_min_ns=1.05, lo_done_ns=0.921
pq_low ff_85C_1v32: hi_p_min_v=0.72797, hi_q_min_v=0.5698, lo_p_min_v=0.5402, lo_q_min_v=0.70329, hi_cq_vds_min_v=0.39631, hi_cp_vds_min_v=0.36727, lo_cp_vds_min_v=0.36677, lo_cq_vds_min_v=0.34275, hi_tq_v=0.1748, lo_tp_v=0.17479, t_hi_q_min=7.4758e-06, t_hi_done=7.4758e-06, t_lo_p_min=7.4759e-06, t_lo_done=7.4758e-06, hi_q_at_done_v=0.64996, hi_cq_vds_at_done_v=0.47636, lo_p_at_done_v=0.62992, lo_cp_vds_at_done_v=0.45637, hi_q_min_ns=0.844, hi_done_ns=0.793, lo_p_min_ns=0.863, lo_done_ns=0.812
Not a sign-off. Schematic of sg13g2_inv_1, bias, trim_ref, slicer_trim, sg13g2_buf_1; runs in build/power_up/spec
```
