Design review
=============

The plan of the cell, Atamul architecture, was reviewed before design for headroom, range, stability and start-up at the worst corner, with real loads, and its budgets were recomputed. A second review of the plan and the specification followed. This table keeps every finding, its severity, the fix or the reason for none, and the test or run that covers it. Figures are from the schematic. They come from `signoff run` and ``make review`` at commit 282596c, except figures of the first cut, which come from commit 12b28bb, the first feedthrough figure over mismatch, from commit 7d5c90c, and I(g), from commit da15643. The headroom run at k = ±2 and at three corners comes from commit 242e0e4 and the z sweep from commit 054f4ad. The review runs are described, with their commands and full results, in the review runs document.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Squarer loop devices at a range-dependent inversion coefficient give a gain γ of 1.2 to 1.5 that no single output ratio can take out in both ranges (tt, range 0, k = −1, I_X = −31.25 uA gives I_Z = 41.3 uA).
     - serious
     - Every loop device is four units, three switched in by range, and the ibo copy is sized from the gain simulated at tt. The squarers alone give γ of 1.01 to 1.04 at tt and 1.03 to 1.08 at ss_cold. The product error is 1.65 % at tt and 3.76 % at ss_cold, where the squarers' compression dominates. At ff_hot it is 9.96 %, because the path gain falls 6 to 8 % below its value at tt and an offset that follows k adds to it, so the product row is unmet there.
     - squarer sweep (review run R1), product bench at every corner
   * - R2
     - Sum pickups on pfet_01v8 leave the squarers in triode at ss_cold.
     - serious
     - Low-voltage pickups take the sums and the conveyor copies. The first headroom run found the output mirror units and the conveyor copies up to 63 mV into triode at full scale, and both were fixed. With the sums held 0.57 V under vdd, the sum pickup cascodes are in triode at every point (83 mV at tt, 55 mV at ss_cold). At ff_hot the flipped followers of the conveyors and squarers leave saturation even at rest. At k = ±2 the squarers keep 73 mV and the z mirrors 62 mV at tt and ss_cold, and the z mirrors go 36 mV into triode at ff_hot at the edge of the input range. These stand on the pending list.
     - headroom run (R2) at k = ±1 and ±2, three corners; thd at ss_cold
   * - R3
     - Source networks returned to vss draw 0.9 uA from x and g.
     - serious
     - The fixture returns both networks to vcm and computes expected values from the port currents. The first conveyor held g 66 mV under vcm and I(g) read 66 nA. With the conveyor's level shifts built from like devices, I(g) read 0.09 nA at tt (commit da15643) and reads 0.12 nA at commit b8a56fa (review runs, section on leakage from g).
     - feedthrough bench at tt (ig_na)
   * - R4
     - A reference that never starts, or a start-up that never releases, reads 0 % on the start-up figure.
     - serious
     - settle_pct reads 100 unless I(ibo) ends above 40 uA and the start-up gate has released, and the bench also steps en low and high with vdd settled.
     - startup bench; measurement tests on dead and stuck traces; the planted fault that ties off the injector, which the start-up row catches
   * - R5
     - X cannot follow Y over vcm ± 0.4 V at ss_cold.
     - serious
     - Low-voltage pickups in the conveyor. Over vcm ± 0.1 V the y sweep keeps every X-stage and pickup device at least 66 mV out of triode at tt and ss_cold, with V_X − V_Y within 9 mV. At ss_cold the ends of ± 0.2 V take the output nfets and a bias sink into triode, so the pin table gives vcm ± 0.1 V.
     - y sweep (R5), vgain bench at every corner
   * - R6
     - The feedthrough figure leaves out the static output offset.
     - serious as raised, definition kept
     - The row keeps the multiplier definition. The bench prints ft_pct for the row, with offset_pct and total_pct beside it.
     - measurement test with an offset of 5 uA and a change of 1 uA; feedthrough bench
   * - R7
     - The feedthrough budget misses two terms and the scatter of 30 samples.
     - serious
     - Budget of five terms with a 1σ target of 0.75 %. The first 30-sample run read 15.0 % for mean plus three sigma. Its terms were separated per sample, and the largest were not in the budget: the mismatch of the squarer shunts, which sink 280 to 390 uA, the ratio of the A and B bias currents, and the G conveyor's zero-input residue, which is fixed in microamperes. The squarer bias now sits on pfet_01v8 and is cross-fed between A and B, and the loop units, shunts and copies are larger. The run reads 1.72 ± 0.91 % in the high range and 3.99 ± 2.17 % in the low range, 10.5 % for mean plus three sigma, so the row is unmet.
     - feedthrough bench, 30 samples
   * - R8
     - pfet_01v8_lvt copies at the areas that matching needs fail 50 MHz.
     - serious
     - Matched copies are nfet_01v8 and pfet_01v8. The bandwidth is 59 MHz at tt and 58 MHz at ss_cold, after the compensation of the local loops and the larger copies that matching needs.
     - ac bench at every corner, feedthrough samples
   * - R9
     - The I_B floor has 1 uA of margin, and the resistor cannot flatten I_B over temperature.
     - minor
     - The pair runs in weak inversion and the bias bench prints I(ibo) at every corner. I_B in the high range is 100.0 uA (tt), 80.1 uA (ss_cold) and 138.2 uA (ff_hot), and the ss_cold value is under the plan's 81 uA.
     - bias bench, bias corner run
   * - R10
     - z cannot comply over vcm ± 0.3 V.
     - minor
     - z complies over vcm ± 0.2 V in the pin table. The output mirror's cascode bias was raised. The sweep of the load level over vcm ± 0.2 V at ss_cold moved I_Z by 1.45 % (+200 uA) and 1.60 % (−200 uA) of full scale at commit 054f4ad against the 1 % asked, and 1.59 % and 2.02 % on the extracted core at commit d794d13 (review runs, section Z compliance). The case stands on the pending list.
     - z sweep (R10) at ss_cold; headroom run (R2)
   * - R11
     - vgain prints two half-range gains under one name.
     - minor, no change
     - Both values are judged by the row.
     - measurement test with halves of 0.94 and 0.99 in both orders
   * - R12
     - The plan's pole list falls short of the 150 MHz stretch.
     - minor, accepted
     - None. The compensation that the step row needed and the copy areas that matching needs brought the bandwidth to 59 MHz at tt, 58 MHz at ss_cold and 61 MHz at ff_hot, so the stretch is missed further than the plan estimated.
     - ac bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Feedthrough judged in the high range only. The conveyor biases do not switch with range, so their zero-input residues count four times as much against the 50 uA full scale.
     - serious
     - The feedthrough bench steps I_X in both ranges and the row takes the worse. Over 30 samples the low range reads 3.99 ± 2.17 % and the high range 1.72 ± 0.91 %, which confirms the case, and the row reads 10.5 %. The conveyor bias is still fixed, and the row is unmet.
     - feedthrough bench, both ranges; the project's row feedthrough_low
   * - C2
     - I_G reaches 2·I_B, yet every bench stopped at k = 1, and at ss_cold a squarer input of 400 uA lies beyond the loop's range.
     - serious
     - The product bench adds k = ±2 in both ranges, judged by the project's row product_wide (4 %) over the points inside \|I_X\| + \|I_G\| ≤ 4·I_B. It reads 7.43 % at tt, 3.91 % at ss_cold and 14.6 % at ff_hot, so the row is unmet at tt and ff_hot. The headroom run at k = ±2 keeps every squarer device at least 73 mV out of triode at tt and ss_cold.
     - product bench, row product_wide
   * - C3
     - The conveyor's input branch has no headroom at 1.62 V over vcm ± 0.2 V, and that range was never simulated.
     - serious
     - The y sweep covers vcm ± 0.2 V at tt and ss_cold. It confirms the case at ss_cold, where the output nfets and a bias sink enter triode at ± 0.2 V. The pin table gives only the range that the sweep holds, vcm ± 0.1 V.
     - y sweep (R5), which is also the project's row y_range at every corner; vgain bench

Review of the first cut
-----------------------

The first cut of the whole cell was reviewed by reading its leaves, benches and failure notes, by a clean-clone CI run and by block and whole-cell runs at the three corners. Its findings, R13 to R21, are those of the design review of the first cut beside the plan. The figures of the present design come from `signoff sim` at commit 6dc0601 and later, as the failure notes name them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - The path gain moves from +6.5 % (ss_cold) to −9.3 % (ff_hot) against an ibo ratio trimmed at tt.
     - serious
     - Not fixed. The squarer pair alone, at the cell's own I_B, gives a gain factor of 1.12, 1.04 and 0.92 at ss_cold, tt and ff_hot, and no fixed ratio brings the product error over the grid under 4.5 % at every corner. The ibo units are still trimmed at tt, per range. The product row stays unmet at ff_hot (10.2 %).
     - gain budget; product bench at every corner; note on the gain over the corners
   * - R14
     - Offsets fixed in microamperes put feedthrough at 1σ of 2 % (high range) and 5 % (low range).
     - serious
     - In part. The conveyor biases halve in the low range and the squarer shunts are four units switched with range. Over 30 samples the feedthrough reads 9.0 % (high range 1σ 0.76 %, low range 1σ 1.77 %) against 10.5 % before. The row stays unmet.
     - feedthrough bench, 30 samples, both ranges; note on feedthrough over mismatch
   * - R15
     - I_Z follows I_G with I_X = 0, up to 2 % of full scale at ff_hot.
     - serious
     - Cause found: the drain-induced threshold shift of the signal device whose source is the floating node S, while its drain sits at the fixed sum. Holding that device's drain-source voltage in a test loop removes 87 % of the term. The cures tried failed on headroom (D3) or stability (D2), so the term stays, 0.42 % of the input per squarer at tt.
     - squarer sweep; note on the linear term of the squarers
   * - R16
     - R_X is about 1.1 kOhm at ss_cold, above the plan's 1 kOhm.
     - minor
     - No change. The port bench reads R_X of 868 ohm (tt), 1073 ohm (ss_cold) and 692 ohm (ff_hot) at I_X = 0, so R_X stays above 1 kOhm at ss_cold. The datasheet's section on bias and port impedances gives R_X, R_G, the output mirror's R_Z and the bandwidths in both ranges at each corner, from the model bench's port bench on the extracted core at commit 67c162e, and R_Z of the whole cell and C_Y in the high range from this bench at commit a9bd6c9.
     - port bench (make review-ports); datasheet, section Bias and port impedances at each corner
   * - R17
     - No DC point of the whole cell converges without source stepping.
     - minor
     - Investigated, not fixed. Newton's method alone fails at every corner with 154 to 175 nodes unconverged, and the conveyor, the bias block and the output mirror fail alone too. The nodes that Newton cannot find are held by local loops that are open at the start (flipped-follower sense nodes, cascoded diodes, the beta-multiplier core), and gmin and source stepping reach the same point within 1.7 uV, so no second stable state was found. The benches keep their transient staircases.
     - Newton-only operating point (make review-op), note on DC operating points; pending row dc_convergence
   * - R18
     - Range switching leaves the low range a quarter of the matched area.
     - serious
     - Not fixed. The squarer shunts were tried both as four switched units and as one unswitched group: 9.0 % against 9.8 % for mean plus three sigma (30 samples each, tt), so the switched units stay.
     - feedthrough bench, 30 samples
   * - R19
     - A gain budget split as a root sum does not add up, and a flat γ cannot come from a higher inversion coefficient.
     - serious
     - The gain budget is measured by block at three corners in both ranges and added linearly.
     - gain budget
   * - R20
     - The gain falls with amplitude within a corner, so one replica point cannot hold it.
     - serious
     - Confirmed. Over the product grid the squarer pair alone gives 3.4 % (ss_cold), 2.5 % (tt) and 2.5 % (ff_hot) at its best single replica point, against 3.4, 1.0 and 1.1 % with the ideal ratio at each corner.
     - squarer pair sweep over the grid; note on the gain over the corners
   * - R21
     - A replica turns its own offset into gain error and exceeds the supply budget.
     - serious
     - Confirmed by D5. No replica is built.
     - note on the gain over the corners

Review of the changes after the gain budget
-------------------------------------------

Six changes to the plan (native cascodes on the squarer signal devices, unfolded conveyor copies driving the squarer nodes push-pull, conveyor biases switched with range, squarer shunts switched with range, a replica servo for the ibo ratio, and a higher sum level) were given to one further reviewer with the specification and the plan, who worked cases in small decks of the kit at the worst corner. The findings are D1 to D8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A 1 mV offset of one shunt copy gives 2.5 % of full scale feedthrough at I_X = −FS. At the areas that would meet a 0.75 % target the pole at the follower's gate node falls to about 45 MHz.
     - serious
     - Shunts kept at 476 um² in four units. The feedthrough row stays unmet.
     - feedthrough bench, 30 samples
   * - D2
     - The shunt copy sits at S, which swings by ±0.13 V at 3·I_B, while the shunt sits at the fixed L. At ss_cold the pair's THD rises from 1.1 to 1.8 %.
     - serious
     - Confirmed in the leaf: the copy's drain voltage leaves a term odd in the input, 2.2 uA at 300 uA (tt). A cascoded shunt pair removed it, but made the step overshoot 10.7 % at ss_cold. Instead the held node L was raised from 0.40 to 0.49 V, which keeps the copy saturated and brings the term to 0.9 uA. THD at ss_cold reads 1.72 %.
     - squarer sweep; thd and step benches at ss_cold
   * - D3
     - Native cascodes, gated from the loop, collapse at 1.62 V and 85 C, and the linear term returns.
     - serious
     - The native cascodes were not built. Their gate-source voltage also asks for the sums near vdd − 0.2 V at ss_cold once L is raised for D2.
     - note on the linear term of the squarers
   * - D4
     - A G input at the floating S node of squarer B has no headroom for an nfet sink at ss_cold.
     - serious
     - The unfolded copies were not kept, for another reason: with both copies of a pair on one node, the slow bottom path (18 MHz pole at ss_cold) took the X-to-Z bandwidth to 46 MHz. The folded copies stay.
     - ac bench at ss_cold; note on the unfolded conveyor copies
   * - D5
     - A single-point replica servo has a second stable state at zero current, turns its offset into gain error of several percent at 1σ, and exceeds the supply row.
     - serious
     - No replica is built.
     - note on the gain over the corners
   * - D6
     - The shunt copy at S needs a matched source of I_sq/4 into S.
     - serious if absent
     - Present in the design: XPSA and XPSB put the follower current back at S.
     - squarer schematic
   * - D7
     - The G port at a sixteenth bias in the low range moves V_G by 60 to 100 mV.
     - minor
     - The conveyor biases halve in the low range rather than quarter, and both conveyors run at the same bias. A quarter left the G conveyor's copies 2 % apart in gain between positive and negative I_G.
     - product bench, low range
   * - D8
     - A native device cannot share diffusion with the loop devices.
     - minor
     - No native device is used.
     - none needed

Review of the drawn core
------------------------

The drawn core (squarer pair and output mirror extracted) was reviewed against its CI run, its netlists, its crossings and review runs, and a squarer-mode check at five corners; R22 to R25 came from that review. The plan's revision after the drawn core then went to one reviewer with the specification and the plan, who worked hand calculations from the kit's model files; its findings are R26 to R31.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Ref.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - At 1.62 V and 85 C the cell stops multiplying (crossings: THD 2.96 and 5.85 %, voltage gain 0.903 and 0.546, product error 17.6 and 41.6 % at ss and ff), and no corner looked there.
     - serious
     - Five corners in the limits file and in both leaf configurations, with ss_hot and ff_hot_low_supply at 1.62 V and 85 C. The levels of the squarers' shunts, the output mirror's cascodes and the conveyors' pickups now come from diodes or replicas of the devices that they bias (headroom document). The output mirror's triode replica is lvt, not the regular flavour of the sum sources, because a regular one does not fit at 1.62 V. The squarer pair multiplies again at both hot corners; the rows that still miss there stand on the pending list with their figures.
     - every row at the five corners in CI; the headroom row at the five corners
   * - R23
     - Output offset and G-to-Z feedthrough under mismatch are in no budget (6.5 ± 3.8 % and 4.4 ± 2.7 % of full scale over 30 samples at tt).
     - serious
     - Open. The feedthrough bench's 30 samples print both (datasheet, mismatch table), but they are not yet budgeted with the statistic of R30. The case stands on the pending list.
     - feedthrough bench, 30 samples, both ranges (printed, no row)
   * - R24
     - The conveyor rest currents halve in the low range while full scale falls by four, so the copy residues double against full scale.
     - serious
     - Open. The conveyors' currents still halve in the low range. The case stands on the pending list with the feedthrough rows.
     - feedthrough_low row, 30 samples
   * - R25
     - Half of the gain error at ff_hot follows the sheet resistance (4.88 % at ff, 1.98 V, 85 C with res and cap high against 10.19 % with them low), which a fixed ibo ratio cannot follow.
     - serious
     - Confirmed on the squarer pair alone: at the cell's own I_B its gain error moves from +1.5 % (ss_cold) to −3.1 % (ff_hot) even with the best loop shape studied. No route of the revision meets the pair's ±0.8 % share at every corner. A bias that follows neither R nor temperature comes closest (3.25 % with loop devices in isolated p-wells), but it is a new reference and was not built, so the product rows stay on the pending list.
     - ``make routes`` (gain budget, section Gain routes); product bench at the five corners
   * - R26
     - The squarers' gate branch does not fit at 1.62 V and 85 C: 1.63 to 1.79 V at k = ±1 and I_X = ±200 uA.
     - serious
     - The squarer bias stays at I_B. The gate feeds have four times the W/L in the same area (vdsat 0.141 V at ss_hot), the level followers run in weak inversion, and the level diodes are nfet_01v8, which hold L within 0.35 to 0.49 V. The squarer pair keeps at least 61 mV at every corner and point on the schematic, and 63.7 mV on the extracted core (headroom document).
     - headroom row at the five corners; the headroom document's table at ss_hot and ff_hot_low_supply
   * - R27
     - The corner set paired the resistors the benign way: ss at 1.62 V and 85 C with the resistors low has I_B near 134 uA and the worst gate branch.
     - serious
     - ss_hot takes res low and cap high; ff at 1.98 V and 85 C with res and cap high is among the crossings.
     - every row at ss_hot; ``make crossings``
   * - R28
     - Returning the sums' constant term starves the output mirrors: their poles fall to about 100 MHz and their mismatch share of feedthrough grows 1.7 to 2.1 times.
     - serious
     - No constant term is returned, so the mirrors keep their rest overdrive.
     - ac bench at the five corners
   * - R29
     - Shunt degeneration drops most where there is least room, and its resistors add a mismatch floor of about 0.61 % of full scale.
     - serious
     - No degeneration was built. The shunts carry no standing current above I_B through a resistor, so neither the drop nor the resistor mismatch arises.
     - squarer schematic; headroom row
   * - R30
     - The feedthrough figure is |odd| + |even| of each sample's error, whose mean plus three sigma is about 2.94·s, not a half-normal value, and the budget left out the za/zb gain mismatch.
     - serious
     - Open. The row's statistic is unchanged (mean plus three sigma of 30 samples). The per-term run and the budget at 2.94·s are not built yet, and the case stands on the pending list with the feedthrough rows.
     - feedthrough and feedthrough_low rows
   * - R31
     - A squarer bias above I_B cannot meet the pair's share alone and spends the supply margin.
     - minor
     - Confirmed by the routes study: at 1.25·I_B the pair alone is worse than at I_B for every loop shape studied, and the highest gate rises by 40 to 60 mV at the hot corners. The squarer bias stays at I_B.
     - ``make routes``; supply bench at tt
