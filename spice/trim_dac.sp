* NEWTAP 6-bit trim DAC, unit sinks steered to P or Q
.subckt trim_dac p q t5 t4 t3 t2 t1 t0 itrim avdd avss

* unit: 1.5u x 40u, four 10 um devices in series (the kit model's longest L) at about 90 nA.
* sigma(Iu) with the kit's width, threshold and mobility terms, 180 separate units a corner:
* 0.91% at ss -40 C, 0.75% typical, 0.64% ff 85 C (three devices in series: 1.1 to 1.2% at ss).
* A group of n units is one stack of four devices n units wide (w = n*1.5u, ng = n), so its draw is
* that of its summed area and summed width; no two groups share one. Written with m, a group
* would share one unit's width error; written n units wide, its width error is 4 nm over n*1.5 um.
* The layout draws every unit as its own stack, common-centroid by bit, with the stack nodes of a
* group joined, so LVS merges each level to the width here.

* reference, 16 units under a cascode diode
* The cascode diode is as wide as a cascode, so at the centre code, where each cascode carries
* about 32 units against its 16, the cascode sources sit 20 to 40 mV below the reference gate and
* the units see nearly the reference's drain voltage. An 8 um diode left the units at 0.13 V at ff,
* 85 C, where they need 0.2 V, and cut the unit current by a quarter (doc/failures/trim_unit_headroom.md).
XMcd itrim itrim nref avss sg13_lv_nmos w=1u l=0.5u

* reference, 16 units in one stack
XMra nref nref nr1 avss sg13_lv_nmos w=24u l=10u ng=16
XMrb nr1 nref nr2 avss sg13_lv_nmos w=24u l=10u ng=16
XMrc nr2 nref nr3 avss sg13_lv_nmos w=24u l=10u ng=16
XMrd nr3 nref avss avss sg13_lv_nmos w=24u l=10u ng=16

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

* keeper units, one under each cascode
XMkpa tp nref kp1 avss sg13_lv_nmos w=1.5u l=10u
XMkpb kp1 nref kp2 avss sg13_lv_nmos w=1.5u l=10u
XMkpc kp2 nref kp3 avss sg13_lv_nmos w=1.5u l=10u
XMkpd kp3 nref avss avss sg13_lv_nmos w=1.5u l=10u
XMkqa tq nref kq1 avss sg13_lv_nmos w=1.5u l=10u
XMkqb kq1 nref kq2 avss sg13_lv_nmos w=1.5u l=10u
XMkqc kq2 nref kq3 avss sg13_lv_nmos w=1.5u l=10u
XMkqd kq3 nref avss avss sg13_lv_nmos w=1.5u l=10u

* binary units, 2^k units a bit
XMu5a b5 nref u51 avss sg13_lv_nmos w=48u l=10u ng=32
XMu5b u51 nref u52 avss sg13_lv_nmos w=48u l=10u ng=32
XMu5c u52 nref u53 avss sg13_lv_nmos w=48u l=10u ng=32
XMu5d u53 nref avss avss sg13_lv_nmos w=48u l=10u ng=32
XMu4a b4 nref u41 avss sg13_lv_nmos w=24u l=10u ng=16
XMu4b u41 nref u42 avss sg13_lv_nmos w=24u l=10u ng=16
XMu4c u42 nref u43 avss sg13_lv_nmos w=24u l=10u ng=16
XMu4d u43 nref avss avss sg13_lv_nmos w=24u l=10u ng=16
XMu3a b3 nref u31 avss sg13_lv_nmos w=12u l=10u ng=8
XMu3b u31 nref u32 avss sg13_lv_nmos w=12u l=10u ng=8
XMu3c u32 nref u33 avss sg13_lv_nmos w=12u l=10u ng=8
XMu3d u33 nref avss avss sg13_lv_nmos w=12u l=10u ng=8
XMu2a b2 nref u21 avss sg13_lv_nmos w=6u l=10u ng=4
XMu2b u21 nref u22 avss sg13_lv_nmos w=6u l=10u ng=4
XMu2c u22 nref u23 avss sg13_lv_nmos w=6u l=10u ng=4
XMu2d u23 nref avss avss sg13_lv_nmos w=6u l=10u ng=4
XMu1a b1 nref u11 avss sg13_lv_nmos w=3u l=10u ng=2
XMu1b u11 nref u12 avss sg13_lv_nmos w=3u l=10u ng=2
XMu1c u12 nref u13 avss sg13_lv_nmos w=3u l=10u ng=2
XMu1d u13 nref avss avss sg13_lv_nmos w=3u l=10u ng=2
XMu0a b0 nref u01 avss sg13_lv_nmos w=1.5u l=10u
XMu0b u01 nref u02 avss sg13_lv_nmos w=1.5u l=10u
XMu0c u02 nref u03 avss sg13_lv_nmos w=1.5u l=10u
XMu0d u03 nref avss avss sg13_lv_nmos w=1.5u l=10u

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

.ends trim_dac
