# NEWTAP datasheet

NEWTAP is one adaptive tap of an analog IF equalizer on IHP SG13G2: a sign-sign LMS weight cell
whose two slicers cancel their own offsets. It slices the error e(t) and the gradient g(t) in two
StrongARM comparators, multiplies the two signs in an XOR and integrates the product in a
saturating up/down counter, whose code sets a 7-bit differential weight current for the filter's
tap (w = mu·∫sgn(e)·sgn(g) dt). Each slicer has its own offset loop: an up/down counter drives a
6-bit current trim DAC at the slicer's internal nodes, and because a counter is an integrator
with its pole exactly at DC, each threshold settles on the median of its slicer's input. The
residual offset after trim is at most 2 mV, on inputs of 10 to 20 mV with slicer offsets of tens
of millivolts.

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

The trim step is about 1.6 mV, above the 1.25 mV of the specification's example, so that 63
steps cover ±40 mV at every corner. The step in volts is set by trim_ref as a ratio of two rppd
resistors times the bias generator's reference voltage, so it needs ibias to be a V/R current of
the rppd type (see the pins below).

## Pins

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog, 1.08 to 1.32 V |
| dvdd, dvss | supply | logic, equal to avdd |
| ep, en | input | error, differential, common mode avdd/2, 10 to 20 mV peak at 1.9 MHz, DC offset up to 50% of the amplitude, 1 kΩ source on each side |
| gp, gn | input | gradient, as ep, en |
| ibias | input | 10 µA sunk into the IP at typical, a V/R current of the rppd type: the SoC's bias generator puts its reference voltage across an rppd resistor |
| clk | input | 20 MHz, 50% duty |
| rst_n | input | asynchronous assert, synchronous release |
| enable | input | 1 adapts, 0 holds every counter |
| speed | input | 0 fast, 1 slow |
| sgn_e, sgn_g | output | sliced signs |
| trim_e[5:0], trim_g[5:0] | output | trim codes; code 0 puts a threshold lowest, code 63 highest |
| weight[6:0] | output | weight code, 0 to 127 |
| iwp, iwn | output | weight current sinks, iwp + iwn = 20 µA at typical, iwp − iwn from −20 to +20 µA in 127 steps of 315 nA, compliance 0.45 V to avdd |

## Operating conditions

| Quantity | Range |
|---|---|
| avdd, dvdd | 1.08 to 1.32 V, equal |
| temperature | −40 to 85 °C |
| process | typical, slow and fast MOS, with the resistor, MIM and HBT corners that the kit pairs with them; the crossings below |
| clock | 20 MHz, 50% duty, edges of about 100 ps |
| ibias | 10 µA at typical; it follows the rppd sheet resistance (about ±10% over the resistor corners) and its temperature coefficient |
| e, g inputs | 10 to 20 mV peak at 1.9 MHz, DC offset up to half the amplitude, common mode avdd/2, 1 kΩ source each side |
| loads of iwp, iwn | the tap's input mirror, a diode-connected PMOS each (about 0.5 V below avdd), or any voltage from 0.45 V to avdd; the DNL in Results is into the diode loads, and it grows as the outputs approach avdd |

## Timing

The slicers decide at the falling edge of clk and are reset while clk is high; the SR latch holds
each sign through the reset phase. The logic registers on the rising edge, 25 ns after the
decision. Each sign is captured in one flip-flop, and the counters and the XOR take only the
captured sign, so the offset loop has two cycles of latency. The trim and weight codes change
within 2 ns of the rising edge, and the trim DACs settle during the following high phase.

| Event | Time |
|---|---|
| slicer decision after the falling edge | 1.8 / 2.0 / 1.0 ns at typ / ss / ff, the median over the clocked searches of the model bench (extracted core, run X) |
| trim and weight codes valid after the rising edge | 2 ns, with positive slack at the slow and fast Liberty corners (Results) |
| sign captured | at the next rising edge, 25 ns after the decision |
| rst_n low after avdd has ramped | at least 15 µs, while the trim units settle on their reference (8.8 to 11.0 µs within 1% on the extracted core, doc/power_up.md) |
| reset release | two rising edges after rst_n rises |
| enable and speed | two rising edges through their synchronisers; a change of speed keeps the DAC codes |
| slow mode before a hold | at least 2,000 cycles with speed = 1 before enable falls |

After reset every trim code is 32 and the weight code 64, with the six low bits of each counter at
32, so the first slow step needs 32 equal decisions either way. In fast mode (speed = 0) each
counter moves one DAC code a cycle; in slow mode (speed = 1) it moves one count of 64, so every
time constant is 64 times longer. The offset counters count up when their slicer says that the
input is above the threshold; the weight counter counts up when the two captured signs agree.
Every counter saturates at both ends.

A trim is locked in fast mode and held after slow mode. In fast mode the code ripples by about
±2.6 codes on a 20 mV sine (the slicer gives 5 or 6 equal signs in each half period), so a hold
straight after fast mode can freeze an error of several millivolts. Keep speed = 1 for at least
2,000 cycles before enable falls: the model's hold case below gives the held threshold within
2 mV of the median at every corner after 2,000 slow cycles, and up to about 4 mV after 200.

Near lock a sine of amplitude A gives the offset loop a cutoff fc = fCLK·VLSB/(π²·A·K), with
K = 1 fast and 64 slow. With the table's mean step this is about 5 kHz at A = 10 mV and 2.5 kHz at
A = 20 mV in slow mode, and 64 times higher in fast mode. From the farthest code, fast mode
brings each offset loop within 2 codes of its final code in about 50 cycles at A = 20 mV.

## Results

Every figure below is from run X, `make signoff` on the sources that add the model, logic and
flow benches, or where named from run U (`.ci/run` on a clean clone of commit 4861a10) or from a
make target on run U's sources; runs U and X give the same transistor figures. Source: "extracted"
is a transistor bench that simulates the drawn core slicer_trim as its merged extraction and
bias, trim_ref and weight_dac as schematics with estimated wire loads; "model" is the real-number
model on the table that the model bench characterises at that corner from the same netlists;
"RTL" and "routed" are the logic in Icarus and after the stock OpenROAD flow. Mismatch rows give
the worst of 20 seeds.

| Figure | Limit | typ_27C_1v20 | ss_m40C_1v08 | ff_85C_1v32 | Source |
|---|---|---|---|---|---|
| residual offset after trim, after a lock on +10 mV of DC, the code held in that run (mV, 20 seeds) | ≤ 2.0 | 1.485 | 1.425 | 1.345 | extracted |
| residual offset, −10 / +34 / −34 mV of input DC (mV) | ≤ 2.0 | 1.185 / 1.105 / 1.295 | 0.685 / 0.585 / 0.435 | 1.445 / 0.555 / 0.455 | extracted |
| local step at the code held after that lock; step from 31 to 32 in `make dr3-sweep`, the bound on the residual over input levels (mV, 20 seeds) | ≤ 1.9 | 1.74; not run | 1.67; 1.56 | 1.74; 1.95 | extracted; the step from 31 to 32 misses at ff (seed 11, doc/dr3_sweep.md, pending) |
| offset before trim, mean ± 3σ (mV, 20 seeds) | reported | −9.29 to 13.61 | −9.24 to 12.22 | −12.99 to 18.75 | extracted |
| trim range, code 0 / code 63 (mV) | beyond ±40 | −49.965 / +51.495 | −47.755 / +48.755 | −50.755 / +52.555 | extracted |
| centre step, clocked (mV) | 1.30 to 1.60 | 1.58 | 1.365 | 1.685 | extracted; missed at ff |
| clocked step over static step | 0.95 to 1.05 | 1.065 | 1.002 | 1.091 | extracted; missed at typ and ff |
| step compression at ±34 mV | ≤ 1.05 | 1.019 | 1.136 | 0.955 | extracted; missed at ss |
| fast-mode settling from the farthest code, e / g (cycles) | ≤ 200 | 50 / 73 | 53 / 73 | 49 / 71 | extracted |
| weight DAC DNL into the tap's diode loads (LSB, 20 seeds) | ≤ 0.5 | 0.078 | 0.097 | 0.065 | schematic weight DAC |
| weight DAC smallest step, the same loads (LSB, 20 seeds) | ≥ 0 | 0.922 | 0.903 | 0.936 | schematic weight DAC |
| weight DAC INL, the same loads (LSB, 20 seeds) | ≤ 0.5, stretch | 0.337 | 0.421 | 0.280 | schematic weight DAC |
| weight DAC code-127 current at 0.45 V (µA); compliance shift (%) | 19 to 21 at typ; ≤ 2 | 20.09; 0.25 | 0.12 | 0.50 | schematic weight DAC |
| adaptation rate (codes a cycle) | ≥ 0.8 | 0.873 | 0.920 | 0.873 | extracted, whole circuit |
| full-scale weight current into the tap load (µA) | 19 to 21 at typ | 19.50 | 18.19 | 21.56 | extracted, whole circuit; read before the weight has reached code 127 (DR31) |
| analog power while adapting (µW) | ≤ 250 at typ | 233.35 | 176.88 | 302.86 | extracted, whole circuit |
| slow-mode cutoff at A = 10 mV: fc / equation (kHz), ratio | 0.8 to 1.2 | 5.127 / 5.065, 1.012 | 4.293 / 4.293, 1.000 | 5.403 / 5.426, 0.996 | model |
| slow-mode cutoff at A = 20 mV: fc / equation (kHz), ratio | 0.8 to 1.2 | 2.560 / 2.529, 1.012 | 2.225 / 2.187, 1.018 | 2.687 / 2.699, 0.995 | model |
| VLSB of the cutoff, A = 10 / 20 mV (mV) | | 1.600 / 1.598 | 1.356 / 1.382 | 1.714 / 1.705 | model table |
| two-tap MSE improvement, slow mode (dB) | ≥ 15 | 34.19 | 34.54 | 35.62 | model |
| two-tap MSE improvement, fast mode (dB) | reported | 23.15 | 23.43 | 15.91 | model |
| error loop settling, model / transistors (cycles); agreement | ≤ 15% | 50 / 50; 0% | 53 / 53; 0% | 49 / 49; 0% | model, extracted |
| input-referred noise of a slicer (µV rms), an estimate | reported | 318 | 262 | 435 | .noise, extracted |
| decision delay (ns) | reported | 1.82 | 2.03 | 1.05 | extracted |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL |
| worst setup / hold slack, slow Liberty corner (ns) | ≥ 0 | 0.453 / 0.228 | | | routed, 5% derate |
| worst setup / hold slack, fast Liberty corner (ns) | ≥ 0 | 1.235 / 0.069 | | | routed, 5% derate |
| detailed-route violations | 0 | 0 | | | routed |

The model's slicers carry the noise estimate, but its settling count for the agreement is taken
without noise, as the transistor run has none; with noise the model gives 50 to 149 cycles at
typ, 53 at ss and 59 to 146 at ff over three seeds (doc/failures/model_agreement_noise.md).

The corners were crossed too (run X, and `make crossings` on run U's sources, doc/crossings.md):

| Crossing | low / high (mV) | centre step (mV) | step ratio | compression | Source |
|---|---|---|---|---|---|
| fast and hot at 1.08 V | −49.275 / +51.015 | 1.615 | 1.070 | 0.972 | extracted, run X |
| slow and cold, bcs rppd | −47.275 / +48.105 | 1.435 | 1.051 | 1.059 | extracted, run X |
| fast and cold at 1.32 V, wcs rppd | −51.465 / +53.065 | 1.605 | 1.090 | 1.041 | extracted, run X |
| slow and cold at 1.32 V, slow and hot, fast and cold, passives at wcs with ff and at bcs with ss | cover 47.3 to 51.0 | up to 1.665 | up to 1.096 | up to 1.081 | extracted, `make crossings` |

The trim range holds at every corner and crossing. The clocked step on the drawn loads stands up to
9% above trim_ref's static step and leaves its 1.33 to 1.60 mV window at ff and at three crossings
(design review DR25, on the pending list). The residual after a lock on +10 mV stays within 2 mV
at every corner over 20 seeds, and over input levels it is bounded by the local step at the lock
codes, at most 1.95 mV at ff_85C_1v32 among the steps from 31 to 32 and from 47 to 48 that
`make dr3-sweep` measures.

## Limits of the technique

The offset loops lock each threshold on the median of its slicer's input, not on its mean. For a
sine or any input with a symmetric distribution the two agree. For inputs whose median differs
from their mean the threshold settles on the median, and the model bench reports the error
against the mean as a documented limit:

| Input, 20 mV amplitude, slow mode | typ_27C_1v20 | ss_m40C_1v08 | ff_85C_1v32 |
|---|---|---|---|
| square wave: held threshold minus the mean (mV) | −12.22 | −13.08 | −13.09 |
| 25% pulse train: held threshold minus the mean / minus the median (mV) | −8.69 / +1.31 | −8.95 / +1.05 | −8.19 / +1.82 |
| 20 mV sine on 10 mV DC, hold after 2,000 slow cycles: held threshold minus the median (mV) | +0.96 | −1.29 | −1.71 |
| the same after 200 slow cycles, reported (mV) | +4.09 | −4.28 | −3.33 |

These are model figures from run X. The square wave and the pulse train are entered from below
their levels after a DC push, locked fast and then slow, and held; the hold case switches to slow
mode at seven instants over two IF periods after a fast lock and takes the worst of the seven.

A square wave has equal signs anywhere between its two levels, so the loop has no restoring force
there: the threshold stops near the level from which it approached, and its error against the
mean is of the order of the amplitude. A 25% pulse train has its median at its low level, so the
threshold locks there, a quarter of the swing below the mean. An equalizer fed with such signals
needs its own DC estimate; NEWTAP does not provide one.

The trim range covers ±40 mV of input offset plus slicer offset at every corner; beyond it a
counter saturates and the residual is the excess. The slicers' input-referred noise in the model
is an estimate from .noise at the slicer's static balance point, with the reset devices (off while
the slicer integrates) taken out and the rest weighted by the integration window; ngspice has no
periodic noise analysis, and its devices are silent in a transient, so no transistor figure
includes noise.

## Plots

Made by `make plots` from run X's folders, with scripts/datasheet_plots.py (thresholds, weight DAC, cutoff) and
scripts/plot_codes.py (codes against time); the layout picture by scripts/layout_png.py.

![Clocked threshold of every trim code at the three corners](plots/trim_thresholds.png)

The model's table at each corner: the static threshold of every code, scaled to the clocked
searches at codes 0, 31, 32, 33 and 63. The dashed lines are ±40 mV.

![Trim codes and weight code against time, tap bench at typical](plots/tap_codes.png)

The whole circuit at typical after its 6 µs start-up: the offset loops lock on the medians of e
and g, the weight wanders while e and g are in quadrature, then ramps to 127 in phase and to 0 in
anti-phase, and stays at each end.

![Weight DAC DNL and INL over 20 mismatch samples at typical](plots/wdac_linearity.png)

![Slow-mode cutoff of the model against the equation](plots/model_cutoff.png)

![Layout of the core slicer_trim](plots/slicer_trim_layout.png)

The drawn core, 234.6 × 157.1 µm: the 63 trim units with their dummy ring at the bottom, the trim
DAC's switches and reference above them, and the slicer at the top (doc/layout.md).
