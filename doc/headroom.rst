Headroom
========

Every transistor of the cell that carries signal or bias in saturation must keep at least 50 mV of vds − vdsat at rest and at (I_X, k) = (±200 uA, ±1), high range, at each of the five corners. The project's row headroom holds the least of them on the whole cell as it is signed off, with the drawn leaves extracted. Its bench, benches/headroom.sp, solves the operating point at the five points and has ngspice print vds and vdsat of every device, and meas/headroom.tcl prints the least margin of each leaf instance with the device that holds it. The devices that are meant to be out of saturation are listed by name, with their reasons, in benches/headroom_exempt.txt: the bias block's logic, start-up and enable clamps, the range switches, the MOS capacitors and dummies, and the triode devices that set a cascode line (xmcb and xmvb of the bias block, xtriode_pcascode and xtriode_ncascode of the conveyor, xkb and xkp of the output mirror).

The hot corners at 1.62 V (ss_hot and ff_hot_low_supply) bound the squarers' gate branch. There, the held node L, the gate-source voltage of a signal device at its peak current and the vdsat of the pfet feed of its gate must fit under vdd together. The squarer bias stays at I_B, so the table counts these changes against the first drawn core:

- the gate feeds (xpg1, xpg2) and the other pfet sources of the pair have four times the W/L in the same area, W = 64 um and L = 1 um in four fingers, which takes their vdsat at ss_hot from 0.243 to 0.141 V;
- the level followers (xnfl) are four times wider and run in weak inversion, so L follows the level diode;
- the level diodes (xnr) are nfet_01v8 of 1 by 2.5 um, the shunts' flavour, whose lower overdrive holds L within 0.35 to 0.49 V over the five corners (the earlier lvt diodes put it at 0.49 V at tt and 0.61 V at ss_hot);
- the output mirror's cascode gates come from replicas of the cascodes at their rest density over triode devices, in place of a diode one threshold under vdd;
- the conveyor's cascode lines come from diodes at the pickup cascodes' density over triode devices, the follower level diodes run at a lower overdrive, the followers are three times wider and the bottom pickup keeps a standing current of 20 uA.

No shunt degeneration and no new level shift were added. The loop devices keep their bodies on vss, because isolated p-wells would take apart the common-centroid rows of the drawn pair; they would give back about 70 mV of body effect.

.. The tables below are written by doc/headroom_table.tcl, which make headroom-table runs.

From ``make headroom-table`` at commit 8c0b62f-dirty, every leaf as its schematic.

Least vds − vdsat of each leaf over the five points (mV), with the device that holds it and its point:

=================== ============================ ============================ ============================ ============================= ============================
Leaf                tt                           ss_cold                      ff_hot                       ss_hot                        ff_hot_low_supply
=================== ============================ ============================ ============================ ============================= ============================
atamul_bias         114 xmg4 (rest)              103 xmg4 (rest)              139 xmb (rest)               109 xm2c (rest)               134 xmg4 (rest)
atamul_conveyor (X) 43 xbottom_cascode (−FS, −1) 37 xtop (−FS, −1)            62 xbottom_cascode (−FS, −1) 44 xbottom_follower (−FS, −1) 49 xout_n4 (+FS, −1)
atamul_conveyor (G) 49 xbottom_cascode (−FS, −1) 44 xbottom_cascode (−FS, −1) 66 xbottom_cascode (−FS, −1) 49 xbottom_follower (+FS, −1) 64 xbottom_cascode (−FS, −1)
atamul_squarers     136 xnlcb4 (+FS, −1)         115 xnlcb4 (+FS, −1)         93 xnfla4 (rest)             62 xpg1a4 (−FS, −1)           72 xm1a4 (−FS, −1)
atamul_outmirror    91 xnd (−FS, −1)             60 xqpb (−FS, +1)            111 xqpcb (rest)             100 xqcb2 (+FS, −1)           62 xqcb2 (+FS, −1)
=================== ============================ ============================ ============================ ============================= ============================

The squarers' gate and drain branches at the two hot corners, from the operating points (V unless marked). L and S are the squarer's held and floating nodes, G is the higher of its two gates, and the feed is the pfet source of that gate:

================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================
Corner            Point   Squarer L     S     G     feed vdsat feed margin (mV) sum under vdd signal devices' margin (mV)
================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================
ss_hot            rest    a       0.481 0.482 1.247 0.141      232              0.680         222
ss_hot            rest    b       0.481 0.481 1.246 0.141      233              0.680         223
ss_hot            +FS, +1 a       0.482 0.336 1.247 0.141      232              0.682         251
ss_hot            +FS, +1 b       0.482 0.453 1.247 0.141      233              0.680         227
ss_hot            −FS, −1 a       0.482 0.634 1.417 0.141      62               0.684         97
ss_hot            −FS, −1 b       0.482 0.510 1.279 0.141      200              0.681         198
ss_hot            +FS, −1 a       0.482 0.454 1.247 0.141      233              0.680         227
ss_hot            +FS, −1 b       0.482 0.336 1.247 0.141      232              0.682         251
ss_hot            −FS, +1 a       0.482 0.511 1.279 0.141      200              0.681         198
ss_hot            −FS, +1 b       0.482 0.633 1.416 0.141      63               0.684         97
ff_hot_low_supply rest    a       0.463 0.463 1.181 0.139      300              0.732         195
ff_hot_low_supply rest    b       0.463 0.463 1.181 0.139      301              0.732         195
ff_hot_low_supply +FS, +1 a       0.463 0.320 1.181 0.139      300              0.734         224
ff_hot_low_supply +FS, +1 b       0.463 0.434 1.181 0.139      300              0.732         200
ff_hot_low_supply −FS, −1 a       0.463 0.613 1.350 0.139      132              0.736         72
ff_hot_low_supply −FS, −1 b       0.463 0.492 1.214 0.139      267              0.733         170
ff_hot_low_supply +FS, −1 a       0.463 0.434 1.181 0.139      300              0.732         200
ff_hot_low_supply +FS, −1 b       0.463 0.320 1.181 0.139      300              0.734         224
ff_hot_low_supply −FS, +1 a       0.463 0.493 1.215 0.139      267              0.733         170
ff_hot_low_supply −FS, +1 b       0.463 0.612 1.349 0.139      132              0.736         72
================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================

The output mirror at the two hot corners (mV): the margin of the sum A pickup's source and cascode, and the least of the leaf with its device:

================= ======= ==== ===== =================
Corner            Point   xqpa xqpca least of the leaf
================= ======= ==== ===== =================
ss_hot            rest    217  104   104 xqpca
ss_hot            +FS, +1 166  109   105 xqpcb
ss_hot            −FS, −1 168  108   105 xqpcb
ss_hot            +FS, −1 215  105   100 xqcb2
ss_hot            −FS, +1 215  105   102 xqcb2
ff_hot_low_supply rest    246  116   116 xqpca
ff_hot_low_supply +FS, +1 194  120   106 xnz2
ff_hot_low_supply −FS, −1 195  120   108 xnz2
ff_hot_low_supply +FS, −1 244  116   62 xqcb2
ff_hot_low_supply −FS, +1 244  116   64 xqcb2
================= ======= ==== ===== =================

.. End of the tables written by doc/headroom_table.tcl.
