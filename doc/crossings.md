# Crossings of the corners

Written by `make crossings` on the schematic. Each section is one `signoff sim` command on benches/crossings.toml (the range and wdac benches with the centre step, step ratio, compression and compliance rows, and the trim range rows of the specification), its exit status and all that it printed, failures included. The range bench holds the slicer, its trim DAC, trim_ref and the bias tree, and the wdac bench the weight DAC. The passives crossings run the range bench alone, since the weight DAC has no rppd or MIM; the range bench prints the sheet resistance and MIM capacitance per area that it simulated.
