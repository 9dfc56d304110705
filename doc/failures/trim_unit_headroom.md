# Trim units short of drain voltage at fast and hot

## Case

With the unit of four 1.5/10 devices in series, the range bench at ff_85C_1v32 gave -38.08 / +39.36 mV
and a static step of 1.266 mV against 1.491 mV at typical, and the crossing at 1.08 V gave
-36.48 / +38.08 mV; ibias and ΔV were the same at every corner, so the step should not have moved.

## Cause

The cascode diode above the reference was 8 µm wide, 16 times less dense than a cascode carrying the
32 units of the centre code, so the cascode sources, which are the units' drains, sat about 0.1 V
below the reference gate. At ff and 85 C the gate is at 0.246 V and a unit needs about 0.2 V to be
within 2% of its saturated current (0.15 V: 94%, 0.2 V: 98%, 0.25 V: 99.4%, one unit in a DC sweep),
so the units ran at about 0.13 V and carried three quarters of the reference's unit current.

## Run

A DC run of the trim DAC alone (ngspice with the kit's corner libraries, 1.4 µA into itrim, P and Q
held at 0.6 to 0.7 V, every code set by a source). 2·Iu is the change of I(P) - I(Q) per code at the
centre; tp is the P cascode's source at the centre code.

| Corner | Diode 8 µm: 2·Iu | tp | Diode 1 µm: 2·Iu | tp |
|---|---|---|---|---|
| tt 27 C 1.2 V | 166.4 nA | 0.146 V | 171.2 nA | 0.228 V |
| ss -40 C 1.08 V | 167.9 nA | 0.252 V | 167.9 nA | 0.328 V |
| ff 85 C 1.32 V | 125.0 nA | 0.130 V | 167.9 nA | 0.214 V |
| ff 85 C 1.08 V | 115.3 nA | 0.091 V | 165.2 nA | 0.165 V |
| ff -40 C 1.32 V | 170.4 nA | 0.167 V | 171.9 nA | 0.235 V |

## Fix

The cascode diode is 1 µm wide, as wide as a cascode: the unit current is within 2% over the corners.
The cascode gates sit about 0.1 V higher, so the cascodes leave saturation about 0.1 V sooner as P and
Q fall; at ss the units' drains are at 0.33 V at the centre code.
