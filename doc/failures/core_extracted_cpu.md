# Extracted core too slow to simulate as Magic writes it

## Case

Magic's extraction of the drawn core (the pex netlist of `signoff run signoff/newtap_core.toml`) holds
667 MOS devices against the schematic's 112: each of the 81 trim units is four devices of its own,
the 64 dummy units of the ring are 256 devices with every terminal on avss, and a few devices are
split into fingers. The offset bench's deck of run P at typ_27C_1v20, seed 1, with that netlist in
place of the schematic's slicer_trim:

| Netlist of slicer_trim | MOS | Time points | Analysis time (s) | ms a point |
|---|---|---|---|---|
| schematic, run P (earlier end of lock) | 112 | 29,443 | 122 | 4.1 |
| extracted, as Magic writes it | 667 | 51,494 | 915 | 17.8 |
| extracted, parallel devices merged and shorted dummies dropped | 112 | 75,327 | 317 | 4.2 |

The two extracted runs used the present end of lock and a layout with P and Q at 27 fF; their
mismatch draws differ from the schematic's and from each other's, since the devices differ, so their
figures are not compared here. One ngspice thread each, on this machine, while other runs shared it.

## Cause

The PSP evaluations of the devices, not the matrix, set the time of a slicer run. A shorted dummy
carries no current and no charge but is evaluated at every step, and n parallel units cost n
evaluations where the schematic's one stack n units wide costs one.

## Fix

scripts/merge_parallel.py (with tests/test_merge_parallel.py) merges the MOS devices of one model
and length that share gate, bulk and the pair of drain and source nets, adding widths, fingers and
junction areas in the first device's orientation, and drops the devices whose four terminals are one
net; capacitors and the MIM stay as they are. On the extraction above it gives 112 devices with the
schematic's count and total width for every model and length, and the whole of Magic's capacitance;
a point then costs what a schematic point costs. `make layout` writes the merged netlist into build/
after `signoff extract`, and both configurations name it as the core's `extracted` view, so every
bench simulates it once the sign-off has matched it against the schematic and found at least half of
Magic's capacitance on it.

## Whole run on the merged extraction

Runs V and U are `.ci/run` on clean clones with every bench on the merged extraction: V alone on
the machine (commit 2a1c00e), U with three sweeps sharing the 8 cores for most of its hour (commit
4861a10); the benches and circuits are the same, and so is every figure. Run C4 is the schematic
with estimated wire loads (commit 08b12d2). CPU minutes by the bench table:

| Bench | Run C4 (schematic) | Run V | Run U |
|---|---|---|---|
| offset, 69 runs | 175.0 | 138.3 | 168.8 |
| range | 50.8 for 9 runs | 51.3 for 10 runs | 64.9 for 10 runs |
| settle, 3 runs | 47.3 | 40.7 | 59.9 |
| tap, 3 runs | 70.8 | 65.7 | 112.7 |
| wdac, 63 runs | 14.5 | 9.9 | 12.5 |
| all | 358.4, 55.6 minutes | 306.0, 52.4 minutes | 418.8, 74.1 minutes |

Alone on the machine, the whole run on the extraction costs less than run C4 did on the schematic.
The bench decks are the same in both; the circuits differ by the extraction in place of the
estimated wire loads and by trim_ref's 10 µA branches (design review DR21), and C4 shared its last
17 minutes with a sweep at nice 19, so the extraction's share alone is not separated. Run U's times
are 37% above run V's for the same runs, which is the load of the sweeps beside it.
