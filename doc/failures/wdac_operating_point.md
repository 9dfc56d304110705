# Operating points of the wdac bench

Case. The wdac bench runs 132 operating points. With ngspice's defaults every one of them first ran its 100 Newton iterations, failed, and went on to dynamic gmin stepping, about 200 iterations a point. Node sets on the diode nodes made the typical corner converge in about 40 iterations, but with the mismatch models Newton still failed on most points and a run took longer than without them. A check of `$curplot` alone also missed a failed point, because ngspice can leave an empty plot behind.

Cause. Each current-fed diode (ibias, iref, the idle tap diode) starts at 0 V, where the PSP device carries no current, so the first Newton step jumps far and the model returns NaN. A single NMOS diode fed by 10 µA does this at ss_m40C_1v08.

Fix. The bench sets `.option noopiter`, so every point starts with gmin stepping, about 60 to 190 iterations. After the loop, every code must have iwp + iwn between 15 and 25 µA and every forced point must be within 20% of its tap-load value. Otherwise the bench prints an error and no figures, and the linearity script finds no table.
