# P and Q loaded unequally in the first core layout

## Case

The first extraction that passed LVS gave 40.3 fF on P and 47.4 fF on Q, against an estimate of 2 fF
each in the schematic, and 176 and 181 fF on the cascode sources tp and tq.

## Cause

The devices on P and Q were spread along the NMOS row in table order, so the two tracks were long and
had different neighbours (Q ran beside the clock and gpq). The array's Metal2 tracks ran the full array
height in every column, whatever units they served, and the two keeper units sat in rows 6 and 20.

## Fix

The input pair and the devices on P and Q are placed as mirror images about the pair's centre, with the
right-hand devices drawn mirrored, XM2's halves with source and drain swapped and XMeq split in two.
P and Q take neighbouring tracks of one length between empty tracks and the bias lines itail and itrim,
with the clock on the far track. The keeper units sit either side of the centre slot, and each array
track starts at the lowest unit of its net. The extraction now gives 27.1 and 28.0 fF on P and Q and
60.3 and 60.8 fF on tp and tq.

On the range bench at typ_27C_1v20 the extracted core's thresholds at codes 0 and 63 moved from -97.1 and
-1.4 mV on the first layout to -53.0 and +35.8 mV on the rebalanced one (schematic: -46.6 and +46.7 mV).
The remaining shift and the short cover are still open.
