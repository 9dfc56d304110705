# Trim unit sources short of their tie stripe

## Case

The first extraction of the drawn core did not match: port avss lacked the 81 unit sources, and the 256
dummy devices kept gates on avss but floating sources and drains, so LVS could not drop them.

## Cause

The Metal1 strap from each unit's source down to the ptap1 stripe stopped at 0.58 µm below the Activ,
while the stripe's Metal1 ends at 0.6 µm. The 20 nm gap left every strap open.

## Fix

The straps now run down to 0.8 µm below the Activ, into the stripe's Metal1. The units' sources and
every dummy terminal reach avss, and LVS drops the dummies as shorted devices.
