The lvt level diode and the product
===================================

With level diode units of 1 by 3.5 um (nfet_01v8_lvt), the new feeds and the wider followers (commit e6f9567), every squarer device kept at least 70 mV of vds − vdsat at the five corners, and the product error at the hot low-supply corners fell from 63.6 to 7.42 % (ss_hot) and from 41.0 to 8.28 % (ff_hot_low_supply). It rose elsewhere: 6.31 % at tt (1.72 % before), 7.12 % at ss_cold (3.90 % before) and 12.71 % at ff_hot (10.19 % before).

Cause. The diode's overdrive grows with I_B/µ, so l rose by 0.18 V from ss_cold (0.30 V) to ss_hot (0.475 V), and fitting the gate branch at ss_hot left l low at the other corners. At tt, l fell from 0.49 to 0.35 V, which lowers the body effect of the loop devices and γ with it (1.060 to 1.036 at I_B = 100 uA), while the ibo units are trimmed to the earlier path gain. At ss_cold the shunt copies kept only 71 mV at full scale, where their output conductance compresses the squarer input, and the error grew to −5.4 % at the ends of the grid. A longer diode (1 by 6 um) restored 1.58 and 1.85 % at tt but put l at 0.62 V at ss_hot, where the gate branch has no room.

Change. Regular-vt level diodes of 1 by 2.5 um, the shunts' flavour, run at a lower overdrive and hold l within 0.35 to 0.49 V over the five corners, which is committed.

The product figures are ``signoff sim signoff/atamul.toml product --corner CORNER --schematic -j 1`` at commit e6f9567. The figures of the 1 by 6 um diode are that bench's deck at tt rerun by ngspice with the candidate's squarer netlist, and the levels come from the headroom bench's deck run the same way.
