NEWTAP model characterisation, clocked slicer threshold at codes 32, 0, 63, 31 and 33
* The range bench's first five threshold searches, from an operating point with the clock held
* high for 1 us, with the clock and the sign written out for the decision delay.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

.param tclk=1u
.csparam tclk={tclk}
.csparam dvs={dvdd}
.param local=0

* supplies
Vdd avdd 0 dc {vdd}
Vdvdd dvdd 0 dc {dvdd}
.include ibias.sp

* clock, as on the range bench: held in reset until tclk, then 20 MHz with 100 ps edges through a
* kit inverter; the flat corners after each rising edge of ckb are breakpoints for the latch
Vck ckb 0 dc 0 pwl(0 0 10n 0 10.1n {dvdd} 10.25n {dvdd} 10.30n {dvdd} 10.35n {dvdd} 10.40n {dvdd} 10.45n {dvdd} 10.50n {dvdd} 10.55n {dvdd} 10.60n {dvdd} 10.65n {dvdd} 10.70n {dvdd} 10.75n {dvdd} 10.80n {dvdd} 10.85n {dvdd} 10.90n {dvdd} 10.95n {dvdd} 11.00n {dvdd} 35n {dvdd} 35.1n 0 50n 0) td={tclk-35n} r=0
Xckinv clk ckb dvdd 0 sg13g2_inv_1

* the blocks
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xdut inp inn clk t5 t4 t3 t2 t1 t0 itail_e itrim_e sgn avdd 0 slicer_trim
XCw1 itail_e 0 cparasitic c=8f
XCw3 itrim_e 0 cparasitic c=8f
XCw5 itr_a 0 cparasitic c=4f
XCw6 itr_b 0 cparasitic c=4f
XCw7 clk 0 cparasitic c=10f
XCw8 sgn 0 cparasitic c=3f
Xld sgn_l sgn dvdd 0 sg13g2_buf_1

* the other outputs into their next stages' input devices
.include model_loads.sp

* differential input around avdd/2 through 1 kohm
Bip ips 0 V = v(avdd)/2 + v(vd)/2
Bin ins 0 V = v(avdd)/2 - v(vd)/2
Rip ips inp 1k
Rin ins inn 1k

* search schedule of the range bench through d_cosim, one start pulse
Vstart start_s 0 dc 0 pwl(0 0 {tclk+10n} 0 {tclk+10.1n} {dvdd} {tclk+60n} {dvdd} {tclk+60.1n} 0)
.model lgc d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/cosim/range_cosim.vvp"]
.model clk_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model sgn_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=1p fall_delay=1p)
.model lgc_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
Vlocal local_s 0 {local*dvdd}
Abin [clk start_s local_s] [dclk dstart dlocal] clk_in
Absg [sgn] [dsgn] sgn_in
Alg [dclk dstart dlocal dsgn]
+ [dxf drl dby dt5 dt4 dt3 dt2 dt1 dt0
+ dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] lgc
Abo [dxf drl dby dt5 dt4 dt3 dt2 dt1 dt0
+ dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [xf rl by at5 at4 at3 at2 at1 at0
+ ac14 ac13 ac12 ac11 ac10 ac9 ac8 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0] lgc_out

* trim code into the slicer through kit buffers
Xb5 t5 at5 dvdd 0 sg13g2_buf_1
Xb4 t4 at4 dvdd 0 sg13g2_buf_1
Xb3 t3 at3 dvdd 0 sg13g2_buf_1
Xb2 t2 at2 dvdd 0 sg13g2_buf_1
Xb1 t1 at1 dvdd 0 sg13g2_buf_1
Xb0 t0 at0 dvdd 0 sg13g2_buf_1

* search code to input voltage, vd = (code - 16384) * 10 uV
Bvd vd 0 V = 10u*(16384*v(ac14) + 8192*v(ac13) + 4096*v(ac12) + 2048*v(ac11) + 1024*v(ac10)
+ + 512*v(ac9) + 256*v(ac8) + 128*v(ac7) + 64*v(ac6) + 32*v(ac5) + 16*v(ac4) + 8*v(ac3)
+ + 4*v(ac2) + 2*v(ac1) + v(ac0))/dvdd - 163.84m
Btc tcode 0 V = (32*v(at5) + 16*v(at4) + 8*v(at3) + 4*v(at2) + 2*v(at1) + v(at0))/dvdd

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17
.control
set num_threads=1
set wr_singlescale
save vd tcode xf rl clk sgn
let tstop = tclk + 50n + 5*17*50n
tran 1n $&tstop 0 5n

* each result holds through cycles 15 and 16 of its search
let n = 0
while n < 5
  let t = tclk + 50n + (17*n + 16)*50n + 25n
  meas tran vdn find v(vd) at=$&t
  meas tran tcn find v(tcode) at=$&t
  let thn = vdn + 5u
  echo "clocked $&tcn $&thn"
  let n = n + 1
end
meas tran xflag max v(xf)
meas tran railed max v(rl)
echo "xflag = $&xflag"
echo "railed = $&railed"
echo "vsupply = $&dvs"

* clock and sign of the searches, for the decision delay
linearize clk sgn
wrdata model_edges.txt clk sgn
rusage time
.endc
.end
