NEWTAP weight DAC, DC sweep over the 128 codes into the tap load, and output compliance
.include ../spice/bias.sp
* weight_dac comes from the cell list: an include here would define wdac_unit twice
.include wdac_bits.sp

Vdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
.include ibias.sp
Xbias ibias itail_e itail_g itr_a itr_b iref avdd 0 bias

* other bias outputs into their NMOS diode loads
XMe itail_e itail_e 0 0 sg13_lv_nmos w=2u l=1u
XMg itail_g itail_g 0 0 sg13_lv_nmos w=2u l=1u
XMa itr_a itr_a 0 0 sg13_lv_nmos w=2u l=1u
XMb itr_b itr_b 0 0 sg13_lv_nmos w=2u l=1u

* tap input mirror: one PMOS diode an output, about 0.5 V at 20 uA
Vmp np iwp 0
XMtp np np avdd avdd sg13_lv_pmos w=10u l=0.5u
Vmn nn iwn 0
XMtn nn nn avdd avdd sg13_lv_pmos w=10u l=0.5u

* compliance: the forcing sources are cut off by 1 Tohm until the control section closes them
Rfp np fp 1e12
Vfp fp 0 0.45
Rfn nn fn 1e12
Vfn fn 0 0.45

* Newton's method from zero cannot find the current-fed diodes (ibias, iref, the idle tap
* diode) in 100 iterations at any corner, so each operating point, and the first point of the
* sweep, starts with gmin stepping.
.option noopiter

.control
set num_threads=1
set numdgt=10
set width=200
set nopage
save vmp#branch vmn#branch dvdd avdd

let nfail = 0
let vhigh = 0
let fs_low = 0
let fs_high = 0
let zs_low = 0
let zs_high = 0

* the 128 codes as one DC sweep, each point starting from the last
let iwp = 0*vector(128)
let iwn = 0*vector(128)
dc vcode 0 127 1
strcmp same $curplot const
if $same = 0
  let nfail = nfail + 128
else
  set dcplot = $curplot
  setplot const
  let npoints = length({$dcplot}.i(vmp))
  if abs(npoints - 128) > 0.5
    let nfail = nfail + 128
  else
    let vhigh = {$dcplot}.v(avdd)[0]
    let c = 0
    while c < 128
      let iwp[c] = {$dcplot}.i(vmp)[c]
      let iwn[c] = {$dcplot}.i(vmn)[c]
      let c = c + 1
    end
  end
end
setplot const
let idiff = iwp - iwn

* compliance at code 127, iwp forced to 0.45 V and to avdd
alter vcode dc = 127
alter rfp = 1e-3
alter vfp dc = 0.45
destroy all
op
strcmp same $curplot const
if $same = 0
  let nfail = nfail + 1
else
  set opplot = $curplot
  setplot const
  let fs_low = {$opplot}.i(vmp)
end
alter vfp dc = vhigh
destroy all
op
strcmp same $curplot const
if $same = 0
  let nfail = nfail + 1
else
  set opplot = $curplot
  setplot const
  let fs_high = {$opplot}.i(vmp)
end
alter rfp = 1e12

* back to code 0, iwn forced
alter vcode dc = 0
alter rfn = 1e-3
alter vfn dc = 0.45
destroy all
op
strcmp same $curplot const
if $same = 0
  let nfail = nfail + 1
else
  set opplot = $curplot
  setplot const
  let zs_low = {$opplot}.i(vmn)
end
alter vfn dc = vhigh
destroy all
op
strcmp same $curplot const
if $same = 0
  let nfail = nfail + 1
else
  set opplot = $curplot
  setplot const
  let zs_high = {$opplot}.i(vmn)
end

* an operating point that failed may leave an empty plot, so every result is range-checked
setplot const
let total = iwp + iwn
let good = (total gt 15e-6) and (total lt 25e-6)
let ngood = 128*mean(good)
let nfail = nfail + 128 - ngood
let forced = vector(4)
let forced[0] = fs_low/iwp[127]
let forced[1] = fs_high/iwp[127]
let forced[2] = zs_low/iwn[0]
let forced[3] = zs_high/iwn[0]
let good = (forced gt 0.8) and (forced lt 1.2)
let nfail = nfail + 4 - 4*mean(good)
if nfail > 0.5
  echo "error: $&nfail operating points failed or out of range, no figures"
else
  print idiff iwp > wdac_codes.txt
  let full_scale = iwp[127]*1e6
  let fs_low_ua = fs_low*1e6
  let fs_high_ua = fs_high*1e6
  let shift = abs(forced - 1)
  let compliance = 100*vecmax(shift)
  echo "full_scale_ua = $&full_scale"
  echo "fs_low_ua = $&fs_low_ua"
  echo "fs_high_ua = $&fs_high_ua"
  echo "compliance_pct = $&compliance"
end
rusage time
.endc
.end
