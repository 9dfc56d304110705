* NEWTAP bias tree
.subckt bias ibias itail_e itail_g itr_a itr_b iref_w avdd avss

* Every mirror is a self-cascode: the mirror device and a cascode of much larger W/L share
* one gate, so no cascode bias is needed and an output needs about 0.26 V of headroom.

* input diode, 10 uA
* 4/8 in strong inversion, about 0.5% sigma; the cascode has 40 times its W/L
* and holds nx at 0.23 to 0.34 V, enough to saturate it
XMN1 nx ibias avss avss sg13_lv_nmos w=4u l=8u ng=1
XMN1c ibias ibias nx avss sg13_lv_nmos w=40u l=2u ng=4
XCn1 nx avss cparasitic c=2f
XCn2 ibias avss cparasitic c=5f

* 1:1 sink into the PMOS diode
XMN2 nx2 ibias avss avss sg13_lv_nmos w=4u l=8u ng=1
XMN2c pg ibias nx2 avss sg13_lv_nmos w=40u l=2u ng=4
XCn3 nx2 avss cparasitic c=2f

* PMOS diode, 4 units of 2.5 uA
* unit: 2/2 at about 0.2 V overdrive, about 1% sigma; the 8/0.5 cascode runs in weak
* inversion and leaves the lower device 0.15 to 0.2 V, so an output holds to avdd - 0.26 V
XMP0 px0 pg avdd avdd sg13_lv_pmos w=8u l=2u ng=4
XMP0c pg pg px0 avdd sg13_lv_pmos w=32u l=0.5u ng=4
XCp0 px0 avss cparasitic c=2f
XCp1 pg avss cparasitic c=10f

* slicer tails, 8 units each
XMP1 px1 pg avdd avdd sg13_lv_pmos w=16u l=2u ng=8
XMP1c itail_e pg px1 avdd sg13_lv_pmos w=64u l=0.5u ng=8
XCp2 px1 avss cparasitic c=2f
XMP2 px2 pg avdd avdd sg13_lv_pmos w=16u l=2u ng=8
XMP2c itail_g pg px2 avdd sg13_lv_pmos w=64u l=0.5u ng=8
XCp3 px2 avss cparasitic c=2f

* trim_ref branches, 4 units each
* 10 uA is enough for a tail reference and for dV, and halves their share of the power.
XMP3 px3 pg avdd avdd sg13_lv_pmos w=8u l=2u ng=4
XMP3c itr_a pg px3 avdd sg13_lv_pmos w=32u l=0.5u ng=4
XCp4 px3 avss cparasitic c=2f
XMP4 px4 pg avdd avdd sg13_lv_pmos w=8u l=2u ng=4
XMP4c itr_b pg px4 avdd sg13_lv_pmos w=32u l=0.5u ng=4
XCp5 px4 avss cparasitic c=2f

* weight DAC reference, 1 unit
XMP5 px5 pg avdd avdd sg13_lv_pmos w=2u l=2u ng=1
XMP5c iref_w pg px5 avdd sg13_lv_pmos w=8u l=0.5u ng=1
XCp6 px5 avss cparasitic c=1f
.ends bias
