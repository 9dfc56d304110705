NEWTAP trim range, slicer threshold at the end and centre codes
* Supply ramp, 15 us for the trim reference to settle with the clock held in reset (the reset time
* after power-up of the port table), then nine
* threshold searches of 17 cycles at trim codes 32, 0, 63, 31, 33, c_lo, c_lo+1, c_hi, c_hi+1.
* A second slicer_trim, held in reset, loads the other trim_ref output. Its P and Q balance where
* the pair and trim currents do, which gives the static step at codes 31 and 33 as its input ramps.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

.param tclk=15u
.csparam tclk={tclk}
* local=1 searches 47 and 48 in place of the +34 mV pair (make dr3-sweep)
.param local=0

* the kit's MIM capacitance per area, printed for the crossing runs that set it (make crossings)
.csparam cap_carea_sim={cap_carea}

* supplies, ramped
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 0 200n {dvdd})
.include ibias.sp
.csparam rsh_kit = {rsh_rppd}

* clock: held in reset until tclk, then 20 MHz with 100 ps edges through a kit inverter
* A repeated PWL rather than a PULSE: a PULSE starts each period with the rising edge, and a time
* point that lands a rounding step short of that corner leaves the edge without the breakpoint at
* its end, so one step of about 0.4 ns takes the whole edge and the Newton iteration of the slicer
* diverges (failure note "Offset run stopped at ff_85C_1v32"). Here every edge is an inner corner.
* The flat corners every 50 ps from 0.25 to 1.0 ns after ckb rises are breakpoints only (the level
* stays dvdd): they keep the time steps short where the latch starts to regenerate, since a step
* of tens of ps there let the slicer's Newton iterates run away (same note, second mechanism).
Vck ckb 0 dc 0 pwl(0 0 10n 0 10.1n {dvdd} 10.25n {dvdd} 10.30n {dvdd} 10.35n {dvdd} 10.40n {dvdd} 10.45n {dvdd} 10.50n {dvdd} 10.55n {dvdd} 10.60n {dvdd} 10.65n {dvdd} 10.70n {dvdd} 10.75n {dvdd} 10.80n {dvdd} 10.85n {dvdd} 10.90n {dvdd} 10.95n {dvdd} 11.00n {dvdd} 35n {dvdd} 35.1n 0 50n 0) td={tclk-35n} r=0
Xckinv clk ckb dvdd 0 sg13g2_inv_1

* the blocks
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xdut inp inn clk t5 t4 t3 t2 t1 t0 itail_e itrim_e sgn avdd 0 slicer_trim
Xdum dp dn dvdd u5 u4 u3 u2 u1 u0 itail_g itrim_g sgd avdd 0 slicer_trim
XCw1 itail_e 0 cparasitic c=8f
XCw2 itail_g 0 cparasitic c=8f
XCw3 itrim_e 0 cparasitic c=8f
XCw4 itrim_g 0 cparasitic c=8f
XCw5 itr_a 0 cparasitic c=4f
XCw6 itr_b 0 cparasitic c=4f
XCw7 clk 0 cparasitic c=10f
XCw8 sgn 0 cparasitic c=3f
XCw9 sgd 0 cparasitic c=3f

* the weight DAC reference diode stands in on iref_w
XMwref iref_w iref_w 0 0 sg13_lv_nmos w=2u l=4u

* each sign's next stage is one capture flip-flop; a kit buffer stands for its D input, since
* the flip-flop's floating internal nodes stopped runs with 'timestep too small'
Xld sgn_l sgn dvdd 0 sg13g2_buf_1
Xldd sgd_l sgd dvdd 0 sg13g2_buf_1

* differential inputs around avdd/2 through 1 kohm
Bip ips 0 V = v(avdd)/2 + v(vd)/2
Bin ins 0 V = v(avdd)/2 - v(vd)/2
Rip ips inp 1k
Rin ins inn 1k
Vdum vdm 0 dc 0 pwl(0 0 {tclk+1.5u} -20m {tclk+3u} 20m {tclk+3.5u} -20m {tclk+5u} 20m)
Bdp dps 0 V = v(avdd)/2 + v(vdm)/2
Bdn dns 0 V = v(avdd)/2 - v(vdm)/2
Rdp dps dp 1k
Rdn dns dn 1k

* the second slicer holds code 31, then 33
Vu5 u5 0 pwl(0 0 {tclk+3.2u} 0 {tclk+3.2001u} {dvdd})
Vu4 u4 0 pwl(0 0 200n {dvdd} {tclk+3.2u} {dvdd} {tclk+3.2001u} 0)
Vu3 u3 0 pwl(0 0 200n {dvdd} {tclk+3.2u} {dvdd} {tclk+3.2001u} 0)
Vu2 u2 0 pwl(0 0 200n {dvdd} {tclk+3.2u} {dvdd} {tclk+3.2001u} 0)
Vu1 u1 0 pwl(0 0 200n {dvdd} {tclk+3.2u} {dvdd} {tclk+3.2001u} 0)
Vu0 u0 0 pwl(0 0 200n {dvdd})
Bpq pq 0 V = v(xdum.p) - v(xdum.q)

* search schedule through d_cosim, one start pulse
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
save vd tcode xf rl pq vdm nrs i(vbgm)
let tstop = tclk + 7.8u
tran 1n $&tstop 0 5n

* each result holds through cycles 15 and 16 of its search
let th = vector(9)
let code = vector(9)
let n = 0
while n < 9
  let t = tclk + 50n + (17*n + 16)*50n + 25n
  meas tran vdn find v(vd) at=$&t
  meas tran tcn find v(tcode) at=$&t
  let th[n] = (vdn + 5u)*1000
  let code[n] = tcn
  let n = n + 1
end
meas tran xflag max v(xf)
meas tran railed max v(rl)

* the rppd sheet resistance simulated, and ibias, at the end of the run
let rsh_sim = -1
let ibias_ua = -1
let t = tclk + 7.7u
meas tran vrs find v(nrs) at=$&t
meas tran ibg find i(vbgm) at=$&t
let rsh_sim = (vrs/10u - 70)/100
let ibias_ua = ibg*1e6

* static step: the second slicer's input where P and Q balance
let v31 = 1
let v33 = 1
let t = tclk + 1.5u
meas tran v31 find v(vdm) when v(pq)=0 td=$&t
let t = tclk + 3.5u
meas tran v33 find v(vdm) when v(pq)=0 td=$&t

let fail = 0
if xflag > 0.5
  echo "error: unknown sign or code in the search"
  let fail = 1
end
if railed > 0.5
  echo "error: a threshold search railed"
  let fail = 1
end
let order = abs(code[0] - 32) + abs(code[1]) + abs(code[2] - 63) + abs(code[3] - 31) + abs(code[4] - 33)
let order = order + abs(code[6] - code[5] - 1) + abs(code[8] - code[7] - 1)
if order > 0.1
  echo "error: the search schedule did not run as planned"
  let fail = 1
end
if v31 > 0.5 or v33 > 0.5
  echo "error: the second slicer found no balance"
  let fail = 1
end

if fail < 0.5
  let low_mv = th[1]
  let high_mv = th[2]
  let step_31_32_mv = th[0] - th[3]
  let centre_step_mv = (th[4] - th[3])/2
  let step_lo_mv = th[6] - th[5]
  let step_hi_mv = th[8] - th[7]
  let dc_step_mv = (v33 - v31)*500
  let step_ratio = centre_step_mv/dc_step_mv
  let compression = step_lo_mv/centre_step_mv
  if step_hi_mv > step_lo_mv
    let compression = step_hi_mv/centre_step_mv
  end
  let code_lo = code[5]
  let code_hi = code[7]
  echo "low_mv = $&low_mv"
  echo "high_mv = $&high_mv"
  let cover_mv = -low_mv
  if high_mv < cover_mv
    let cover_mv = high_mv
  end
  echo "cover_mv = $&cover_mv"
  echo "step_31_32_mv = $&step_31_32_mv"
  echo "centre_step_mv = $&centre_step_mv"
  echo "step_lo_mv = $&step_lo_mv"
  echo "step_hi_mv = $&step_hi_mv"
  echo "dc_step_mv = $&dc_step_mv"
  echo "step_ratio = $&step_ratio"
  echo "compression = $&compression"
  echo "code_lo = $&code_lo"
  echo "code_hi = $&code_hi"
end
echo "rsh_kit = $&rsh_kit"
echo "rsh_sim = $&rsh_sim"
echo "ibias_ua = $&ibias_ua"
echo "cap_carea = $&cap_carea_sim"

rusage time
.endc
.end
