# Weight DAC reference with wide fingers

Case. The first weight DAC reference was the unit's two devices at 15.875 times the width in 8 fingers, so each finger was about twice as wide as a unit device. The unit current came out at 142 nA at ss_m40C_1v08 and 174 nA at ff_85C_1v32 against 157 nA at typical, a full-scale error of -10% and +9%.

Cause. The threshold of the lv NMOS depends on the finger width (narrow-width effect), and the shift differs between corners. A 1 µm finger and a 0.5 µm finger do not carry the same current density at the same gate voltage, and the error follows the corner.

Fix. The reference has 16 fingers of 0.496 µm against the unit's 0.5 µm, which gives the ratio 127/8 with nearly the unit's finger width. The unit current is now within 156 to 158 nA at all three corners.
