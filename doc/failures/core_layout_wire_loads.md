# Slicer nets loaded tenfold by one channel across the core

## Case

On the layout with one NMOS row, one Metal3 channel and one PMOS row across the whole 236 µm of the
core, the extraction gave 27.1 and 28.0 fF on P and Q and 46.4 and 43.7 fF on xp and xq, against the
schematic's estimates of 2 and 1.5 fF; clkb, gpq, done, doneb, tl, xpb, xqb, sgn and sgnb carried 20 to
42 fF each. One range run at typ_27C_1v20 on that layout gave -53.0 / +35.8 mV against about ±46 mV on
the schematic.

## Cause

Every signal net of the slicer and of the trim DAC had a track of its own in one channel of 49 tracks
(26 µm tall), so every pin reached its track over up to 26 µm of vertical line that crossed every other
net. The devices stood in table order along rows that the array's tracks broke into four parts, so a
net's track ran between pins up to 150 µm apart. P and Q ran side by side over 33 µm and coupled 12 fF.

## Fix

The rows are split into two bands over the array, each with a channel of its own: band 1 for the trim
DAC's switches, inverters and reference cascode, band 2 for the slicer alone, 93 µm wide. The slicer's
devices stand in groups by function, those on P, Q, xp and xq as mirror images about the input pair.
Each net's track runs only between its own pins, and nets whose spans do not overlap share a track, so
band 2's channel has 17 tracks. P, Q, xp and xq take tracks of their own with empty tracks between and
beside them. The extraction now gives 11.6 and 11.8 fF on P and Q (4.0 fF between them), 13.9 and
16.4 fF on xp and xq, and 2 to 24 fF on the other slicer nets (doc/layout.md has the table).
