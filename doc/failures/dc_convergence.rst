DC operating points of the whole cell
=====================================

No DC operating point of the whole cell converges by Newton's method alone. ngspice finds each point only through its fallbacks, which cost 3 to 7 s a point. Which fallback answers depends on the corner and the point, as the scratch runs listed under Runs show for the operating point of the benches' fixture, high range, on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - k
     - fallback that finds the point
   * - tt
     - 0
     - source stepping
   * - tt
     - 1
     - true gmin stepping
   * - ss_cold
     - 0 and 1
     - source stepping
   * - ff_hot
     - 0 and 1
     - dynamic gmin stepping

The bench benches/review/atamul_op_newton.sp solves the operating point of the whole cell in the benches' fixture (I_X = 0, k = 1, high range) with gmin stepping, source stepping and the transient fallback turned off (gminsteps=0, srcsteps=0 and the command optran 1 0 0 0 10u 0). The option noopiter is not set, because it would skip the plain Newton solve that is left. ``make review-op`` runs it at tt, and it was run at the three corners at commit 2b84c43 with ``signoff sim signoff/atamul.toml review_op_newton --corner CORNER --schematic``. Every run fails with "DC solution failed".

.. list-table::
   :header-rows: 1

   * - Corner
     - unconverged nodes and branches
     - largest last iterate
   * - tt
     - 154
     - 105 V (xload.fold_return)
   * - ss_cold
     - 175
     - 166 kV (xout.fb)
   * - ff_hot
     - 170
     - 107 V (xconvg.fold_return)

Cause
-----

Newton's method fails from ngspice's cold start, in which every node starts at zero and the junctions at their initial values. It fails on three of the four leaves alone as well. The earlier statement that the leaves converge alone came from runs with the default fallbacks, in which dynamic gmin stepping finds the conveyor's and the output mirror's points and true gmin stepping the bias block's. Only the squarers, fed by ideal currents, converge by Newton's method.

No single loop is at fault. The nodes that Newton's method cannot find are of two kinds:

- nodes held by a local loop that is open at the cold start, such as the sense nodes of the flipped followers (bottom_sense in the conveyor), the cascoded diodes whose gate is taken from the cascode's drain (vn and vb in the bias block, da in the output mirror's inversion branch) and the core of the beta multiplier;
- current-summing nodes between two cascoded branches (the squarer inputs, the copy drains, the sum nodes), which are held only by output conductances until those loops close.

The first iterations throw these nodes to tens or hundreds of volts, and the devices' voltage limiting does not bring them back. The iteration then cycles between two sets of values, so a larger iteration limit does not help. Gmin stepping succeeds because its conductance to ground holds exactly these nodes while the loops close.

Every point of a DC sweep is solved from the cold start again, not from the point before it. A sweep of y in 1 mV steps falls back to gmin stepping at every one of its five points and takes 16025 iterations. This matches the HSPICE compatibility branch of ngspice's DC sweep, which restarts each point with its junctions initialised. The sign-off start-up file sets that mode (ngbehavior=hsa), and the kit's models do not load without it, so no run without it was made. A .nodeset, which ngspice applies again at each cold start, lets every point of a sweep converge by Newton's method, so each point pays the fallback only for want of a starting guess.

Runs
----

The runs below were made on scratch copies of the benches' decks at commit 2b84c43, with the sign-off start-up file and the kit's tt models unless a corner is named, and with gminsteps=0, srcsteps=0 and the transient fallback turned off. They are not kept as benches.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - each leaf alone in the fixture of its review bench (the bias bench without its .nodeset, the squarers with DC inputs)
     - conveyor, output mirror and bias fail; squarers converge
   * - .nodeset of every leaf node, removed one by one while Newton's method still converges
     - conveyor: bottom_sense alone; output mirror: qa, vb and vcp; bias: vn, vb, vx and the resistor's internal node
   * - the same search on the whole cell, 192 nodes
     - 27 nodes stay, spread over every leaf, the load and the ports x, g and z
   * - all 192 node values of tt as .nodeset at ss_cold and ff_hot
     - fails at ss_cold, converges at ff_hot
   * - itl1 of 300, 1000 and 5000
     - fails, the last iterates cycle
   * - rshunt = 1e9 with the default fallbacks
     - no node moves by more than 1 mV, except the start-up pull-up chain (sp1 to sp3, 6 to 10 mV), so no node is held by leakage alone
   * - source stepping against gmin stepping, every node
     - agree within 1.7 uV, so the cell has one operating point there
   * - the 10 us transient fallback against gmin stepping
     - differs by up to 0.5 mV (xconvx.fold_sense), so the fallback's end is not a settled DC point
   * - DC sweep of y over ±0.1 V from a .nodeset of all 192 nodes
     - Newton's method at every point, 22 iterations for three points, against 9586 with the default fallbacks
   * - DC sweep of I_X over ±200 uA in 25 uA steps from the same .nodeset
     - Newton's method at every point, 171 iterations for 17 points

Fix
---

None. The leaves are unchanged, and no DC path is missing. A .nodeset in the fixture would not be small, because it needs 27 nodes at tt and values of tt do not start ss_cold. It would also move the vgain figure. At the default reltol of 1e-3, Newton's method from the .nodeset stops 32 uV from the settled V_X at y = vcm − 0.1 V, inside its tolerance, which moves the secant gain by 3·10⁻⁴. The gmin-stepped point agrees with a run at reltol = 1e-5 within 2 nV. Note that a figure formed as a small difference of two DC points, such as the secant gain, carries the convergence tolerance of both points.

The product and feedthrough benches therefore keep their transient staircases. Each level is held 1 us and read at its end, and the records start at 1 us, so the operating point, which can come from the transient fallback, is never read (commit da15643).
