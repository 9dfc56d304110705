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

## The failing point located (DR15)

The runs below go through `signoff sim` with a scratch configuration whose offset bench is a
command (a diagnostic copy of benches/offset.sp behind a short script) that simulates sample 3
only and leaves seeds 1 and 2 empty, each in its own output folder. "Old units" is the trim DAC
before every unit became its own stack; the stop is bound to that mismatch draw.

| Run | Result |
|---|---|
| offset, ff_85C_1v32, samples 1 to 3, committed circuit with the present units (`signoff sim signoff/newtap.toml offset --corner ff_85C_1v32 --samples 3 --at level=0.01`) | all complete: seed 1 residual 0.755 mV, code 29, step 1.34 mV; seed 2 0.655, 43, 1.37; seed 3 0.065, 36, 1.37. The new instances draw new mismatch, so seed 3 no longer reproduces the stop |
| old units, seed 3, deck with `set ngdebug` | the same stop at 14.2258 us, with the same figures as before (1.065 mV, code 35, 1.31 mV), and ten lines 'non-convergence, node ibias is nan': the Newton solution is not a number at every node (ibias is only the first node), so a device evaluation returned NaN, which ngspice reports as 'cause unrecorded' |
| the same with `.option klu` | the same stop at the same time: not the linear solver |
| the same, every node saved from 14.2250 us | at the last accepted point (14.225752 us) the NOR of the latch outputs, xpqn and dn1, is kicked to 1.327 and 1.325 V, above avdd, as xp and xq rise at 1 V/ns; the latch tail tl and ng1 come out of reset from a floating level |
| old units with the DR16 trim steering, seed 3 | stops earlier, at 8.675 us, the first step of a falling clock edge, NaN again |
| present units with the DR16 trim steering, range bench at ss | stops at 7.775 us, the first step of a falling clock edge, trouble with node xdut.xslicer.cs |
| the same range run, every node saved from 7.770 us | the slicer is in reset and quiet; the nodes that no device drives are the latch tail tl (0.43 V, falling), ng1 between the gpq pull-ups (0.44 V, falling) and nd2 (0.31 V); in the ff run tl is at 0.21 V and ng1 at 0.23 V |
| old units, steering, tl held at 0 V in reset (NMOS XMlz, gate gtl) | completes: residual 0.565 mV, code 39, step 1.25 mV |
| old units, steering, ng1 held at avdd in reset (done PMOS on top of the clk PMOS) | completes: 0.535 mV, code 35, step 1.25 mV |
| old units, steering, both | completes: 0.615 mV, code 39, step 1.43 mV |
| present units, steering, both, range bench at ss (`signoff sim signoff/newtap.toml range --corner ss_m40C_1v08` on that netlist) | stops at 7.775 us, trouble with node xdut.xslicer.cs, as without them |

An added instance moves the kit's mismatch draws of the instances after it, so a run with XMlz
is another sample than one without, and its figures are compared by their size, not one to one.

## Cause

Not proven. Two nodes of the slicer are driven by nothing through reset: the latch stage's tail
tl (its PMOS tail is off and the cross-coupled PMOS see 0 V on both gates) and ng1, the node
between the clk and done PMOS that pull gpq up, which the done PMOS could only take down to
about its threshold. Each sits at whatever leakage leaves it, 0.2 to 0.4 V and drifting, when
the clock falls and the gpq pull-up and the latch tail switch on together. The stops on the old
units come there (the first step of a falling edge) or in the evaluation that follows, and they
went away at the same seed when either node was defined. ngspice does not name the device that
returns the NaN, so that link is inferred from the runs, not read, and the stop at the tail node
cs on the present units with the trim steering is not explained by it.

## Fix

XMlz holds tl at 0 V while the latch is off, and the done PMOS of the gpq pull-up now sits on
avdd so that ng1 is at avdd through reset (spice/slicer.sp); no solver option or step limit
changed. The runs of the fix on the present units:

| Run | Result |
|---|---|
| offset, ff_85C_1v32, samples 1 to 3 (`signoff sim signoff/newtap.toml offset --corner ff_85C_1v32 --samples 3 --at level=0.01`) | all complete: seed 1 residual 0.165 mV, code 45, step 1.42 mV; seed 2 0.905, 49, 1.39; seed 3 0.425, 37, 1.30 (XMlz moves the mismatch draws, so these are other samples than the 0.755, 0.655 and 0.065 mV before) |
| range, ss, typ and ff (the note on the transient trim step at ss) | all complete |

DR15 stays open: the original stop no longer reproduces on the present units, the ff tap run was
not repeated, and the stop at cs with the trim steering is not understood.
