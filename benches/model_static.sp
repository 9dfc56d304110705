NEWTAP model characterisation, static slicer threshold at every trim code and input noise
* The slicer is held in reset (clk high), where P and Q balance at the input at which the pair's
* current difference cancels the trim current, the static threshold of the code. One DC sweep of
* the input a code. Then .noise from the input to P - Q at code 32 and its balance point, with
* every device's share written out, so that the reset devices, which are off while the slicer
* integrates, can be taken out of the estimate.

.include ../spice/slicer_trim.sp
.include ../spice/trim_ref.sp
.include ../spice/bias.sp

* supplies
.csparam dvs={dvdd}
Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
.include ibias.sp

* the blocks, clock high
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xdut inp inn dvdd t5 t4 t3 t2 t1 t0 itail_e itrim_e sgn avdd 0 slicer_trim
XCw1 itail_e 0 cparasitic c=8f
XCw3 itrim_e 0 cparasitic c=8f
XCw5 itr_a 0 cparasitic c=4f
XCw6 itr_b 0 cparasitic c=4f
XCw8 sgn 0 cparasitic c=3f
Xld sgn_l sgn dvdd 0 sg13g2_buf_1

* the other outputs into their next stages' input devices
.include model_loads.sp

* differential input around avdd/2 through 1 kohm
Vvd vd 0 dc 0 ac 1
Bip ips 0 V = v(avdd)/2 + v(vd)/2
Bin ins 0 V = v(avdd)/2 - v(vd)/2
Rip ips inp 1k
Rin ins inn 1k

* trim code through kit buffers
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xb5 t5 c5 dvdd 0 sg13g2_buf_1
Xb4 t4 c4 dvdd 0 sg13g2_buf_1
Xb3 t3 c3 dvdd 0 sg13g2_buf_1
Xb2 t2 c2 dvdd 0 sg13g2_buf_1
Xb1 t1 c1 dvdd 0 sg13g2_buf_1
Xb0 t0 c0 dvdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set numdgt=8
save vd xdut.p xdut.q

let th = vector(64)
let found = vector(64)
let c = 0
while c < 64
  let bits = c
  let b5 = floor(bits/32)
  let bits = bits - 32*b5
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  alter vc5 dc = b5*dvs
  alter vc4 dc = b4*dvs
  alter vc3 dc = b3*dvs
  alter vc2 dc = b2*dvs
  alter vc1 dc = b1*dvs
  alter vc0 dc = b0*dvs

  * 1 mV points over +-100 mV; P - Q is smooth, so the crossing interpolates to a few uV
  dc vvd -0.1 0.1 1m
  let pq = v(xdut.p) - v(xdut.q)
  let vth = 1
  meas dc vth find v(vd) when pq=0
  let th[c] = vth
  echo "static $&c $&vth"
  destroy all
  let c = c + 1
end

* a code that found no balance keeps vth = 1 V, outside the sweep
let missing = 0
let c = 0
while c < 64
  if abs(th[c]) > 0.2
    let missing = missing + 1
  end
  let c = c + 1
end
echo "static_missing = $&missing"

* noise at code 32, at its balance point
alter vc5 dc = dvs
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
let v32 = th[32]
alter vvd dc = v32
delete all
noise v(xdut.p, xdut.q) vvd dec 10 1e5 1e10 1
setplot noise1
set filetype=ascii
write model_noise.raw
setplot const
.endc
.end
