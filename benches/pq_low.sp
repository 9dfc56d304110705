NEWTAP slicer, lowest P and Q in evaluation against the trim cascodes
* Two slicers at the trim ends, code 63 (every unit on Q) and code 0 (every unit on P), with
* the input at 0, clocked for 20 cycles after a 7 us start-up. The figures are the lowest P and
* Q and the lowest drain-source voltage of each trim cascode over the last 10 cycles, and in one
* evaluation the times of the decision (done) and of the lowest point, and both voltages at done.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

* supplies, ramped
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 0 200n {dvdd})
.include ibias.sp

* clock: held in reset until 7 us
* A repeated PWL rather than a PULSE: a PULSE starts each period with the rising edge, and a time
* point that lands a rounding step short of that corner leaves the edge without the breakpoint at
* its end, so one step of about 0.4 ns takes the whole edge and the Newton iteration of the slicer
* diverges (failure note "Offset run stopped at ff_85C_1v32"). Here every edge is an inner corner.
* The flat corners every 50 ps from 0.25 to 1.0 ns after ckb rises are breakpoints only (the level
* stays dvdd): they keep the time steps short where the latch starts to regenerate, since a step
* of tens of ps there let the slicer's Newton iterates run away (same note, second mechanism).
Vck ckb 0 dc 0 pwl(0 0 10n 0 10.1n {dvdd} 10.25n {dvdd} 10.30n {dvdd} 10.35n {dvdd} 10.40n {dvdd} 10.45n {dvdd} 10.50n {dvdd} 10.55n {dvdd} 10.60n {dvdd} 10.65n {dvdd} 10.70n {dvdd} 10.75n {dvdd} 10.80n {dvdd} 10.85n {dvdd} 10.90n {dvdd} 10.95n {dvdd} 11.00n {dvdd} 35n {dvdd} 35.1n 0 50n 0) td={7u-35n} r=0
Xckinv clk ckb dvdd 0 sg13g2_inv_1

* the blocks
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xhi inp inn clk dvdd dvdd dvdd dvdd dvdd dvdd itail_e itrim_e sgh avdd 0 slicer_trim
Xlo inp inn clk 0 0 0 0 0 0 itail_g itrim_g sgl avdd 0 slicer_trim
Xldh sgh_l sgh dvdd 0 sg13g2_buf_1
Xldl sgl_l sgl dvdd 0 sg13g2_buf_1
Bip ips 0 V = v(avdd)/2
Rip ips inp 1k
Rin ips inn 1k
XMwref iref_w iref_w 0 0 sg13_lv_nmos w=2u l=4u

* cascode drain-source voltages
Bhp hp 0 V = v(xhi.p) - v(xhi.xtrim_tp)
Bhq hq 0 V = v(xhi.q) - v(xhi.xtrim_tq)
Blp lp 0 V = v(xlo.p) - v(xlo.xtrim_tp)
Blq lq 0 V = v(xlo.q) - v(xlo.xtrim_tq)

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17
.control
set num_threads=1
save xhi.p xhi.q xlo.p xlo.q hp hq lp lq xhi.xtrim_tq xlo.xtrim_tp xhi.xslicer_done xlo.xslicer_done
tran 1n 8u 0 5n
meas tran hi_p_min_v min v(xhi.p) from=7.5u to=8u
meas tran hi_q_min_v min v(xhi.q) from=7.5u to=8u
meas tran lo_p_min_v min v(xlo.p) from=7.5u to=8u
meas tran lo_q_min_v min v(xlo.q) from=7.5u to=8u
meas tran hi_cq_vds_min_v min v(hq) from=7.5u to=8u
meas tran hi_cp_vds_min_v min v(hp) from=7.5u to=8u
meas tran lo_cp_vds_min_v min v(lp) from=7.5u to=8u
meas tran lo_cq_vds_min_v min v(lq) from=7.5u to=8u
meas tran hi_tq_v find v(xhi.xtrim_tq) at=7.5u
meas tran lo_tp_v find v(xlo.xtrim_tp) at=7.5u
* timing in one evaluation, from the falling clock edge at 7.475 us
meas tran t_hi_q_min min_at v(xhi.q) from=7.475u to=7.5u
meas tran t_hi_done when v(xhi.xslicer_done)=0.5 rise=1 from=7.475u
meas tran t_lo_p_min min_at v(xlo.p) from=7.475u to=7.5u
meas tran t_lo_done when v(xlo.xslicer_done)=0.5 rise=1 from=7.475u
meas tran hi_q_at_done_v find v(xhi.q) when v(xhi.xslicer_done)=0.5 rise=1 from=7.475u
meas tran hi_cq_vds_at_done_v find v(hq) when v(xhi.xslicer_done)=0.5 rise=1 from=7.475u
meas tran lo_p_at_done_v find v(xlo.p) when v(xlo.xslicer_done)=0.5 rise=1 from=7.475u
meas tran lo_cp_vds_at_done_v find v(lp) when v(xlo.xslicer_done)=0.5 rise=1 from=7.475u
let hi_q_min_ns = (t_hi_q_min - 7.475u)*1e9
let hi_done_ns = (t_hi_done - 7.475u)*1e9
let lo_p_min_ns = (t_lo_p_min - 7.475u)*1e9
let lo_done_ns = (t_lo_done - 7.475u)*1e9
echo "hi_q_min_ns = $&hi_q_min_ns"
echo "hi_done_ns = $&hi_done_ns"
echo "lo_p_min_ns = $&lo_p_min_ns"
echo "lo_done_ns = $&lo_done_ns"
.endc
.end
