NEWTAP bias tree, output currents into NMOS diode loads
.include ../spice/bias.sp

Vdd avdd 0 {vdd}
.include ibias.sp
Xbias ibias itail_e itail_g itr_a itr_b iref_w avdd 0 bias

* loads: NMOS diodes near 0.55 V, with ammeters
Ve itail_e le 0
XMe le le 0 0 sg13_lv_nmos w=2u l=1u
Vg itail_g lg 0
XMg lg lg 0 0 sg13_lv_nmos w=2u l=1u
Va itr_a la 0
XMa la la 0 0 sg13_lv_nmos w=2u l=1u
Vb itr_b lb 0
XMb lb lb 0 0 sg13_lv_nmos w=2u l=1u
Vw iref_w lw 0
XMw lw lw 0 0 sg13_lv_nmos w=0.5u l=4u

.control
set num_threads=1
op
let ie = i(Ve)*1e6
let ig = i(Vg)*1e6
let ia = i(Va)*1e6
let ib = i(Vb)*1e6
let iw = i(Vw)*1e6
let error = vector(5)
let error[0] = ie/20 - 1
let error[1] = ig/20 - 1
let error[2] = ia/10 - 1
let error[3] = ib/10 - 1
let error[4] = iw/2.5 - 1
let dmax = 100*vecmax(abs(error))
let isupply = -i(Vdd)*1e6
* a failed operating point leaves no currents or wrong ones: print no figures then
let good = abs(error) lt 0.5
let ngood = 5*mean(good)
if ngood < 4.5
  echo "error: operating point failed or output currents far off, no figures"
else
  echo "itail_e_ua = $&ie"
  echo "itail_g_ua = $&ig"
  echo "itr_a_ua = $&ia"
  echo "itr_b_ua = $&ib"
  echo "iref_w_ua = $&iw"
  echo "error_pct = $&dmax"
  echo "load_e_v = $&v(le)"
  echo "load_w_v = $&v(lw)"
  echo "avdd_ua = $&isupply"
end
.endc
.end
