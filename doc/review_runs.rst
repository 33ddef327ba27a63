Review runs
===========

The review runs check the headroom, gain and bias assumptions of Atamul architecture on the schematic, outside the rows of the specification. They are make targets, run outside CI, and each is a `signoff sim` of a bench under benches/review/ with `--schematic`, which gives the device values. Each section names the command and the commit that made its figures.

Squarer sweep (R1)
------------------

``make review-squarers`` (commit 282596c) sweeps the net input of atamul_squarers alone, fed by ideal class-AB input currents with a common part of 56 uA, over ±3.5·I_B at I_B = 100 uA (high range) and 25 uA (low range), with the sums held 0.65 V under vdd. It prints 8·I_B times the curvature fitted at ±1, ±2 and ±3·I_B, which is the loop's γ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - γ at 1·I_B
     - γ at 2·I_B
     - γ at 3·I_B
     - rest sum over 2·I_B
   * - tt
     - high
     - 1.040
     - 1.041
     - 1.026
     - 0.997
   * - tt
     - low
     - 1.014
     - 1.018
     - 1.006
     - 0.998
   * - ss_cold
     - high
     - 1.077
     - 1.074
     - 1.052
     - 0.976
   * - ss_cold
     - low
     - 1.050
     - 1.050
     - 1.032
     - 0.977

The bench holds I_B at its typical value at ss_cold, while the cell's own I_B there is 80 uA. Switching units with range keeps γ within 3 % between the ranges, against the 1.2 to 1.5 that the review computed for the plan's first squarer. γ still moves by 3 to 4 % from tt to ss_cold, and the ibo copy, a fixed ratio trimmed at tt, cannot follow it.

Headroom (R2)
-------------

This section records the run of commit 242e0e4, which solved the operating point of the whole cell in the benches' fixture, high range, and printed vds − vdsat of every transistor on the signal path of the conveyors, the squarers and the output mirror (215 devices, with the range switches and MOS capacitors left out), from a deck generated from the leaves. That deck has since been replaced by the headroom row's bench (benches/headroom.sp), which reads every device of the cell at (0, 0) and (±200 uA, ±1) only. ``make review-headroom`` now runs that bench at the five corners on the schematic, and the headroom document gives its tables. The design review asks for 50 mV in every device.

The points (I_X, k) are (0, 0), (±200 uA, ±1), (±200 uA, ±2) and the four points with \|I_X\| + \|I_G\| = 4·I(ibo) at k = ±2, where a controlled source adds I_X = ±2·I(ibo). These edge points are the limits of the input range that the product rows judge, and each puts one squarer at one end of its input. I(ibo) is 96.1 uA at tt, 77.4 uA at ss_cold and 132.1 uA at ff_hot, so the edge points lie at I_X = ±192, ±155 and ±264 uA, the last beyond full scale. The figures are from ``make review-headroom`` at commit 242e0e4.

.. list-table::
   :header-rows: 1

   * - Corner
     - (I_X, k)
     - squarers
     - output mirror
     - z mirrors
     - conveyor X
     - conveyor G
   * - tt
     - (0, 0)
     - 73 mV (xnfla1)
     - −83 mV (xqpca)
     - 219 mV (xndc)
     - 97 mV (xbottom_cascode)
     - 97 mV (xbottom_cascode)
   * - tt
     - (+200 uA, +1)
     - 92 mV (xnflb1)
     - −83 mV (xqpcb)
     - 166 mV (xnz1)
     - 73 mV (xbottom)
     - 88 mV (xtop_cascode)
   * - tt
     - (−200 uA, −1)
     - 93 mV (xnflb1)
     - −83 mV (xqpcb)
     - 167 mV (xnz1)
     - 62 mV (xbottom_follower)
     - 76 mV (xbottom_follower)
   * - tt
     - (+200 uA, +2)
     - 98 mV (xnflb1)
     - −83 mV (xqpcb)
     - 117 mV (xnz1)
     - 73 mV (xbottom)
     - 76 mV (xtop_cascode)
   * - tt
     - (−200 uA, −2)
     - 99 mV (xnflb1)
     - −83 mV (xqpcb)
     - 116 mV (xnz1)
     - 62 mV (xbottom_follower)
     - 63 mV (xbottom_follower)
   * - tt
     - (+2·I(ibo), +2)
     - 97 mV (xnflb1)
     - −83 mV (xqpcb)
     - 121 mV (xnz1)
     - 76 mV (xtop_cascode)
     - 76 mV (xtop_cascode)
   * - tt
     - (−2·I(ibo), −2)
     - 98 mV (xnflb1)
     - −83 mV (xqpcb)
     - 120 mV (xnz1)
     - 63 mV (xbottom_follower)
     - 63 mV (xbottom_follower)
   * - tt
     - (+2·I(ibo), −2)
     - 98 mV (xnfla1)
     - −83 mV (xqpca)
     - 66 mV (xqcb1)
     - 76 mV (xtop_cascode)
     - 63 mV (xbottom_follower)
   * - tt
     - (−2·I(ibo), +2)
     - 98 mV (xnfla1)
     - −83 mV (xqpca)
     - 65 mV (xqcb1)
     - 63 mV (xbottom_follower)
     - 76 mV (xtop_cascode)
   * - ss_cold
     - (0, 0)
     - 179 mV (xnfla1)
     - −55 mV (xqpca)
     - 200 mV (xnz1)
     - 75 mV (xfeed_pcascode)
     - 75 mV (xfeed_pcascode)
   * - ss_cold
     - (+200 uA, +1)
     - 187 mV (xnlca1)
     - −53 mV (xqpcb)
     - 106 mV (xnz1)
     - 49 mV (xbottom)
     - 75 mV (xfeed_pcascode)
   * - ss_cold
     - (−200 uA, −1)
     - 173 mV (xpg1a1)
     - −53 mV (xqpcb)
     - 106 mV (xnz1)
     - 53 mV (xbottom_cascode)
     - 63 mV (xbottom_cascode)
   * - ss_cold
     - (+200 uA, +2)
     - 148 mV (xnlca1)
     - −55 mV (xqpcb)
     - 63 mV (xnz1)
     - 49 mV (xbottom)
     - 70 mV (xbottom)
   * - ss_cold
     - (−200 uA, −2)
     - 135 mV (xpg1a1)
     - −55 mV (xqpcb)
     - 62 mV (xnz1)
     - 53 mV (xbottom_cascode)
     - 56 mV (xbottom_cascode)
   * - ss_cold
     - (+2·I(ibo), +2)
     - 171 mV (xnlca1)
     - −55 mV (xqpcb)
     - 88 mV (xnz1)
     - 70 mV (xbottom)
     - 70 mV (xbottom)
   * - ss_cold
     - (−2·I(ibo), −2)
     - 157 mV (xpg1a1)
     - −55 mV (xqpcb)
     - 88 mV (xnz1)
     - 56 mV (xbottom_cascode)
     - 56 mV (xbottom_cascode)
   * - ss_cold
     - (+2·I(ibo), −2)
     - 170 mV (xnlcb1)
     - −55 mV (xqpca)
     - 108 mV (xqcb1)
     - 70 mV (xbottom)
     - 56 mV (xbottom_cascode)
   * - ss_cold
     - (−2·I(ibo), +2)
     - 157 mV (xpg1b1)
     - −55 mV (xqpca)
     - 108 mV (xqcb1)
     - 56 mV (xbottom_cascode)
     - 70 mV (xbottom)
   * - ff_hot
     - (0, 0)
     - −126 mV (xnfla1)
     - −89 mV (xqpca)
     - 26 mV (xndc)
     - −57 mV (xbottom_follower)
     - −57 mV (xbottom_follower)
   * - ff_hot
     - (+200 uA, +1)
     - −112 mV (xnflb1)
     - −89 mV (xqpcb)
     - 81 mV (xndc)
     - −33 mV (xtop_follower)
     - −20 mV (xtop_follower)
   * - ff_hot
     - (−200 uA, −1)
     - −110 mV (xnflb1)
     - −89 mV (xqpcb)
     - 80 mV (xndc)
     - −96 mV (xbottom_follower)
     - −88 mV (xbottom_follower)
   * - ff_hot
     - (+200 uA, +2)
     - −104 mV (xnflb1)
     - −89 mV (xqpcb)
     - 49 mV (xnzc1)
     - −33 mV (xtop_follower)
     - −39 mV (xtop_follower)
   * - ff_hot
     - (−200 uA, −2)
     - −103 mV (xnflb1)
     - −89 mV (xqpcb)
     - 49 mV (xnzc1)
     - −96 mV (xbottom_follower)
     - −102 mV (xbottom_follower)
   * - ff_hot
     - (+2·I(ibo), +2)
     - −101 mV (xnflb1)
     - −89 mV (xqpcb)
     - 33 mV (xnzc1)
     - −39 mV (xtop_follower)
     - −39 mV (xtop_follower)
   * - ff_hot
     - (−2·I(ibo), −2)
     - −99 mV (xnflb1)
     - −89 mV (xqpcb)
     - 33 mV (xnzc1)
     - −102 mV (xbottom_follower)
     - −102 mV (xbottom_follower)
   * - ff_hot
     - (+2·I(ibo), −2)
     - −100 mV (xnfla1)
     - −89 mV (xqpca)
     - −36 mV (xqcb1)
     - −39 mV (xtop_follower)
     - −102 mV (xbottom_follower)
   * - ff_hot
     - (−2·I(ibo), +2)
     - −100 mV (xnfla1)
     - −89 mV (xqpca)
     - −36 mV (xqcb1)
     - −102 mV (xbottom_follower)
     - −39 mV (xtop_follower)

At tt and ss_cold every squarer device keeps at least 73 mV and every z mirror device at least 62 mV at every point, k = ±2 included. The conveyors keep 62 mV at tt and 49 mV at ss_cold (xbottom at +200 uA). Three groups fall short.

- The output mirror's sum pickup cascodes (xqpca, xqpcb) are in triode at every point and corner, by 83 mV at tt, 55 mV at ss_cold and 89 mV at ff_hot. At tt their vds is 147 mV against a vdsat of 230 mV, and gm/gds is about 1.6. They have been so since the sums were held 0.57 V under vdd (commit 3326d21). The run of commit 282596c kept 86 mV in the output mirror.
- At ff_hot the flipped followers leave saturation even at rest. The conveyors' bottom follower keeps 41 mV of vds against 99 mV of vdsat, with gds at 373 uS above its gm of 271 uS, and the squarers' level followers (xnfl) keep 35 mV of vds with gds three times gm, so these loops have almost no gain there. At the full-scale and edge points the conveyors' top follower reaches −39 mV and the bottom follower −102 mV.
- At ff_hot the z mirrors keep 49 mV at (±200 uA, ±2), but the pfet cascodes of the 2·sumB mirror (xqcb) go 36 mV into triode at the edge points (+2·I(ibo), −2) and (−2·I(ibo), +2), where squarer B carries its largest input. Those points lie at 264 uA, beyond full scale.

Leakage from g (R3)
-------------------

The feedthrough bench at tt without mismatch (``signoff sim signoff/atamul.toml feedthrough --corner tt --samples 0``) prints the largest \|I(g)\| at k = 0 over its steps of I_X: 0.12 nA at commit b8a56fa (0.09 nA on the circuits of commit da15643), against the 20 nA that the review asks for. The first conveyor held g 66 mV off vcm and read 66 nA.

Y sweep (R5)
------------

``make review-ysweep`` (commit 282596c) sweeps y over vcm ± 0.2 V with the conveyor alone, its bias at 20 uA and its copies at 0.4 V, and prints V_X − V_Y and vds − vdsat of the output stage, the input follower and level diode, their bias devices and both pickups.

.. list-table::
   :header-rows: 1

   * - Corner
     - y − vcm
     - V_X − V_Y
     - least margin
   * - tt
     - −0.2 V
     - +7.4 mV
     - 97 mV
   * - tt
     - −0.1 V
     - +3.6 mV
     - 98 mV
   * - tt
     - +0.1 V
     - −4.0 mV
     - 98 mV
   * - tt
     - +0.2 V
     - −10.4 mV
     - 10 mV (output nfet)
   * - ss_cold
     - −0.2 V
     - +24.4 mV
     - −7 mV (bias sink of the level diodes)
   * - ss_cold
     - −0.1 V
     - +8.7 mV
     - 75 mV
   * - ss_cold
     - +0.1 V
     - −1.7 mV
     - 66 mV
   * - ss_cold
     - +0.2 V
     - −20.1 mV
     - −17 mV (output nfet)

Over vcm ± 0.1 V every device stays at least 66 mV out of triode at both corners. At ss_cold the ends of ± 0.2 V take the output nfets and the bias sink into triode, so the pin table gives vcm ± 0.1 V. The same bench prints the least margin over the whole sweep as y_margin_mv, which the project's row y_range holds to 50 mV at every corner. It reads 10 mV at tt, −17 mV at ss_cold and 13 mV at ff_hot, and read the same at commit 83ea13c (10.2, −16.7 and 12.5 mV). The conveyor alone reads a Y-to-X gain of 0.964 and 0.961 at tt and 0.949 and 0.948 at ss_cold over ± 0.1 V. In the whole cell, with its bias at 16 uA and the squarers as load, the vgain row reads 0.952 at ss_cold. At ff_hot the limit is the bottom pickup's follower, at 13 mV over the whole sweep. One change of the conveyor, a wider follower level diode, was tried and withdrawn, as the note "Y range of the conveyor at ss_cold" describes.

Bias over the corners (R9)
--------------------------

``make review-bias`` (commit 282596c) solves atamul_bias alone at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_B, high range (4 × isqa)
     - I(ibo)
     - I(ibo) ratio
     - start-up branch
   * - tt
     - 100.0 uA
     - 97.5 uA
     - 3.952
     - 0.13 uA
   * - ss_cold
     - 80.1 uA
     - 78.5 uA
     - 3.951
     - 0.08 uA
   * - ff_hot
     - 138.2 uA
     - 134.0 uA
     - 3.952
     - 0.21 uA

I_B spans 0.80 to 1.38 of its typical value. With the ibo pin anywhere from 0.4 V to vdd − 0.1 V, I(ibo) moves by 0.12 % (tt), 0.10 % (ss_cold) and 0.18 % (ff_hot), and over a supply of 1.62 to 1.98 V by 0.31 to 0.34 %. The ibo ratio between ranges is 3.95 rather than 4 because each range's ibo units are trimmed to that range's gain at tt.

Z compliance (R10)
------------------

The z sweep, benches/review/atamul_zsweep.sp, holds k = 1 and I_X at +200 uA and then −200 uA, and moves the level of the load at z by the DC value of the fixture's sense source, which lies in series with the load's x port. It reads I_Z where v(z) − vcm crosses ±0.2 V and prints the span of I_Z over that range in % of full scale. The design review asks for under 1 %.

The present circuits (``signoff sim signoff/atamul.toml review_zsweep --corner ss_cold -j 1`` at commit d794d13, with the squarer pair and the output mirror extracted; the circuits are those of the commits since):

.. list-table::
   :header-rows: 1

   * - I_X
     - I_Z at vcm + 0.2 V
     - I_Z at vcm − 0.2 V
     - change
   * - +200 uA
     - 201.46 uA
     - 198.28 uA
     - 1.59 %
   * - −200 uA
     - −202.15 uA
     - −206.20 uA
     - 2.02 %

The first run, ``make review-zsweep`` (``signoff sim signoff/atamul.toml review_zsweep --corner ss_cold --schematic``) at commit 054f4ad, on the schematic and before the changes for 1.62 V and 85 C:

.. list-table::
   :header-rows: 1

   * - I_X
     - I_Z at vcm + 0.2 V
     - I_Z at vcm − 0.2 V
     - change
   * - +200 uA
     - 200.25 uA
     - 197.34 uA
     - 1.45 %
   * - −200 uA
     - −199.90 uA
     - −203.10 uA
     - 1.60 %

Every figure misses the 1 %. At commit 054f4ad the change was twice what R_Z at I_X = 0 predicts (0.72 % over 0.4 V), because at full scale the z mirrors carry more current. A scratch sweep in 0.1 V steps at +200 uA gave about 150 kOhm in the middle of the range and a steeper slope toward vcm − 0.2 V. The run was made at ss_cold alone.

Port impedances (R16)
---------------------

``make review-ports`` runs benches/review/atamul_ports.sp on the whole cell in the benches' fixture at I_X = 0, k = 1, high range (``signoff sim signoff/atamul.toml review_ports --corner CORNER --schematic``, commit c733f83; the same bench without ``--schematic``, with the squarer pair and the output mirror extracted, read the same figures to the digits below at commit a9bd6c9). R_X and R_G are the real part of V over I at 10 Hz for a test current into x and g. R_Z is read with a test voltage in series with the load, as V(z) over the current into z. C_Y is the imaginary part of the Y input admittance at 1 MHz, from the current through the 1 kOhm source resistor.

.. list-table::
   :header-rows: 1

   * - Corner
     - r_x_ohm
     - r_g_ohm
     - r_z_ohm
     - c_y_ff
   * - tt
     - 868
     - 637
     - 229 k
     - 2.5
   * - ss_cold
     - 1073
     - 719
     - 278 k
     - 3.5
   * - ff_hot
     - 692
     - 548
     - 136 k
     - 2.2

R_X is above the plan's 1 kOhm at ss_cold. R_G is lower than R_X because the G conveyor carries I_G = I(ibo) at k = 1. C_Y is small because the input follower's gate-source capacitance is bootstrapped by its own source, and the conveyor carries no estimated wire load on yin, so the route to the pin is not in the figure.

Operating point (R17)
---------------------

``make review-op`` solves the whole cell's operating point by Newton's method alone (benches/review/atamul_op_newton.sp, commit 2b84c43). It fails at tt, ss_cold and ff_hot. The note "DC operating points of the whole cell" gives the cause, the runs that were tried and why no .nodeset was added.


Crossings
---------

The specification's three corners leave out five crossings of its ranges, which were run once, outside CI. benches/crossings/crossings.toml, which lies outside signoff/ and includes no locked file, defines them and the whole cell's benches. ``make crossings SIM_CORES=2`` runs every bench at every crossing with ``signoff sim benches/crossings/crossings.toml BENCH --corner CROSSINGS``, with the output mirror from its extracted layout as in CI. The figures are from commit f82b81b, whose circuits are those of commit 83ea13c. No row is defined in that configuration, so each figure is compared here with the specification's limit. The feedthrough figure is the nominal one, without mismatch, and the supply current is held by its row at tt alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - process
     - vdd
     - temperature
     - res and cap
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot_low_supply
     - ff_cold
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ib_ratio
     - 4.016
     - 4.016
     - 4.016
     - 4.016
     - 4.016
   * - I(ibo), high range
     - 99.0 uA
     - 131.6 uA
     - 103.5 uA
     - 105.4 uA
     - 97.3 uA
   * - settle_pct, worse of two
     - 0.005
     - 0.005
     - 0.018
     - 0.0004
     - 0.020
   * - idd_ma
     - 2.43
     - 3.22
     - 2.72
     - 2.59
     - 2.55
   * - gain below and above vcm
     - 0.950, **0.903**
     - **0.902**, **0.546**
     - 0.966, 0.967
     - **0.947**, **0.945**
     - 0.966, 0.964
   * - bw_mhz
     - **47.8**
     - **48.2**
     - 72.1
     - 67.2
     - 55.4
   * - gain_dc of the ac bench
     - 0.946
     - 0.781
     - 0.986
     - 1.026
     - 0.955
   * - overshoot_pct
     - 2.9
     - 2.3
     - 5.1
     - 6.4
     - 2.9
   * - thd_pct
     - **2.96**
     - **5.85**
     - 0.83
     - 0.92
     - 1.11
   * - ft_pct, nominal
     - 0.33
     - 0.38
     - 0.76
     - 0.34
     - 0.34
   * - err_pct (product)
     - **17.6**
     - **41.6**
     - 3.45
     - 3.18
     - **4.88**
   * - wide_err_pct (product_wide)
     - **37.9**
     - **85.6**
     - **11.95**
     - **6.68**
     - **10.46**

Figures in bold miss their row. The bias block, its start-up and the step response hold at every crossing.

At 1.62 V and 85 C the cell stops working as a multiplier in both processes. The conveyor alone (``signoff sim benches/crossings/crossings.toml review_conveyor_ysweep --corner CORNER --schematic``, commit f8264e7) shows why. Its output nfet runs out of drain voltage as soon as X rises above vcm, by 74 mV at vcm + 0.2 V at ss_hot and 41 mV already at vcm + 0.1 V at ff_hot_low_supply, because top_sense stays about 0.6 V under vdd, which at 1.62 V leaves too little above X. The bottom pickup's follower is out of saturation at every y (−25 to −47 mV at ss_hot). In the whole cell at ff_hot_low_supply the X conveyor's output nfet is 13 mV into triode even at rest, with X at vcm, and the ac bench's gain at I_X = 0 falls to 0.78. The headroom run at these two crossings (same command with review_headroom, commit f8264e7) also finds, at rest, the squarers' level followers at −53 and −123 mV and the output mirror's cascode bias source xp2 at −146 and −244 mV.

At ss_cold_rc_low the voltage gain misses by 0.005. The low sheet resistance raises I(ibo) to 105 uA against 77 uA at ss_cold, and the conveyor biases, which follow I_B, rise with it. ff_hot_rc_high misses the product row as ff_hot does, by less (4.88 % against 9.96 %). ff_cold meets every row but product_wide, which is unmet at tt and ff_hot as well.

Crossings of the circuits for the five corners
----------------------------------------------

Once the five corners were in the limits file, the crossings that they leave out are ff_hot_rc_high (ff, 1.98 V, 85 C, res and cap high), ss_hot_rc_high (ss, 1.62 V, 85 C, res and cap high), ff_cold (ff, 1.98 V, 0 C, res and cap low) and ss_cold_rc_low (ss, 1.62 V, 0 C, res and cap low). ``make crossings SIM_CORES=3`` ran every bench at each of them on the circuits of commit 9d345fc, with the squarer pair and the output mirror extracted; the feedthrough and product benches were started by hand with the same command and ``-j 4`` to share the machine. No row is defined in that configuration, so each figure is compared here with the row of signoff/atamul.toml that holds it, and a figure in bold misses that row.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_rc_high
     - ss_hot_rc_high
     - ff_cold
     - ss_cold_rc_low
   * - I(ibo), high range
     - 98.7 uA
     - 100.5 uA
     - 105.1 uA
     - 107.0 uA
   * - ib_ratio
     - 3.976
     - 3.976
     - 3.976
     - 3.976
   * - settle_pct, worse of two
     - 0.0001
     - 0.005
     - 0.003
     - 0.003
   * - idd_ma (row judged at tt only)
     - 2.70
     - 2.57
     - 2.85
     - 2.71
   * - gain below and above vcm
     - 0.968, 0.968
     - 0.954, 0.958
     - 0.968, 0.969
     - **0.9497**, 0.952
   * - bw_mhz
     - 60.5
     - 57.0
     - 77.0
     - 72.2
   * - overshoot_pct, step up and back
     - 7.0, 9.2
     - 9.0, **11.1**
     - 7.8, **10.7**
     - **11.0**, **14.3**
   * - thd_pct
     - 1.11
     - 1.27
     - 0.82
     - 0.97
   * - ft_pct, nominal
     - 0.64
     - 0.23
     - 1.05
     - 0.36
   * - err_pct (product)
     - **6.27**
     - 1.71
     - 3.72
     - 3.97
   * - wide_err_pct (product_wide)
     - **14.89**
     - **12.01**
     - **13.95**
     - **5.22**

The bias block and its start-up hold at every crossing, and so do THD and bandwidth. The step overshoot misses at three crossings as it does at the five corners (note on the step overshoot after the changes for the hot corners), by most at ss_cold_rc_low, where the low sheet resistance raises the conveyor biases. The voltage gain misses by 0.0003 at ss_cold_rc_low below vcm for the same reason. The product rows follow the squarers' γ as at the five corners. The misses are listed on the pending list.
