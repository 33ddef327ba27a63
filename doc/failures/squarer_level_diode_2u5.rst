Squarer level diode of 1 by 2.5 um
==================================

With level diode units of 1 by 2.5 um (nfet_01v8_lvt) and the new feeds and followers, l sat at 0.382 V at ss_hot, where every squarer device kept at least 88 mV, but only at 0.250 V at ss_cold. There the shunt copies XNLCa and XNLCb kept 25 mV at (I_X, k) = (+200 uA, +1) and (+200 uA, −1), and 43 mV at tt.

Cause. l rises with temperature and I_B, by about 0.13 V from ss_cold to ss_hot, because the diode's overdrive grows with I_B/µ. At the cold corner the loop's overdrive and the shunt's vdsat are smaller, but s still drops about 0.12 V below l at full scale, which left no margin over the shunt copy's vdsat of 0.107 V.

Change. A longer diode, which raises l at every corner (next note).

The figures are the headroom bench's deck of ``signoff sim signoff/atamul.toml headroom --corner CORNER --schematic -j 1`` at ss_hot, ss_cold and tt, rerun by ngspice with the candidate's squarer netlist (commit 918ea73).
