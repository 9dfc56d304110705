# Slicer offset before trim twice as wide over seeds

## Case

In run P (`signoff run signoff/newtap.toml` on the present netlists) the threshold at trim code 32
before the loop runs (offset.before_mv, 20 seeds) spans -22.4 to +10.6 mV at typ_27C_1v20, -12.0 to
+7.0 mV at ss_m40C_1v08 and -34.5 to +22.0 mV at ff_85C_1v32, with one more ff seed (9) at -39.7 mV,
where the search at code 32 reached the bottom of its ±40.96 mV span. The earlier clean-clone run
(C) gave -8.3 to 12.9, -8.3 to 12.8 and -11.9 to 13.3 mV. At ff seed 9 the +10 mV lock runs to
code 63, whose threshold is +8.89 mV, and never toggles.

## Terms

Scratch decks cut from the offset bench at the search at code 32 (the generated deck of run P, its
lock and later searches dropped, 26 to 33 s a run) reproduce run P's figures to the last digit (ff
seeds 1 and 4: +22.005 and -34.475 mV). Two kinds of run:

- Sensitivity: the corner's models without mismatch and a +5 mV source in series with the gate of
  one device, so that device's threshold is 5 mV lower; the threshold at code 32 moves by the
  figure below times 5 mV (0.665 mV at ff and 0.875 mV at ss with no source; the search resolves
  10 µV, so figures under 0.005 are zero).
- One pair mismatched: the kit's mismatch (threshold, mobility, width and length draws) on the two
  devices of one pair only (mm_ok = 0 on every other slicer and trim DAC device), ff seeds 1 to 12.

| Devices | W/L (µm) | threshold σ, kit (mV) | mV per mV, ff | mV per mV, ss | pair, threshold σ only, ff / ss (mV) | pair, every kit term, ff, 12 seeds (mV σ) |
|---|---|---|---|---|---|---|
| XM1, XM2, input pair | 5/2 | 1.23 | -1.01 / +1.00 | -1.00 / +1.00 | 1.7 / 1.7 | |
| XMhp, XMhq, latch inputs | 0.5/0.13 | 15.3 | +0.48 / -0.49 | +0.35 / -0.35 | 10.5 / 7.6 | 14.1 |
| XMlp1, XMlp2, latch PMOS | 1/0.13 | 6.1 | +0.99 / -0.97 | +0.55 / -0.55 | 8.4 / 4.7 | 9.9 |
| XMln1, XMln2, latch NMOS | 0.5/0.13 | 15.3 | -0.01 / 0.00 | -0.01 / +0.01 | < 0.3 | |
| XMrp, XMrq, XMeq, reset | 1/0.13 | 6.1 | ≤ 0.01 | ≤ 0.02 | < 0.2 | |
| XMo1 to XMo4, XMip, XMiq, XMjp, XMjq | 0.3 to 1 / 0.13 | 6 to 20 | ≤ 0.02 | ≤ 0.01 | < 0.6 | |
| XMcp, trim cascode; XMkpa, keeper unit | 1/0.5; 1.5/10 | 5.5; 1.0 | 0.00 | 0.00 | 0 | |
| XMu5a, one device of the 32-unit group | 48/10 | 0.18 | +0.12 | +0.14 | 0.03 | |

The threshold σ is the kit's 3.9 mV·µm (NMOS) or 2.2 mV·µm (PMOS) over √(W·L). Run P's seeds
have σ 8.5, 5.5 and 16.9 mV at typ, ss and ff (18, 20 and 16 seeds that finished, with -39.7 mV
for ff seed 9); the two latch pairs, 14.1 and 9.9 mV at ff with every kit term, make up nearly all
of it, and the input pair adds 1.7 mV.

## Cause

The latch stage, not the input pair. The latch decides when the PMOS XMlp1 or XMlp2, which pull xp
or xq up from the latch tail, overcome XMhp or XMhq, which P and Q hold on; the input stage's gain
up to that point is only about 2 at ff (a latch input shift reaches the input at 0.48 of its
size) and 3 at ss, so a latch input's 15 mV and a latch PMOS's 6 mV come through nearly whole. At
ff both act most, since P and Q have fallen least when the latch trips. Two things made it wider
than before: XMhp and XMhq went from 1 to 0.5 µm (DR16), which raised their σ from 11 to 15 mV
and made the latch trip at a higher P and Q, with less gain ahead of it; and the 1/0.13 PMOS
carries the kit's length draw (2 nm at 130 nm), which at its operating point in the race adds
about 4 mV to its 6 mV threshold term (9.9 mV for the pair against 8.4 from the threshold alone).

## Attempt 1: a wider latch stage (not adopted)

More area on both latch pairs, the PMOS at twice the length so that its length draw shrinks, and
a latch tail that keeps up, so that the latch still trips at a high P and Q. Tried on a copy of
spice/slicer.sp; the committed slicer keeps the sizes of run P, since this sizing misses
trim_step_compression at ff_85C_1v32, a row that the committed slicer meets (below):

| Device | Was (W/L, µm) | Now (W/L, µm) | Why |
|---|---|---|---|
| XMlp1, XMlp2 | 1/0.13 | 12/0.26 | 24 times the area; the length draw shrinks with L, not with W |
| XMhp, XMhq | 0.5/0.13 | 2/0.13 | threshold σ 7.7 mV against 15.3 mV |
| XMln1, XMln2 | 0.5/0.13 | 2/0.13 | as XMhp, XMhq |
| XMlt, latch tail | 2/0.13 | 16/0.13 | a 2 or 8 µm tail under the wider latch delays the decision |
| XMg5, the tail's gate driver | 0.5/0.13 | 4/0.13 | turns the 16 µm tail on as early as 0.5 µm turned on 2 µm |

The DR15 fixes (XMlz, XMg2 above XMg1) stay.

Each size was screened on two scratch runs at ss_m40C_1v08 without mismatch, the threshold search
with the trim code held at 31 and at 33: half their difference is the range bench's centre step
(1.380 mV on the committed slicer and 1.405 mV with a 4x latch, as the range bench gave), and the
static step there is 1.3336 mV. The offset column is the threshold at code 32 over seeds 1 to 20 at
ff_85C_1v32 from the same scratch deck.

| Latch stage: XMhp and XMln; XMlp; XMlt; XMg5 (µm) | centre step at ss (mV) | its ratio | offset at ff, 20 seeds (mV) | σ (mV) |
|---|---|---|---|---|
| 0.5/0.13; 1/0.13; 2; 0.5, run P | 1.380 | 1.035 | -39.7 to +22.0 (16 seeds) | 16.9 |
| 2/0.13; 4/0.13; 8; 0.5 | 1.405 | 1.054 (range bench) | -21.9 to +14.3 (19; seed 9 stopped, timestep too small) | 10.1 |
| 2/0.13; 8/0.26; 8; 0.5 | 1.420 | 1.065 | -10.1 to +3.5 | 3.0 |
| 2/0.13; 8/0.26; 8; 2 | 1.400 | 1.050 | -10.3 to +3.5 | 3.1 |
| 2/0.13; 8/0.26; 2; 0.5 | 1.475 | 1.106 | | |
| 1.5/0.13; 8/0.26; 8; 0.5 | 1.415 | 1.061 | | |
| 1/0.13; 8/0.26; 8; 0.5 | 1.410 | 1.057 | | |
| 2/0.13; 8/0.26; 16; 4 | 1.385 | 1.039 | | |
| 1/0.13; 8/0.26; 16; 4 | 1.375 | 1.031 | -41.0 (railed) to +18.5 | 14.1 |
| 1/0.13; 12/0.26; 16; 4 | 1.375 | 1.031 | | |
| 2/0.13; 12/0.26; 16; 4, attempt 1 | 1.380 | 1.035 | -23.0 to +10.5 | 7.9 |

Three things show. A 0.13 µm PMOS keeps its length draw at any width, so a 4x latch at 0.13 µm
only took σ at ff from 16.9 to 10.1 mV, while the 0.26 µm PMOS took it to 3 mV. The clocked step
follows the latch tail: a 2 µm tail under the wider latch raised it to 1.475 mV, and 16 µm with a
4 µm driver brings it back to the committed slicer's 1.380 mV. And the trade of DR16 stands: each
size that trips the latch earlier, and so lowers the step, also lowers the gain ahead of the latch;
with 1 µm latch inputs the step fell to 1.375 mV but ff seed 9 railed at -40.96 mV again. Attempt 1
keeps the committed slicer's step at ss with four times the latch input area.

Power: the wider latch draws its race current from the tail until it decides. Over the 14 cycles
of the search at code 32, typ_27C_1v20 without mismatch, the bench's avdd current is 150.7 µA
with the committed slicer and 159.6 µA with attempt 1, 8.9 µA more for one slicer; the tap's two
slicers would add up to about 21 µW to its 227 µW, about 248 µW against the limit of 250 µW.
The search holds the input near the threshold, where the race lasts longest, so this is the
high end; the tap bench was not run.

### Runs on attempt 1

Offset before trim, the threshold at code 32 from the scratch deck, seeds 1 to 20:

| Corner | Committed slicer, run P (mV) | Attempt 1 (mV) | σ, attempt 1 (mV) |
|---|---|---|---|
| ff_85C_1v32 | -39.7 to +22.0, σ 16.9 (16 seeds) | -23.0 to +10.5 (seed 9 lowest, then seed 2 at -15.4) | 7.9 |
| ss_m40C_1v08 | -12.0 to +7.0, σ 5.5 | -10.5 to +3.5 (seed 9 lowest) | 3.6 |
| typ_27C_1v20 | -22.4 to +10.6, σ 8.5 (18 seeds) | -15.6 to +2.9 (seed 9 lowest) | 4.5 |

At typ and ss a seed lies at most 15.6 mV from 0. Every seed at ff now reaches the +10 mV lock:
seed 9 at -23.0 mV needs about +33 mV of trim, against +46.1 mV at code 63 at ff. It is only 2 mV
inside the ±25 mV aimed at.

Range bench, `signoff sim` on a scratch configuration holding the range bench and its rows
(trim_range_low and high, trim_centre_step, trim_step_against_reference, trim_step_compression),
`--samples 0`, beside run P on the committed slicer:

| Corner | step_ratio | centre / static step (mV) | compression | low / high (mV) |
|---|---|---|---|---|
| ss_m40C_1v08 | 1.0348 (run P 1.0348) | 1.380 / 1.3336 | 1.0145 | -42.88 / 43.44 |
| ss_m40C_1v08, `--at rsh_rppd=234` | 1.0462 (run P 1.0499) | 1.400 / 1.3382 | 1.0143 | -43.20 / 43.52 |
| ff_85C_1v32 | 1.0098 (run P 1.0297) | 1.520 / 1.5053 | 1.0526, missed (run P 0.9806) | -45.28 / 46.08 |

The step ratio, the centre step and the range hold at the three runs, and the ratio at the ss
crossing gains 0.4% of margin. At ff the compression misses its row (at most 1.05): the local step
at the code that holds +34 mV (55 to 56) is 1.60 mV against a centre step of 1.52 mV, where run P
had 1.52 mV against 1.55 mV. The same latch with 1 µm inputs (XMhp, XMhq, XMln) gave 1.0329 at ff
(1.57 mV at codes 54 to 55), and with 1 µm inputs and 8 µm PMOS 1.0526 again; a scratch search
with the code held at 54 and at 55 from the start, without mismatch, gives 1.54 mV on the latter
(1.52 mV on the committed slicer, as the range bench gave), so the excess is larger when the code
has just changed, as in the range bench's schedule. Not yet separated; this row is open.

A copy of layout/slicer_trim.py with these sizes drew a core of 236.5 x 160.3 µm (the 16 µm tail
sets the PMOS row), and `signoff run signoff/newtap_core.toml --only drc,lvs` passed on it.

### Open

The offset before trim stays as in run P, and ff seed 9 still cannot reach the +10 mV level
(residual_offset on the pending list). Attempt 1 is not adopted because of trim_step_compression at
ff_85C_1v32 (1.0526) and the power it may cost (about 248 µW estimated against 250 µW). Its
settling and tap benches (speed, power), the crossing at ff, 1.32 V, -40 C, the range bench at
typ_27C_1v20 and the 20-seed offset bench (lock and residual) through signoff were not run; the
offset figures above are the threshold at code 32 from the scratch decks, which give run P's
figures to the last digit on the committed slicer. Next: separate the compression excess at ff
(the step just after a code change), and try the 8/0.26 PMOS with an 8 µm tail and a 2 µm driver
(σ 3.1 mV at ff, step ratio 1.050 at ss) with a lower step ratio.

## Attempt 2: the 8/0.26 PMOS latch and a wider equaliser (adopted)

The latch of the second screened row of attempt 1 (XMhp, XMhq, XMln1, XMln2 2/0.13; XMlp1, XMlp2
8/0.26; XMlt 8 µm; XMg5 2 µm), whose step ratio at ss (1.050) was too high for the ss crossing,
with XMeq at 2/0.13 in place of 1/0.13. The equaliser, not the latch, sets how far the clocked
step stands above the static one: at the end of reset P and Q still differ by what the trim code
pulls through the reset devices, and that difference adds to the step. Reset devices XMrp and XMrq
at 2 µm change nothing (below), so it is the equaliser alone.

| Device | Run P (W/L, µm) | Attempt 2 (W/L, µm) | Why |
|---|---|---|---|
| XMhp, XMhq | 0.5/0.13 | 2/0.13 | threshold σ 7.7 mV against 15.3 mV |
| XMln1, XMln2 | 0.5/0.13 | 2/0.13 | as XMhp, XMhq, so the latch trips at the same P and Q |
| XMlp1, XMlp2 | 1/0.13 | 8/0.26 | the length draw shrinks with L; 1.5 mV threshold σ |
| XMlt, latch tail | 2/0.13 | 8/0.13 | a 2 µm tail under the wider latch delays the decision |
| XMg5, the tail's gate driver | 0.5/0.13 | 2/0.13 | turns the 8 µm tail on as early as 0.5 µm turned on 2 µm |
| XMeq, equaliser | 1/0.13 | 2/0.13 | step ratio at ss 1.031 against 1.050 with this latch |

### Screen

Scratch decks cut at the search at code 32, as above, without mismatch. Centre step at ss: the
threshold with the trim code held at 31 and at 33, half the difference, over the static step
1.3336 mV (it reproduces run P's 1.380 mV). Sensitivity at ff: +5 mV in series with the gate of
XMhp or of XMlp1, the threshold's shift over 5 mV. Current: the bench's avdd current over the 14
cycles of the search at ff, no mismatch (run P's slicer: 169.0 µA, with seed 1's mismatch).

| Latch stage: XMhp; XMlp; XMlt; XMg5; XMeq (µm), others as attempt 2 | centre step at ss (mV) | ratio | XMhp, mV per mV, ff | XMlp1, mV per mV, ff | avdd at ff (µA) |
|---|---|---|---|---|---|
| 0.5/0.13; 1/0.13; 2; 0.5; 1, run P | 1.380 | 1.035 | 0.48 | 0.99 | |
| 2/0.13; 12/0.26; 16; 4; 1, attempt 1 | 1.380 (above) | 1.035 | 0.59 | 1.23 | 183.9 |
| 2/0.13; 8/0.26; 8; 2; 1 | 1.400 (above) | 1.050 | 0.35 | 0.50 | 179.8 |
| 2/0.13; 8/0.26; 16; 4; 1 | 1.390 | 1.042 | 0.40 | 0.60 | 182.4 |
| 2/0.13; 8/0.26; 24; 6; 1 | 1.405 | 1.054 | 0.43 | | 183.8 |
| as the row above with 16; 4 and XMrp, XMrq, XMeq 0.5/0.13 | 1.410 | 1.057 | 0.43 | | 180.5 |
| 2/0.13, XMln 1/0.13; 8/0.26; 16; 4; 1 | 1.385 | 1.039 | | | |
| 4/0.26; 8/0.26; 8; 2; 1 | 1.560 | 1.170 | 0.24 | 0.27 | 193.1 |
| 2/0.26; 8/0.26; 8; 2; 1 | 1.425 | 1.068 | | | |
| 2/0.13; 8/0.26; 16; 4; 2 | 1.365 | 1.024 | | | |
| 2/0.13; 8/0.26; 16; 4; 4 | 1.315 | 0.986 | | | |
| 2/0.13; 8/0.26; 16; 4; 2, and XMrp, XMrq 2/0.13 | 1.365 | 1.024 | | | |
| 2/0.13; 8/0.26; 8; 2; 3 (tried, below) | 1.350 | 1.012 | | | 182.1 |
| 2/0.13; 8/0.26; 8; 2; 2, attempt 2 | 1.375 | 1.031 | | | |

Wider or longer latch inputs load P and Q and raise the step (4/0.26: 1.170); a faster latch
tail lowers the step only to 16 µm and raises the latch's share of the offset (0.35 to 0.40 mV
per mV for XMhp, 0.50 to 0.60 for XMlp1); the equaliser lowers the step at about 0.02 a µm and
leaves the latch alone. So the slower latch of the 8 µm tail, which passes the least offset,
stays, and the equaliser takes the step down.

### The equaliser at 3 µm (not adopted)

The same latch with XMeq 3/0.13 first, through `signoff sim signoff/newtap.toml range --samples 0`
with `--corner` and `--at` set to each row's corner and `at`:

| Run | step_ratio | centre / static step (mV) | compression (steps at the ±34 mV codes, mV) | low / high (mV) |
|---|---|---|---|---|
| ss_m40C_1v08 | 1.0077 | 1.350 / 1.3397 | 1.0519, missed (1.42, 1.42) | -44.02 / 44.04 |
| ss_m40C_1v08, rsh_rppd=234 | 1.0210 | 1.370 / 1.3419 | 1.0365 (1.42, 1.41) | -44.08 / 44.10 |
| ff_85C_1v32 | 1.0143 | 1.555 / 1.5331 | 0.9646 (1.48, 1.50) | -47.68 / 47.74 |
| ff_85C_1v32, vdd=dvdd=1.08 | 1.0183 | 1.525 | 0.9705 (1.45, 1.48) | -47.00 / 47.08 |
| ff_85C_1v32, temp=-40, rsh_rppd=286 | 1.0188 | 1.480 | 1.0203 (1.47, 1.51) | -46.50 / 46.53 |

The steps at the ±34 mV codes hardly move with the equaliser (1.42 mV at ss), so the lower
centre step of 3 µm lifts the compression at ss over its row. Between the two limits at ss
(compression: centre step at least 1.42/1.05 = 1.352 mV; ratio at the crossing: at most
1.05 x 1.3419 = 1.409 mV) 2 µm sits near the middle.

The tap bench at typ_27C_1v20 ran on this 3 µm sizing: power 244.7 µW (run Q 227.1 µW, limit
250), full scale 20.03 µA, adapt rate 0.940 codes/cycle, codes 127 and 0 at the ramps' ends. The
2 µm equaliser draws slightly less (avdd at ss over the search 137.5 against 138.0 µA); the tap
bench was not run on it.

### Runs on attempt 2

Range bench, as above:

| Run | step_ratio | centre / static step (mV) | compression (steps at the ±34 mV codes, mV) | low / high (mV) |
|---|---|---|---|---|
| ss_m40C_1v08 | 1.0264 (run P 1.0348) | 1.375 / 1.3397 | 1.0327 (1.42, 1.40) | -43.90 / 43.92 |
| ss_m40C_1v08, rsh_rppd=234 | 1.0321 (run P 1.0499) | 1.385 / 1.3419 | 1.0253 (1.42, 1.40) | -43.95 / 43.97 |
| typ_27C_1v20 | 1.0184 | 1.495 / 1.4680 | 1.0100 (1.46, 1.51) | -46.42 / 46.45 |
| ff_85C_1v32 | 1.0143 (run P 1.0297) | 1.555 / 1.5331 | 0.9646 (1.47, 1.50), run P 0.9806 | -47.52 / 47.58 |

Every range row holds at these runs, with the step ratio at least 0.018 inside 1.05 and the
compression at least 0.017 inside 1.05. The ff crossings (1.08 V; -40 C with rsh_rppd=286) ran on
the 3 µm equaliser only (table above), where ff itself gave the same figures as attempt 2 to
the last digit of the step ratio and compression.

Offset before trim, the threshold at code 32 from the scratch deck, seeds 1 to 20. At ff and ss
the seeds ran on the 3 µm equaliser (at ss 19 seeds: seed 20 was stopped when the sizing
changed), and the lowest seeds again on attempt 2, which lie 0.2 to 0.4 mV lower; typ ran on
attempt 2:

| Corner | Run P (mV) | Seeds 1 to 20 (mV) | σ (mV) | Attempt 2, lowest seeds (mV) |
|---|---|---|---|---|
| ff_85C_1v32 | -39.7 to +22.0, σ 16.9 (16 seeds) | -9.64 (seed 9) to +3.42 (seed 1), XMeq 3 µm | 2.97 | seed 9 -9.98, seed 2 -5.45 |
| ss_m40C_1v08 | -12.0 to +7.0, σ 5.5 | -7.67 (seed 9) to +3.54 (seed 17), XMeq 3 µm, 19 seeds | 2.90 | seed 9 -8.04 |
| typ_27C_1v20 | -22.4 to +10.6, σ 8.5 (18 seeds) | -8.28 (seed 9) to +2.52 (seed 17), attempt 2 | 2.71 | |

Every seed lies within 10 mV of 0, against a trim range of ±44 to ±48 mV: seed 9 at ff, the one
that held code 63 in run P, needs about +20 mV of trim to reach the +10 mV lock. No run railed or
stopped.

Settling at ss_m40C_1v08 (settle bench, attempt 2): settle_e 59 cycles, settle_g 196 cycles (196 before
as well; at most 200), the pushes reach codes 0 and 63. No run of this note stopped with
'timestep too small'.

Core: the drawn slicer_trim grew by 6.0 µm in height with this latch stage; with the symmetric
trim side drawn at the same time it is 234.6 x 157.1 µm (36,854 µm², doc/layout.md), and `make
layout` and `signoff run signoff/newtap_core.toml` pass on it.

### Run S

Run S is the whole `signoff run signoff/newtap.toml -j 8` on attempt 2 (147 runs, every one
complete, the planted circuit fault caught). Over 20 seeds at each corner, +10 mV lock:

| Corner | offset before trim (mV) | σ (mV) | residual_offset, worst (mV) | largest_local_step (mV) |
|---|---|---|---|---|
| typ_27C_1v20 | -8.28 to +2.53 | 2.64 | 1.325 | 1.58 |
| ss_m40C_1v08 | -8.04 to +3.67 | 2.89 | 1.395 | 1.51 |
| ff_85C_1v32 | -9.98 to +3.47 | 2.99 | 1.515 (seed 19) | 1.63 |

ff seed 9 locks at 0.245 mV. The other rows of run S: range -43.90 / +43.92 mV at ss, step ratio
1.014 to 1.032 and compression 0.965 to 1.033 over the corners and the three crossing rows; settle_g
196 cycles at ss; power 242.9 µW at typ_27C_1v20 (limit 250; 227.1 µW with the earlier latch
stage), adapt rate 0.887 to 0.940 codes/cycle. `make crossings` on the same sources meets every
row. `make offset-sweep` on attempt 2 (-10 mV over 20 seeds at ff_85C_1v32) gives a residual of at
most 1.395 mV and a local step of at most 1.61 mV (doc/offset_sweep.md), and `make dr3-sweep`
local steps at 31/32 and 47/48 of at most 1.72 mV (doc/dr3_sweep.md). The range bench on the
extracted core at ss and ff was not run on it.
