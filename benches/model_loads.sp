* NEWTAP model characterisation, the loads of the outputs that the error slicer does not use
* The gradient slicer's tail diode, its trim DAC reference (cascode diode over a 16-unit stack)
* and the weight DAC's reference, the input devices of those next stages.
XMgt itail_g itail_g 0 0 sg13_lv_nmos w=40u l=2u ng=4
XMgcd itrim_g itrim_g gref 0 sg13_lv_nmos w=1u l=0.5u
XMgra gref gref gr1 0 sg13_lv_nmos w=24u l=10u ng=16
XMgrb gr1 gref gr2 0 sg13_lv_nmos w=24u l=10u ng=16
XMgrc gr2 gref gr3 0 sg13_lv_nmos w=24u l=10u ng=16
XMgrd gr3 gref 0 0 sg13_lv_nmos w=24u l=10u ng=16
XMwref iref_w iref_w 0 0 sg13_lv_nmos w=2u l=4u
