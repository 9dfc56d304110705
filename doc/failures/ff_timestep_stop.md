# Offset run stopped at ff_85C_1v32, mismatch seed 3

The offset bench at ff_85C_1v32, sample 3 of the 20-seed draw, stops with 'Timestep too small;
time = 1.42258e-05, timestep = 6.25e-21: cause unrecorded'. The clock falls at 14.2252 µs
(edge 164.5, the first evaluation after the last search) and the last accepted point is 0.55 ns
into that evaluation, where the latch stage has just started to regenerate. The step fell from
42 ps to the minimum, so the retry at the minimum step did not converge either, and ngspice
named no node or device. The run still prints its figures (residual 1.065 mV, held code 35,
local step 1.31 mV), but any ngspice error voids a run.

## What was run

Copies of the generated deck at ff_85C_1v32, sample 3, with the bench's options unchanged.

| Change | Result |
|---|---|
| every node saved from 14.215 µs | same stop; P 0.745 V and Q 0.769 V falling at about 1 V/ns, xp 0.270 V and xq 0.297 V starting to rise, no node outside the rails and no jump in any slope |
| sign bridge thresholds 0.35 and 0.65 of dvdd | same stop |
| sign bridge delays 10 ps | same stop |
| 0.1 fF on cs and ct | completes |
| 0.1 fF on nd1 and nd2 | completes |
| 0.1 fF on na and nb | same stop |
| NAND stack of doneb swapped so that nd2 is held at 0 during evaluation | same stop, same figures; no change at typical |
| offset deck with the level parameter and the bump towards the input | same stop, same time |

## Cause

Not found yet. Since two unrelated tenth-femtofarad loads both let the run finish while the
swapped NAND stack does not, none of these nodes is the cause; the small loads only move the
trajectory past the point. The stop at the minimum step points at a discontinuity in a device's
current or charge in the latch stage (XMlp1/2, XMln1/2, XMhp/hq, XMlt) near xp, xq = 0.3 V. The
next run steps the deck from 14.22575 µs and prints those devices' currents and charges. No
tolerance, step limit or added capacitor is taken as the fix, so residual_offset and
largest_local_step stay on the pending list at ff_85C_1v32.

The same stop, at the minimum step with no recorded cause and at a falling clock edge (7.975 µs),
appeared in the range bench at ss_m40C_1v08 when the gpq pull-down XMg4 of the slicer was widened
from 1 to 3 µm in a copy (doc/failures/slicer_ss_step.md), so it is not bound to ff or to the
offset bench: the precharge chain done, gpq and the reset devices is where the next run looks.
