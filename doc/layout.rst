Layout of the output mirror
===========================

The output mirror, atamul_outmirror, is drawn in Magic by layout/atamul_outmirror.tcl. The script places the kit's devices with Magic's sky130 device generators and wires them with explicit paths and vias. Both leaf scripts take their drawing primitives (paint, vias, kit devices, guard rings and the MIM instance) from layout/kit.tcl. ``make layout`` runs the script and writes build/layout/atamul_outmirror.gds, which is not committed.

.. image:: atamul_outmirror_layout.png

The three matched groups are stacked on the left, with the sum B copies at the top, the sum A copy below them and the sum A sinks at the bottom right. A channel of vertical metal3 trunks runs to their right, and the bias devices and the two fvf sense devices sit right of the channel. The lead capacitor XLEADA is placed at the bottom left and XLEADB above the sum B copies.

Rows and centroid order
-----------------------

Every matched unit is one generated device of 10 by 0.5 um fingers, 18 fingers for a pfet unit and 4 for an nfet unit. The units of a row are spaced by 0.5 um of diffusion, so every source and drain column of the row lies on one 0.79 um grid. Each row ends in a dummy of two fingers of the same size on both sides. A dummy has its gate contact below and its gate, source and drain tied to the rail of its group, so lvs drops it.

.. list-table::
   :header-rows: 1

   * - Group
     - Row
     - Units, left to right
     - Device
   * - sum B copies
     - sources
     - dummy, XQB1, XQPB, XQB2, dummy
     - pfet_01v8
   * - sum B copies
     - cascodes
     - dummy, XQCB1, XQPCB, XQCB2, dummy
     - pfet_01v8_lvt
   * - sum A copy
     - sources
     - dummy, XQA, XQPA, XQDA, dummy
     - pfet_01v8
   * - sum A copy
     - cascodes
     - dummy, XQCA, XQPCA, dummy
     - pfet_01v8_lvt
   * - sum A sinks
     - cascodes
     - dummy, XNZC1, XNDC, XNZC2, dummy
     - nfet_01v8
   * - sum A sinks
     - sinks
     - dummy, XNZ1, XND, XNZ2, dummy
     - nfet_01v8

The two copies of sum B are placed ABA about their reference XQPB, and the two sinks of sum A ABA about the diode XND, so a linear gradient along the row cancels in both ratios. Each cascode sits directly above or below its mirror unit, in the same order. The sum A copy is a 1:1 pair, so XQA and XQPA are adjacent and the gate load XQDA takes the third place of its row.

Wiring
------

The outer columns of a unit are its sources and the inner columns its drains. Each row carries up to five metal2 straps over its diffusion, one for each net, with vias only on the columns of that net. The nets between the two rows of a group (qb, pb, qa, pa, nza and nda) are joined by metal3 links at four finger positions of every pfet unit and two of every nfet unit. The gates of a row are joined by a metal1 line over their top contacts, which leaves on metal2 at the right end of the row.

The source straps of the pfet source rows are fed from a metal4 plane over both pfet groups, through four via stacks in every unit at the same finger positions. The nfet sinks are fed the same way from a metal4 bar over their row. Every unit of a mirror thus sees the same connection to its rail, and no source current flows along a strap from one unit to the next. Note that wire resistance is not extracted (parasitics = "c"), so the simulations do not see this.

The channel holds one trunk for each net that leaves a group, from left to right z, da, vcn, vcp, fb, fa, sumb, suma, vss and vdd. The straps and gate lines that leave a group end on their trunk with a via. The bias devices have one finger each, and their sources and drains drop on metal1 to metal2 tracks under their row, which run to the trunks. In each cascode replica the triode device (XKB, XKP) sits left of its diode (XKT, XKC), and a metal1 jumper under both joins the drain of the one to the source of the other. The bottom plate of each lead capacitor reaches its sum trunk through the contact column that the generator draws on the right of the plate, and the top plate reaches fa or fb on metal4.

Guard rings
-----------

Each matched group is enclosed in a tap ring of local interconnect under a metal1 ring. The two pfet groups have n-tap rings on vdd inside one n-well, and the nfet sinks a substrate tap ring on vss. A ring is tied to its rail wherever a rail strap crosses it. The bias nfets have a substrate tap strip below their row and the bias pfets an n-tap strip along two sides of their well. XMCA and XMCB each sit in an n-well of their own, with an n-tap strip tied to their source (suma and sumb).

Ports
-----

The ports are labelled in the top cell in the order of the schematic.

.. list-table::
   :header-rows: 1

   * - Port
     - Order
     - Label
   * - vdd
     - 1
     - metal3, top of the vdd trunk
   * - vss
     - 2
     - metal3, top of the vss trunk
   * - iom
     - 3
     - metal2, end of the iom track of the bias pfets
   * - suma
     - 4
     - metal3, top of the suma trunk
   * - sumb
     - 5
     - metal3, top of the sumb trunk
   * - z
     - 6
     - metal3, top of the z trunk

Checks
------

The leaf has a configuration of its own, signoff/atamul_outmirror.toml, with the five corners of the specification and one row on the leaf alone. Its bench, benches/outmirror_gain.sp, draws sums of 0.5 to 3.5·I_B (I_B = 100 uA) from suma and sumb in steps of 0.5·I_B, holds z at vdd/2 and draws 20 uA from iom, as the bias block does. For every pair of unequal sums it takes the gain between that pair and the swapped pair, (I_Z(a, b) − I_Z(b, a)) / (4(a − b)), so that the offset and the common-mode part drop out, and prints the worst error of that gain from one as gain_err_pct and I_Z at equal sums of 2·I_B as offset_ua. The limit, 0.2 %, is the output mirror's share of the gain budget in Atamul architecture, section Revision after the first cut.

The figures below come from ``signoff run signoff/atamul_outmirror.toml`` at commit ef08a02, and the schematic column from ``signoff sim signoff/atamul_outmirror.toml outmirror_gain --corner CORNER --schematic`` on the same tree. ``signoff extract signoff/atamul_outmirror.toml atamul_outmirror`` writes the extracted netlist in seconds for a quick look.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - zero errors in the kit's KLayout deck and in Magic's full rules. Antenna and density rules are not run.
   * - lvs
     - match, with 34 devices and 21 nets
   * - pex
     - 1196.6 fF of wiring capacitance (capacitance only)
   * - area
     - 91.85 by 97.96 um, 8997.6 um²

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_err_pct, layout
     - gain_err_pct, schematic
     - offset_ua, layout
   * - tt
     - 0.67 %
     - 0.65 %
     - 0.63 uA
   * - ss_cold
     - 0.90 %
     - 0.84 %
     - 0.13 uA
   * - ff_hot
     - 0.57 %
     - 0.56 %
     - 1.10 uA
   * - ss_hot
     - 0.34 %
     - 0.32 %
     - 0.26 uA
   * - ff_hot_low_supply
     - 0.19 %
     - 0.19 %
     - 0.46 uA

The row misses its limit at four corners. The cascode gates come from replicas, not from loops, so the drains of the copies XQA and XQB1 sit 13 to 19 mV further from vdd than that of the pickup XQPA: the copy cascodes end at da and z, well below the sum nodes. The sum sources are 0.5 um long and run close to the edge of saturation at 3.5·I_B, where that difference becomes current in both copies, and the bench's gain is the mean of the two paths. The row stands on the pending list with these figures.

The wiring capacitance of the layout is larger than the schematic's estimated loads. The extracted figure is the whole capacitance of each net to every other net, the rails included.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated load
     - Extracted
   * - suma, sumb
     - 20 fF
     - 96 fF, 100 fF
   * - fa, fb
     - 10 fF
     - 124 fF, 131 fF
   * - da
     - 10 fF
     - 66 fF
   * - z
     - 20 fF
     - 89 fF
   * - vcp, vcn, vb
     - 5 fF
     - 143 fF, 31 fF, 23 fF

The whole cell, signoff/atamul.toml, simulates the output mirror from this layout. Mismatch has been simulated on the layout only in the whole cell's feedthrough rows. ``make layout-plot`` draws the figure above from the GDS.

Layout of the squarer pair
==========================

The squarer pair, atamul_squarers, is drawn in Magic by layout/atamul_squarers.tcl. The script places the kit's devices with Magic's sky130 device generators and wires them with explicit paths and vias. It reads the drain, gate and source net of every unit from xschem/atamul_squarers.cir, the schematic that lvs compares against, so the nets are typed only once. ``make layout`` runs it and writes build/layout/atamul_squarers.gds, which is not committed.

.. image:: atamul_squarers_layout.png

The three matched groups are stacked on the left, with the pfet feeds at the top, the loop units below them and the shunts below the loop units. The level diodes, the followers, the pass gates and the idle switches of the range switching fill three rows at the bottom. A channel of 32 vertical metal3 trunks, one for each net, runs to the right of all of them, and the lead capacitors XLEADa and XLEADb are placed right of the channel.

Rows and centroid order
-----------------------

Units are named after the schematic's instances without the leading X. Every loop unit is one finger of 10 by 2 um (nfet_01v8_lvt), every shunt unit ten fingers of 8.5 by 1.4 um (nfet_01v8) and every feed unit four fingers of 16 by 1 um (pfet_01v8). The units of a row are spaced by 0.5 um of diffusion and have the same orientation. Each row ends in a dummy of the same width and length on both sides, one finger for the loop and feed rows and two for the shunt rows. A dummy has its gate contact on the outer side, and its gate, source and drain are tied on metal1 to the guard ring beside it, so lvs drops it.

The 32 loop units form two rows of 16. Each of the eight loop devices (MB1, M1, MB2 and M2 of each squarer) has two units in each row, at positions mirrored about the vertical centre line, so the centroid of every device is the centre of the array. The upper row is ABBA by groups of four, and the lower row is the upper one with A and B exchanged (BAAB). Positions are counted from the left, dummies excluded.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - upper
     - MB1a2, M1a2, MB2a2, M2a2, MB1b2, M1b2, MB2b1, M2b1, M2b2, MB2b2, M1b1, MB1b1, M2a3, MB2a3, M1a3, MB1a3
   * - lower
     - MB1b3, M1b3, MB2b3, M2b3, MB1a1, M1a1, MB2a4, M2a4, M2a1, MB2a1, M1a4, MB1a4, M2b4, MB2b4, M1b4, MB1b4

The always-on units (suffix 1) of squarer A sit at positions 5, 6, 9 and 10 of the lower row, and those of squarer B at positions 12, 11, 8 and 7 of the upper row, point-symmetric to them about the centre. The three range-switched units of each device are point-symmetric in the same way. In each squarer's always-on set, MB1 and MB2 have the same centroid as M1 and M2, so a linear gradient along the row cancels in the loop in the low range too.

The 16 shunt units form a latin square of four rows, in which every shunt device (NLa, NLCa, NLb, NLCb) has one unit in each row and in each column. The centroid of each device is the centre of the square. The always-on units sit in the four central places, NLa1 and NLCa1 point-symmetric about the centre, and NLb1 and NLCb1 likewise, so that NL and NLC, which set each squarer's input difference, see the same gradient in both ranges.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - 1 (top)
     - NLa2, NLCa2, NLCb2, NLb2
   * - 2
     - NLCa3, NLa1, NLb1, NLCb3
   * - 3
     - NLb3, NLCb1, NLCa1, NLa3
   * - 4
     - NLCb4, NLb4, NLa4, NLCa4

The 24 feed units form two rows of 12, one for each bias pin, so that each row has one gate net. The upper row holds the diode PDa and the eleven units on isqa, the lower row PDb and the eleven on isqb. Each squarer takes two of its four units for MB1 (and for MB2) from either row, as the cross-fed schematic does, at positions mirrored about the centre line.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
     - Gate
   * - upper
     - PG1a1, PG2b3, PFa, PG1b3, PG2a1, PDa, PRa, PG2a2, PG1b4, PSa, PG2b4, PG1a2
     - isqa
   * - lower
     - PG1b1, PG2a3, PSb, PG1a3, PG2b1, PRb, PDb, PG2b2, PG1a4, PFb, PG2a4, PG1b2
     - isqb

Wiring
------

Even columns of a unit are its sources and odd columns its drains. Every row of a matched group carries metal2 straps over its diffusion, one for each source and drain net of the row, and every column has exactly one via to each strap of its own net. No unit is fed through another unit's contacts, and the units of one device have the same contacts to their nets. The loop rows carry ten straps 1 um apart (suma, g1a, g2a, ina_p, ina_n, inb_n, inb_p, g2b, g1b, sumb from the top), the shunt rows six 1.3 um apart (vss, the four input nets, vss) and the feed rows ten 1.5 um apart (vdd, eight drain nets, vdd).

The gates of a unit are joined by a metal1 bar over its contacts, and one metal1 stub runs from the bar to a metal2 gate line with one via. The gate lines lie between the two rows that face each other: twelve at 0.8 um pitch between the loop rows (one for each of the twelve loop gate nets), four between each pair of shunt rows (fa, fsa, fsb, fb) and two between the feed rows (isqb, isqa). The always-on units and the switched units of one loop device are on different gate nets, so each net has its own line, with vias only on its own units. The diode connections of MB1, MB2, PDa and PDb are made at the trunks.

The small devices of the range switching and the level shift have their source and drain columns extended down on metal1 to metal2 tracks under their row, and their gate stubs up to lines above it. Every strap, line and track runs on metal2 from its leftmost via to the trunk of its net in the channel, where it ends with a via. The top plate of each lead capacitor reaches the fa or fb trunk on metal4, and the bottom plate reaches the ina_p or inb_p trunk on metal4 from the contact column that the generator draws on its right, over the top of the capacitor.

The straps are fed from their right-hand end, so a unit far from the channel sees more strap resistance to its net than one near it. Wire resistance is not extracted (parasitics = "c"), so the simulations do not see this.

Guard rings
-----------

The loop units and the shunts are each enclosed in a substrate tap ring of local interconnect under a metal1 ring, on vss. A substrate tap strip crosses the shunt array between its two pairs of rows. The feed units have an n-tap ring on vdd inside one n-well, with an n-tap strip between the two rows, so no point of their p-diffusion is more than 10 um from an n-tap. The vss rails of the shunt rows and the vdd rails of the feed rows end on their ring on both sides, and the loop ring is tied to the vss trunk by one via at its lower right corner. The rows of small devices have tap strips without metal under them, which their columns cross, each tied at its left end to the vss or vdd track of the row. The pass-gate pfets share one n-well with an n-tap strip.

Ports
-----

The ports are labelled on metal3 at the top end of their trunks, in the order of the schematic: vdd, vss, isqa, isqb, rng, rngb, ina_p, ina_n, inb_p, inb_n, suma, sumb.

Checks
------

The leaf has a configuration of its own, signoff/atamul_squarers.toml, with the five corners of the specification and one row on the leaf alone. Its bench, benches/squarers_gain.sp, sinks I_B/4 from isqa and from isqb by ideal sources (I_B = 100 uA) and sets the high range (rng at vdd, rngb at 0 V). Squarer A gets I_X + I_G into ina_p against ina_n and squarer B gets I_X − I_G into inb_p against inb_n, as ideal push-pull currents on a common part of 36 uA into both nodes of each pair, as the conveyors deliver it. I_G is k·I_B for k = 0.5, 1 and 2, I_X runs over ±200 uA in 25 uA steps, and points with \|I_X\| + \|I_G\| above 4·I_B are skipped (none at this I_B), as is I_X = 0. Voltage sources hold suma and sumb 0.57 V under vdd. With D = 2(I_suma − I_sumb), the bench prints the worst \|(D(+I_X) − D(−I_X))/(2k·I_X) − 1\| over the amplitudes and the three k as gain_err_pct, the secant gain 2Δ(I_suma − I_sumb)/(k·ΔI_X) between I_X = −100 and +100 uA at k = 1 as slope_gain, and 2(I_suma − I_sumb) at I_X = 0 and k = 1 as offset_ua. The limit, 0.8 %, is the squarer pair's share of the gain budget in Atamul architecture, section Revision after the first cut.

The figures below come from ``signoff run signoff/atamul_squarers.toml`` at commit a97f34c, and the schematic column from ``signoff sim signoff/atamul_squarers.toml squarers_gain --corner CORNER --schematic`` on the same tree. ``signoff extract signoff/atamul_squarers.toml atamul_squarers`` writes the extracted netlist in seconds for a quick look.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - zero errors in the kit's KLayout deck and in Magic's full rules. Antenna and density rules are not run.
   * - lvs
     - 126 devices and 12 ports match, in the port order of the configuration
   * - pex
     - 2669 fF of wiring capacitance (capacitance only)
   * - area
     - 138.83 by 174.50 um, 24226 um²
   * - faults
     - tests/faults/squarers_via.patch, which leaves the gate stub of the loop unit MB1a1 without its via, is caught by lvs (33 nets in the layout against 32)

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_err_pct, layout
     - gain_err_pct, schematic
     - slope_gain, layout
     - offset_ua, layout
   * - tt
     - 4.71 %
     - 4.59 %
     - 1.045
     - 1.96 uA
   * - ss_cold
     - 8.69 %
     - 8.55 %
     - 1.085
     - 2.12 uA
   * - ff_hot
     - 3.40 %
     - 3.44 %
     - 0.993
     - 1.96 uA
   * - ss_hot
     - 5.21 %
     - 5.16 %
     - 1.039
     - 2.63 uA
   * - ff_hot_low_supply
     - 4.66 %
     - 4.58 %
     - 1.035
     - 2.53 uA

The row misses its limit at every corner, on the schematic as on the layout. The bench takes the gain at each \|I_X\| as the secant between −I_X and +I_X, so the offset between the sums that follows I_G, the squarers' linear term, stays out of it and is printed as offset_ua (at k = 1). What remains is the pair's γ, with I_B held at 100 uA at every corner, which the ibo copy takes out in the cell only at tt (note on the gain over the corners). The row stands on the pending list with these figures.

The wiring capacitance of the layout is far above the schematic's estimated loads, which left the schematic when the leaf was drawn. The extracted figure is the whole capacitance of each net to every other net, the rails included. Of the 269 fF on ina_p, 72 fF lie to fa, across the 1 pF lead capacitor XLEADa, and 40 fF to ina_n.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated load
     - Extracted
   * - ina_p, inb_p
     - 30 fF
     - 269 fF, 269 fF
   * - ina_n, inb_n
     - 30 fF
     - 187 fF, 188 fF
   * - fa, fb
     - 10 fF
     - 201 fF, 189 fF
   * - fsa, fsb
     - 10 fF
     - 174 fF, 166 fF
   * - g1a, g2a, g1b, g2b
     - 10 fF
     - 160 to 164 fF
   * - g1ba, g1ma, g2ba, g2ma and those of b
     - 5 fF
     - 66 to 73 fF
   * - ra, rb
     - 5 fF
     - 116 fF, 110 fF
   * - rsa, rsb
     - 5 fF
     - 85 fF, 71 fF
   * - suma, sumb
     - none
     - 48 fF, 49 fF

The whole cell, signoff/atamul.toml, now simulates the squarer pair from this layout, but none of its rows has been run with it, so the bandwidth, step and product rows have not seen these loads. Mismatch has not been simulated on the layout. ``make layout-plot`` draws the figure above from the GDS.
