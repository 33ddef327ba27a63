THD at ss_cold
==============

After the conveyor was reworked, the THD of I_Z at ss_cold read 2.07 % (signoff run, commit f2fca47, and the thd bench with the ibo copy trimmed again) against the specification's 2 %, with a second harmonic of 1.0 % and a third of 1.8 %.

Cause. Full scale is a fixed 200 uA while I_B is 80 uA at ss_cold, so the squarers reach about 3·I_B on the THD bench, where their γ falls with amplitude and the sum compresses. The third harmonic is that compression. The second fits the odd terms of the squarers, which the loop does not cancel because one of its source nodes is held and the other is free.

Fix. The loop units went from W/L = 6 to 5, which raises the inversion coefficient and flattens γ over amplitude. In copies of that design, THD at ss_cold read 1.83 % with W/L = 5 and 1.67 % with W/L = 4, but W/L = 4 left the product error at tt at 2.31 % after trimming, so 5 was kept. With the larger units that matching later needed (10/2 um, the same W/L), THD at ss_cold reads 1.87 % (commit 282596c).

Later, the squarer shunts were split into range-switched units and the review of that change (design review, D2) found that the shunt copy at S, whose drain swings with S, leaves a term odd in the input at large amplitude: 2.2 uA at an input of 300 uA (tt, squarer leaf), which a cascoded shunt pair removed but which took the step overshoot at ss_cold to 10.7 %. The held node L was raised from 0.40 to 0.49 V instead (level diode L = 8 um), which keeps the copy saturated, and the sums were raised to about 0.57 V under vdd to keep the signal devices saturated. The odd term at 300 uA is then 0.9 uA (tt), and THD at ss_cold reads 1.72 % (thd bench, commit 3326d21).
