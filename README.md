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

PORTS_AND_REST
