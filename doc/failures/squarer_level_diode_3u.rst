Squarer level diode of 1 by 3 um
================================

Level diode units of 1 by 3 um raised l to 0.276 V at ss_cold and 0.429 V at ss_hot. The shunt copies kept 48 mV at ss_cold at (I_X, k) = (+200 uA, ±1), 2 mV short of the headroom row, while every squarer device kept at least 112 mV at the three hot corners and 72 mV at tt.

Change. Units of 1 by 3.5 um give l = 0.30 V at ss_cold and 0.475 V at ss_hot and balance the two limits of the headroom row: 71 mV for the shunt copies at ss_cold and 70 mV for the gate feeds XPG1 at ss_hot. They failed on the product row instead (note on the lvt level diode and the product).

The figures are the headroom bench's deck of ``signoff sim signoff/atamul.toml headroom --corner CORNER --schematic -j 1`` at the five corners, rerun by ngspice with the candidate's squarer netlist (commit 918ea73).
