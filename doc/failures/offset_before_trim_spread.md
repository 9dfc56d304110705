# Slicer offset before trim twice as wide over seeds

## Case

In run P (`signoff run signoff/newtap.toml` on the present netlists) the threshold at trim code 32
before the loop runs (offset.before_mv, 20 seeds) spans -22.4 to +10.6 mV at typ_27C_1v20, -12.0 to
+7.0 mV at ss_m40C_1v08 and -34.5 to +22.0 mV at ff_85C_1v32, with one more ff seed (9) at -39.7 mV,
where the search at code 32 reached the bottom of its ±40.96 mV span. The earlier clean-clone run
(C) gave -8.3 to 12.9, -8.3 to 12.8 and -11.9 to 13.3 mV. At ff seed 9 the +10 mV lock runs to
code 63, whose threshold is +8.89 mV, and never toggles.

## Cause

Not proven. The likeliest term is the latch stage's inputs XMhp and XMhq, narrowed from 1 µm to
0.5 µm (0.13 µm long) for DR16 so that the latch trips earlier: their threshold σ rises from about
11 to 15 mV (3.9 mV·µm over √(W·L)), and tripping at a higher P and Q leaves less gain in the input
stage ahead of them. The 20-seed runs were not repeated with 1 µm inputs on the present netlists.

## Fix

Open. The trade is the step ratio at ss (1.035 with 0.5 µm, about 1.07 with 1 µm) against the spread
before trim, which the ±40 mV trim range must cover with the 10 mV input. Next: the 20-seed offset
run with 1 µm inputs, and longer latch inputs (more area at the same W/L) if both are to hold.
