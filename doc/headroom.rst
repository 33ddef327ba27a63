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

From ``make headroom-table`` at commit 5c51898, every leaf as its schematic.

Least vds − vdsat of each leaf over the five points (mV), with the device that holds it and its point:

=================== ============================ ============================ ============================ ============================= ============================
Leaf                tt                           ss_cold                      ff_hot                       ss_hot                        ff_hot_low_supply
=================== ============================ ============================ ============================ ============================= ============================
atamul_bias         114 xmg4 (rest)              103 xmg4 (rest)              139 xmb (rest)               109 xm2c (rest)               134 xmg4 (rest)
atamul_conveyor (X) 43 xbottom_cascode (−FS, −1) 37 xtop (−FS, −1)            62 xbottom_cascode (−FS, −1) 44 xbottom_follower (−FS, −1) 49 xout_n4 (+FS, +1)
atamul_conveyor (G) 49 xbottom_cascode (−FS, −1) 44 xbottom_cascode (−FS, −1) 66 xbottom_cascode (−FS, −1) 49 xbottom_follower (−FS, −1) 64 xbottom_cascode (+FS, −1)
atamul_squarers     136 xnlcb4 (+FS, −1)         114 xnlcb4 (+FS, −1)         93 xnfla4 (rest)             61 xpg1a4 (−FS, −1)           71 xm1a1 (−FS, −1)
atamul_outmirror    91 xnd (−FS, −1)             60 xqpb (−FS, +1)            111 xqpcb (rest)             98 xqcb2 (+FS, −1)            61 xqcb2 (+FS, −1)
=================== ============================ ============================ ============================ ============================= ============================

The squarers' gate and drain branches at the two hot corners, from the operating points (V unless marked). L and S are the squarer's held and floating nodes, G is the higher of its two gates, and the feed is the pfet source of that gate:

================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================
Corner            Point   Squarer L     S     G     feed vdsat feed margin (mV) sum under vdd signal devices' margin (mV)
================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================
ss_hot            rest    a       0.481 0.482 1.247 0.141      233              0.680         223
ss_hot            rest    b       0.481 0.482 1.246 0.141      233              0.680         223
ss_hot            +FS, +1 a       0.482 0.335 1.247 0.141      232              0.682         251
ss_hot            +FS, +1 b       0.482 0.454 1.247 0.141      233              0.680         227
ss_hot            −FS, −1 a       0.482 0.635 1.418 0.141      61               0.684         96
ss_hot            −FS, −1 b       0.482 0.509 1.278 0.141      201              0.681         199
ss_hot            +FS, −1 a       0.482 0.454 1.247 0.141      233              0.680         227
ss_hot            +FS, −1 b       0.482 0.335 1.247 0.141      232              0.682         251
ss_hot            −FS, +1 a       0.482 0.510 1.278 0.141      201              0.681         199
ss_hot            −FS, +1 b       0.482 0.634 1.417 0.141      62               0.684         96
ff_hot_low_supply rest    a       0.463 0.463 1.181 0.139      300              0.732         195
ff_hot_low_supply rest    b       0.463 0.463 1.181 0.139      301              0.732         195
ff_hot_low_supply +FS, +1 a       0.463 0.319 1.181 0.139      300              0.734         224
ff_hot_low_supply +FS, +1 b       0.463 0.435 1.181 0.139      300              0.732         200
ff_hot_low_supply −FS, −1 a       0.463 0.614 1.351 0.139      130              0.736         71
ff_hot_low_supply −FS, −1 b       0.463 0.492 1.214 0.139      268              0.733         171
ff_hot_low_supply +FS, −1 a       0.463 0.435 1.181 0.139      300              0.732         200
ff_hot_low_supply +FS, −1 b       0.463 0.319 1.181 0.139      300              0.734         224
ff_hot_low_supply −FS, +1 a       0.463 0.492 1.214 0.139      267              0.733         170
ff_hot_low_supply −FS, +1 b       0.463 0.613 1.350 0.139      131              0.736         71
================= ======= ======= ===== ===== ===== ========== ================ ============= ===========================

The output mirror at the two hot corners (mV): the margin of the sum A pickup's source and cascode, and the least of the leaf with its device:

================= ======= ==== ===== =================
Corner            Point   xqpa xqpca least of the leaf
================= ======= ==== ===== =================
ss_hot            rest    217  105   104 xqpca
ss_hot            +FS, +1 165  109   105 xqpcb
ss_hot            −FS, −1 167  109   105 xqpcb
ss_hot            +FS, −1 215  105   98 xqcb2
ss_hot            −FS, +1 216  105   101 xqcb2
ff_hot_low_supply rest    246  116   116 xqpca
ff_hot_low_supply +FS, +1 193  120   106 xnz2
ff_hot_low_supply −FS, −1 195  120   107 xnz2
ff_hot_low_supply +FS, −1 244  116   61 xqcb2
ff_hot_low_supply −FS, +1 244  116   63 xqcb2
================= ======= ==== ===== =================

.. End of the tables written by doc/headroom_table.tcl.

On the whole cell as it is signed off, with the squarer pair and the output mirror extracted, the row reads 43.5 mV (tt), 37.4 mV (ss_cold), 62.0 mV (ff_hot), 43.7 mV (ss_hot) and 49.0 mV (ff_hot_low_supply), the least at every corner held by a conveyor (the headroom bench's operating points of `signoff run signoff/atamul.toml` at commit 23f24bd, measured with the exemption list of commit 11bec9f). The squarers keep 63.7 mV or more and the output mirror 56.9 mV or more there. Against the first drawn core, which read −84 to −250 mV, the squarers' gate branch now fits at both hot corners with 61 mV or more on its feed, and L stays within 0.35 to 0.49 V.

The conveyors miss the 50 mV at four corners by up to 13 mV. Their pickup levels come from diodes and triode devices fed by the bias block's units, whose overdrive grows with temperature while the thresholds of the devices they bias fall, so a level that holds 50 mV at ss_hot gives some of it back at tt and ss_cold. A level whose offset does not follow the unit current would close the gap, but it is a new bias law, so the row stays on the pending list.
