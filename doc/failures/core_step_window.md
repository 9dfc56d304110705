# Trim step out of its window on the drawn core

## Case

On the merged extraction of the drawn core (range bench, no mismatch) the clocked trim step left the
project's window at every one of the six conditions that the range rows run. The table is the design
review's run on the landed sources (section "DR25 the trim step leaves its window on the drawn core"):

| Condition | low / high (mV) | centre step (mV) | static step (mV) | step ratio | compression |
|---|---|---|---|---|---|
| typ_27C_1v20 | -49.97 / +51.50 | 1.580 | 1.484 | 1.065 | 1.019 |
| ss_m40C_1v08 | -47.76 / +48.76 | 1.365 | 1.362 | 1.002 | 1.136 |
| ff_85C_1v32 | -50.76 / +52.56 | 1.685 | 1.544 | 1.091 | 0.955 |
| ff, 1.08 V | -49.28 / +51.03 | 1.615 | 1.509 | 1.070 | 0.972 |
| ss, rsh_rppd 234 | -47.28 / +48.11 | 1.435 | 1.365 | 1.051 | 1.059 |
| ff, -40 C, rsh_rppd 286 | -51.47 / +53.07 | 1.605 | 1.473 | 1.090 | 1.041 |

The rows are a centre step of 1.30 to 1.60 mV (1.33 to 1.60 mV at the crossings), a step ratio of
0.95 to 1.05 and a compression of at most 1.05. The range held everywhere. The ratio spread over the
conditions was 0.089, almost the whole window, so no uniform change of the clocked step could fit it.

## Cause

The runs below separate two terms. The first is a dip at the top bit's carry at ss. There the step from
code 31 to 32 was 1.24 mV while the steps at the ends (codes 9 and 53) were 1.55 mV (attempt 1's run,
whose ss figures are within 0.005 of these). The centre step
spans that carry, so at ss it came out near the static step while the end steps stood 14% above it,
which is the compression of 1.136. The dip follows the steering switches. Every switch was 0.5/0.13 µm,
so the one of b5 carried 32 units through the same device as b0's one unit, and the drawn bit nodes are
large (b5 119 fF, b4 135 fF, b3 114 fF, b2 62 fF, b1 28 fF, b0 18 fF of wiring, most of it coupling
between neighbouring bit tracks in the array). Sizing the switches by bit (attempt 3 against attempt 2)
raised that step at ss from 1.33 to 1.48 mV, and the static step there from 1.362 to 1.407 mV. The
ss ratio of 1.002 before was this dip cancelling the excess below, not a clocked step equal to the
static one. The second term is a clocked step about 5 to 7% above the static one at every corner,
which a latch stage that trips at a higher P and Q lowers at ff (ratio 1.078 to 1.068) and in the end
steps at ss (1.55 to 1.52 mV). The equaliser XMeq changed the ratio only at typical on the extraction.

## Attempts

Each attempt is `make layout` (DRC, LVS and extraction pass), then `signoff sim signoff/newtap.toml
range --corner C --samples 0` at the three corners. At one corner signoff sim runs every `at`
combination of the range rows (the corner alone, 1.08 V, rsh_rppd 234, and -40 C with rsh_rppd 286).
The runs that repeat a condition or belong to another corner's crossing were stopped, so each row below
is one run. Run folders are under build/ of the working tree.

### Attempt 1: XMeq 4 µm (from 2 µm)

On the schematic at ss, 1, 2, 3 and 4 µm gave step ratios of 1.050, 1.031, 1.012 and 0.986.
Run folders build/a1_typ, build/a1_ss0, build/probe (the ss crossing), build/a1_ff.

| Condition | low / high (mV) | centre step (mV) | step 31/32 (mV) | static step (mV) | step ratio | compression |
|---|---|---|---|---|---|---|
| typ_27C_1v20 | -50.07 / +51.50 | 1.555 | 1.55 | 1.484 | 1.048 | 1.035 |
| ss_m40C_1v08 | -47.88 / +48.92 | 1.370 | 1.24 | 1.362 | 1.006 | 1.139 |
| ff_85C_1v32 | -50.86 / +52.48 | 1.665 | 1.72 | 1.544 | 1.078 | 0.973 |
| ff, 1.08 V | -49.44 / +51.08 | 1.620 | 1.66 | 1.509 | 1.074 | 0.969 |
| ss, rsh_rppd 234 | -47.36 / +48.24 | 1.410 | 1.34 | 1.365 | 1.033 | 1.099 |
| ff, -40 C, rsh_rppd 286 | -51.44 / +52.91 | 1.625 | 1.66 | 1.473 | 1.103 | 1.022 |

The ratio fell at typical (1.065 to 1.048) and a little at ff, but not at ss or at ff and 1.08 V, and
rose at ff and -40 C. The compression at the ss crossing grew from 1.059 to 1.099. Not kept on its own.

### Attempt 2: attempt 1 with the latch stage's NMOS XMhp, XMhq, XMln1 and XMln2 at 2/0.26 µm (from 2/0.13 µm)

Half the W/L trips the latch at a higher P and Q, nearer the trim cascodes' saturation, the way the
narrower inputs of the failure note "Transient trim step above the static step at ss" did, but with
twice the area, so the latch offset falls (threshold σ 5.4 mV against 7.7 mV) instead of rising.
Run folders build/a2_typ, build/a2_ss, build/a2_ff.

| Condition | low / high (mV) | centre step (mV) | step 31/32 (mV) | static step (mV) | step ratio | compression |
|---|---|---|---|---|---|---|
| typ_27C_1v20 | -50.05 / +51.67 | 1.585 | 1.60 | 1.484 | 1.068 | 1.022 |
| ss_m40C_1v08 | -47.54 / +48.70 | 1.400 | 1.33 | 1.362 | 1.028 | 1.100 |
| ff_85C_1v32 | -51.52 / +53.82 | 1.650 | 1.64 | 1.544 | 1.068 | 1.000 |
| ff, 1.08 V | -49.72 / +51.52 | 1.595 | 1.59 | 1.509 | 1.057 | 0.984 |
| ss, rsh_rppd 234 | -47.06 / +48.12 | 1.380 | 1.30 | 1.365 | 1.011 | 1.101 |
| ff, -40 C, rsh_rppd 286 | -51.20 / +52.80 | 1.585 | 1.58 | 1.473 | 1.076 | 1.054 |

The ratio at ff fell from 1.091 to 1.068 and the ss compression from 1.136 to 1.100, but the ratio at
typical went back to 1.068, and the step across the top bit's carry at ss stayed low (1.33 mV).

### Attempt 3: attempt 2 with the steering switches sized by bit

XMsp5 and XMsq5 8 µm (eight 1 µm fingers), b4 4 µm, b3 2 µm, b2 1 µm, b1 and b0 0.5 µm as before.
Band 1's NMOS row grows to 1.6 µm high and 73 µm long, and the core to 36,971 µm². The wiring on tp and
tq rises from 38.5 to 42.9 fF each. Run folders build/a3_typ, build/a3_ss, build/a3_ff.

| Condition | low / high (mV) | centre step (mV) | step 31/32 (mV) | static step (mV) | step ratio | compression |
|---|---|---|---|---|---|---|
| typ_27C_1v20 | -50.09 / +51.66 | 1.565 | 1.54 | 1.499 | 1.044 | 1.042 |
| ss_m40C_1v08 | -47.59 / +48.66 | 1.490 | 1.48 | 1.407 | 1.059 | 1.034 |
| ff_85C_1v32 | -51.64 / +53.87 | 1.665 | 1.65 | 1.559 | 1.068 | 1.003 |
| ff, 1.08 V | -49.88 / +51.62 | 1.625 | 1.63 | 1.537 | 1.057 | 0.978 |
| ss, rsh_rppd 234 | -47.11 / +48.06 | 1.485 | 1.49 | 1.416 | 1.049 | 1.030 |
| ff, -40 C, rsh_rppd 286 | -51.28 / +52.79 | 1.560 | 1.51 | 1.484 | 1.051 | 1.071 |

The step across the top bit's carry at ss is now within 0.06 mV of the end steps, the compression meets
its row at five conditions (1.071 at ff and -40 C), and the step ratio lies between 1.044 and 1.068 at
all six, a spread of 0.024 against 0.089. The static step rose by 0.011 to 0.051 mV at every condition,
which moves the centre step at ff further above 1.60 mV.

## Offset check

The offset bench over three seeds at ss_m40C_1v08 (`signoff sim signoff/newtap.toml offset --corner
ss_m40C_1v08 --samples 3`, run folder build/a3_offset_ss), the corner whose steps attempt 3 moved most.
Two of the three locks (samples 1 and 3) did not end in a toggle, so those runs give no residual.
Samples 1 and 2 on the landed netlists (the same command with `--samples 2` on a copy of the sources
before attempt 1, with the landed merged extraction) both lock and toggle. Of the level runs, +34 mV ran on attempt 3; the -34 mV and -10 mV runs
were stopped to free their cores.

| Seed or level, ss_m40C_1v08 | attempt 3: offset before trim, held code, residual, held step | landed: the same |
|---|---|---|
| sample 1 | no figure: the lock sat at code 44 for the last 190 cycles with no change (codes 42, 43, 44 in slow mode) | 5.755 mV, 35, 0.305 mV, 1.53 mV |
| sample 2 | 2.135 mV, 37, 0.475 mV, 1.49 mV | 0.305 mV, 38, 0.825 mV, 1.49 mV |
| sample 3 | no figure: the lock sat at code 40 with no change | not run |
| +34 mV, no mismatch | 1.255 mV, 54, 0.505 mV, 1.55 mV | not run |

Seed 1 holds code 44 on attempt 3 against 35 on the landed netlists, so the new latch devices and
switches draw a different offset before trim for that seed, and the slow loop then stands at a code
where its votes cancel for longer than the lock allows. Which of the three changes does it, and whether
the threshold there is within 2 mV of the input, was not run.

## Result

None of the attempts is kept. Attempt 3 is the best on the range bench: it misses 7 of the 18 step
figures against 10 on the landed design, and its worst figures are all better (step ratio 1.068
against 1.091, compression 1.071 against 1.136, centre step 1.665 against 1.685 mV), with the range
held everywhere (cover 47.1 mV or more). But the residual offset row cannot be shown on it at ss, so the
landed slicer, trim DAC and layout stay, with the figures of the first table. Attempts 1 and 2 each
miss 8 of the 18 step figures, and their offset was not run.

The tap bench at typ_27C_1v20 on attempt 3 (`signoff sim signoff/newtap.toml tap --corner
typ_27C_1v20 --samples 0`, run folder build/a3_tap_typ) gives 266.8 µW of analog supply power against
261.1 µW for the landed core in the design review's run (section "DR26 power on the drawn loads"), with
full scale 19.50 µA and an adaptation rate of 0.873 codes a cycle as there. The 5.7 µW is a second
reason not to keep it: the wider latch NMOS and equaliser add about 4 fF of gate to each of P, Q, xp,
xq and gpq by area, while the clocked wiring moved by under 0.25 fF a net.

The next steps are the lock at ss on attempt 3 (which change moves seed 1's code, and the threshold
at the code where it sits), and a uniform cut of the clocked excess, since on attempt 3 the ratio sits
4 to 7% high with a spread of only 0.024. The centre step at ff also carries the static step's spread
over the corners, which trim_ref sets (design review, DR18); on attempt 3 the wider switches narrowed
that spread (1.407 to 1.559 mV against 1.362 to 1.544 mV).
