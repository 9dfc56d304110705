* NEWTAP trim reference: replica pair at the slicer's current density
.subckt trim_ref itr_a itr_b itrim_e itrim_g avdd avss

* The replica pair sees a fixed dV across its gates, and its current difference gm*dV is
* mirrored down to each slicer's trim DAC, so the trim step 2*Iu/gm follows dV and not gm.

* tail mirror, the slicer's tail devices and density, 1:2 from a 10 uA diode
* The cascode diode on top only lifts the itr_a pin and biases the sink cascode below. Both diodes
* are half the tail's width at half its current, so itr_a sits where it did at 20 uA.
XMdc itr_a itr_a nt avss sg13_lv_nmos w=20u l=0.5u ng=2
XMdt nt nt avss avss sg13_lv_nmos w=20u l=2u ng=2
XMt ct nt avss avss sg13_lv_nmos w=40u l=2u ng=4
* the slicer's tail switch, on
XMts cs avdd ct avss sg13_lv_nmos w=4u l=0.13u

* replica pair, the slicer's 5/2 devices at 10 uA each
* 1.7 mV sigma over a 63 mV dV is 2.7%.
XM1 y itr_b cs avss sg13_lv_nmos w=5u l=2u ng=1
XM2 z gb cs avss sg13_lv_nmos w=5u l=2u ng=1

* gate voltages
* dV = I(itr_b) * Rdv: itr_b carries the bias tree's 10 uA copy of ibias through Rdv alone into gb,
* where a cascoded copy of the tail diode's current takes it out again. ibias is a V/R current of
* the rppd type, so dV is a bench voltage times Rdv over the bias generator's rppd: the sheet
* resistance and its temperature coefficient cancel, and no share of avdd enters dV.
* 63 mV: 10 uA into two 12.0-square halves (6.32 kohm with their heads at typical), for a clocked
* centre step of about 1.5 mV, the middle of the window that the range and the residual offset
* allow. Two equal halves keep the heads in the same ratio as at 20 uA into one.
XRdva itr_b dvm avss rppd w=2u l=24.1u b=0
XRdvb dvm gb avss rppd w=2u l=24.1u b=0
* common mode: the divider holds gb at avdd/2 and takes only the difference of the two 10 uA
* copies (a few percent), so it moves the pair's common mode and never dV. Twice the resistance
* at half the difference leaves the common-mode error where it was at 20 uA.
XRt avdd gb avss rppd w=0.5u l=384u b=0
XRb gb avss avss rppd w=0.5u l=384u b=0
* sink, 1:1 with the tail diode at 10 uA
XMsk ks nt avss avss sg13_lv_nmos w=20u l=2u ng=2
XMsc gb itr_a ks avss sg13_lv_nmos w=20u l=0.5u ng=2

* current difference
* z carries I2 into a diode and its copy cancels I2 at y, so the diode at y carries I1 - I2.
* Long PMOS for 0.5% matching; y and z sit within about 50 mV of each other.
XMpz z z avdd avdd sg13_lv_pmos w=10u l=4u ng=2
XMpc y z avdd avdd sg13_lv_pmos w=10u l=4u ng=2
XMpy y y avdd avdd sg13_lv_pmos w=11u l=4u ng=2

* outputs, (I1 - I2)/5.5 each, into the 16-unit reference of each trim DAC
XMoe itrim_e y avdd avdd sg13_lv_pmos w=2u l=4u ng=1
XMog itrim_g y avdd avdd sg13_lv_pmos w=2u l=4u ng=1

* estimated wire loads
XCw1 y avss cparasitic c=3f
XCw2 z avss cparasitic c=3f
XCw3 itr_b avss cparasitic c=3f
XCw4 gb avss cparasitic c=3f
XCw9 dvm avss cparasitic c=2f
XCw5 cs avss cparasitic c=2f
XCw6 nt avss cparasitic c=3f
XCw7 ks avss cparasitic c=1f
XCw8 ct avss cparasitic c=1f
.ends trim_ref
