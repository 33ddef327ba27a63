Gain over the corners
=====================

The product row is met at tt and ss_cold and missed at ff_hot, where the product error over the grid reads 10.2 % of full scale (product bench, commit 3326d21). The error there is a path gain about 7 % low, the same in both ranges.

Cause. The squarers' gain factor γ depends on the corner and on the inversion coefficient, and I_B follows the beta multiplier (77 uA at ss_cold, 96 uA at tt and 132 uA at ff_hot in I(ibo), high range). On the squarer pair alone, with ideal input currents and the sums held, the curvature at the cell's own I_B gives γ of 1.12 (ss_cold), 1.04 (tt) and 0.92 (ff_hot). Moderate inversion raises γ at ss_cold and mobility degradation lowers it at ff_hot, so the shape of the sum over amplitude differs between the corners too. At a fixed squarer bias of 100 uA the spread is about ±3 % instead of ±10 %. The ibo units are trimmed to the path gain at tt, per range, so the ratio does not follow γ.

Attempts. Each was evaluated on the squarer pair alone over the product grid (I_X in 17 steps over ±200 uA, k = ±0.5 and ±1, points with |I_X| + |I_G| ≤ 4·I(ibo)), with the output ratio two, unless it says otherwise.

1. One fixed ibo ratio chosen for all three corners at once. The best ratio leaves 4.53 % of full scale from the squarer pair alone, before any other block's error, against the 4 % row.
2. A replica squarer pair that sets I(ibo) so that its product at one input point (a·I_t, b·I_t) equals a·b·I_t. Over 120 points (a, b) the best, (2.5, 0.25), leaves 3.42 % (ss_cold), 2.54 % (tt) and 2.47 % (ff_hot), against 3.38 %, 1.04 % and 1.08 % with the ideal ratio at each corner, because the gain falls with amplitude within a corner. The review of this change (design review, D5) added that such a servo has a second stable state at zero current, that the replica's offset becomes a gain error of several percent at 1σ at practical areas, and that it does not fit the supply row. It was not built.
3. The squarer bias raised to 1.25·I_B, with the output ratio and the ibo ratio following, and the replica of attempt 2. The squarer pair alone leaves 2.94 % (ss_cold), 0.71 % (tt) and 2.90 % (ff_hot) at the best point, but the bias, the sums and the output mirror's z branch draw about 0.5 mA more and the replica about 0.4 mA more, about 3.1 mA against the 2.7 mA row.

The whole cell after the changes of commit 3326d21 reads 1.65 % (tt), 3.85 % (ss_cold) and 10.2 % (ff_hot). The row stays unmet at ff_hot, and the analysis above shows no route to it within the supply row with this squarer.
