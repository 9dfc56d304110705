# Bias output currents high at typical and ff

Case. In the first bias tree the NMOS self-cascode had a 10/4 lower device and a 20/1 cascode. The 20 µA outputs were 20.56 µA at typical and 20.90 µA at ff_85C_1v32, 2.8% and 4.5% high, while ss_m40C_1v08 was close.

Cause. The NMOS diode sits near 0.37 V but the mirror's drain is the PMOS diode, near 0.6 V at typical and 0.79 V at ff. The wide lower device ran with only 0.11 V across it, close to triode, so the self-cascode had a low output resistance and the 0.2 to 0.4 V difference in drain voltage showed up as current.

Fix. A narrower and longer lower device (4/8) in strong inversion, with a 40/2 cascode in 4 fingers, holds the middle node near 0.25 V and saturates the lower device. The outputs are within 0.7% at all three corners.
