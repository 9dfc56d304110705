# Trim code at mid-supply in the range bench

## Case

In the first range bench the threshold hardly moved with the trim code (-23 mV at codes 0, 32 and 63).

## Cause

The kit buffers were instantiated as `Xb t_in t_out vdd vss sg13g2_buf_1`, but the kit's port order is
`X A VDD VSS`, output first. The buffers drove the bridge outputs and left the trim pins at about half
the supply, so each steering pair was half on.

## Fix

Output first: `Xb5 t5 at5 dvdd 0 sg13g2_buf_1`. The kit inverter is `Y A VDD VSS` in the same way.
