# Trim units as separate stacks: too slow to simulate

## Case

The trim unit was 0.5/40 with each bit one device with m = 2^k. The kit draws the width error
(σ 4 nm) once per instance, so a bit shared one unit's 0.8% width error, and 40 µm lies outside
the kit model's length range (0.13 to 10 µm, sg13g2_lv_nmos model card). The unit was then written
as its own stack of four 10 µm devices, every unit its own instance: 81 units, 324 devices in each
trim DAC against 9 before.

## Unit size

One op run of 60 separate units and a 16-unit reference diode at 1.44 µA, three seeds at each corner
(180 units), kit mismatch libraries, ngspice directly:

| Unit | σ(Iu) typ 27 C | σ(Iu) ss -40 C | σ(Iu) ff 85 C |
|---|---|---|---|
| 0.5/40, one device (the old unit) | 1.08% | not run | not run |
| 1/10, 3 in series | 1.00% | not run | not run |
| 1.5/10, 3 in series | not run | 1.13% | 0.79% |
| 2/10, 3 in series | not run | 1.07% | 0.74% |
| 1/10, 4 in series | 0.81% | 0.98% | 0.69% |
| 1.5/10, 4 in series | 0.75% | 0.91% | 0.64% |
| 2/10, 4 in series | 0.70% | 0.86% | not run |
| 1/10, 5 in series | not run | 0.78% | not run |

1.5/10 with four in series is the unit: σ(Iu) ≤ 1% at every corner with the width term.

## Cost

With every unit its own stack, `signoff sim` on the schematic, machine shared with other runs:

| Bench, corner | Before (one device a bit) | Every unit a stack |
|---|---|---|
| offset, ss_m40C_1v08, level 10 mV, one run | 363 s (a 20-seed run sharing the cores) | 566 s (1u units) |
| range, typ_27C_1v20 (two trimmed slicers) | about 3.7 min (last CI, 11 CPU min for 3 runs) | about 16 min (1u units) |
| range, typ, ss and ff (1.5u units, eight runs sharing the cores) | | not finished in the bench's 20 minutes |
| settle, ss_m40C_1v08 | about 10 min (last CI, 31 CPU min for 3 runs) | not finished in the bench's 40 minutes (1u units) |

The whole CI would pass its 120 minutes.

## Fix

Each group of n units (a bit, the 16-unit reference, a keeper) is one stack of four devices n units
wide (w = n·1.5 µm, ng = n). Its threshold and mobility draws are those of its summed area, as for n
separate units; its width error is 4 nm over n·1.5 µm, against √n·4 nm over n·1.5 µm for separate
units. The width term of a 1.5 µm unit in a stack of four is about 0.13% against the
threshold and mobility terms (0.6 to 0.9%), so a bit's σ differs from that of separate units by 1% at most, and no two groups share a
draw. No figure of the benches sees a single unit: units of one bit
always switch together. Simulation cost is back to the old one (36 devices in place of 9).

Design review DR13 asks for every unit its own instance; that stays open in signoff/pending
(trim_units) with this reason. The layout is to draw every unit as its own stack, common-centroid by
bit, with the stack nodes of a group joined so that LVS merges each level to the schematic's width.
