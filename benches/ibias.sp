* ibias as an SoC's bias generator makes it: a bench reference voltage across a kit rppd, its
* current copied ideally into the IP. 10 uA at typical; it follows the corner's rppd sheet
* resistance and temperature coefficient, as the port table specifies.
* 100 squares (25.92 kohm at typical with its two heads) under 0.2592 V.
Vbg nbg 0 dc 0.2592
XRbg nbg nbgm 0 rppd w=1u l=100.6u b=0
Vbgm nbgm 0 dc 0
Fbg avdd ibias Vbgm 1

* the sheet resistance simulated: a second 100-square rppd at a fixed 10 uA
* rsh = (V/10uA - 70 ohm of heads) / 100 squares, at the kit's rsh_rppd = {rsh_rppd} ohm/sq
Irs 0 nrs dc 10u
XRrs nrs 0 0 rppd w=1u l=100.6u b=0
