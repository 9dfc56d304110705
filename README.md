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

RESULTS_TABLE

## Getting started

On a fresh machine with the project's tools (ngspice, Icarus Verilog, Yosys, signoff and the
IHP kit under PDK_ROOT), two commands do all the set-up, each installing the Python packages
it needs:

| Command | What it does |
|---|---|
| `make sim` | builds the logic for d_cosim, runs the whole circuit at typical (tap bench) and writes doc/plots/tap_codes.png |
| `make test` | builds the logic, runs the measurement tests (pytest), then `signoff run` on every configuration in signoff/, and prints the pending list and the CPU minutes of every bench |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog, 1.08 to 1.32 V |
| dvdd, dvss | supply | logic, equal to avdd |
| ep, en, gp, gn | input | error and gradient, common mode avdd/2, 10 to 20 mV peak at 1.9 MHz, 1 kΩ source on each side |
| ibias | input | 10 µA into the IP |
| clk | input | 20 MHz, 50% duty; the slicers decide at the falling edge, the logic registers on the rising edge |
| rst_n | input | asynchronous assert, synchronous release |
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
trim DAC sinks binary-weighted unit currents from P or Q, so its sum is constant and the
decision time does not depend on the code. trim_ref sets the unit current from a replica pair
at the slicer's current density with a fixed ΔV = I·R from an rppd resistor across its gates,
so the step in volts follows ΔV rather than the pair's gm. The bias tree mirrors ibias into
self-cascoded PMOS sources, one current for each block, and no bias voltage leaves it. The
weight DAC has 127 unary cascoded sinks of 157.5 nA, each its own instance, steered to iwp or
iwn by the thermometer code; the netlist is typed out by scripts/weight_dac.py around a
hand-written unit cell.

The logic (rtl/) captures each sign in one flip-flop, runs two 12-bit offset counters and a
13-bit weight counter that saturate at both ends, and decodes the weight to a registered
thermometer code of both polarities. In the benches it runs in ngspice through d_cosim on
Icarus, built by `make cosim`.

Circuit details are in the comments beside the devices, the design review in
doc/design_review.rst, and each design failure met on the way in doc/failures/.

## Benches

Every bench is a plain ngspice deck in benches/ that drives its inputs through 1 kΩ with real
edges, clocks through a kit inverter, loads each block with its next stage (the sign with a
kit flip-flop, the weight outputs with a diode-connected PMOS each) and starts from a supply
ramp where the logic runs. The logic and the threshold searches run through d_cosim; every
mixed-mode bench prints no figure when a sign or code was unknown.

BENCH_TABLE

## Departures from the plan

DEPARTURES

## Repository

| Folder | Content |
|---|---|
| spice/ | one block a file; weight_dac.sp is typed out by scripts/weight_dac.py |
| rtl/ | newtap_logic and its modules |
| benches/ | ngspice decks and the bench-only SystemVerilog modules they load |
| scripts/ | measurement code (settling, adaptation rate, DAC linearity), the DAC generator, the plot and the CPU table |
| tests/ | pytest tests of the measurement code, and their cases |
| signoff/ | the locked limits copy, the configuration and the pending list |
| doc/ | design review, design failure notes and plots |

