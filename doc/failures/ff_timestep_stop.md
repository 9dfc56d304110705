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

## The failing step seen (DR15, second pass)

The last whole run of the present sources stopped four runs with 'timestep too small' at the
minimum step: offset typ_27C_1v20 sample 19 (10.925 us, the first step of a falling clock edge),
offset ff_85C_1v32 samples 2 (15.125 us, the same) and 10 (13.8255 us, 0.5 ns into the
evaluation), and range ff_85C_1v32 with rsh_rppd 286 at -40 C (11.4755 us, 0.5 ns into the
evaluation, trouble with node ct). Copies of the generated decks reproduce each stop at the same
time. The Newton iterates were made visible with a node probe: a Verilog-A module compiled with
OpenVAF, tied to every node of the deck, that contributes no current, draws no mismatch and prints
any node beyond 5 V at each evaluation. With it the decks stop at the same times, so the probe
does not move the trajectory.

| Run | Result |
|---|---|
| every PSP instance of the typ deck (175) alone, driven at its terminal voltages of the last accepted point; .op of all, a 20 fs transient of the 48 slicer devices | all finite; no kit device sits at a bias where the model returns NaN |
| kit lv NMOS 0.5/0.13 and 40/2, PMOS 1/0.13, sine drives on all four terminals in a transient | complete at +-15, +-200 and +-2000 V; stop at +-1e5 V |
| typ deck, tran iteration limit 4 and 100 | the same stop |
| typ deck halted at 10.9245 us and resumed, nothing changed | runs past 10.925 us: the stop follows the step sequence, not the circuit state |
| typ deck with the probe | last accepted point 1.0924999999999998e-05 s, 1.7e-21 s before the clock source's corner at 1.0925e-05 s; the next step is 365.8 ps long, so the whole 100 ps rising edge of ckb lies inside it. Its first iterates put done at -46 V, doneb +88 V, nd1 -57 V, nd2 +45 V, ct +12 V, cs -19 V, then xp +2690 V, xq -6145 V, tl -510 V, then doneb and nd2 near -1e84 V and NaN at every node within that one attempt. The eleven retries (45.7 ps down to 6.25e-21 s) all start from NaN |
| ff sample 2 deck with the probe | last accepted point 1.5124999999999998e-05 s, next step 428.9 ps, the same pattern. Over the run 24 first steps 276 to 451 ps after a clock corner put a node beyond 5 V; 23 recovered |
| range deck with the probe | the last attempt is an 84 ps step 0.49 ns into the evaluation: xp +128 V, xq -130 V, then the trim unit nodes kq1, u01, u02 and b0 between 5 and 32 V; the retries stay within 5 V and still fail |

## Cause

Two mechanisms, both in the Newton iteration of a time step, not in a device.

At a falling clock edge (offset typ sample 19, offset ff sample 2): the time point before the edge
lands a rounding step short of the corner of the PULSE clock source, and the following step of
0.37 to 0.43 ns holds the whole 100 ps edge, so the breakpoint at the end of the edge was not in
force. A PULSE starts each period with this edge; in the ngspice
source that was read (an older release, not ngspice-45) the source places itself in its period
with floor((t - TD)/PER), which puts such a point at the end of the previous period. Over one step
that holds the complete edge, the linearised slicer (the done latch XMd1 to XMd8 with the floating
nd2, the tail ct and cs, then the latch xp, xq, tl) runs away: the kit's psp103.va has no $limit,
so unlike the simulator's built-in MOS models nothing bounds the change of a terminal voltage from
one iteration to the next. The PSP instances are loaded through OSDI, which evaluates at the last
solution vector, and ngspice's transient loop (in the source read) does not restore the accepted
point after a failed Newton attempt, so every smaller retry starts from the runaway iterate (the
probe prints NaN at each retry's first evaluation), and once that is NaN no step can recover ('cause unrecorded', NaN at every node).

0.5 ns into the evaluation (offset ff sample 10, range ff at -40 C): an attempt of tens of ps
during the latch's regeneration diverges in the same way. In the range run the retries stay within
5 V and do not converge; in sample 9 of the ten-seed run below they start from NaN. A likely reading, not shown: in regeneration the latch's Jacobian C/h - gm comes near
singular when the step nears the regeneration time constant C/gm, and the unlimited PSP iterates
follow the near-singular update. Why the smaller retries then fail within 5 V is not found: the
nodes inside the PSP instances carry no cshunt and are not probed.

## Fix

The clock of every bench (offset, range, settle, tap, pq_low) is a repeated PWL with the same
waveform, td and period as the PULSE (largest difference 1.3 pV over 2 us), whose rising and falling
edges are inner corners of the repeated segment; the segment starts 10 ns before the rising edge,
in the flat low level. No solver option, tolerance, step limit or device changed, and no instance
was added, so each seed draws the same mismatch as before. In the runs below no step over a clock
edge ran away and no run stopped at an edge; the second mechanism is open.

| Run, repeated PWL clock | Result |
|---|---|
| offset typ sample 19 | completes: residual 0.485 mV, held code 49, step 1.51 mV; no first step after a corner puts a node beyond 5 V |
| offset ff sample 2 | completes the transient; the lock ends untoggled (codes 59 to 60, one change, held 60), so the bench prints no residual. The stopped run of the last whole run had reached the same codes, and samples 7, 9 and 13 at ff end untoggled there without a stop, so this is the lock's own failure, not the clock's. The only attempts beyond 5 V are 547 to 708 ps after corners, in the regeneration |
| offset ff sample 10 | completes: residual 0.735 mV, held code 38, step 1.66 mV; ten attempts beyond 5 V, all 553 to 583 ps after corners, in the regeneration, all recovered |
| range ff_85C_1v32, rsh_rppd 286, -40 C | completes: -46.195 / +46.435 mV, cover 46.195 mV, centre step 1.46 mV, step ratio 1.007; eight attempts beyond 5 V, 538 to 855 ps after corners, in the regeneration, all recovered |
| offset typ sample 19 and ff sample 2 with every clock corner listed in one PWL | typ completes: 0.495 mV, code 49, 1.52 mV; ff sample 2 the same untoggled lock |

Ten seeds of the offset bench at ff_85C_1v32 with the repeated PWL clock, through `signoff sim` on
a scratch configuration that holds only the residual_offset row at that corner (`--samples 10
-j 2`). No instance changed, so each seed is the same sample as in the last whole run.

| Sample | Repeated PWL clock: residual (mV), held code, step (mV) | Last whole run (PULSE clock) |
|---|---|---|
| 1 | 0.085, 24, 1.53 | 0.125, 24, 1.57 |
| 2 | lock untoggled (59 to 60) | stop at 15.125 us, lock untoggled (59 to 60) |
| 3 | 0.535, 40, 1.66 | 0.495, 40, 1.56 |
| 4 | 1.555, 62, 1.38 | 0.055, 61, 1.46 |
| 5 | 0.485, 29, 1.46 | 0.485, 29, 1.46 |
| 6 | 0.615, 40, 1.52 | 0.635, 40, 1.61 |
| 7 | lock untoggled (39 to 40) | lock untoggled (39 to 40) |
| 8 | 0.395, 35, 1.61 | 0.395, 35, 1.51 |
| 9 | stop at 10.5755 us, 0.5 ns into the evaluation, NaN ('cause unrecorded') | lock untoggled (63 to 63) |
| 10 | 0.735, 38, 1.66 | stop at 13.8255 us |

The stops at a falling clock edge are gone in these runs; the regeneration stop is not: sample 9
now stops 0.5 ns into an evaluation, as sample 10 did before. With the node probe its last attempt
is an 83.6 ps step 0.50 ns after the edge whose first iterates put xp at +3494 V, xq at -3509 V and
tl at -195 V, then the latch's loads (xpb -2516 V, xpqn -1236 V, dn1 -819 V, na -589 V), then 1e5 V
and NaN; the eleven retries all start from NaN. The runaway starts at the latch itself, which
fits the near-singular step of the regeneration above. The clock change moves the step
sequence and with it the held code by one in sample 4 and the figures by up to 0.1 mV elsewhere.
DR15 stays open for the second mechanism; the settle, tap and pq_low benches carry the same clock
change and were not run with it.

## The regeneration stop (DR15, third pass)

Run Q, the whole run with the repeated PWL clock, stopped one run of 147 so: offset ff_85C_1v32
sample 10 at 18.5255 us, 0.5 ns after ckb rises. `make dr3-sweep` on the same sources stopped two
of 40 range runs: ss_m40C_1v08 sample 4 at 16.5776 us (2.6 ns after ckb rises, in a search whose
input sits at the threshold, so the latch regenerates late) and ff_85C_1v32 sample 12 at
21.5255 us (0.5 ns). Every attempt that ran away in the probed runs above was a step of tens of
ps that began 0.49 to 0.86 ns after ckb rises, where the latch starts to regenerate.

The clock of every bench now has flat corners every 50 ps from 0.25 to 1.0 ns after ckb rises. They
are breakpoints and nothing else: the level stays dvdd, so the waveform is the same, and ngspice
may not step across them, so no step in that window is longer than 50 ps. No tolerance, model,
device or capacitor changed. Copies of the three stopped decks, each with only its clock line
changed, run by hand with the kit's .spiceinit:

| Deck | Clock corners | Result |
|---|---|---|
| offset ff_85C_1v32 sample 10 | 0.25 to 1.0 ns, 50 ps | completes: residual 0.665 mV, held code 38, step 1.56 mV (run P, completed there: 0.735, 38, 1.66); 34,980 time points to cycle 103, against 29,459 for sample 1 of run Q (+19%) |
| the same | 0.2 to 2.0 ns, 50 ps | completes with the same figures; 43,338 time points (+47%) |
| range ss_m40C_1v08 sample 4 (dr3 rows) | 0.25 to 1.0 ns, 50 ps | completes: -51.875 / +35.895 mV, steps 31/32 1.44 mV and 47/48 1.39 mV |
| range ff_85C_1v32 sample 12 (dr3 rows) | 0.25 to 1.0 ns, 50 ps | completes: -47.315 / +50.835 mV, steps 1.56 and 1.53 mV |

The narrow window was taken for its cost. The ss stop at 2.6 ns lies outside it, and that run now
completes because the earlier corners move its step sequence, not because a step at 2.6 ns is bounded;
so this bounds the steps where the runaway was seen, and is not a proof that no step can run away.

Run R, the whole `signoff run signoff/newtap.toml` on the benches with these corners, completes
every one of its 147 runs, ff_85C_1v32 sample 10 among them (residual 0.665 mV, held code 38, step
1.56 mV, as the copy above gave). On the wider latch stage that followed, run S completes its
147 runs, and `make dr3-sweep` (40 runs) and `make offset-sweep` (20 runs) complete every run.
