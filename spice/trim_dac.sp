* NEWTAP 6-bit trim DAC, unit sinks steered to P or Q
.include trim_units.sp

.subckt trim_dac p q t5 t4 t3 t2 t1 t0 itrim avdd avss

* unit: four 1/10 devices in series (40 um2) at about 90 nA, sigma(Iu) about 0.8% with every
* kit term; a bit of 2^k units is 2^k separate stacks, so no two units share a draw.

* reference, 16 units under a cascode diode
* The cascode diode is 8 times wider than a cascode, so the cascode sources sit about 0.1 V below
* the reference gate: high enough to keep the units saturated at ff, and low enough that the
* cascodes stay saturated until P and Q fall to about 0.4 V, below the point where the latch
* stage decides. P and Q then see only the cascode drains.
XMcd itrim itrim nref avss sg13_lv_nmos w=8u l=0.5u ng=2

* unit array: the 16 reference units, a keeper unit under each cascode and the 63 binary units,
* every unit its own stack of four 1/10 devices (trim_units.sp)
Xunits nref tp tq b5 b4 b3 b2 b1 b0 avss trim_units

* cascode gates held to the reference
* P and Q falling pull the cascode gates down through their overlap, which moved the cascode sources
* by 5 mV and loaded P or Q with the code-dependent capacitance of the bit nodes (a 1.66 mV step at
* 31 to 32 against 1.51 mV at the centre). 0.3 pF to the reference gate cuts the kick fourfold.
XCc itrim nref cap_cmim w=14u l=14u

* cascodes into P and Q
* One more unit under each cascode keeps it on at codes 0 and 63, where the other side would
* float, and adds the same current to P and Q.
XMcp p itrim tp avss sg13_lv_nmos w=1u l=0.5u
XMcq q itrim tq avss sg13_lv_nmos w=1u l=0.5u

* steering, a high bit sends its units to Q and raises the threshold
XMsq5 tq t5 b5 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp5 tp n5 b5 avss sg13_lv_nmos w=0.5u l=0.13u
XMsq4 tq t4 b4 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp4 tp n4 b4 avss sg13_lv_nmos w=0.5u l=0.13u
XMsq3 tq t3 b3 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp3 tp n3 b3 avss sg13_lv_nmos w=0.5u l=0.13u
XMsq2 tq t2 b2 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp2 tp n2 b2 avss sg13_lv_nmos w=0.5u l=0.13u
XMsq1 tq t1 b1 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp1 tp n1 b1 avss sg13_lv_nmos w=0.5u l=0.13u
XMsq0 tq t0 b0 avss sg13_lv_nmos w=0.5u l=0.13u
XMsp0 tp n0 b0 avss sg13_lv_nmos w=0.5u l=0.13u

* bit inverters
XMin5 n5 t5 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip5 n5 t5 avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMin4 n4 t4 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip4 n4 t4 avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMin3 n3 t3 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip3 n3 t3 avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMin2 n2 t2 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip2 n2 t2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMin1 n1 t1 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip1 n1 t1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XMin0 n0 t0 avss avss sg13_lv_nmos w=0.3u l=0.13u
XMip0 n0 t0 avdd avdd sg13_lv_pmos w=0.5u l=0.13u

* estimated wire loads
XCw1 tp avss cparasitic c=3f
XCw2 tq avss cparasitic c=3f
XCw3 nref avss cparasitic c=5f
XCw4 itrim avss cparasitic c=2f
XCw5 b5 avss cparasitic c=2f
XCw6 b4 avss cparasitic c=1.5f
XCw7 b3 avss cparasitic c=1f
XCw8 b2 avss cparasitic c=1f
XCw9 b1 avss cparasitic c=1f
XCw10 b0 avss cparasitic c=1f
XCw11 n5 avss cparasitic c=1f
XCw12 n4 avss cparasitic c=1f
XCw13 n3 avss cparasitic c=1f
XCw14 n2 avss cparasitic c=1f
XCw15 n1 avss cparasitic c=1f
XCw16 n0 avss cparasitic c=1f
.ends trim_dac
