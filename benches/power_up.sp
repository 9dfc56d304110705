NEWTAP power-up, trim reference settling after the supply ramp
* The clock is held high, which resets both slicers, as in every bench's 6 us start-up.
* A probe unit on the trim DAC's reference gate carries one unit current; the figure is the
* last time it lies 1% away from its value at 60 us. itr_a's headroom is printed beside it.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

* supplies, ramped
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 0 200n {dvdd})
.include ibias.sp

* clock held high: both slicers in reset
Xckinv clk 0 dvdd 0 sg13g2_inv_1

* the blocks
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xdut inp inn clk 0 dvdd 0 dvdd 0 dvdd itail_e itrim_e sgn avdd 0 slicer_trim
Xdug gp gn clk dvdd 0 dvdd 0 dvdd 0 itail_g itrim_g sgg avdd 0 slicer_trim
Vip inp 0 {vdd/2}
Vin inn 0 {vdd/2}
Vgp gp 0 {vdd/2}
Vgn gn 0 {vdd/2}
XMwref iref_w iref_w 0 0 sg13_lv_nmos w=2u l=4u

* one unit on the reference gate of the error slicer's trim DAC
XMprobe pd xdut.xtrim_nref 0 0 sg13_lv_nmos w=0.5u l=40u
Vprobe pd 0 0.5

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17
.control
set num_threads=1
save i(vprobe) itr_a avdd
tran 10n 60u 0 20n
meas tran iu_na find i(vprobe) at=60u
let iu_na = -iu_na*1e9
let ifin = -iu_na*1e-9
let away = abs(i(vprobe) - ifin) gt 0.01*abs(ifin)
let settle_us = vecmax(time*away)
let settle_us = settle_us*1e6
meas tran itr_a_v find v(itr_a) at=60u
meas tran avdd_v find v(avdd) at=60u
let itr_a_headroom_v = avdd_v - itr_a_v
echo "unit_na = $&iu_na"
echo "settle_us = $&settle_us"
echo "itr_a_v = $&itr_a_v"
echo "itr_a_headroom_v = $&itr_a_headroom_v"
.endc
.end
