NEWTAP whole circuit, adaptation ramps in fast mode
* Supply ramp and 6 us of start-up with the clock held in reset, reset (20 cycles), quadrature
* lock (60), in-phase (80), anti-phase (150).
* e and g are 20 mV peak at 1.9 MHz through 1 kohm, with +10 mV and -10 mV offsets.

.include spice/newtap_analog.sp

.param fif=1.9e6 amp=10m off_e=5m off_g=-5m vcm={vdd/2}
.param tclk=6u trst={tclk+750n} tin={tclk+4u} tanti={tclk+8u}

* supplies, ramped; the tap load and ibias hang on avdd, so their current counts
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

* error and gradient, single-ended halves of a differential sine through 1 kohm
* g is in quadrature with e, then in phase, then in anti-phase
Bep eps 0 V = vcm + off_e + amp*sin(2*pi*fif*time)
Ben ens 0 V = vcm - off_e - amp*sin(2*pi*fif*time)
Bgp gps 0 V = vcm + off_g + amp*(time < tin ? cos(2*pi*fif*time) : (time < tanti ? sin(2*pi*fif*time) : -sin(2*pi*fif*time)))
Bgn gns 0 V = vcm - off_g - amp*(time < tin ? cos(2*pi*fif*time) : (time < tanti ? sin(2*pi*fif*time) : -sin(2*pi*fif*time)))
Rep eps ep 1k
Ren ens en 1k
Rgp gps gp 1k
Rgn gns gn 1k

* control pins
Vrst rstn_s 0 PWL(0 0 {trst} 0 {trst+100p} {dvdd})
Ven en_s 0 PWL(0 0 {trst} 0 {trst+100p} {dvdd})
Vspd speed_s 0 0

* the IP
Xip ep en gp gn clk ibias
+ te5 te4 te3 te2 te1 te0 tg5 tg4 tg3 tg2 tg1 tg0
+ sgn_e sgn_g iwp iwn avdd 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26
+ t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76
+ t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100
+ t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120
+ t121 t122 t123 t124 t125 t126
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21
+ tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32 tb33 tb34 tb35 tb36 tb37 tb38 tb39 tb40 tb41
+ tb42 tb43 tb44 tb45 tb46 tb47 tb48 tb49 tb50 tb51 tb52 tb53 tb54 tb55 tb56 tb57 tb58 tb59 tb60 tb61
+ tb62 tb63 tb64 tb65 tb66 tb67 tb68 tb69 tb70 tb71 tb72 tb73 tb74 tb75 tb76 tb77 tb78 tb79 tb80 tb81
+ tb82 tb83 tb84 tb85 tb86 tb87 tb88 tb89 tb90 tb91 tb92 tb93 tb94 tb95 tb96 tb97 tb98 tb99 tb100
+ tb101 tb102 tb103 tb104 tb105 tb106 tb107 tb108 tb109 tb110 tb111 tb112 tb113 tb114 tb115 tb116
+ tb117 tb118 tb119 tb120 tb121 tb122 tb123 tb124 tb125 tb126
+ newtap_analog

* tap load: the filter tap's input mirror, a diode-connected PMOS per output
Vmp avdd loadp 0
Vmn avdd loadn 0
XMlp iwp iwp loadp loadp sg13_lv_pmos w=8u l=1u
XMln iwn iwn loadn loadn sg13_lv_pmos w=8u l=1u

* each sign's next stage is one capture flip-flop; a kit buffer stands for its D input,
* since the flip-flop's floating internal nodes can stop a run with 'timestep too small'
Xlde sgn_e_l sgn_e dvdd 0 sg13g2_buf_1
Xldg sgn_g_l sgn_g dvdd 0 sg13g2_buf_1

* logic through d_cosim
.model lgc d_cosim simulation="ivlng" delay=20p sim_args=["$ROOT/build/cosim/newtap_cosim.vvp"]
.model clk_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p)
.model sgn_in adc_bridge(in_low={0.3*dvdd} in_high={0.7*dvdd} rise_delay=1p fall_delay=1p)
.model lgc_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
Abin [clk rstn_s en_s speed_s] [dclk drst den dspd] clk_in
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
Abo [dxf de5 de4 de3 de2 de1 de0 dg5 dg4 dg3 dg2 dg1 dg0 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [xf ae5 ae4 ae3 ae2 ae1 ae0 ag5 ag4 ag3 ag2 ag1 ag0 aw6 aw5 aw4 aw3 aw2 aw1 aw0] lgc_out
Abt0 [dth0 dthn0] [t0 tb0] lgc_out
Abt1 [dth1 dthn1] [t1 tb1] lgc_out
Abt2 [dth2 dthn2] [t2 tb2] lgc_out
Abt3 [dth3 dthn3] [t3 tb3] lgc_out
Abt4 [dth4 dthn4] [t4 tb4] lgc_out
Abt5 [dth5 dthn5] [t5 tb5] lgc_out
Abt6 [dth6 dthn6] [t6 tb6] lgc_out
Abt7 [dth7 dthn7] [t7 tb7] lgc_out
Abt8 [dth8 dthn8] [t8 tb8] lgc_out
Abt9 [dth9 dthn9] [t9 tb9] lgc_out
Abt10 [dth10 dthn10] [t10 tb10] lgc_out
Abt11 [dth11 dthn11] [t11 tb11] lgc_out
Abt12 [dth12 dthn12] [t12 tb12] lgc_out
Abt13 [dth13 dthn13] [t13 tb13] lgc_out
Abt14 [dth14 dthn14] [t14 tb14] lgc_out
Abt15 [dth15 dthn15] [t15 tb15] lgc_out
Abt16 [dth16 dthn16] [t16 tb16] lgc_out
Abt17 [dth17 dthn17] [t17 tb17] lgc_out
Abt18 [dth18 dthn18] [t18 tb18] lgc_out
Abt19 [dth19 dthn19] [t19 tb19] lgc_out
Abt20 [dth20 dthn20] [t20 tb20] lgc_out
Abt21 [dth21 dthn21] [t21 tb21] lgc_out
Abt22 [dth22 dthn22] [t22 tb22] lgc_out
Abt23 [dth23 dthn23] [t23 tb23] lgc_out
Abt24 [dth24 dthn24] [t24 tb24] lgc_out
Abt25 [dth25 dthn25] [t25 tb25] lgc_out
Abt26 [dth26 dthn26] [t26 tb26] lgc_out
Abt27 [dth27 dthn27] [t27 tb27] lgc_out
Abt28 [dth28 dthn28] [t28 tb28] lgc_out
Abt29 [dth29 dthn29] [t29 tb29] lgc_out
Abt30 [dth30 dthn30] [t30 tb30] lgc_out
Abt31 [dth31 dthn31] [t31 tb31] lgc_out
Abt32 [dth32 dthn32] [t32 tb32] lgc_out
Abt33 [dth33 dthn33] [t33 tb33] lgc_out
Abt34 [dth34 dthn34] [t34 tb34] lgc_out
Abt35 [dth35 dthn35] [t35 tb35] lgc_out
Abt36 [dth36 dthn36] [t36 tb36] lgc_out
Abt37 [dth37 dthn37] [t37 tb37] lgc_out
Abt38 [dth38 dthn38] [t38 tb38] lgc_out
Abt39 [dth39 dthn39] [t39 tb39] lgc_out
Abt40 [dth40 dthn40] [t40 tb40] lgc_out
Abt41 [dth41 dthn41] [t41 tb41] lgc_out
Abt42 [dth42 dthn42] [t42 tb42] lgc_out
Abt43 [dth43 dthn43] [t43 tb43] lgc_out
Abt44 [dth44 dthn44] [t44 tb44] lgc_out
Abt45 [dth45 dthn45] [t45 tb45] lgc_out
Abt46 [dth46 dthn46] [t46 tb46] lgc_out
Abt47 [dth47 dthn47] [t47 tb47] lgc_out
Abt48 [dth48 dthn48] [t48 tb48] lgc_out
Abt49 [dth49 dthn49] [t49 tb49] lgc_out
Abt50 [dth50 dthn50] [t50 tb50] lgc_out
Abt51 [dth51 dthn51] [t51 tb51] lgc_out
Abt52 [dth52 dthn52] [t52 tb52] lgc_out
Abt53 [dth53 dthn53] [t53 tb53] lgc_out
Abt54 [dth54 dthn54] [t54 tb54] lgc_out
Abt55 [dth55 dthn55] [t55 tb55] lgc_out
Abt56 [dth56 dthn56] [t56 tb56] lgc_out
Abt57 [dth57 dthn57] [t57 tb57] lgc_out
Abt58 [dth58 dthn58] [t58 tb58] lgc_out
Abt59 [dth59 dthn59] [t59 tb59] lgc_out
Abt60 [dth60 dthn60] [t60 tb60] lgc_out
Abt61 [dth61 dthn61] [t61 tb61] lgc_out
Abt62 [dth62 dthn62] [t62 tb62] lgc_out
Abt63 [dth63 dthn63] [t63 tb63] lgc_out
Abt64 [dth64 dthn64] [t64 tb64] lgc_out
Abt65 [dth65 dthn65] [t65 tb65] lgc_out
Abt66 [dth66 dthn66] [t66 tb66] lgc_out
Abt67 [dth67 dthn67] [t67 tb67] lgc_out
Abt68 [dth68 dthn68] [t68 tb68] lgc_out
Abt69 [dth69 dthn69] [t69 tb69] lgc_out
Abt70 [dth70 dthn70] [t70 tb70] lgc_out
Abt71 [dth71 dthn71] [t71 tb71] lgc_out
Abt72 [dth72 dthn72] [t72 tb72] lgc_out
Abt73 [dth73 dthn73] [t73 tb73] lgc_out
Abt74 [dth74 dthn74] [t74 tb74] lgc_out
Abt75 [dth75 dthn75] [t75 tb75] lgc_out
Abt76 [dth76 dthn76] [t76 tb76] lgc_out
Abt77 [dth77 dthn77] [t77 tb77] lgc_out
Abt78 [dth78 dthn78] [t78 tb78] lgc_out
Abt79 [dth79 dthn79] [t79 tb79] lgc_out
Abt80 [dth80 dthn80] [t80 tb80] lgc_out
Abt81 [dth81 dthn81] [t81 tb81] lgc_out
Abt82 [dth82 dthn82] [t82 tb82] lgc_out
Abt83 [dth83 dthn83] [t83 tb83] lgc_out
Abt84 [dth84 dthn84] [t84 tb84] lgc_out
Abt85 [dth85 dthn85] [t85 tb85] lgc_out
Abt86 [dth86 dthn86] [t86 tb86] lgc_out
Abt87 [dth87 dthn87] [t87 tb87] lgc_out
Abt88 [dth88 dthn88] [t88 tb88] lgc_out
Abt89 [dth89 dthn89] [t89 tb89] lgc_out
Abt90 [dth90 dthn90] [t90 tb90] lgc_out
Abt91 [dth91 dthn91] [t91 tb91] lgc_out
Abt92 [dth92 dthn92] [t92 tb92] lgc_out
Abt93 [dth93 dthn93] [t93 tb93] lgc_out
Abt94 [dth94 dthn94] [t94 tb94] lgc_out
Abt95 [dth95 dthn95] [t95 tb95] lgc_out
Abt96 [dth96 dthn96] [t96 tb96] lgc_out
Abt97 [dth97 dthn97] [t97 tb97] lgc_out
Abt98 [dth98 dthn98] [t98 tb98] lgc_out
Abt99 [dth99 dthn99] [t99 tb99] lgc_out
Abt100 [dth100 dthn100] [t100 tb100] lgc_out
Abt101 [dth101 dthn101] [t101 tb101] lgc_out
Abt102 [dth102 dthn102] [t102 tb102] lgc_out
Abt103 [dth103 dthn103] [t103 tb103] lgc_out
Abt104 [dth104 dthn104] [t104 tb104] lgc_out
Abt105 [dth105 dthn105] [t105 tb105] lgc_out
Abt106 [dth106 dthn106] [t106 tb106] lgc_out
Abt107 [dth107 dthn107] [t107 tb107] lgc_out
Abt108 [dth108 dthn108] [t108 tb108] lgc_out
Abt109 [dth109 dthn109] [t109 tb109] lgc_out
Abt110 [dth110 dthn110] [t110 tb110] lgc_out
Abt111 [dth111 dthn111] [t111 tb111] lgc_out
Abt112 [dth112 dthn112] [t112 tb112] lgc_out
Abt113 [dth113 dthn113] [t113 tb113] lgc_out
Abt114 [dth114 dthn114] [t114 tb114] lgc_out
Abt115 [dth115 dthn115] [t115 tb115] lgc_out
Abt116 [dth116 dthn116] [t116 tb116] lgc_out
Abt117 [dth117 dthn117] [t117 tb117] lgc_out
Abt118 [dth118 dthn118] [t118 tb118] lgc_out
Abt119 [dth119 dthn119] [t119 tb119] lgc_out
Abt120 [dth120 dthn120] [t120 tb120] lgc_out
Abt121 [dth121 dthn121] [t121 tb121] lgc_out
Abt122 [dth122 dthn122] [t122 tb122] lgc_out
Abt123 [dth123 dthn123] [t123 tb123] lgc_out
Abt124 [dth124 dthn124] [t124 tb124] lgc_out
Abt125 [dth125 dthn125] [t125 tb125] lgc_out
Abt126 [dth126 dthn126] [t126 tb126] lgc_out

* trim codes into the slicers through kit buffers
Xbe5 te5 ae5 dvdd 0 sg13g2_buf_1
Xbe4 te4 ae4 dvdd 0 sg13g2_buf_1
Xbe3 te3 ae3 dvdd 0 sg13g2_buf_1
Xbe2 te2 ae2 dvdd 0 sg13g2_buf_1
Xbe1 te1 ae1 dvdd 0 sg13g2_buf_1
Xbe0 te0 ae0 dvdd 0 sg13g2_buf_1
Xbg5 tg5 ag5 dvdd 0 sg13g2_buf_1
Xbg4 tg4 ag4 dvdd 0 sg13g2_buf_1
Xbg3 tg3 ag3 dvdd 0 sg13g2_buf_1
Xbg2 tg2 ag2 dvdd 0 sg13g2_buf_1
Xbg1 tg1 ag1 dvdd 0 sg13g2_buf_1
Xbg0 tg0 ag0 dvdd 0 sg13g2_buf_1

* codes as voltages for the record, 10 mV a code
Bwc wcode 0 V = 0.01*(64*v(aw6)+32*v(aw5)+16*v(aw4)+8*v(aw3)+4*v(aw2)+2*v(aw1)+v(aw0))/dvdd
Bec ecode 0 V = 0.01*(32*v(ae5)+16*v(ae4)+8*v(ae3)+4*v(ae2)+2*v(ae1)+v(ae0))/dvdd
Bgc gcode 0 V = 0.01*(32*v(ag5)+16*v(ag4)+8*v(ag3)+4*v(ag2)+2*v(ag1)+v(ag0))/dvdd

.option method=gear
.control
set num_threads=1
save wcode ecode gcode xf avdd vdd#branch vmp#branch
tran 1n 21.5u
meas tran xflag max v(xf)
meas tran ifs avg i(vmp) from=13.75u to=14u
meas tran iavdd avg i(vdd) from=7u to=21.5u
meas tran vddv find v(avdd) at=21.4u
if xflag > 0.5
  echo "error: unknown sign or code in the logic"
else
  let full_scale = ifs*1e6
  let avdd_uw = -iavdd*vddv*1e6
  echo "full_scale_ua = $&full_scale"
  echo "avdd_uw = $&avdd_uw"
end
linearize wcode ecode gcode
wrdata codes.txt wcode ecode gcode
rusage time
.endc
.end
