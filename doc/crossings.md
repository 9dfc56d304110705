# Crossings of the corners

Not run yet. `make crossings` runs the range bench (the slicer, its trim DAC, trim_ref and the bias
tree) and the wdac bench once at each crossing below, and the range bench alone at the two passives
crossings, and then replaces this page with every figure and the command that made it, failures
included.

| Crossing | Command |
|---|---|
| slow and cold at 1.32 V | `signoff sim signoff/newtap.toml range wdac --corner ss_m40C_1v08 --at vdd=1.32 --at dvdd=1.32 --samples 0` |
| slow and hot | `signoff sim signoff/newtap.toml range wdac --corner ss_m40C_1v08 --at temp=85 --samples 0` |
| fast and hot at 1.08 V | `signoff sim signoff/newtap.toml range wdac --corner ff_85C_1v32 --at vdd=1.08 --at dvdd=1.08 --samples 0` |
| fast and cold | `signoff sim signoff/newtap.toml range wdac --corner ff_85C_1v32 --at temp=-40 --samples 0` |
| rppd and MIM at wcs, ff MOS | `signoff sim signoff/newtap.toml range --corner ff_85C_1v32 --at rsh_rppd=286 --at cap_carea=1.65e-15 --samples 0` |
| rppd and MIM at bcs, ss MOS | `signoff sim signoff/newtap.toml range --corner ss_m40C_1v08 --at rsh_rppd=234 --at cap_carea=1.35e-15 --samples 0` |

cap_carea is the kit's MIM capacitance per area (1.5e-15 F/µm² typical, 0.9 and 1.1 times that at
bcs and wcs). The range bench prints the rppd sheet resistance and cap_carea that it simulated.
