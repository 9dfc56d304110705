# An unknown sign at the sampling edge stays in the counters

## Case

The logic bench's case dr6_unknown_sign holds a sign at X across the rising edge where the capture
flip-flop samples it, at offset codes 0, 31, 32 and 63 in both modes. In 60 such events the offset
counter and the weight counter became X and stayed X until the next reset (120 failures), and trim_e
and weight were still X 200 cycles after a single event.

## Cause

The capture flip-flop stops one sign from being read as up by some counter bits and down by others,
which is the fault it was added for, but in simulation it passes an X on to the counters, where the
saturating adders keep it.

## Fix

None yet. The case stays in the bench as a listed miss, reported on its own line and left out of
the failures figure, and it is on the pending list. The mixed-mode benches flag an unknown sign at
the logic's input; whether an unknown level from the slicer reaches the logic as X at all is the
drawn core's review finding DR30.
