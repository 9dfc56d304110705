# Analog supply power above its limit on the drawn core

## Case

The tap bench at typ_27C_1v20 with both slicers on the merged extraction of the core gave
261.1 µW at the design review of the drawn core (section "DR26 power on the drawn loads"), against
the specification's 250 µW and 242.9 µW on the schematic. The extracted clocked nets of the slicers
carry more charge each cycle than their estimated loads did, so the clocked share grew by about
18 µW.

Where the avdd current goes at typical, from a DC operating point of ibias, the bias tree and
trim_ref with their real loads (each slicer's tail diode, each trim DAC's 16-unit reference under
its cascode diode, the weight DAC's reference diode), 0 V sources in series with every branch:

| Branch | Before (µA) | After (µA) |
|---|---|---|
| ibias, drawn from avdd by the bench's bias generator | 10.00 | 10.00 |
| bias tree, NMOS mirror into the PMOS diode | 10.01 | 10.01 |
| slicer tails, 2 × 20 | 40.17 | 40.17 |
| itr_a, trim_ref's tail reference | 20.04 | 10.02 |
| itr_b, the current through Rdv | 20.01 | 10.00 |
| iref_w, weight DAC reference | 2.51 | 2.51 |
| trim_ref replica pair and its PMOS diodes | 19.82 | 19.82 |
| trim_ref common-mode divider | 6.18 | 3.09 |
| trim_ref outputs to the two trim DACs | 2.69 | 2.69 |
| static total | 131.43 | 108.32 |
| weight DAC, iwp + iwn into the tap load | 20 | 20 |
| clocked slicers, the rest of the tap bench's figure | 66.2 | 66.1 |
| tap bench, avdd_uw / 1.2 V | 217.6 | 194.5 |

trim_ref and its two bias branches drew 68.7 µA, a third of the total, and only the replica's
20 µA of that sets the trim step's gain. The review's figure of 261.1 µW was not rerun on this
branch. The clocked share comes out at 66.2 µA before (from the review's figure) and 66.1 µA after
(from the tap run below), so the change moved only the static branches.

## Cause

The trim reference ran every branch at the slicer's 20 µA tail current. Only the replica pair needs
that current, since it must sit at the slicer's current density for its gm to track the slicer's.
The tail reference (itr_a) only sets a gate voltage, the current through Rdv (itr_b) only sets
ΔV = I·Rdv, and the divider only has to absorb the difference between itr_b and its sink.

## Fix

The circuit change is in spice/trim_ref.sp and spice/bias.sp. The bias tree's own bench
(benches/bias.sp) now expects 10 µA on itr_a and itr_b, and the planted fault's patch on trim_ref's
output mirror carries its new line numbers.

- itr_a and itr_b come from 4 units of the bias tree (10 µA) in place of 8.
- trim_ref's tail diode and its cascode diode are half as wide at half the current, so itr_a sits
  at the same voltage (0.528 V at typical, 0.694 V at ss_m40C_1v08, 0.375 V at ff_85C_1v32, the
  same to 0.1 mV as before) and keeps its headroom against the bias tree's output limit. The
  replica's tail is twice the diode (1:2, the same 10/2 fingers), so the replica still runs at
  20 µA, the slicer's density.
- Rdv is two equal 12-square halves in series, twice the resistance, so 10 µA gives the same
  63 mV. Two halves of the old resistor keep its heads in the same ratio, so ΔV stays a ratio of
  rppd resistors and the sheet resistance still cancels.
- The cascoded sink that takes itr_b out of gb is halved to 1:1 with the 10 µA diode.
- The divider is twice the resistance. The difference it absorbs is half as large, so gb moves
  by what it did before (DR23 in the design review): 0.5966 V at typical before and after.
- The replica pair, its PMOS diodes and the output mirrors are unchanged, so the matching of the
  step's gain is unchanged. A replica at a quarter of its current, mirrored up, was not taken:
  at the slicer's density it needs a pair a quarter of the size, which doubles its offset.

The static avdd current at typical falls by 23.1 µA (27.7 µW).

## Results

Range figures are from `signoff sim benches/crossings.toml range --corner CORNER --samples 0`
(the range bench alone, one deck a run, no mismatch) on the merged extraction of the core, with the
run folder in build/. DC figures are from scratch decks that were not kept: operating points of
ibias, the bias tree and trim_ref with the loads named above, on the kit's corner libraries, and for
the 40-seed rows on its mismatch libraries at typical with `.option seed` 1 to 40. The settling
figures before the change come from the power_up decks that signoff wrote, with the earlier bias
and trim_ref put back in their netlist; that copy of the typical deck with the new circuit gave
9.912 µs, the figure of the signoff run.

| Figure | Condition | Before | After | Run folders (before / after) |
|---|---|---|---|---|
| centre_step_mv | typ_27C_1v20 | 1.58 | 1.58 | range_before_typ_27C_1v20 / range_after_typ_27C_1v20 |
| dc_step_mv | typ_27C_1v20 | 1.4839 | 1.4839 | same |
| low_mv / high_mv | typ_27C_1v20 | -49.965 / 51.495 | -49.965 / 51.495 | same |
| step_ratio / compression | typ_27C_1v20 | 1.0648 / 1.019 | 1.0648 / 1.019 | same |
| centre_step_mv | ss_m40C_1v08 | 1.365 | 1.365 | range_before_ss_m40C_1v08 / range_after_ss_m40C_1v08 |
| dc_step_mv | ss_m40C_1v08 | 1.3617 | 1.3617 | same |
| low_mv / high_mv | ss_m40C_1v08 | -47.755 / 48.755 | -47.755 / 48.755 | same |
| centre_step_mv | ff_85C_1v32 | 1.685 | 1.685 | range_before_ff_85C_1v32 / range_after_ff_85C_1v32 |
| dc_step_mv | ff_85C_1v32 | 1.5444 | 1.5444 | same |
| low_mv / high_mv | ff_85C_1v32 | -50.755 / 52.555 | -50.755 / 52.555 | same |
| centre_step_mv | ss_m40C_1v08, rsh_rppd 234 (`--at rsh_rppd=234`) | 1.435 | 1.435 | range_before_ss_rsh234 / range_after_ss_rsh234 |
| dc_step_mv | ss_m40C_1v08, rsh_rppd 234 | 1.3652 | 1.3652 | same |
| dc_step_mv moved by the crossing, against ss_m40C_1v08 | | +0.26% | +0.26% | |
| step_ratio / compression | ss_m40C_1v08, rsh_rppd 234 | 1.0511 / 1.0592 | 1.0512 / 1.0592 | same |
| ΔV (mV, DC) | typ / ss / ss, rsh 234 / ff / ff, 1.08 V / ff, -40 C, rsh 286 | 63.015 / 62.672 / 62.698 / 63.253 / 62.946 / 63.294 | 63.016 / 62.672 / 62.698 / 63.255 / 62.948 / 63.295 | operating points |
| itr_a (V, DC), headroom avdd - itr_a | typ / ss / ff | 0.5284 / 0.6937 / 0.3755 | 0.5284 / 0.6937 / 0.3755 | operating points |
| gb (V, DC) | typ / ss / ff | 0.5966 / 0.5459 / 0.6497 | 0.5966 / 0.5459 / 0.6497 | operating points |
| σ of the trim DAC reference current over 40 seeds, typical (DC, kit mismatch) | typ_27C_1v20 | 2.55% | 2.43% | operating points, seeds 1 to 40 |
| σ of ΔV over the same 40 seeds | typ_27C_1v20 | 0.75% | 0.74% | same |
| settle_us after the supply ramp | typ / ss / ff | 9.922 / 8.850 / 11.010 | 9.912 / 8.844 / 11.004 | power_up_after (`signoff sim benches/power_up.toml power_up`) / the same decks with the earlier bias and trim_ref |
| itr_a_headroom_v | typ / ss / ff | 0.6716 / 0.3863 / 0.9445 | 0.6716 / 0.3863 / 0.9445 | same |
| static avdd current (µA, DC) | typ_27C_1v20 | 131.43 | 108.32 | operating points |
| avdd_uw (power row, at most 250) | typ_27C_1v20, tap bench | 261.1 (design review) | 233.35 | tap_after_typ (`signoff sim signoff/newtap.toml tap --corner typ_27C_1v20 --samples 0`) |
| rate / top_code / bottom_code | typ_27C_1v20, tap bench | 0.873 / 127 / 0 (design review) | 0.8734 / 127 / 0 | tap_after_typ |
| full_scale_ua | typ_27C_1v20, tap bench | 19.50 (design review) | 19.499 | tap_after_typ |
| avdd_uw / rate / top_code / bottom_code / full_scale_ua | ss_m40C_1v08, tap bench | not run | 176.88 / 0.92 / 127 / 0 / 18.188 | tap_after_ss |
| avdd_uw / rate / top_code / bottom_code / full_scale_ua | ff_85C_1v32, tap bench | not run | 302.86 / 0.8734 / 127 / 0 / 21.555 | tap_after_ff |

The power and full-scale rows hold at typical only. At ss_m40C_1v08 and ff_85C_1v32 the full scale
follows ibias with the rppd corner (18.25 and 22.13 µA in the last whole run on the schematic), and
the power at ff_85C_1v32 was 308.9 µW on the schematic.

Not run: the tap bench at ss_m40C_1v08 and ff_85C_1v32 before the change, the offset bench (residual offset and local steps over 20 seeds), the settle bench, the
wdac bench, pq_low, and the range bench at the crossings ff at 1.08 V and ff at -40 C with rsh_rppd
286 (DC figures only, above). The trim reference's outputs, ΔV, itr_a and gb are unchanged to the
fourth digit at every condition above, so none of them is expected to move.
