# Static trim step from a DC sweep in the mixed-signal deck

## Case

The range bench first found the static step by a `dc` sweep of the second slicer's input after the
transient. Every point of the sweep needed gmin and source stepping, and the run did not finish in
three minutes.

## Cause

The deck holds d_cosim, the bridges and the kit logic cells, and every DC point restarted their
operating point from scratch.

## Fix

The second slicer is held in reset for the whole run, and its input ramps slowly (40 mV in 1.5 us) at
code 31 and then at code 33 during the searches. The input at which P and Q balance is read in the
transient; the ramp is slow against the P and Q time constants, and any lag is the same at both codes.
