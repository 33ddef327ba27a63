Output offset hidden by the load
================================

Once the conveyor offset was removed, in a working copy of the conveyor rework before it was committed, the product bench at tt showed a constant I_Z of +0.30 uA (high range) and +0.19 uA (low range) with I_X = 0.

Cause. In the benches the next tile's conveyor holds z at its own V_X. With the first conveyor that was 66 mV under vcm, and through the output conductance of the z mirrors (4.3 uA/V high, 1.05 uA/V low) it had cancelled most of the output mirror's own offset. With z at vcm the offset showed.

Fix. XNFA is 1.2 % narrower than XNFB. Its current reaches z twice, so it shifts I_Z by a constant −0.24 uA with no effect on gain or shape. The static output offset now reads 0.08 % of full scale at tt (feedthrough bench, commit da15643).

Later change. The trim was dropped, because no width on the signal path is trimmed at tt against an error that moves with the corner (Atamul architecture, section Revision after the first cut). XNFA now equals XNFB. With z held at vcm and 20 uA drawn from iom, the output mirror alone gives 0.19 uA at z for equal sums of 0.5·I_B and at most 0.30 uA over equal sums of 0.5 to 3.5·I_B at tt (``signoff sim signoff/atamul_outmirror.toml outmirror_gain --corner tt --schematic``, commit 73dbd08). The benches of the whole cell have not been run since, so the figures of the README and the datasheet still include the trim.
