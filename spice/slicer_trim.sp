* NEWTAP trimmed slicer, the drawn core
.include slicer.sp
.include trim_dac.sp

.subckt slicer_trim inp inn clk t5 t4 t3 t2 t1 t0 itail itrim sgn avdd avss
Xslicer inp inn clk p q itail sgn avdd avss slicer
Xtrim p q t5 t4 t3 t2 t1 t0 itrim avdd avss trim_dac
.ends slicer_trim
