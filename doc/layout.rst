Layout of the output mirror
===========================

The output mirror, atamul_outmirror, is drawn in Magic by layout/atamul_outmirror.tcl. The script places the kit's devices with Magic's sky130 device generators and wires them with explicit paths and vias. ``make layout`` runs it and writes build/layout/atamul_outmirror.gds, which is not committed.

.. image:: atamul_outmirror_layout.png

The three matched groups are stacked on the left, with the sum B copies at the top, the sum A copy below them and the sum A sinks at the bottom right. A channel of vertical metal3 trunks runs to their right, and the bias devices and the two fvf sense devices sit right of the channel. The lead capacitor XLEADA is placed at the bottom left and XLEADB above the sum B copies.

Rows and centroid order
-----------------------

Every matched unit is one generated device of 5 by 0.5 um fingers, 18 fingers for a pfet unit and 4 for an nfet unit. The units of a row are spaced by 0.5 um of diffusion, so every source and drain column of the row lies on one 0.79 um grid. Each row ends in a dummy of two fingers of the same size on both sides. A dummy has its gate contact below and its gate, source and drain tied to the rail of its group, so lvs drops it.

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

The channel holds one trunk for each net that leaves a group, from left to right z, da, vcn, vcp, fb, fa, sumb, suma, vss and vdd. The straps and gate lines that leave a group end on their trunk with a via. The bias devices have one finger each, and their sources and drains drop on metal1 to metal2 tracks under their row, which run to the trunks. The bottom plate of each lead capacitor reaches its sum trunk through the contact column that the generator draws on the right of the plate, and the top plate reaches fa or fb on metal4.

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

The leaf has a configuration of its own, signoff/atamul_outmirror.toml, with the three corners of the specification and one row on the leaf alone. Its bench, benches/outmirror_gain.sp, draws sums of 0.5 to 3.5·I_B (I_B = 100 uA) from suma and sumb in steps of 0.5·I_B, holds z at vdd/2 and draws 20 uA from iom, as the bias block does. It prints the worst |I_Z / (2(I_suma − I_sumb)) − 1| over the 42 points with unequal sums as gain_err_pct, and the largest |I_Z| at equal sums as offset_ua. The limit, 0.2 %, is the output mirror's share of the gain budget in Atamul architecture, section Revision after the first cut.

The figures below come from ``signoff run signoff/atamul_outmirror.toml`` at commit 44c021e, and the schematic column from ``signoff sim signoff/atamul_outmirror.toml outmirror_gain --corner CORNER --schematic`` on the same tree. ``signoff extract signoff/atamul_outmirror.toml atamul_outmirror`` writes the extracted netlist in seconds for a quick look.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - zero errors in the kit's KLayout deck and in Magic's full rules. Antenna and density rules are not run.
   * - lvs
     - open, because the schematic still holds its nine estimated wire loads (cw_*), which lvs refuses. Apart from them the layout matches, with 34 devices and 19 nets.
   * - pex
     - 808.5 fF of wiring capacitance (capacitance only)
   * - area
     - 91.85 by 66.60 um, 6117.2 um²

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_err_pct, layout
     - gain_err_pct, schematic
     - offset_ua, layout
   * - tt
     - 0.431 %
     - 0.424 %
     - 0.31 uA
   * - ss_cold
     - 1.293 %
     - 1.329 %
     - 1.51 uA
   * - ff_hot
     - 1.372 %
     - 1.350 %
     - 1.19 uA

The row misses its limit at every corner, on the schematic as on the layout, and the layout moves the figure by 0.04 points at most. The worst point is always a difference of 0.5·I_B. Fitted to the corners of the grid, the gains of the sum A and sum B paths differ by 0.02 % at tt, 0.26 % at ss_cold and 0.10 % at ff_hot. At sums of 3.5·I_B that difference leaves up to 1.5 uA at z, which counts against the 100 uA of the smallest difference. The row stands on the pending list with these figures.

The wiring capacitance of the layout is larger than the schematic's estimated loads. The extracted figure is the whole capacitance of each net to every other net, the rails included.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated load
     - Extracted
   * - suma, sumb
     - 20 fF
     - 77 fF, 76 fF
   * - fa, fb
     - 10 fF
     - 93 fF, 95 fF
   * - da
     - 10 fF
     - 44 fF
   * - z
     - 20 fF
     - 55 fF
   * - vcp, vcn, vb
     - 5 fF
     - 99 fF, 25 fF, 20 fF

The whole cell, signoff/atamul.toml, still simulates the schematic of the output mirror with its estimated loads, so none of its rows has been run with this layout. Mismatch has not been simulated on the layout. ``make layout-plot`` draws the figure above from the GDS.
