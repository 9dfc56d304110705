NEWTAP offset loop, residual slicer offset after a lock on a DC level
* Supply ramp, 15 us for the trim reference to settle with the clock held in reset (the reset time
* after power-up of the port table), reset, a threshold
* search at code 32, then lock in fast mode, then in slow mode until the code toggles between two
* adjacent codes, hold, search the held threshold, search again one code towards the input, and
* stop the clock.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

* input DC level; rows set -10 mV and +-34 mV with at
.param level=10m

* The deck starts the search at code 32 (13 decisions over +-40.96 mV) and the lock at cycle 18.
* The bench logic runs the rest and is done by cycle 350 however long the lock takes, since it
* gives the lock at most 300 cycles and reports one that has not toggled by then. The run stops
* when it is done.
.param tclk=15u tcyc=50n nwide=13 ncycles=356
.csparam tclk={tclk}
.csparam nwide={nwide}
.csparam half={dvdd/2}
.csparam ncycles={ncycles}
.csparam level={level}

* supplies, ramped
Vdd avdd 0 dc {vdd} pwl(0 0 200n {vdd})
Vdvdd dvdd 0 dc {dvdd} pwl(0 0 200n {dvdd})
.include ibias.sp

* clock: held in reset until tclk, rising edge k at tclk + k*50 ns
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
XCw1 itail_e 0 cparasitic c=8f
XCw2 itail_g 0 cparasitic c=8f
XCw3 itrim_e 0 cparasitic c=8f
XCw4 itrim_g 0 cparasitic c=8f
XCw5 itr_a 0 cparasitic c=4f
XCw6 itr_b 0 cparasitic c=4f
XCw7 clk 0 cparasitic c=10f
XCw8 sgn 0 cparasitic c=3f

* the other slicer's bias inputs: its tail diode, and the reference stack of its trim DAC with
* the gate area of the 65 units it drives
XMtg itail_g itail_g 0 0 sg13_lv_nmos w=40u l=2u ng=4
XMcg itrim_g itrim_g nrg 0 sg13_lv_nmos w=8u l=0.5u ng=2
XMrg nrg nrg 0 0 sg13_lv_nmos w=0.5u l=40u m=16
XMug 0 nrg 0 0 sg13_lv_nmos w=0.5u l=40u m=65

* the weight DAC reference diode stands in on iref_w
XMwref iref_w iref_w 0 0 sg13_lv_nmos w=2u l=4u

* the sign's next stage is one capture flip-flop; a kit buffer stands for its D input, since
* the flip-flop's floating internal nodes stopped runs with 'timestep too small'
Xld sgn_l sgn dvdd 0 sg13g2_buf_1

* input: the lock level, or the search voltage while a search is busy, through 1 kohm
Vlev vlev 0 dc 0 pwl(0 0 {tclk+18.2*tcyc} 0 {tclk+18.3*tcyc} {level})
Bsel vin 0 V = v(vlev) + (v(vd) - v(vlev))*v(by)/dvdd
Bip ips 0 V = v(avdd)/2 + v(vin)/2
Bin ins 0 V = v(avdd)/2 - v(vin)/2
Rip ips inp 1k
Rin ins inn 1k

* control: reset, the search at code 32, and the start of the lock
Vrst rst_s 0 dc 0 pwl(0 0 {tclk+1.2*tcyc} 0 {tclk+1.3*tcyc} {dvdd})
Vst st_s 0 dc 0 pwl(0 0 {tclk+4.4*tcyc} 0 {tclk+4.5*tcyc} {dvdd} {tclk+5.4*tcyc} {dvdd} {tclk+5.5*tcyc} 0)
Vgo go_s 0 dc 0 pwl(0 0 {tclk+18.4*tcyc} 0 {tclk+18.5*tcyc} {dvdd})

* logic and search through d_cosim
.model lgc d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/cosim/offset_cosim.vvp"]
.model clk_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model sgn_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=1p fall_delay=1p)
.model lgc_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
Abin [clk rst_s st_s go_s] [dclk drst dst dgo] clk_in
Absg [sgn] [dsgn] sgn_in
Alg [dclk drst dst dgo dsgn]
+ [dfin dbm dhd dnr dun dsl dxf drl dby dt5 dt4 dt3 dt2 dt1 dt0
+ dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] lgc
Abo [dfin dbm dhd dnr dun dsl dxf drl dby dt5 dt4 dt3 dt2 dt1 dt0
+ dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [fin bm hd nr un sl xf rl by at5 at4 at3 at2 at1 at0
+ ac14 ac13 ac12 ac11 ac10 ac9 ac8 ac7 ac6 ac5 ac4 ac3 ac2 ac1 ac0] lgc_out

* trim code into the slicer through kit buffers
Xb5 t5 at5 dvdd 0 sg13g2_buf_1
Xb4 t4 at4 dvdd 0 sg13g2_buf_1
Xb3 t3 at3 dvdd 0 sg13g2_buf_1
Xb2 t2 at2 dvdd 0 sg13g2_buf_1
Xb1 t1 at1 dvdd 0 sg13g2_buf_1
Xb0 t0 at0 dvdd 0 sg13g2_buf_1

* search code to voltage, vd = centre + (code - 16384) * 10 uV, centre 0 or the level
Bvd vd 0 V = level*v(nr)/dvdd + 10u*(16384*v(ac14) + 8192*v(ac13) + 4096*v(ac12) + 2048*v(ac11) + 1024*v(ac10)
+ + 512*v(ac9) + 256*v(ac8) + 128*v(ac7) + 64*v(ac6) + 32*v(ac5) + 16*v(ac4) + 8*v(ac3)
+ + 4*v(ac2) + 2*v(ac1) + v(ac0))/dvdd - 163.84m
Btc tcode 0 V = (32*v(at5) + 16*v(at4) + 8*v(at3) + 4*v(at2) + 2*v(at1) + v(at0))/dvdd

.option method=gear reltol=1e-4 rshunt=1e12 cshunt=1e-17
.control
set num_threads=1
save vd tcode xf rl un hd bm fin
let tstop = tclk + ncycles*50n
* fin is timed at 0.5 V, where the run stops
stop when v(fin) > 0.5
tran 1n $&tstop 0 5n

* the held search runs while hd is high and the bumped one from bm until fin; a result stands
* from the edge before the one that ends its window
meas tran held_on when v(hd)=half rise=1
meas tran held_off when v(hd)=half fall=1
meas tran bumped_on when v(bm)=half rise=1
meas tran finished when v(fin)=0.5 rise=1
let t_on = vector(3)
let t_off = vector(3)
let t_on[0] = tclk + 5*50n
let t_off[0] = tclk + (5 + nwide + 1)*50n
let t_on[1] = held_on
let t_off[1] = held_off
let t_on[2] = bumped_on
let t_off[2] = finished
let th = vector(3)
let tc0 = vector(3)
let tc1 = vector(3)
let n = 0
while n < 3
  let t = t_off[n] - 25n
  meas tran vdn find v(vd) at=$&t
  let th[n] = (vdn + 5u)*1000
  meas tran tcb find v(tcode) at=$&t
  let tc1[n] = tcb
  let t = t_on[n] + 25n
  meas tran tca find v(tcode) at=$&t
  let tc0[n] = tca
  let n = n + 1
end
meas tran xflag max v(xf)
meas tran railed max v(rl)
meas tran untoggled max v(un)

* code once a cycle from the start of the lock to the hold; the last 14 cycles must hold two
* adjacent codes and change between them at least twice
let hold_cycle = floor((held_on - tclk)/50n)
let codes = vector(hold_cycle - 17)
let k = 18
while k <= hold_cycle
  let t = tclk + (k + 0.5)*50n
  meas tran tck find v(tcode) at=$&t
  let codes[k - 18] = tck
  let k = k + 1
end
let lo = 99
let hi = -1
let changes = 0
let k = hold_cycle - 31
while k <= hold_cycle - 18
  if codes[k] < lo
    let lo = codes[k]
  end
  if codes[k] > hi
    let hi = codes[k]
  end
  if abs(codes[k] - codes[k - 1]) > 0.5
    let changes = changes + 1
  end
  let k = k + 1
end
echo "lock codes from cycle 18 to the hold at cycle $&hold_cycle: $&codes"

let fail = 0
if xflag > 0.5
  echo "error: unknown sign or code in the logic"
  let fail = 1
end
if railed > 0.5
  echo "error: a threshold search railed, at code 32 beyond +-40.96 mV or after the lock beyond +-10.24 mV of the level"
  let fail = 1
end
* the lock ends toggling between two adjacent codes, one of which is held
let held = tc0[1]
if (untoggled > 0.5) or (abs(hi - lo - 1) > 0.1) or (changes < 1.5) or ((abs(held - lo) > 0.1) and (abs(held - hi) > 0.1))
  echo "error: the lock did not end toggling between two adjacent codes (codes $&lo to $&hi, $&changes changes, held $&held)"
  let fail = 1
end
* the code holds through each search, and the bump moves one code towards the input
let dir = 1
if th[1] > 1000*level
  let dir = -1
end
let moved = abs(tc0[0] - 32) + abs(tc1[0] - 32) + abs(tc1[1] - tc0[1]) + abs(tc1[2] - tc0[2])
let b1 = tc0[2] - tc0[1] - dir
if tc0[1] + dir > 63.5
  let b1 = tc0[2] - 63
end
if tc0[1] + dir < -0.5
  let b1 = tc0[2]
end
let moved = moved + abs(b1)
if moved > 0.1
  echo "error: the trim code moved during a search, or the bump went the wrong way"
  let fail = 1
end

if fail < 0.5
  let before_mv = th[0]
  let residual_signed_mv = th[1] - 1000*level
  let residual_mv = abs(residual_signed_mv)
  let held_code = tc0[1]
  let held_step_mv = dir*(th[2] - th[1])
  echo "before_mv = $&before_mv"
  echo "residual_mv = $&residual_mv"
  echo "residual_signed_mv = $&residual_signed_mv"
  echo "held_code = $&held_code"
  echo "bump_dir = $&dir"
  echo "held_step_mv = $&held_step_mv"
end

* accepted time points by phase, and in the lock by part of the cycle
let phase = (time - tclk)/50n
let cycle = phase - floor(phase)
let lock = (phase ge 18) and (phase lt hold_cycle)
let npts = length(time)
let nstart = npts*mean(phase lt 0)
let nbefore = npts*mean((phase ge 0) and (phase lt 18))
let nlock = npts*mean(lock)
let nsearch = npts*mean(phase ge hold_cycle)
let nfall = npts*mean(lock and (cycle ge 0.5) and (cycle lt 0.54))
let nrise = npts*mean(lock and (cycle lt 0.04))
let done_cycle = (finished - tclk)/50n
echo "time points: $&npts in all to cycle $&done_cycle, start-up $&nstart, search at code 32 $&nbefore, lock $&nlock, hold and searches $&nsearch"
echo "time points of the lock: 2 ns after the falling edges $&nfall, 2 ns after the rising edges $&nrise"
rusage time
.endc
.end
