# LVS refuses the schematic's estimated wire loads

## Case

With a clean DRC, `signoff run signoff/newtap_core.toml --only drc,lvs,pex` failed LVS: the schematic
holds ideal elements, which can't be drawn (XCw1 to XCw24 of slicer.sp and XCw1 to XCw16 of trim_dac.sp).

## Cause

The `cparasitic` capacitors stand for the wiring of a block that is not drawn yet. The sign-off's LVS
compares only drawable devices.

## Fix

While the benches still simulated the schematic, `make layout` wrote a copy of the four schematic
files under build/spice without the `cparasitic` lines for LVS. Now that every bench simulates the
extraction, slicer.sp and trim_dac.sp carry no estimated wire loads, and LVS reads them as they are.
