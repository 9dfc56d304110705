NEWTAP model characterisation, fast-mode settling of the error loop alone from code 0
* The settle bench's sequence for the error slicer, which the model repeats; the gradient
* slicer's outputs load their next stages' input devices, and its sign input to the logic is held.
* Supply ramp and 6 us of start-up with the clock held in reset, reset (20 cycles), push e to code 0 and g to code 63 with -100 mV and +100 mV DC
* (40 cycles), then 20 mV peak sines at 1.9 MHz with +10 mV on e and -10 mV on g (310 cycles).

.include spice/slicer_trim.sp
.include spice/trim_ref.sp
.include spice/bias.sp

.param fif=1.9e6 amp=10m vcm={vdd/2} tclk=6u tpush={tclk+3u}
.param push_e=-50m push_g=50m off_e=5m off_g=-5m

* supplies, ramped
Vdd avdd 0 PWL(0 0 200n {vdd})
Vdvdd dvdd 0 PWL(0 0 200n {dvdd})
.include ibias.sp

* clock: 100 ps edges through a kit inverter, held high (slicers in reset) until tclk, then
* rising edges at tclk + k*50 ns
* A repeated PWL rather than a PULSE: a PULSE starts each period with the rising edge, and a time
* point that lands a rounding step short of that corner leaves the edge without the breakpoint at
* its end, so one step of about 0.4 ns takes the whole edge and the Newton iteration of the slicer
* diverges (failure note "Offset run stopped at ff_85C_1v32"). Here every edge is an inner corner.
* The flat corners every 50 ps from 0.25 to 1.0 ns after ckb rises are breakpoints only (the level
* stays dvdd): they keep the time steps short where the latch starts to regenerate, since a step
* of tens of ps there let the slicer's Newton iterates run away (same note, second mechanism).
Vck ckb 0 dc 0 pwl(0 0 10n 0 10.1n {dvdd} 10.25n {dvdd} 10.30n {dvdd} 10.35n {dvdd} 10.40n {dvdd} 10.45n {dvdd} 10.50n {dvdd} 10.55n {dvdd} 10.60n {dvdd} 10.65n {dvdd} 10.70n {dvdd} 10.75n {dvdd} 10.80n {dvdd} 10.85n {dvdd} 10.90n {dvdd} 10.95n {dvdd} 11.00n {dvdd} 35n {dvdd} 35.1n 0 50n 0) td={tclk-35n} r=0
Xckinv clk ckb dvdd 0 sg13g2_inv_1

* DC push, then the sines, single-ended halves through 1 kohm
Bep eps 0 V = vcm + (time < tpush ? push_e : off_e + amp*sin(2*pi*fif*(time-tpush)))
Ben ens 0 V = vcm - (time < tpush ? push_e : off_e + amp*sin(2*pi*fif*(time-tpush)))
Rep eps ep 1k
Ren ens en 1k

* control pins
Vrst rstn_s 0 PWL(0 0 {tclk+750n} 0 {tclk+750.1n} {dvdd})
Ven en_s 0 PWL(0 0 {tclk+750n} 0 {tclk+750.1n} {dvdd})
Vspd speed_s 0 0

* the blocks of the IP that the loops use
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias
Xtref itr_a itr_b itrim_e itrim_g avdd 0 trim_ref
Xse ep en clk te5 te4 te3 te2 te1 te0 itail_e itrim_e sgn_e avdd 0 slicer_trim
XCw1 itail_e 0 cparasitic c=8f
XCw3 itrim_e 0 cparasitic c=8f
XCw8 clk 0 cparasitic c=10f

* the other outputs into their next stages' input devices
.include model_loads.sp

* the sign's next stage is one capture flip-flop; a kit buffer stands for its D input,
* since the flip-flop's floating internal nodes can stop a run with 'timestep too small'
Xlde sgn_e_l sgn_e dvdd 0 sg13g2_buf_1

* logic through d_cosim
.model lgc d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/cosim/newtap_cosim.vvp"]
.model clk_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model sgn_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=1p fall_delay=1p)
.model lgc_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
Abin [clk rstn_s en_s speed_s] [dclk drst den dspd] clk_in
Vsgg sgn_g 0 0
Absg [sgn_e sgn_g] [dsge dsgg] sgn_in
Alg [dclk drst den dspd dsge dsgg]
+ [dxf de5 de4 de3 de2 de1 de0 dg5 dg4 dg3 dg2 dg1 dg0 dw6 dw5 dw4 dw3 dw2 dw1 dw0
+ dth126 dth125 dth124 dth123 dth122 dth121 dth120 dth119 dth118 dth117 dth116 dth115 dth114 dth113
+ dth112 dth111 dth110 dth109 dth108 dth107 dth106 dth105 dth104 dth103 dth102 dth101 dth100 dth99
+ dth98 dth97 dth96 dth95 dth94 dth93 dth92 dth91 dth90 dth89 dth88 dth87 dth86 dth85 dth84 dth83
+ dth82 dth81 dth80 dth79 dth78 dth77 dth76 dth75 dth74 dth73 dth72 dth71 dth70 dth69 dth68 dth67
+ dth66 dth65 dth64 dth63 dth62 dth61 dth60 dth59 dth58 dth57 dth56 dth55 dth54 dth53 dth52 dth51
+ dth50 dth49 dth48 dth47 dth46 dth45 dth44 dth43 dth42 dth41 dth40 dth39 dth38 dth37 dth36 dth35
+ dth34 dth33 dth32 dth31 dth30 dth29 dth28 dth27 dth26 dth25 dth24 dth23 dth22 dth21 dth20 dth19
+ dth18 dth17 dth16 dth15 dth14 dth13 dth12 dth11 dth10 dth9 dth8 dth7 dth6 dth5 dth4 dth3 dth2 dth1
+ dth0
+ dthn126 dthn125 dthn124 dthn123 dthn122 dthn121 dthn120 dthn119 dthn118 dthn117 dthn116 dthn115
+ dthn114 dthn113 dthn112 dthn111 dthn110 dthn109 dthn108 dthn107 dthn106 dthn105 dthn104 dthn103
+ dthn102 dthn101 dthn100 dthn99 dthn98 dthn97 dthn96 dthn95 dthn94 dthn93 dthn92 dthn91 dthn90 dthn89
+ dthn88 dthn87 dthn86 dthn85 dthn84 dthn83 dthn82 dthn81 dthn80 dthn79 dthn78 dthn77 dthn76 dthn75
+ dthn74 dthn73 dthn72 dthn71 dthn70 dthn69 dthn68 dthn67 dthn66 dthn65 dthn64 dthn63 dthn62 dthn61
+ dthn60 dthn59 dthn58 dthn57 dthn56 dthn55 dthn54 dthn53 dthn52 dthn51 dthn50 dthn49 dthn48 dthn47
+ dthn46 dthn45 dthn44 dthn43 dthn42 dthn41 dthn40 dthn39 dthn38 dthn37 dthn36 dthn35 dthn34 dthn33
+ dthn32 dthn31 dthn30 dthn29 dthn28 dthn27 dthn26 dthn25 dthn24 dthn23 dthn22 dthn21 dthn20 dthn19
+ dthn18 dthn17 dthn16 dthn15 dthn14 dthn13 dthn12 dthn11 dthn10 dthn9 dthn8 dthn7 dthn6 dthn5 dthn4
+ dthn3 dthn2 dthn1 dthn0
+ ] lgc
Abo [dxf de5 de4 de3 de2 de1 de0 dg5 dg4 dg3 dg2 dg1 dg0]
+ [xf ae5 ae4 ae3 ae2 ae1 ae0 ag5 ag4 ag3 ag2 ag1 ag0] lgc_out

* trim codes into the slicers through kit buffers
Xbe5 te5 ae5 dvdd 0 sg13g2_buf_1
Xbe4 te4 ae4 dvdd 0 sg13g2_buf_1
Xbe3 te3 ae3 dvdd 0 sg13g2_buf_1
Xbe2 te2 ae2 dvdd 0 sg13g2_buf_1
Xbe1 te1 ae1 dvdd 0 sg13g2_buf_1
Xbe0 te0 ae0 dvdd 0 sg13g2_buf_1

* codes as voltages for the record, 10 mV a code
Bec ecode 0 V = 0.01*(32*v(ae5)+16*v(ae4)+8*v(ae3)+4*v(ae2)+2*v(ae1)+v(ae0))/dvdd

.option method=gear reltol=1e-4
.control
set num_threads=1
save ecode xf
tran 1n 24.5u
meas tran xflag max v(xf)
meas tran pushe find v(ecode) at=8.98u
if xflag > 0.5
  echo "error: unknown sign or code in the logic"
else
  let push_e_code = pushe*100
  echo "push_e_code = $&push_e_code"
end
linearize ecode
wrdata model_codes.txt ecode
rusage time
.endc
.end
