# NEWTAP

NEWTAP is one adaptive tap of an analog IF equalizer on IHP SG13G2. It slices the error e(t)
and the gradient g(t) in two StrongARM comparators, multiplies the two signs in an XOR and
integrates the product in a saturating up/down counter whose value sets a 7-bit differential
weight current (w = mu·∫sgn(e)·sgn(g) dt, sign-sign LMS). Each slicer carries its own offset
loop: an up/down counter drives a 6-bit current trim DAC at the slicer's internal nodes, and
since a counter is an integrator with its pole exactly at DC, the threshold settles on the
median of the slicer's input. This median-based offset cancellation is what lets the tap
converge with slicer offsets of tens of millivolts on 10 to 20 mV inputs.

```
            ep,en ──1k──►┌──────────────┐ sgn_e   ┌─────────────────────────────┐
                         │ slicer_trim  ├────────►│ newtap_logic (SystemVerilog)│
             itail_e ───►│ StrongARM +  │◄────────┤  capture flip-flops          │
             itrim_e ───►│ 6 b trim DAC │ trim_e  │  offset counters e, g (12 b) │
                         └──────────────┘         │  XOR, weight counter (13 b)  │
            gp,gn ──1k──►┌──────────────┐ sgn_g   │  thermometer decoder         │
                         │ slicer_trim  ├────────►│  synchronisers, reset        │
                         │  (same cell) │◄────────┤                              │
                         └──────────────┘ trim_g  └──────────────┬──────────────┘
 ibias ──►┌──────┐ itr_a,b ┌──────────┐ itrim_e,g               │ therm, therm_n
          │ bias ├────────►│ trim_ref ├──────────►               ▼
          └──┬───┘         └──────────┘            ┌──────────────────┐ iwp, iwn
             └── itail_e,g, iref_w ───────────────►│ weight_dac 127 u │────────► tap
                                                   └──────────────────┘
```

The sign-off tool `signoff` (installed on the machine image at /usr/local/bin/signoff) is
a tool this project needs: `make test` runs `signoff run` on every configuration in signoff/.
The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which CI prints.

## Results

Run **U** is `.ci/run` on a clean clone of commit 4861a10 with an empty HOME: exit 0 in 74.1
minutes on 8 cores, signoff/newtap.toml SIGNOFF OPEN (every item that failed is on the pending
list) and signoff/newtap_core.toml SIGNOFF PASS, 418.8 CPU minutes by the bench table, with
`make crossings`, `make offset-sweep` and `make dr3-sweep` running beside it for most of its hour.
Every one of its 148 runs completes. The benches simulate the drawn core slicer_trim as Magic's
extraction with its parallel devices merged (112 MOS and 698 capacitors, counted in the netlist of
run U's tap run at typical) and the other blocks (bias, trim_ref, weight_dac and the kit cells)
as schematic; signoff's own table labels each row "on the schematic" all the same. Mismatch rows
give the worst of the 20 seeds. **crossings** is `make crossings` (doc/crossings.md), **sweep**
`make offset-sweep` (doc/offset_sweep.md), both on the sources of run U with the extracted core.
**dr3** is `make dr3-sweep` (doc/dr3_sweep.md), on the same sources. Run **V**, `.ci/run` on a
clean clone of commit 2a1c00e alone on the machine, gave every figure of run U again (its table of
rows and its values file are the same to the last digit) in 52.4 minutes. Run **X** is `make
signoff` in the working tree with the model, logic and flow benches added (the sources of the
commit that adds them, before the datasheet): its transistor rows give run U's figures again, and
it is the run of the model, logic and flow rows below. The datasheet (doc/datasheet.md) collects
these results for a designer who integrates NEWTAP, with the model's limit cases and plots.

| Row | Limit | typ_27C_1v20 | ss_m40C_1v08 | ff_85C_1v32 | Run | Status |
|---|---|---|---|---|---|---|
| residual_offset (mV, 20 seeds), after a lock on +10 mV of DC, the code held in that run | ≤ 2.0 | 1.485 | 1.425 | 1.345 | U | met |
| residual_offset_1mv, stretch | ≤ 1.0 | 1.485 | 1.425 | 1.345 | U | stretch, missed (17 of 60 runs above 1 mV) |
| offset_before_trim (mV, 20 seeds) | reported | -9.3 to 7.1, σ 3.8 | -10.0 to 5.8, σ 3.6 | -10.0 to 10.0, σ 5.3 | U | reported; σ 2.6 to 3.0 on the schematic in run S |
| largest_local_step (mV, 20 seeds), project | ≤ 1.9 | 1.74 | 1.67 | 1.74 | U | met |
| residual_offset_negative (mV), project | ≤ 2.0 | 1.185 | 0.685 | 1.445 | U | met |
| residual_offset_34mv (mV), project | ≤ 2.0 | 1.105 | 0.585 | 0.555 | U | met |
| residual_offset_minus_34mv (mV), project | ≤ 2.0 | 1.295 | 0.435 | 0.455 | U | met |
| trim_range_low (mV) | ≤ -40 | -49.965 | -47.755 | -50.755 | U | met |
| trim_range_high (mV) | ≥ 40 | 51.495 | 48.755 | 52.555 | U | met |
| core_trim_range (mV), drawn core, signoff/newtap_core.toml | ≥ 40 | 49.965 | 47.755 | 50.755 | U | met |
| trim_centre_step (mV), project | 1.30 to 1.60 | 1.58 | 1.365 | 1.685 | U | missed at ff, pending (DR25) |
| trim_step_against_reference, project | 0.95 to 1.05 | 1.065 | 1.002 | 1.091 | U | missed at typ and ff, pending (DR25) |
| trim_step_compression, project | ≤ 1.05 | 1.019 | 1.136 | 0.955 | U | missed at ss, pending (DR25) |
| crossing ff, 1.08 V: low / high / centre step / ratio / compression, project | as above, step 1.33 to 1.60 | | | -49.275 / +51.015 / 1.615 / 1.070 / 0.972 | U | range met; step and ratio missed, pending |
| crossing ss, rsh_rppd 234: low / high / centre step / ratio / compression, project | as above | | -47.275 / +48.105 / 1.435 / 1.051 / 1.059 | | U | range and step met; ratio and compression missed, pending; rsh_sim 230.4 Ω/sq |
| crossing ff, -40 C, rsh_rppd 286: low / high / centre step / ratio / compression, project | as above | | | -51.465 / +53.065 / 1.605 / 1.090 / 1.041 | U | range and compression met; step and ratio missed, pending; rsh_sim 281.6 Ω/sq |
| every other crossing of the corners (slow and cold at 1.32 V, slow and hot, fast and cold, passives at wcs with ff, at bcs with ss) | as above | | | | crossings | range met at all six (cover 47.3 to 51.0 mV); step rows missed at five: centre step up to 1.665 mV, step ratio up to 1.096, compression up to 1.081 (pending row crossings_step_window) |
| local steps 31/32 and 47/48 over 20 seeds (DR3) | ≤ 1.9 | | 1.56 / 1.67 (20 of 20) | 1.95 / 1.85 (20 of 20) | dr3 | missed at ff: the step from 31 to 32 is 1.95 mV at seed 11, one of the 40 values above 1.9 (pending dr3_local_step) |
| settle_e (cycles) | ≤ 200 | 50 | 53 | 49 | U | met |
| settle_g (cycles) | ≤ 200 | 73 | 73 | 71 | U | met; the final code is read over half of the codes' 200-cycle wander (DR27, pending) |
| wdac_dnl (LSB, 20 seeds), into the tap's diode loads | ≤ 0.5 | 0.078 | 0.097 | 0.065 | U | met |
| wdac_monotonic (LSB, 20 seeds) | ≥ 0 | 0.922 | 0.903 | 0.936 | U | met |
| wdac_inl (LSB, 20 seeds), stretch | ≤ 0.5 | 0.337 | 0.421 | 0.280 | U | stretch, met |
| wdac_full_scale_at_045 (µA), project | 19 to 21 | 20.09 | | | U | met |
| wdac_compliance (%), project | ≤ 2 | 0.25 | 0.12 | 0.50 | U | met |
| adapt_rate (codes/cycle); adapt_rate_typical, project | ≥ 0.8 | 0.873 | 0.920 | 0.873 | U | met at every corner |
| tap_top_code / tap_bottom_code, project | 127 / 0 | 127 / 0 | 127 / 0 | 127 / 0 | U | met |
| settle_push_e / settle_push_g, project | 0 / 63 | 0 / 63 | 0 / 63 | 0 / 63 | U | met |
| full_scale (µA) | 19 to 21 | 19.50 | 18.19 | 21.56 | U | met at typical, where the row holds; it follows ibias, a V/R current of the rppd type; the window can open before the weight reaches code 127 (DR31, pending), and the weight DAC bench gives 20.09 at code 127 |
| power (µW) | ≤ 250 | 233.35 | 176.88 | 302.86 | U | met at typical, where the row holds; 16.6 µW of margin |
| DRC, LVS (112 devices, 14 ports), extraction of slicer_trim | pass | | | | U | pass |
| planted circuit fault (trim_ref's output mirror typed 4 µm wide) | caught | | | | U | caught by crossing_ss_bcs_centre_step: 2.62 mV |
| planted layout fault (two trim groups swapped in the unit-to-bit map) | caught | | | | U | caught by LVS |
| -10 mV lock over 20 seeds (`make offset-sweep`) | residual ≤ 2.0 | | | 1.555, local step 1.78 (20 of 20) | sweep | met |
| offset_before_3sigma (mV, 20 seeds, mean ± 3σ), project | within ±24 | -9.29 to 13.61 | -9.24 to 12.22 | -12.99 to 18.75 | X | met: the transistors' 3-sigma lies inside the 0 to 24 mV that the two-tap set-up sweeps |
| cutoff_slow_10mv, model (fc / equation, kHz) | 0.8 to 1.2 | 1.012 (5.127 / 5.065) | 1.000 (4.293 / 4.293) | 0.996 (5.403 / 5.426) | X | met |
| cutoff_slow_20mv, model (fc / equation, kHz) | 0.8 to 1.2 | 1.012 (2.560 / 2.529) | 1.018 (2.225 / 2.187) | 0.995 (2.687 / 2.699) | X | met |
| mse_improvement (dB), model, slow mode | ≥ 15 | 34.19 | 34.54 | 35.62 | X | met; fast mode, reported: 23.15 / 23.43 / 15.91 |
| model_agreement (%), model against transistors | ≤ 15 | 0 (50 / 50) | 0 (53 / 53) | 0 (49 / 49) | X | met: the error loop's settling cycles, model without noise against the transistors (doc/failures/model_agreement_noise.md) |
| logic_bench (failures) | 0 | 0 | | | X | met; the case of an X sign at the sampling edge is a listed miss (120 failures, pending logic_unknown_sign) |
| logic_reset (unknown outputs) | 0 | 0 | | | X | met |
| flow: setup / hold slack at slow, at fast (ns); route violations | ≥ 0; 0 | 0.453 / 0.228, 1.235 / 0.069; 0 | | | X | met, stock ORFS flow with a 5% derate |
| planted circuit fault that moves a figure of the model (trim_ref's output mirrors typed 1 µm wide) | caught | 9.05 | 6.45 | 10.50 | trial | mse_improvement (dB) misses at every corner in a trial `signoff sim` of the model bench on a patched copy (the cutoff rows stay met, 0.986 to 1.025); in run X the faults check stopped at the patch's header, mended since |
| planted logic fault (a counter that wraps) | caught | | | | X | caught by logic_bench |

![Trim codes and weight code against time, tap bench at typical](doc/plots/tap_codes.png)

The plot shows the whole circuit at typical after its 6 µs start-up: the offset loops lock on
the medians of e and g (trim codes near 38 and 25 for the +10 and -10 mV offsets), the weight
wanders while e and g are in quadrature, ramps to 127 while they are in phase and to 0 while
they are in anti-phase, and stays at each end.

## Getting started

On a fresh machine with the project's tools (ngspice, Icarus Verilog, Yosys, signoff and the
IHP kit under PDK_ROOT), two commands do all the set-up, each installing the Python packages
it needs:

| Command | What it does |
|---|---|
| `make sim` | builds the logic for d_cosim, runs the whole circuit at typical (tap bench) and writes doc/plots/tap_codes.png |
| `make test` | builds the logic, runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/, and prints the pending list and the CPU minutes of every bench |
| `make layout` | draws the core slicer_trim (build/gds/slicer_trim.gds) and writes the extraction that the benches simulate, its parallel devices merged (build/merged/slicer_trim.spice, doc/layout.md) |
| `make crossings` | outside CI: the range and wdac benches once at each crossing of the corners, recorded in doc/crossings.md |
| `make dr3-sweep` | outside CI: the local steps at codes 31/32 and 47/48 over 20 seeds at ss_m40C_1v08 and ff_85C_1v32 (benches/dr3.toml), recorded in doc/dr3_sweep.md |
| `make offset-sweep` | outside CI: the -10 mV lock over 20 seeds at ff_85C_1v32, recorded in doc/offset_sweep.md |
| `make plots` | the datasheet's plots (doc/plots) from the run folders of the last `make test` |
| `make flow` | the logic alone through the stock OpenROAD flow (flow/run_flow.sh), timed at the slow and fast Liberty corners, into build/flow |
| `make power-up` | outside CI: the trim reference's settling after the supply ramp and the lowest P and Q at each corner, recorded in doc/power_up.md |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog, 1.08 to 1.32 V |
| dvdd, dvss | supply | logic, equal to avdd |
| ep, en, gp, gn | input | error and gradient, common mode avdd/2, 10 to 20 mV peak at 1.9 MHz, 1 kΩ source on each side |
| ibias | input | 10 µA into the IP at typical, a V/R current of the rppd type: the SoC's bias generator puts its reference voltage across an rppd resistor, so ibias follows the rppd sheet resistance (about ±10% over the resistor corners) and its temperature coefficient; the trim step depends on that |
| clk | input | 20 MHz, 50% duty; the slicers decide at the falling edge, the logic registers on the rising edge |
| rst_n | input | asynchronous assert, synchronous release; hold it low for at least 15 µs after avdd has ramped, while the trim units settle on their reference (9.5 to 12 µs in the review's transient, design review DR24; 8.8 to 11.0 µs within 1% by `make power-up` on the extracted core) |
| enable | input | 1 adapts, 0 holds every counter |
| speed | input | 0 fast (one DAC step a cycle), 1 slow (six more low bits, every time constant 64 times longer) |
| sgn_e, sgn_g | output | sliced signs |
| trim_e[5:0], trim_g[5:0] | output | trim codes; code 0 puts a threshold lowest, code 63 highest |
| weight[6:0] | output | weight code |
| iwp, iwn | output | weight current sinks, iwp + iwn = 20 µA, compliance 0.45 V to avdd |

To hold a trim after lock, keep speed = 1 for at least 2,000 cycles before enable falls. In
fast mode the code ripples by about ±2.6 codes on a 20 mV sine, and slow mode needs about
1,100 cycles to pull an error of 3.8 mV, caught at the change of mode, below 2 mV. On a DC
input slow mode settles within about 100 cycles.

## Design

The slicer is a double-tail StrongARM: an NMOS input pair of long devices in moderate
inversion with a 20 µA tail source that stays biased through the clock phase, and a separate
clocked latch stage driven by the pair's drains P and Q, with a NAND SR latch behind it. The
latch stage's inputs are 2/0.13 µm and its PMOS 8/0.26 µm, since at 0.13 µm the kit's length draw
reached the input nearly whole (offset before trim σ 16.9 mV at ff against 3.0 mV on the schematic and 5.3 mV on the extracted core in run U, failure note
"Slicer offset before trim twice as wide over seeds"), and a 2 µm equaliser between P and Q keeps
the clocked step within 3% of the static one on the schematic; on the drawn core's extraction the
clocked step stands 0.2 to 9.1% above the static one over the corners (design review DR25). The
trim DAC sinks binary-weighted unit currents from P or Q, so its sum is constant and the
decision time does not depend on the code. Its unit is four 1.5/10 devices in series at about
90 nA, σ(Iu) 0.91% at ss and -40 C with every term of the kit's mismatch model; each bit is one
stack 2^k units wide, which draws as 2^k separate units would within 1% of σ
(doc/failures/trim_unit_instances.md). trim_ref sets the unit current from a replica pair
at the slicer's current density with ΔV = I·R across its gates, a 10 µA copy of ibias through
an rppd resistor, so the step in volts follows ΔV rather than the pair's gm. Since ibias is a
V/R current of the rppd type, ΔV is the bias generator's reference voltage times a ratio of two
rppd resistors: the sheet resistance, its temperature coefficient and avdd all drop out, and
on the schematic the step held within the window that the range and the residual offset allow
(about 1.33 to 1.60 mV) at every corner and crossing; on the extraction it leaves it at ff. A constant ibias would not do: the step would follow the sheet resistance, 234 to
286 Ω/sq over the resistor corners (±10%), wider than that window on its own. The tails and
the weight DAC's full scale follow ibias too, by the same ±10%; full scale is specified at
typical, with 10 µA. Every bench makes ibias the same way, from 0.2592 V across a kit rppd of
100 squares (benches/ibias.sp), and the range bench prints the sheet resistance it simulated. The bias tree mirrors ibias into
self-cascoded PMOS sources, one current for each block (20 µA for each slicer's tail, 10 µA
for each of trim_ref's two branches, 2.5 µA for the weight DAC's reference), and no bias voltage
leaves it. The
weight DAC has 127 unary cascoded sinks of 157.5 nA, each its own instance, steered to iwp or
iwn by the thermometer code; the netlist is typed out by scripts/weight_dac.py around a
hand-written unit cell.

The logic (rtl/) captures each sign in one flip-flop, runs two 12-bit offset counters and a
13-bit weight counter that saturate at both ends, and decodes the weight to a registered
thermometer code of both polarities. In the benches it runs in ngspice through d_cosim on
Icarus, built by `make cosim`.

The real-number model (model/) wraps the same RTL: each slicer decides at the falling clock edge
on its real input against the threshold of its present trim code plus an offset, with Gaussian
noise from a seeded generator, and shows the sign after its decision delay; the weight DAC gives
the level of the present weight code. Every parameter comes from block runs of the transistors
that the model bench makes at its own corner through the sign-off's netlists, the drawn core as
its extraction: the static threshold of every trim code from DC sweeps of the slicer held in
reset (benches/model_static.sp), scaled to the clocked thresholds of five searches at codes 0,
31, 32, 33 and 63 (benches/model_clocked.sp, which also gives the decision delay), the weight
DAC level of every code (benches/wdac.sp), and the input-referred noise, an estimate from .noise
at the slicer's static balance point with the reset devices taken out and the rest weighted by
an integration window of one decision delay. The model bench runs nominal, with no mismatch; the
slicer offsets of the two-tap set-up are swept over the 0 to 24 mV that the offset bench's
3-sigma lies within.

No block closes a loop around an amplifier and none biases itself: every current is mirrored from
ibias, so there is no stability or start-up row. The trim reference's settling after the supply ramp
is `make power-up` (doc/power_up.md).

Circuit details are in the comments beside the devices, the design review in
doc/design_review.rst, and each design failure met on the way in doc/failures/.

## Layout of the core

![slicer_trim layout](doc/plots/slicer_trim_layout.png)

`make layout` draws the core slicer_trim with layout/slicer_trim.py (klayout.db and the kit's
PCells), 234.6 x 157.1 µm. From the bottom up: the trim array; band 1, with the DAC's switches,
inverters and reference cascode on an NMOS row, a Metal3 channel and a short PMOS row; one NWell and
ntap1 stripe; band 2, the slicer alone (97 µm wide), with its PMOS row, a Metal3 channel of 27
tracks and its NMOS row under a ptap1 stripe. The MIM of the cascode gates sits right of band 1's rows.
Matching:

| Part | How it is drawn |
|---|---|
| input pair | each device as two halves, dummy M1 M2 M2 M1 dummy, common-centroid, with no input gate beside P or Q |
| P, Q, xp and xq | their devices drawn as mirror images about the pair's centre, the loads of xp and xq ordered and turned for equal coupling; each net, and each input, on a track of its own with empty tracks between and beside them (17.1, 17.1, 17.9 and 18.1 fF extracted with the wider latch stage, against 27.1, 28.0, 46.4 and 43.7 fF on the first layout, with one channel across the core) |
| trim side | tp and tq, their slots and the two itrim lines at mirror places about the middle, on fixed tracks kept free of clocked nets (tp and tq 38.5 and 38.2 fF) |
| trim units | every unit its own four-device stack, 3 x 27 slots, common-centroid by bit (every group's centroid on the centre slot), a ring of dummy units; each group's stack nodes joined level by level, so LVS merges them into the schematic's stacks |
| ties | a ptap1 stripe under every unit row, under band 1's NMOS row and over band 2's, so no N+ area lies more than about 11 µm from a tie |

signoff/newtap_core.toml runs DRC, LVS and extraction on it and the range bench on its extraction
(doc/layout.md); layout/layout_rules.py measures LU.b and the wide-line spacing on the GDS. Every
bench simulates the drawn core as extracted. `make layout` writes Magic's extraction through
`signoff extract` (667 MOS, each trim unit and each dummy of the ring drawn as devices of their own)
and merges it with scripts/merge_parallel.py: parallel devices of one gate, bulk and pair of drain and
source nets become one, and the shorted dummies are dropped, which leaves the schematic's 112 devices
with all of Magic's capacitance (doc/failures/core_extracted_cpu.md). Both configurations name that
netlist as the core's `extracted` view, so the sign-off matches it against the schematic before it
simulates it. The schematic blocks of the drawn core carry no estimated wire loads.

The range bench on the extraction at typ_27C_1v20 with no mismatch, over the layouts drawn so far:

| Layout | low / high (mV) | centre step (mV) | step ratio | compression |
|---|---|---|---|---|
| earlier two-band layout (failure note "Trim range of the extracted core shifted low") | -60.9 / +37.1 | 1.54 | 1.038 | |
| pair's side of band 2 balanced | -47.4 / +52.1 | 1.445 | 0.974 | 1.093 |
| trim side symmetric (failure note "Centre step of the extracted core too large once the trim side was clean") | -49.0 / +51.9 | 1.62 | 1.092 | 0.988 |
| present: the same with the wider latch stage | -49.97 / +51.50 | 1.58 | 1.065 | 1.019 |

The range is centred 0.77 mV high, and the cover holds at every corner (Results), but the clocked
step on the drawn loads stands 5 to 9% above the static step at typical and ff, and the step across
the top bit's carry dips at ss. Three attempts at the step on the drawn loads, at all three corners
and their crossings, are in the failure note "Trim step out of its window on the drawn core"; none is
kept, and the step rows are on the pending list. Details in doc/layout.md.

## Benches

Every bench is a plain ngspice deck in benches/ that drives its inputs through 1 kΩ with real
edges, clocks through a kit inverter from a repeated PWL whose edges are inner corners (a PULSE
source let one time step take a whole edge, doc/failures/ff_timestep_stop.md), loads each block with its next stage (the sign with a
kit flip-flop, the weight outputs with a diode-connected PMOS each) and starts from a supply
ramp where the logic runs. The logic and the threshold searches run through d_cosim; every
mixed-mode bench prints no figure when a sign or code was unknown.

| Bench | Circuit | Sequence | Figures |
|---|---|---|---|
| offset | slicer_trim, trim_ref, bias, logic | 15 µs start-up, reset, search at code 32, lock on a DC level (parameter level, +10 mV unless a row sets it) in fast mode and then in slow mode until the code has stepped to a neighbour and straight back, both steps in slow mode (at most 300 cycles), hold, search the held threshold, search one code towards the input; the run stops once the last search is done | before_mv, residual_mv (absolute), residual_signed_mv, held_code, bump_dir, held_step_mv |
| range | slicer_trim, trim_ref, bias, a second slicer_trim held in reset for the static step | 15 µs start-up, searches at codes 32, 0, 63, 31, 33 and the codes that hold ±34 mV, codes forced through kit buffers | low_mv, high_mv, step_31_32_mv, step_lo_mv, step_hi_mv, centre_step_mv, dc_step_mv, step_ratio, compression |
| settle | both slicer_trim, trim_ref, bias, logic | 6 µs start-up, reset, push e to code 0 and g to code 63 with ∓100 mV DC, then 20 mV peak sines with +10 and -10 mV offsets, fast mode | e_cycles, g_cycles, push_e_code, push_g_code |
| wdac | weight_dac, bias, tap load | one DC sweep over the 128 codes, then code 127 with iwp forced to 0.45 V and to avdd, and code 0 with iwn forced | dnl_lsb, inl_lsb, min_step_lsb, full_scale_ua, fs_low_ua, fs_high_ua, compliance_pct |
| tap | the whole circuit and the logic | 6 µs start-up, reset (15 cycles), quadrature lock (60), in-phase (80), anti-phase (150), fast mode | rate, top_code, bottom_code, full_scale_ua, avdd_uw |
| model | command (model/model_bench.py): slicer_trim, trim_ref, bias and weight_dac for the table, then the model, then the error loop alone on the transistors | static thresholds of the 64 codes and .noise, five clocked searches from an operating point, the 128 weight DAC codes; the model's cutoff, two-tap, limit and settling runs; the settle bench's sequence for the error slicer (benches/model_settle.sp) | fc_ratio_10mv, fc_ratio_20mv, mse_improvement_db, settle_error_pct, with the table's figures, fc and VLSB at each amplitude, mse_fast_db and the limit cases |
| logic | command, no corner (tb/run_logic.sh): tb/newtap_logic_tb.sv and tb/newtap_reset_tb.sv in Icarus around the model | reset mid-run, enable and speed through the synchronisers, saturation of every counter at both ends in both modes, the XOR's four cases, the thermometer code of every weight code, a sign changing at the sampling edge at codes 0, 31, 32 and 63; the reset test from every state of the inputs | failures, unknown_outputs |
| flow | command, no corner (flow/run_flow.sh): the stock ORFS flow on newtap_logic, platform ihp-sg13g2 | synthesis to detailed routing and final, then OpenSTA at the slow and at the fast Liberty corner, one at a time, on the final SPEF with a 5% derate | setup and hold slack at each corner, route_violations |

Thresholds are found by a successive-approximation search at 10 µV that a bench-only
SystemVerilog module runs through d_cosim: 15 decisions over ±163.84 mV in the range bench, 13
over ±40.96 mV at code 32 in the offset bench, and 11 over ±10.24 mV about the level for the held
and bumped thresholds. A search that rails fails the run. In the offset bench the same module
passes the speed request at a turn of the code, ends the lock on a toggle and runs the searches
after it (doc/failures/offset_lock_toggle.md); the deck checks the toggle from the recorded codes.
The settling and adaptation figures come from scripts/settle.py and scripts/tap_rate.py, which
sample the recorded codes once a cycle; the DAC linearity from scripts/wdac_linearity.py.

## CPU time

ngspice's analysis time, one thread a run, on this 8-core machine; signoff runs up to eight runs
at once. A command bench (model, logic, flow) counts the CPU of its command and every process it
starts (scripts/cpu_time.py).

| Bench | Runs in CI | CPU minutes, run X | run V (extracted core) | run U (extracted core, beside sweeps) | CI run C4 (schematic) |
|---|---|---|---|---|---|
| model | 3 corners: the characterisation (static sweeps and .noise, 0.6 minutes; clocked searches, about 1.7; weight DAC, 0.1), the model's runs (about 2.5) and the error loop alone on the transistors (about 7.5); the model fault's 3 more | 35.6 for 3 runs | | | |
| logic | 1, and the logic fault's run | 0.1 | | | |
| flow | 1 | 3.6 | | | |
| offset | 20 seeds × 3 corners at +10 mV, and -10, +34, -34 mV once a corner | 146.0 for 69 runs | 138.3 for 69 runs | 168.8 for 69 runs | 175.0 for 69 runs |
| range | 3 corners and 3 crossings, the core configuration's 3 corners and the planted fault's run (runs V and U); 3 corners, 3 crossings and 3 fault runs in C4 | 52.0 for 10 runs | 51.3 for 10 runs | 64.9 for 10 runs | 50.8 for 9 runs |
| settle | 3 | 43.6 | 40.7 | 59.9 | 47.3 |
| tap | 3 | 75.4 | 65.7 | 112.7 | 70.8 |
| wdac | 20 seeds × 3 corners, one DC sweep a run | 10.5 for 63 runs | 9.9 for 63 runs | 12.5 for 63 runs | 14.5 for 63 runs |
| all | 154 (X), 148 (V, U), 147 (C4) | 366.9 without the model fault's 3 runs; 56.2 minutes for both configurations | 306.0; the whole of .ci/run 52.4 minutes | 418.8; 74.1 minutes | 358.4; 55.6 minutes |

Run V is `.ci/run` on a clean clone of commit 2a1c00e with an empty HOME, alone on the machine:
exit 0, signoff/newtap.toml SIGNOFF OPEN and signoff/newtap_core.toml SIGNOFF PASS. Runs V and U
simulate the drawn core's merged extraction in every bench, run C4 the schematic with estimated
wire loads (commit 08b12d2, exit 0). Run U shared the 8 cores with `make crossings` (two runs at
once), `make offset-sweep` (two) and `make dr3-sweep` (five) for most of its hour, and its times are
37% higher than run V's for the same runs; its tap runs took 37.4 to 37.7 CPU minutes each, run V's
21.8 to 22.0. The tap runs start after the offset runs and set the end of the run. The planted
circuit fault runs one range run (the ss crossing).

Run X is `make signoff` in the working tree (the sources of the commit that adds the model, logic
and flow benches), alone on the machine: newtap SIGNOFF FAIL, since the faults check stopped the
model fault at its patch header (mended since) before running it, and newtap_core SIGNOFF PASS. Its
table therefore lacks the model fault's three model runs, about 36 CPU minutes more.

signoff/newtap_core.toml adds DRC, LVS and extraction of the drawn core (14 s in run V), its planted
layout fault (3 s) and the range bench at the three corners (5.3 minutes of wall time). The
specification's 30-minute aim is missed (pending list); the 75-minute budget of both configurations
and CI's 120 minutes hold. `make test` prints the table of every bench after each run
(scripts/bench_minutes.py).

Every group of trim units is one stack in the simulated netlist: with 81 separate stacks a range
run took over 20 minutes and a settle run over 40 (doc/failures/trim_unit_instances.md), and the
extraction's 667 MOS are merged back to 112 (doc/failures/core_extracted_cpu.md). The offset bench
locks until the code toggles and stops when its last search is done (about 40% fewer time points
a run, doc/failures/offset_cpu.md), and the wdac bench sweeps its codes in one DC analysis, with
the same currents to 2.4 pA.

The tap and settle sequences have no slack to cut. The anti-phase window of the tap bench is 150
cycles for 127 codes, which a weight at the row's limit of 0.8 codes a cycle would need 159 cycles
to cross, and the in-phase window ends at code 127 after about 71 of its 80 cycles at 0.89 codes a
cycle. The settle bench's 310 sine cycles are the 200-cycle limit plus the 100 cycles over which
scripts/settle.py takes the final code.

## Departures from the plan

The design follows NEWTAP architecture, with these changes.

| Change | Reason |
|---|---|
| The slicer's latch is a separate clocked stage driven by P and Q (double tail), not the StrongARM's own cross-coupled pair | with a 20 µA tail the StrongARM decided only when P and Q had fallen to about 0.3 V, where the trim current no longer flows, and the range was ±21 mV against ±48 mV static (doc/failures/slicer_late_decision.md) |
| Input pair 5/2 µm rather than L near 1 µm | the same gm/Id with 40 mV more tail headroom at ss_m40C_1v08 |
| The slicer ends its own evaluation and precharges P and Q once decided | a trim unit drain pulled to 0 V took tens of ns to recover (doc/failures/trim_unit_drains.md) |
| A trim bit is one stack of four devices 2^k units wide (w = 2^k·1.5 µm, ng = 2^k), not 2^k separate stacks; the layout draws every unit and joins each group's stack nodes | 81 separate stacks made a range run take over 20 minutes; a stack 2^k units wide draws within 1% of σ of separate units (doc/failures/trim_unit_instances.md) |
| ibias is a V/R current of the rppd type, and trim_ref's ΔV is a copy of it through an rppd resistor alone | a share of avdd or a constant ibias left the step follow the supply or the sheet resistance, wider than its window (design review DR12) |
| The port table asks for 15 µs of reset after power-up; the range and offset benches hold the clock in reset for 15 µs, the tap and settle benches for 6 µs, so their first cycles run before the trim units have settled | the trim units settle within 1% in 9.5 to 12 µs through their gate capacitance (the trim_ref review's transient, DR24); `make power-up` (doc/power_up.md) gives 9.91, 8.84 and 11.00 µs at typ, ss and ff on the extracted core |
| Every mirror of the bias tree and the weight DAC is a self-cascode | no cascode bias line is needed, and an output holds to avdd - 0.26 V |
| Each sign is loaded by a kit buffer in place of the capture flip-flop | the flip-flop's floating internal nodes stopped runs with 'timestep too small' |
| The logic's thermometer lines drive the weight DAC from the XSPICE bridges (100 ps edges); the trim codes pass through kit buffers | 254 kit buffers would double the devices of the tap bench |
| The tap sequence has a 60-cycle quadrature lock and an 80-cycle in-phase ramp (plan: 100 and 85) | CPU time; the weight still saturates at both ends |
| The offset bench locks on +10 mV over the 20 seeds; -10 mV and ±34 mV run once a corner, and -10 mV over 20 seeds at the corner with the largest local step (ff_85C_1v32 in runs P, Q and S; in run U ff_85C_1v32 and typ_27C_1v20 share the largest, 1.74 mV) is `make offset-sweep` (doc/offset_sweep.md) | CPU time: one run of both locks took 460 s |
| The tap and settle benches run at ngspice's default reltol; offset and range at 1e-4 | at 1e-3 a threshold moves by about 2 mV, which the offset figures cannot afford but the codes of the loops can |
| d_cosim's newtap_cosim splits its 274 outputs into ports of at most 32 bits, and decks split bridges into instances of at most 127 nodes | ngspice's Icarus link passes 32 bits a port, and wider bridges crash (doc/failures/cosim_port_width.md) |
| The analog power at typical is 233 µW on the extracted core, against the plan's 128 µW | trim_ref's replica runs at the slicer's 20 µA and its two branches and divider take 23 µA more, the bias tree's PMOS diode 10 µA, and the drawn slicers about 66 µA of clocked current (DR21, doc/failures/power_drawn_core.md) |

## Repository

| Folder | Content |
|---|---|
| spice/ | one block a file; weight_dac.sp is typed out by scripts/weight_dac.py |
| rtl/ | newtap_logic and its modules |
| benches/ | ngspice decks and the bench-only SystemVerilog modules they load |
| layout/ | the klayout.db script of the drawn core and its own LU.b and wide-line spacing measures |
| model/ | the real-number model, its characterisation from block runs, its own runs and their measurements |
| tb/ | the logic bench and the reset test, in Icarus |
| flow/ | the stock OpenROAD flow of newtap_logic: config.mk, the SDC and its one script |
| scripts/ | measurement code (settling, adaptation rate, DAC linearity), the DAC generator, the plots and the CPU table |
| tests/ | pytest tests of the measurement code, and their cases |
| signoff/ | the locked limits copy, the configuration and the pending list |
| doc/ | datasheet, design review, design failure notes and plots |

