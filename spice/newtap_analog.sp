* NEWTAP analog top: two trimmed slicers, trim reference, bias tree and weight DAC
* Decks include this file; it is never listed as a cell, so its children keep their own views.

.include slicer_trim.sp
.include trim_ref.sp
.include bias.sp
.include weight_dac.sp

.subckt newtap_analog ep en gp gn clk ibias
+ te5 te4 te3 te2 te1 te0 tg5 tg4 tg3 tg2 tg1 tg0
+ sgn_e sgn_g iwp iwn avdd avss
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

* bias and trim reference
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd avss bias
Xtref itr_a itr_b itrim_e itrim_g avdd avss trim_ref

* error and gradient slicers
Xse ep en clk te5 te4 te3 te2 te1 te0 itail_e itrim_e sgn_e avdd avss slicer_trim
Xsg gp gn clk tg5 tg4 tg3 tg2 tg1 tg0 itail_g itrim_g sgn_g avdd avss slicer_trim

* weight DAC
Xwdac iwp iwn iref_w avdd avss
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
+ weight_dac

* estimated wire loads between the blocks
XCw1 itail_e avss cparasitic c=8f
XCw2 itail_g avss cparasitic c=8f
XCw3 itrim_e avss cparasitic c=8f
XCw4 itrim_g avss cparasitic c=8f
XCw5 itr_a avss cparasitic c=4f
XCw6 itr_b avss cparasitic c=4f
XCw7 iref_w avss cparasitic c=15f
XCw8 clk avss cparasitic c=10f
XCw9 sgn_e avss cparasitic c=3f
XCw10 sgn_g avss cparasitic c=3f
XCw11 iwp avss cparasitic c=20f
XCw12 iwn avss cparasitic c=20f
.ends newtap_analog
