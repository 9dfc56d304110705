# Model settling against a noiseless transistor run

## Case

The first model bench at the three corners gave the error loop's fast-mode settling as 50, 53 and
64 cycles (typ, ss, ff) against 50, 53 and 49 cycles for the transistor run of the same sequence,
so model_agreement was 30.6% at ff_85C_1v32 against 15%.

## Cause

The model's slicers carry their input-referred noise (0.435 mV rms at ff, the estimate from .noise),
while ngspice's devices are silent in a transient, so the two runs were not of the same circuit.
Around cycle 47 one decision near the threshold went the other way in the model, the code turned
two codes lower, and the 21-cycle average then crept into its 2-code band 15 cycles later. Over three
noise seeds the model gives 59 to 146 cycles at ff, so the count itself is that sensitive to noise.

## Fix

The agreement run of the model uses its table with the noise set to zero, as the transistor run
has none: 50, 53 and 49 cycles, the transistor counts exactly. The model's counts with noise, over
three seeds, are printed beside it (model_e_cycles_noise_least and _most) and gate nothing.
