# Local trim steps at 31/32 and 47/48 over 20 seeds

Not run yet. `make dr3-sweep` runs `signoff sim benches/dr3.toml range --corner ss_m40C_1v08,ff_85C_1v32 --samples 20`
on the schematic and replaces this page with all that it prints. Its rows set local = 1 on the
range bench, whose last two searches then run at codes 47 and 48 in place of the pair that holds
+34 mV, and hold the 31/32 and 47/48 steps to the 1.9 mV that the offset bench holds the local step to.
