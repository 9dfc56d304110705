# Trim units out of saturation at ff

## Case

The range bench at ff_85C_1v32 gave -40.2 and +40.8 mV at codes 0 and 63, just past the +-40 mV limit,
and a static step of 1.30 mV against 1.48 mV at typical, although 2*Iu/gm read from the operating point
was 1.49 mV at ff.

## Cause

The cascode diode of the trim DAC was 16 times as wide as each cascode, which put the cascode sources,
and so the unit drains, only 0.12 V below the reference gate. At ff and 85 C the reference gate sits at
0.32 V, so the units ran at 0.19 V drain voltage, at the edge of saturation, and the 32-unit bit, with
6 mV more drop across its steering switch, gave less current per unit than bit 0.

## Fix

A cascode diode 8 times as wide as a cascode lifts the unit drains by about 25 mV at every corner. The
range at ff became -42.2 and +42.9 mV, with a centre step of 1.41 mV against 1.39 mV static. At 4 times
the range at ff was +-44 mV, but the cascodes left saturation earlier in the decision and the transient
step at typical rose to 1.06 times the static step.
