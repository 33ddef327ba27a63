Squarer level diode at the loop's density
=========================================

The first resize of the squarers' level shift gave the level diodes XNRa and XNRb units of 3 by 2 um (nfet_01v8_lvt, W/L 1.5), with the feeds at 64 by 1 um in four fingers and the followers at 20 by 0.5 um in four fingers. At ss_hot l (ina_p) fell from 0.607 to 0.162 V, and the shunt copies XNLCa and XNLCb were 78 mV into triode at (I_X, k) = (+200 uA, +1), while every feed kept 449 mV.

Cause. The follower's gate-source voltage in weak inversion, with the body effect of its source at l, is about 0.51 V at ss_hot, and a diode of W/L 1.5 at I_B/16 a unit runs only 0.3 V above threshold, so l came out near the follower's own offset rather than near the loop's overdrive plus the shunt's vdsat.

Change. The diode was narrowed to W/L 0.4 and less (the next notes) until l held the shunt copies in saturation at every corner.

The figures are the headroom bench's deck of ``signoff sim signoff/atamul.toml headroom --corner ss_hot --schematic -j 1``, rerun by ngspice with the candidate's squarer netlist in place of the committed one (commit 918ea73).
