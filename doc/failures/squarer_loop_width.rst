Wider squarer loop units
========================

The loop units were widened from 10 to 12 um at L = 2 um, to lower their inversion coefficient, raise γ at tt back toward its earlier 1.06 and keep the ibo trim. With l at 0.35 V at tt, the squarer pair alone at the cell's own I_B gave γ of 1.066 (tt), 1.113 (ss_cold), 0.969 (ff_hot), 1.011 (ss_hot) and 1.009 (ff_hot_low_supply), and the leaf's row squarers_gain rose to 11.5 % at ss_cold against 7.5 % with 10 um units. On the whole cell at tt the product error read 2.54 % (high range) and 4.11 % (low range).

Cause. At the lower inversion coefficient the device that carries the smaller signal current leaves the square law sooner, so the pair compresses by 2.8 % between I_X = 25 and 200 uA at k = 1, against 1.1 % with 10 um units. A 16 um unit spreads γ less over the corners (from +3.6 to −8.0 % of its tt value), but puts γ at tt 5 % above the ibo trim.

Change. None committed. The loop units stay at 10 by 2 um, which keep the ABBA rows and the loop poles as drawn.

The γ figures are the leaf's bench deck of ``signoff sim signoff/atamul_squarers.toml squarers_gain --corner CORNER --schematic -j 1`` with I_B set to the cell's own value (80.5, 100, 137, 140 and 137 uA), rerun by ngspice with the candidate's netlist. The product figures are the deck of ``signoff sim signoff/atamul.toml product --corner tt --schematic -j 1`` rerun the same way (commit e6f9567).
