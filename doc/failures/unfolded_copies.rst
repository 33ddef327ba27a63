Unfolded conveyor copies
========================

The conveyor's bottom copies were made nfet sinks on the bottom pickup's own gate line, with the fold removed, so that each copy pair (a top pfet source and a bottom nfet sink) drove one squarer node and the conveyors' quiescent currents met at that node instead of passing the squarer shunts. In that form the X-to-Z bandwidth at ss_cold fell from 59 MHz to 46 MHz, and the step overshoot rose to 12.8 % (ac and step benches on a working copy of commit 3326d21).

Cause. In the conveyor alone at ss_cold, the top copy follows I_X with a bandwidth of 76 MHz and the bottom copy with 18 MHz, in both the folded and the unfolded form. The bottom pickup's sense node carries the drains of the four wide pfet_01v8_lvt output devices, and that node sets the slow pole. With the folded copies the slow bottom path reaches the squarers at L and the fast top path at S, and the squarer's response hides the slow pole; with both paths at L it does not.

Fix. The folded copies stay. The squarer shunts carry the conveyors' quiescent currents, as before.
