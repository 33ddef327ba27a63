Linear term of the squarers
===========================

In the first cut (product bench, commit 5e00a2e), with I_X = 0 and k = 1, I_Z read about 2.6 uA at tt in the high range (1.3 % of full scale), and the offset followed k in both ranges. With the sizes of commit 282596c it reads 1.7 uA (0.9 %) at tt and 4.1 uA at ff_hot. The squarer sweep of commit 5e00a2e at tt (squarers alone, ideal input sources) shows the cause: the sum is not even in its input. S(+100 uA) − S(−100 uA) is 1.26 uA, a linear term of 0.63 to 0.71 % of the input. Squarer A sees I_X + I_G and squarer B sees I_X − I_G, so the linear terms leave 2·b·I_G in the difference of the sums.

Cause. The signal device on S sees its drain-source voltage move with S, while the one on L does not, because L is held and both drains sit at the fixed sum node. Its drain-induced threshold shift then enters the loop with the sign of the input. In a test loop with ideal bias currents and an ideal shunt copy the term is 0.39 % of the input at all three corners; holding that device's drain-source voltage constant there removes 87 % of it, and the term halves when the channel length doubles. The bias feeds, whose drains follow S through the bias diodes, give most of the rest (squarer leaf with ideal feeds: 0.35 % against 0.44 %). Two earlier candidates, the shunt copy's drain voltage and the body effect, were ruled out at ±100 uA in copies of commit 5e00a2e.

Cures tried. Native cascodes (nfet_03v3_nvt) on both signal devices, each gated from the other loop diode's gate, held each signal device's drain against its own source and brought the term to 0.08 % of the input at 100 uA (squarer leaf, sums 0.45 V under vdd). They need the sums within about 0.2 V of vdd at ss_cold once the held node is raised (note on THD at ss_cold), and the review found them collapsing at 1.62 V and 85 C (design review, D3), so they were not kept. Longer loop devices (L = 3 um at the same W/L) took the bandwidth at ss_cold to 49 MHz. A designed offset between the S and L feeds cancels the term at 100 uA but leaves a larger odd term at 300 uA, and it would be a trim.

Status. The squarer sweep of ``make review-squarers`` (squarers alone, ideal class-AB inputs, sums held 0.57 V under vdd) gives a term of 0.46 % (high range) and 0.48 % (low range) of an input of I_B at tt, 0.52 and 0.59 % at ss_cold, and 0.44 and 0.45 % at ff_hot. It leaves I_Z at about 1.8 % of I_G with I_X = 0, which the product figures include.
