Gain budget
===========

The path gain of Atamul, I_Z/(k·I_X) with I_G = k·I(ibo), is the product of the gains of the blocks in series and of one factor from the load:

    path gain = I(ibo)/I_B × X × G × γ × mirror × load

.. list-table::
   :header-rows: 1

   * - Factor
     - Definition
     - Bench
   * - I(ibo)/I_B
     - I(ibo) over I_B, where I_B is four times the current that each squarer's bias pin (isqa, isqb) sinks
     - budget_bias, budget_squarers
   * - X
     - the X conveyor's bottom copy less its top copy, for each squarer, over I_X
     - budget_conveyor
   * - G
     - the same for the G conveyor, over I_G from zero at I_G = k·I(ibo), so that its zero-input residue is included
     - budget_conveyor
   * - γ
     - 2(I_suma − I_sumb)/(k·I_X) with I_X + I_G and I_X − I_G applied at the squarer inputs and I_G = k·I(ibo), over I(ibo)/I_B
     - budget_squarers
   * - mirror
     - I_Z over 2(I_suma − I_sumb), with z at vcm
     - budget_outmirror
   * - load
     - 1/(1 + g_z·R_X), where g_z is the mirror's output conductance at z and R_X is the X resistance of the next tile, which moves z with I_Z
     - budget_outmirror, budget_path

The G gain is taken from zero because the residue of the G copies shifts the current at which the squarers multiply. It lowers the gain at positive k by δ_G/I_G and raises it by as much at negative k.

Benches
-------

Each block bench holds one leaf and an atamul_bias instance, so that the corner moves the currents as it does in the cell. The other ports are driven or loaded by sources at the levels that the neighbouring leaves give them. budget_levels reads those levels off the whole cell, and the decks hold them as .param lines, one value per corner and, where the range moves a level, one per range. The three corners have three supplies, so vdd picks the value. At another supply a deck takes the nearest corner's levels, which are not the cell's. When a change to the design moves a level, the .param lines are edited to match the Levels table below. The squarer inputs are driven with each copy's class-AB common part, sqrt(q² + i²/4) plus a standing current, with q and the standing current solved in each range from the cell's copies at I_X = 0 and ±FS, because the conveyor biases switch with range. The Levels table gives the cell's common part at ±FS/2 less this fit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Stimulus
     - Analysis
   * - budget_levels
     - whole cell in the fixture, squarer pair and output mirror extracted
     - I_X at 0, ±FS and ±FS/2, k = 0
     - transient staircase
   * - budget_bias
     - atamul_bias
     - range high and low
     - DC operating point
   * - budget_conveyor
     - atamul_bias, atamul_conveyor twice, wired as X and G, copies into the squarer input levels
     - I_X over ±FS, then I_G at k from −2 to 2
     - transient staircase
   * - budget_squarers
     - atamul_bias, atamul_squarers, sums held under vdd
     - I_X over ±FS at k = 0.5, 1 and 2, I_G at ±1 and ±2 with I_X = 0
     - transient staircase
   * - budget_outmirror
     - atamul_bias, atamul_outmirror, sums sunk as the square law gives them
     - I_X over ±FS at k = 0.5, 1 and 2, z moved ±50 mV
     - transient staircase
   * - budget_path
     - whole cell in the fixture, squarer pair and output mirror extracted
     - I_X over ±FS at k = 0.5, 1 and 2, I_X = 0 at k = 0, ±1 and ±2
     - transient staircase

A slope at mid-scale is the mean of the slopes at +FS/2 and −FS/2, each taken over ±FS/20. A secant runs through −I_X and +I_X at FS/2 or FS, so terms even in I_X drop out of both. Full-scale points where \|I_X\| + \|I_G\| exceeds 4·I(ibo) are left out, which drops k = 2 at tt and ss_cold.

With atamul_bias attached, every DC point of the conveyors fell back to source stepping at tt, and the first point of the output mirror failed even source stepping. Those benches are therefore transient staircases with 1 us levels, like the path bench. The squarer bench keeps the Newton iteration limit raised to 500 for its operating point, which needs about 200 iterations. It ran as DC sweeps until most of their points fell back to gmin or source stepping and the bench took 315 s at tt; as a staircase it takes 20 s and prints the same figures to four digits (the note on the model's squarer law gives the runs), and it also gives the secant at ±0.875·FS that the real-number model's squarer law needs (the note on the model's squarer law). The staircases use Gear integration. With the trapezoidal rule the copy currents of a conveyor drifted by tenths of a microampere over microseconds after a large step of I_X while every node voltage held still, in development runs of the conveyor bench that are not recorded here.

The budget benches are [[bench]] entries of signoff/atamul.toml that no row uses. `signoff run` simulates only the benches that its rows name and lists the others in a note as not run. The model bench, a command bench that the row model names, simulates four of them itself (bias, conveyor, squarers and output mirror) at tt in every CI run, with the squarer pair and the output mirror extracted, and derives the real-number model's parameters from their figures (datasheet, section on the model). They run in ``make budget``, which calls `signoff sim` for each bench at tt, ss_cold and ff_hot and writes the tables of the present budget with benches/budget/table.tcl. The block benches run with ``--schematic``. budget_levels and budget_path simulate the whole cell as it is signed off, with the drawn squarer pair and output mirror extracted from their layouts, so ``make budget`` builds the layouts first. It took 14 min on one core at a time at commit d5b4dae.

Present budget
--------------

All figures of this section come from one ``make budget`` at the commit that the tables name, on the circuits of that commit. They are nominal: no mismatch sample, the corner's own supply only, and y at vcm. Negative k is covered only by the G gain at k = −1 and by the linear terms.

.. The tables below are written by benches/budget/table.tcl, which make budget runs.

They were made by ``make budget`` at commit d5b4dae. The block benches ran on the schematics, and budget_levels and budget_path on the whole cell with the squarer pair and the output mirror extracted from their layouts. The schematics carry junction areas, and those of the bias block and the conveyors estimated wire loads, which no figure here depends on because every level is read settled. Every gain is 1 when ideal.

Levels
~~~~~~

======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== ============= ==========================
Corner  Range l (V) s (Ohm) sums under vdd (V) sum at rest over 2·I_B isqa, isqb (V) icx, icg (V) iom (V) q (uA) standing (uA) copy at FS/2 less fit (uA)
======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== ============= ==========================
tt      high  0.493 436     0.570              0.9922                 0.563          0.703        0.926   30.0   5.9           -0.241
tt      low   0.494 1738    0.565              0.9936                 0.686          0.747        0.926   16.0   3.0           -0.072
ss_cold high  0.419 461     0.488              0.9878                 0.360          0.483        0.679   22.1   4.8           -0.138
ss_cold low   0.419 1839    0.483              0.9889                 0.468          0.523        0.679   11.7   2.5           -0.086
ff_hot  high  0.592 422     0.711              0.9876                 0.787          0.960        1.163   45.0   7.2           -0.324
ff_hot  low   0.606 1690    0.702              0.9887                 0.941          1.014        1.163   24.1   3.8           -0.036
======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== ============= ==========================

Bias
~~~~

======= ===== ======== =========== ========== ==================== ==================
Corner  Range I_B (uA) I(ibo) (uA) I(ibo)/I_B I(ibo) high over low conveyor bias (uA)
======= ===== ======== =========== ========== ==================== ==================
tt      high  99.97    96.06       0.9609     4.016                19.64
tt      low   25.00    23.92       0.9568     4.016                9.82
ss_cold high  79.95    77.38       0.9678     4.016                15.59
ss_cold low   20.00    19.27       0.9636     4.016                7.80
ff_hot  high  138.12   132.06      0.9561     4.016                27.36
ff_hot  low   34.54    32.89       0.9522     4.016                13.68
======= ===== ======== =========== ========== ==================== ==================

Conveyor copy gains
~~~~~~~~~~~~~~~~~~~

======= ===== ================ =============== ============ ========== ========== =========== =================
Corner  Range X, slope at FS/2 X, secant at FS G at k = 0.5 G at k = 1 G at k = 2 G at k = −1 largest a − b (%)
======= ===== ================ =============== ============ ========== ========== =========== =================
tt      high  0.9992           0.9990          0.9977       0.9983     0.9989     0.9991      0.015
tt      low   0.9999           1.0000          1.0074       1.0037     1.0027     0.9950      0.012
ss_cold high  0.9993           0.9990          0.9988       0.9988     0.9991     0.9982      0.017
ss_cold low   1.0002           1.0003          1.0105       1.0051     1.0034     0.9931      0.012
ff_hot  high  0.9986           0.9985          0.9950       0.9967     0.9974     1.0002      0.017
ff_hot  low   0.9992           0.9993          1.0005       1.0000     1.0002     0.9982      0.014
======= ===== ================ =============== ============ ========== ========== =========== =================

Conveyor zero-input residues
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ===== ========= ========= ========= ========= =================
Corner  Range X, a (uA) X, b (uA) G, a (uA) G, b (uA) largest (% of FS)
======= ===== ========= ========= ========= ========= =================
tt      high  0.033     0.033     0.033     0.033     0.016
tt      low   -0.098    -0.098    -0.098    -0.098    0.195
ss_cold high  -0.026    -0.026    -0.026    -0.026    0.013
ss_cold low   -0.108    -0.108    -0.108    -0.108    0.216
ff_hot  high  0.206     0.206     0.206     0.206     0.103
ff_hot  low   -0.029    -0.029    -0.029    -0.029    0.058
======= ===== ========= ========= ========= ========= =================

Squarer gain γ
~~~~~~~~~~~~~~

======= ===== ====================== ====== ====== ===================== ====== ===============
Corner  Range slope at FS/2, k = 0.5 k = 1  k = 2  secant at FS, k = 0.5 k = 1  k = 2
======= ===== ====================== ====== ====== ===================== ====== ===============
tt      high  1.0579                 1.0507 1.0142 1.0486                1.0390 beyond 4·I(ibo)
tt      low   1.0524                 1.0460 1.0111 1.0432                1.0342 beyond 4·I(ibo)
ss_cold high  1.0804                 1.0629 0.9999 1.0457                1.0300 beyond 4·I(ibo)
ss_cold low   1.0764                 1.0597 0.9983 1.0418                1.0267 beyond 4·I(ibo)
ff_hot  high  0.9707                 0.9809 1.0014 0.9788                0.9863 0.9968
ff_hot  low   0.9648                 0.9753 0.9966 0.9727                0.9806 0.9922
======= ===== ====================== ====== ====== ===================== ====== ===============

Squarer offsets
~~~~~~~~~~~~~~~

======= ===== ====================== =========== ======================= ========= ========== =========
Corner  Range sum at rest over 2·I_B offset (uA) linear term, k = 1 (uA) (% of FS) k = 2 (uA) (% of FS)
======= ===== ====================== =========== ======================= ========= ========== =========
tt      high  0.9922                 0.000       1.835                   0.92      2.636      1.32
tt      low   0.9936                 0.000       0.443                   0.89      0.618      1.24
ss_cold high  0.9878                 0.000       1.424                   0.71      1.961      0.98
ss_cold low   0.9889                 0.000       0.339                   0.68      0.449      0.90
ff_hot  high  0.9876                 0.000       3.127                   1.56      4.950      2.48
ff_hot  low   0.9887                 0.000       0.753                   1.51      1.154      2.31
======= ===== ====================== =========== ======================= ========= ========== =========

Output mirror
~~~~~~~~~~~~~

======= ===== ==================== =================== =========== ========= ======== ===================== ===========
Corner  Range slope at FS/2, k = 1 secant at FS, k = 1 offset (uA) (% of FS) g_z (uS) next tile's R_X (Ohm) load factor
======= ===== ==================== =================== =========== ========= ======== ===================== ===========
tt      high  1.0070               1.0074              0.305       0.152     4.08     706                   0.9971
tt      low   1.0052               1.0052              0.188       0.375     1.02     839                   0.9991
ss_cold high  1.0070               1.0079              -0.059      -0.030    3.32     686                   0.9977
ss_cold low   1.0043               1.0043              0.062       0.125     0.82     847                   0.9993
ff_hot  high  1.0059               1.0060              1.290       0.645     6.96     768                   0.9947
ff_hot  low   1.0031               1.0031              1.487       2.975     1.64     876                   0.9986
======= ===== ==================== =================== =========== ========= ======== ===================== ===========

Path gain at mid-scale
~~~~~~~~~~~~~~~~~~~~~~

======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
Corner  Range k   I(ibo)/I_B X      G      γ      mirror load   product path   path over product − 1 (%)
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
tt      high  0.5 0.9609     0.9992 0.9977 1.0579 1.0068 0.9971 1.0172  1.0170 -0.02
tt      high  1   0.9609     0.9992 0.9983 1.0507 1.0070 0.9971 1.0112  1.0114 +0.02
tt      high  2   0.9609     0.9992 0.9989 1.0142 1.0081 0.9971 0.9777  0.9775 -0.02
tt      low   0.5 0.9568     0.9999 1.0074 1.0524 1.0052 0.9991 1.0188  1.0196 +0.08
tt      low   1   0.9568     0.9999 1.0037 1.0460 1.0052 0.9991 1.0088  1.0096 +0.08
tt      low   2   0.9568     0.9999 1.0027 1.0111 1.0052 0.9991 0.9742  0.9747 +0.05
ss_cold high  0.5 0.9678     0.9993 0.9988 1.0804 1.0067 0.9977 1.0483  1.0476 -0.07
ss_cold high  1   0.9678     0.9993 0.9988 1.0629 1.0070 0.9977 1.0316  1.0315 -0.01
ss_cold high  2   0.9678     0.9993 0.9991 0.9999 1.0087 0.9977 0.9724  0.9719 -0.05
ss_cold low   0.5 0.9636     1.0002 1.0105 1.0764 1.0043 0.9993 1.0520  1.0525 +0.05
ss_cold low   1   0.9636     1.0002 1.0051 1.0597 1.0043 0.9993 1.0302  1.0308 +0.06
ss_cold low   2   0.9636     1.0002 1.0034 0.9983 1.0043 0.9993 0.9689  0.9694 +0.05
ff_hot  high  0.5 0.9561     0.9986 0.9950 0.9707 1.0057 0.9947 0.9225  0.9223 -0.02
ff_hot  high  1   0.9561     0.9986 0.9967 0.9809 1.0059 0.9947 0.9340  0.9341 +0.01
ff_hot  high  2   0.9561     0.9986 0.9974 1.0014 1.0068 0.9947 0.9550  0.9540 -0.11
ff_hot  low   0.5 0.9522     0.9992 1.0005 0.9648 1.0031 0.9986 0.9199  0.9209 +0.11
ff_hot  low   1   0.9522     0.9992 1.0000 0.9753 1.0031 0.9986 0.9294  0.9303 +0.09
ff_hot  low   2   0.9522     0.9992 1.0002 0.9966 1.0032 0.9986 0.9500  0.9503 +0.04
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================

Path gain at full scale
~~~~~~~~~~~~~~~~~~~~~~~

======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
Corner  Range k   I(ibo)/I_B X      G      γ      mirror load   product path   path over product − 1 (%)
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
tt      high  0.5 0.9609     0.9990 0.9977 1.0486 1.0071 0.9971 1.0085  1.0079 -0.06
tt      high  1   0.9609     0.9990 0.9983 1.0390 1.0074 0.9971 1.0001  0.9999 -0.03
tt      low   0.5 0.9568     1.0000 1.0074 1.0432 1.0052 0.9991 1.0099  1.0105 +0.06
tt      low   1   0.9568     1.0000 1.0037 1.0342 1.0052 0.9991 0.9976  0.9982 +0.06
ss_cold high  0.5 0.9678     0.9990 0.9988 1.0457 1.0074 0.9977 1.0151  1.0139 -0.12
ss_cold high  1   0.9678     0.9990 0.9988 1.0300 1.0079 0.9977 1.0003  0.9994 -0.08
ss_cold low   0.5 0.9636     1.0003 1.0105 1.0418 1.0043 0.9993 1.0183  1.0186 +0.03
ss_cold low   1   0.9636     1.0003 1.0051 1.0267 1.0043 0.9993 0.9983  0.9987 +0.04
ff_hot  high  0.5 0.9561     0.9985 0.9950 0.9788 1.0058 0.9947 0.9302  0.9297 -0.05
ff_hot  high  1   0.9561     0.9985 0.9967 0.9863 1.0060 0.9947 0.9391  0.9388 -0.04
ff_hot  high  2   0.9561     0.9985 0.9974 0.9968 1.0071 0.9947 0.9509  0.9490 -0.20
ff_hot  low   0.5 0.9522     0.9993 1.0005 0.9727 1.0031 0.9986 0.9275  0.9284 +0.09
ff_hot  low   1   0.9522     0.9993 1.0000 0.9806 1.0031 0.9986 0.9345  0.9353 +0.08
ff_hot  low   2   0.9522     0.9993 1.0002 0.9922 1.0032 0.9986 0.9459  0.9462 +0.03
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================

Offsets at I_X = 0
~~~~~~~~~~~~~~~~~~

======= ===== ============== =============================== ================== ================ ================== ================
Corner  Range X residue (uA) squarer linear term, k = 1 (uA) blocks, k = 1 (uA) path, k = 1 (uA) mirror offset (uA) path, k = 0 (uA)
======= ===== ============== =============================== ================== ================ ================== ================
tt      high  0.033          1.835                           1.815              1.803            0.305              0.307
tt      low   -0.098         0.443                           0.543              0.542            0.188              0.190
ss_cold high  -0.026         1.424                           1.460              1.452            -0.059             -0.047
ss_cold low   -0.108         0.339                           0.449              0.455            0.062              0.068
ff_hot  high  0.206          3.127                           2.938              2.928            1.290              1.272
ff_hot  low   -0.029         0.753                           0.784              0.779            1.487              1.507
======= ===== ============== =============================== ================== ================ ================== ================

.. End of the tables written by benches/budget/table.tcl.

Against the budget
~~~~~~~~~~~~~~~~~~

Atamul architecture, section Revision after the first cut, holds the path gain within ±1.5 % of 1.000 at every corner and splits it linearly by block: squarer pair ±0.8 %, conveyor copies ±0.2 %, output mirror ±0.2 % and the ibo ratio ±0.3 %. The table below sets each block against its share at k = 1 and mid-scale. γ and I(ibo)/I_B are given as half their spread over the three corners, in % of the middle of that spread, because the trim of the ibo units sets their common level. For the other blocks and the path it gives the largest deviation from 1 at any corner. The first cut's figures come from its tables further down.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (%)
     - First cut, high (%)
     - First cut, low (%)
     - Present, high (%)
     - Present, low (%)
   * - squarer pair γ, half spread
     - ±0.8
     - 3.40
     - 4.16
     - 4.01
     - 4.15
   * - I(ibo)/I_B, half spread
     - ±0.3
     - 0.62
     - 0.62
     - 0.61
     - 0.60
   * - conveyor copies X·G
     - ±0.2
     - −0.45
     - −0.98
     - −0.47
     - +0.53
   * - output mirror
     - ±0.2
     - +0.13
     - +0.11
     - +0.70
     - +0.52
   * - load
     - none
     - −0.52
     - −0.14
     - −0.53
     - −0.14
   * - path
     - ±1.5
     - −5.52
     - −8.11
     - −6.59
     - −6.97

The squarer pair still sets the spread. At k = 1, γ is 1.051, 1.063 and 0.981 at tt, ss_cold and ff_hot in the high range and 1.046, 1.060 and 0.975 in the low range, about five times its share. The range-switched shunts brought the two ranges together, since γ now differs between them by 0.3 to 0.6 % at each corner against 2.2 to 3.6 % in the first cut. γ still moves with k within a corner, from 1.080 at k = 0.5 to 1.000 at k = 2 at ss_cold in the high range.

The retrimmed ibo units put I(ibo)/I_B at 0.961, 0.968 and 0.956 in the high range and 0.957, 0.964 and 0.952 in the low range. The ratio between ranges is 4.016, and the two ranges now differ by 0.4 % at each corner against 1.2 % before. The product γ·I(ibo)/I_B at tt is 1.010 (high) and 1.001 (low), so the trim centres the path at tt. Its spread over the corners comes from the bias block and is unchanged by the trim, at twice its share.

The X copies give 0.9985 to 1.0003. The G copies now differ between the ranges. Their zero-input residue in the low range is −0.098 uA at tt and −0.108 uA at ss_cold, against 0.039 and −0.019 uA in the first cut, so the G gain there is 1.0074 and 1.0105 at k = 0.5, 1.0037 and 1.0051 at k = 1, and 0.9950 and 0.9931 at k = −1, a step of 0.9 to 1.2 % between the signs of k. At ff_hot the low range's residue fell from 0.208 to −0.029 uA, which took its G gain at k = 0.5 from 0.9857 to 1.0005. In the high range the residues and the G gain hardly moved, and the copies cost 0.19 to 0.47 % there.

The output mirror gives 1.003 to 1.007 at k = 1 and up to 1.009 at k = 2, outside its ±0.2 % at every corner. The first cut's mirror, with the trim of XNFA and the sums 0.75 V under vdd, gave 0.999 to 1.001. The next tile's X resistance still costs 0.07 to 0.53 % through the mirror's output conductance, a term that the budget does not have.

At mid-scale and k = 1 the path reads +1.14 % (high) and +0.96 % (low) at tt, inside ±1.5 %, +3.15 and +3.08 % at ss_cold and −6.59 and −6.97 % at ff_hot. At ff_hot in the high range γ gives −1.9 %, I(ibo)/I_B −4.4 %, the copies −0.5 %, the mirror +0.6 % and the load −0.5 %. Against the first cut, ff_hot lost 1.1 % in the high range and gained 1.1 % in the low range. The secant at full scale and k = 1 lies within 0.25 % of 1 at tt and ss_cold in both ranges and reads −6.1 and −6.5 % at ff_hot. The product of the blocks matches the path within 0.25 % at every corner, range and k.

With I_X = 0 and k = 1 the path gives 1.80, 1.45 and 2.93 uA at tt, ss_cold and ff_hot in the high range (0.90, 0.73 and 1.46 % of FS), and 0.54, 0.46 and 0.78 uA in the low range (1.08, 0.91 and 1.56 %). Most of it is the squarers' linear term, 1.84, 1.42 and 3.13 uA in the high range, against 1.78, 1.34 and 3.55 uA in the first cut. The X copies' residue δ_X subtracts k·δ_X. It is 0.033, −0.026 and 0.206 uA in the high range and −0.098, −0.108 and −0.029 uA in the low range, where it is now negative at every corner and adds to the linear term. The linear term less δ_X, through the mirror, gives the path within 0.01 uA.

The static offset (k = 0) is the mirror's. It reads 0.31, −0.05 and 1.27 uA in the high range (0.15, −0.02 and 0.64 % of FS) and 0.19, 0.07 and 1.51 uA in the low range (0.38, 0.14 and 3.01 %). Without the trim of XNFA the offset at tt in the high range is 0.31 uA against 0.08 uA in the first cut, and at ff_hot the low range's static offset alone reaches 3 % of its full scale. The revision budgets offsets only as mismatch at 1σ. These nominal figures come on top of it, and no mismatch sample was run here.

The block benches drive their leaves at the levels of the Levels table, which the decks hold. The held squarer node l sits at 0.49 V at tt (0.40 V in the first cut), and the sums 0.57 V under vdd (0.75 V). The copies' common part in the low range is about half that of the high range (q of 16.0 against 30.0 uA at tt), following the conveyor biases, so the first cut's single fit from the high range no longer holds there. The fit in each range is exact at I_X = 0 and ±FS, and at ±FS/2 the cell's common part lies 0.04 to 0.32 uA under it, less than 0.5 % of the common part there. In the high range q and the standing current moved by 0.7 uA at most from the first cut.

The squarer pair and the output mirror are drawn, so the tables mix their schematics (the block benches) with their extracted layouts (budget_levels, budget_path). At commit 341ac06, when only the output mirror was drawn, budget_path was also run with ``--schematic`` and budget_outmirror without it, by ``signoff sim signoff/atamul.toml BENCH --corner CORNER`` at the three corners; the gains agreed with that commit's tables within 0.0002 and the offsets within 0.03 uA. Against the tables of commit 341ac06, whose whole-cell benches held the squarer pair as a schematic, the path gains here differ by 0.0014 at most, the levels and the load by under 0.3 %, and every block figure is the same within its last digit.

First cut
---------

The tables below are the budget of the first cut, kept as the record before the changes of commit 3326d21 and the extracted output mirror. They were made by ``make budget`` at commit 08462ff, on the circuits of commit 91ef641, from the schematic with junction areas and estimated wire loads. Every leaf, the whole cell included, was simulated with ``--schematic``, the copies' common part was solved in the high range alone and used in both, and the Levels table has no column for its fit at ±FS/2.

Levels
~~~~~~

======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== =============
Corner  Range l (V) s (Ohm) sums under vdd (V) sum at rest over 2·I_B isqa, isqb (V) icx, icg (V) iom (V) q (uA) standing (uA)
======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== =============
tt      high  0.398 437     0.747              0.9886                 0.563          0.702        0.924   30.5   6.0
tt      low   0.397 1722    0.740              0.9903                 0.686          0.702        0.924   30.5   6.0
ss_cold high  0.338 462     0.641              0.9844                 0.360          0.481        0.678   22.8   5.0
ss_cold low   0.337 1820    0.635              0.9855                 0.468          0.481        0.678   22.8   5.0
ff_hot  high  0.522 426     0.923              0.9786                 0.787          0.960        1.162   45.1   7.3
ff_hot  low   0.507 1672    0.877              0.9860                 0.941          0.960        1.162   45.1   7.3
======= ===== ===== ======= ================== ====================== ============== ============ ======= ====== =============

Bias
~~~~

======= ===== ======== =========== ========== ==================== ==================
Corner  Range I_B (uA) I(ibo) (uA) I(ibo)/I_B I(ibo) high over low conveyor bias (uA)
======= ===== ======== =========== ========== ==================== ==================
tt      high  99.97    97.47       0.9749     3.952                20.01
tt      low   25.00    24.66       0.9866     3.952                20.01
ss_cold high  79.95    78.52       0.9821     3.951                16.16
ss_cold low   20.00    19.87       0.9938     3.951                16.16
ff_hot  high  138.12   133.98      0.9700     3.952                27.45
ff_hot  low   34.54    33.90       0.9816     3.952                27.45
======= ===== ======== =========== ========== ==================== ==================

Conveyor copy gains
~~~~~~~~~~~~~~~~~~~

======= ===== ================ =============== ============ ========== ========== =========== =================
Corner  Range X, slope at FS/2 X, secant at FS G at k = 0.5 G at k = 1 G at k = 2 G at k = −1 largest a − b (%)
======= ===== ================ =============== ============ ========== ========== =========== =================
tt      high  0.9993           0.9991          0.9976       0.9983     0.9989     0.9992      0.015
tt      low   0.9984           0.9984          0.9951       0.9967     0.9976     1.0000      0.008
ss_cold high  0.9994           0.9992          0.9987       0.9987     0.9991     0.9984      0.015
ss_cold low   0.9982           0.9983          1.0002       0.9991     0.9986     0.9970      0.007
ff_hot  high  0.9987           0.9986          0.9951       0.9968     0.9975     1.0003      0.017
ff_hot  low   0.9983           0.9983          0.9857       0.9919     0.9951     1.0046      0.010
======= ===== ================ =============== ============ ========== ========== =========== =================

Conveyor zero-input residues
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ===== ========= ========= ========= ========= =================
Corner  Range X, a (uA) X, b (uA) G, a (uA) G, b (uA) largest (% of FS)
======= ===== ========= ========= ========= ========= =================
tt      high  0.039     0.039     0.039     0.039     0.019
tt      low   0.039     0.039     0.039     0.039     0.077
ss_cold high  -0.019    -0.019    -0.019    -0.019    0.009
ss_cold low   -0.019    -0.019    -0.019    -0.019    0.037
ff_hot  high  0.208     0.208     0.208     0.208     0.104
ff_hot  low   0.208     0.208     0.208     0.208     0.415
======= ===== ========= ========= ========= ========= =================

Squarer gain γ
~~~~~~~~~~~~~~

======= ===== ====================== ====== ====== ===================== ====== ===============
Corner  Range slope at FS/2, k = 0.5 k = 1  k = 2  secant at FS, k = 0.5 k = 1  k = 2
======= ===== ====================== ====== ====== ===================== ====== ===============
tt      high  1.0537                 1.0453 1.0038 1.0435                1.0324 beyond 4·I(ibo)
tt      low   1.0243                 1.0177 0.9815 1.0150                1.0060 beyond 4·I(ibo)
ss_cold high  1.0735                 1.0544 0.9856 1.0373                1.0198 beyond 4·I(ibo)
ss_cold low   1.0483                 1.0315 0.9691 1.0147                0.9995 beyond 4·I(ibo)
ff_hot  high  0.9754                 0.9851 1.0016 0.9831                0.9898 0.9959
ff_hot  low   0.9393                 0.9492 0.9678 0.9463                0.9537 0.9631
======= ===== ====================== ====== ====== ===================== ====== ===============

Squarer offsets
~~~~~~~~~~~~~~~

======= ===== ====================== =========== ======================= ========= ========== =========
Corner  Range sum at rest over 2·I_B offset (uA) linear term, k = 1 (uA) (% of FS) k = 2 (uA) (% of FS)
======= ===== ====================== =========== ======================= ========= ========== =========
tt      high  0.9886                 0.000       1.777                   0.89      2.151      1.08
tt      low   0.9903                 0.000       0.438                   0.88      0.525      1.05
ss_cold high  0.9844                 0.000       1.341                   0.67      1.457      0.73
ss_cold low   0.9855                 0.000       0.329                   0.66      0.353      0.71
ff_hot  high  0.9786                 0.000       3.549                   1.77      5.335      2.67
ff_hot  low   0.9860                 0.000       0.784                   1.57      1.117      2.23
======= ===== ====================== =========== ======================= ========= ========== =========

Output mirror
~~~~~~~~~~~~~

======= ===== ==================== =================== =========== ========= ======== ===================== ===========
Corner  Range slope at FS/2, k = 1 secant at FS, k = 1 offset (uA) (% of FS) g_z (uS) next tile's R_X (Ohm) load factor
======= ===== ==================== =================== =========== ========= ======== ===================== ===========
tt      high  1.0013               1.0013              0.083       0.041     4.04     706                   0.9972
tt      low   1.0011               1.0011              -0.034      -0.068    1.01     841                   0.9992
ss_cold high  1.0008               1.0008              -0.152      -0.076    3.28     685                   0.9978
ss_cold low   1.0007               1.0007              -0.034      -0.067    0.81     848                   0.9993
ff_hot  high  1.0004               1.0003              0.881       0.440     6.82     766                   0.9948
ff_hot  low   0.9992               0.9993              1.084       2.168     1.63     878                   0.9986
======= ===== ==================== =================== =========== ========= ======== ===================== ===========

Path gain at mid-scale
~~~~~~~~~~~~~~~~~~~~~~

======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
Corner  Range k   I(ibo)/I_B X      G      γ      mirror load   product path   path over product − 1 (%)
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
tt      high  0.5 0.9749     0.9993 0.9976 1.0537 1.0013 0.9972 1.0225  1.0214 -0.11
tt      high  1   0.9749     0.9993 0.9983 1.0453 1.0013 0.9972 1.0151  1.0145 -0.05
tt      high  2   0.9749     0.9993 0.9989 1.0038 1.0014 0.9972 0.9754  0.9749 -0.05
tt      low   0.5 0.9866     0.9984 0.9951 1.0243 1.0011 0.9992 1.0043  1.0044 +0.02
tt      low   1   0.9866     0.9984 0.9967 1.0177 1.0011 0.9992 0.9994  1.0000 +0.06
tt      low   2   0.9866     0.9984 0.9976 0.9815 1.0011 0.9992 0.9647  0.9662 +0.15
ss_cold high  0.5 0.9821     0.9994 0.9987 1.0735 1.0008 0.9978 1.0507  1.0494 -0.12
ss_cold high  1   0.9821     0.9994 0.9987 1.0544 1.0008 0.9978 1.0320  1.0314 -0.06
ss_cold high  2   0.9821     0.9994 0.9991 0.9856 1.0008 0.9978 0.9651  0.9643 -0.08
ss_cold low   0.5 0.9938     0.9982 1.0002 1.0483 1.0007 0.9993 1.0401  1.0407 +0.06
ss_cold low   1   0.9938     0.9982 0.9991 1.0315 1.0007 0.9993 1.0223  1.0234 +0.11
ss_cold low   2   0.9938     0.9982 0.9986 0.9691 1.0007 0.9993 0.9601  0.9619 +0.19
ff_hot  high  0.5 0.9700     0.9987 0.9951 0.9754 1.0004 0.9948 0.9357  0.9334 -0.25
ff_hot  high  1   0.9700     0.9987 0.9968 0.9851 1.0004 0.9948 0.9466  0.9448 -0.19
ff_hot  high  2   0.9700     0.9987 0.9975 1.0016 1.0003 0.9948 0.9631  0.9614 -0.18
ff_hot  low   0.5 0.9816     0.9983 0.9857 0.9393 0.9992 0.9986 0.9052  0.9031 -0.24
ff_hot  low   1   0.9816     0.9983 0.9919 0.9492 0.9992 0.9986 0.9206  0.9189 -0.19
ff_hot  low   2   0.9816     0.9983 0.9951 0.9678 0.9993 0.9986 0.9416  0.9413 -0.03
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================

Path gain at full scale
~~~~~~~~~~~~~~~~~~~~~~~

======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
Corner  Range k   I(ibo)/I_B X      G      γ      mirror load   product path   path over product − 1 (%)
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================
tt      high  0.5 0.9749     0.9991 0.9976 1.0435 1.0013 0.9972 1.0125  1.0112 -0.13
tt      high  1   0.9749     0.9991 0.9983 1.0324 1.0013 0.9972 1.0025  1.0016 -0.08
tt      low   0.5 0.9866     0.9984 0.9951 1.0150 1.0011 0.9992 0.9952  0.9955 +0.03
tt      low   1   0.9866     0.9984 0.9967 1.0060 1.0011 0.9992 0.9879  0.9887 +0.07
ss_cold high  0.5 0.9821     0.9992 0.9987 1.0373 1.0008 0.9978 1.0150  1.0134 -0.16
ss_cold high  1   0.9821     0.9992 0.9987 1.0198 1.0008 0.9978 0.9980  0.9968 -0.12
ss_cold low   0.5 0.9938     0.9983 1.0002 1.0147 1.0007 0.9993 1.0068  1.0076 +0.07
ss_cold low   1   0.9938     0.9983 0.9991 0.9995 1.0007 0.9993 0.9906  0.9918 +0.12
ff_hot  high  0.5 0.9700     0.9986 0.9951 0.9831 1.0004 0.9948 0.9430  0.9406 -0.25
ff_hot  high  1   0.9700     0.9986 0.9968 0.9898 1.0003 0.9948 0.9510  0.9490 -0.21
ff_hot  high  2   0.9700     0.9986 0.9975 0.9959 1.0003 0.9948 0.9576  0.9551 -0.27
ff_hot  low   0.5 0.9816     0.9983 0.9857 0.9463 0.9992 0.9986 0.9121  0.9101 -0.22
ff_hot  low   1   0.9816     0.9983 0.9919 0.9537 0.9993 0.9986 0.9250  0.9235 -0.16
ff_hot  low   2   0.9816     0.9983 0.9951 0.9631 0.9993 0.9986 0.9371  0.9370 -0.01
======= ===== === ========== ====== ====== ====== ====== ====== ======= ====== =========================

Offsets at I_X = 0
~~~~~~~~~~~~~~~~~~

======= ===== ============== =============================== ================== ================ ================== ================
Corner  Range X residue (uA) squarer linear term, k = 1 (uA) blocks, k = 1 (uA) path, k = 1 (uA) mirror offset (uA) path, k = 0 (uA)
======= ===== ============== =============================== ================== ================ ================== ================
tt      high  0.039          1.777                           1.740              1.732            0.083              0.056
tt      low   0.039          0.438                           0.400              0.399            -0.034             -0.041
ss_cold high  -0.019         1.341                           1.360              1.357            -0.152             -0.152
ss_cold low   -0.019         0.329                           0.347              0.348            -0.034             -0.033
ff_hot  high  0.208          3.549                           3.343              3.336            0.881              0.791
ff_hot  low   0.208          0.784                           0.576              0.595            1.084              1.065
======= ===== ============== =============================== ================== ================ ================== ================

Gain routes
-----------

The routes of the plan's revision were weighed on the squarer pair alone, before any was built, over the product grid at the five corners. ``make routes`` runs the study decks under benches/study/ on the pair of the commit named below and on study copies of it whose loop devices differ (benches/study/variant.tcl), two runs at a time, in about an hour. The copies keep the loop units' area and change their shape or their bodies: narrow is W/L 2.5 and wide W/L 10 (the pair has W/L 5), and body puts each loop device in an isolated p-well with its body on its source. Each corner's I_B comes from the budget_bias bench at that corner. The conveyor copies are ideal sources with the class-AB common part of the cell, and the sums are held at vdd − 0.57 V. The five routes set the squarer bias I_sq as follows:

- a: I_B, as the cell does;
- b: 1.25·I_B;
- c: the current that holds a loop unit's gm·U_T/I_D at its value at tt, an inversion coefficient that does not follow the sheet resistance;
- d: a fixed 100 uA (25 uA in the low range), which follows neither R nor temperature;
- e: the current that holds the pair's fitted gain at its value at tt, which stands for an ideal replica.

For the copies, routes c and e hold round values (gm·U_T/I_D of 0.25 and a gain of 1.000) rather than each copy's own value at tt, so their c and e rows are not comparable with the pair's, and c found no bias in its scan at most corners.

The study ran on the pair before its gate feeds and level followers were resized for the hot corners, so every route of the pair itself fails at ss_hot and ff_hot_low_supply, where its gate branch leaves the feeds in triode by up to 274 mV. What the study does show holds apart from that:

- No route meets the pair's share of ±0.8 % at every corner. The best worst error of the pair alone with one ratio for all corners is 3.25 % (body, route d) in the high range.
- A bias above I_B (route b) is worse than route a for every shape, and raises the highest gate by 40 to 60 mV at the hot corners (design review, R31).
- A lower inversion coefficient helps most. With wide units in isolated p-wells the cell's own bias (body_wide, route a) keeps the pair alone within 4.61 % in the high range and 4.58 % in the low range, and its gain error within +1.56 and −3.11 %. The gain still falls at ff_hot as the sheet resistance falls, as R25 found.
- A bias that follows neither R nor temperature (route d) comes closest, 3.25 % with body units and 4.55 % with wide units on vss. It needs a new reference, which the plan does not have.
- An ideal replica (route e) leaves 4.50 % at ss_cold from the pair's compression near 4·I_B, before its own offset and supply cost (design review of the plan, D5).

The cell keeps route a. Isolated p-wells take apart the common-centroid rows of the drawn pair and a fixed reference is a new bias law, so neither was built, and the product rows stay on the pending list.

.. The tables below are written by benches/study/table.tcl, which make routes runs.

From ``make routes`` at commit 31a7085, on the squarer pair of that commit and the study copies of it. Each cell gives the worst product error of the pair alone over the grid (k = ±0.5 and ±1), with the gain error of the least-squares fit in parentheses, both in % and at the ratio I(ibo)/I_sq of the row, which is chosen per variant, route and range to hold the worst error over the five corners least. "no I_sq" marks a corner where the route found no bias in its scan.

high range:

=========== ========================= ====== ============== ============== ============== =============== =================
Variant     Route                     Ratio  tt             ss_cold        ff_hot         ss_hot          ff_hot_low_supply
=========== ========================= ====== ============== ============== ============== =============== =================
present     a, I_B                    1.2500 29.01 (+30.24) 28.58 (+32.63) 23.46 (+21.44) 37.93 (-5.25)   29.80 (+6.90)
present     b, 1.25·I_B               1.2500 29.19 (+28.53) 31.62 (+33.55) 20.58 (+17.05) 63.70 (-12.51)  50.87 (-11.68)
present     c, unit's gm·U_T/I_D held 1.1075 14.81 (+15.68) 16.88 (+18.87) 11.17 (+10.66) 16.86 (+0.30)   15.42 (+9.68)
present     d, fixed, 100 or 25 uA    1.0280 6.80 (+7.50)   9.14 (+10.36)  4.03 (+3.80)   9.15 (+1.06)    7.19 (+6.06)
present     e, fitted gain held       0.9765 2.13 (+2.19)   4.50 (+2.16)   2.70 (-0.57)   3.26 (+2.17)    2.53 (+2.18)
body        a, I_B                    1.1605 18.97 (+20.10) 18.56 (+22.01) 14.13 (+12.96) 20.25 (+0.29)   18.78 (+11.28)
body        b, 1.25·I_B               1.2500 28.06 (+28.17) 30.35 (+32.38) 21.09 (+18.82) 49.81 (-10.41)  28.22 (+2.72)
body        c, unit's gm·U_T/I_D held 0.9945 2.88 (+3.25)   5.00 (+5.96)   1.45 (-0.95)   4.99 (+0.04)    2.55 (+1.42)
body        d, fixed, 100 or 25 uA    0.9700 1.38 (+0.72)   3.22 (+3.39)   3.25 (-2.62)   2.53 (-0.13)    1.31 (+0.20)
body        e, fitted gain held       1.0300 5.04 (+2.76)   7.09 (+2.75)   3.17 (+2.97)   7.05 (+2.88)    5.86 (+2.97)
narrow      a, I_B                    0.9655 5.19 (-5.22)   5.08 (-2.99)   12.77 (-11.66) 85.53 (-47.95)  85.52 (-49.79)
narrow      b, 1.25·I_B               0.9580 12.48 (-9.14)  13.69 (-7.61)  26.70 (-17.63) 106.23 (-46.73) 106.23 (-54.68)
narrow      c, unit's gm·U_T/I_D held 0.8000 36.35 (-26.38) 39.30 (-27.42) no I_sq        no I_sq         no I_sq
narrow      d, fixed, 100 or 25 uA    1.2500 22.94 (+22.61) 24.45 (+19.67) 20.73 (+19.01) 46.69 (-15.70)  23.61 (-0.08)
narrow      e, fitted gain held       1.0770 6.57 (+6.36)   6.85 (+7.47)   5.16 (+3.58)   6.89 (+1.77)    4.90 (+4.54)
wide        a, I_B                    0.9665 8.44 (+10.17)  9.73 (+10.38)  4.96 (+4.98)   11.41 (+1.14)   10.07 (+7.68)
wide        b, 1.25·I_B               1.0665 19.82 (+21.35) 20.37 (+24.71) 13.29 (+11.90) 24.82 (-0.71)   20.43 (+7.92)
wide        c, unit's gm·U_T/I_D held 0.8000 no I_sq        no I_sq        no I_sq        no I_sq         no I_sq
wide        d, fixed, 100 or 25 uA    0.8815 2.62 (+0.77)   4.53 (+3.84)   4.55 (-2.02)   3.84 (+2.13)    3.35 (+1.91)
wide        e, fitted gain held       1.0050 11.18 (+0.36)  12.51 (+0.36)  10.14 (+0.36)  15.90 (+0.45)   13.42 (+0.45)
body_narrow a, I_B                    1.2500 22.76 (+22.40) 22.95 (+23.71) 17.52 (+16.97) 79.99 (-32.40)  58.06 (-19.21)
body_narrow b, 1.25·I_B               1.2500 21.82 (+21.59) 22.46 (+23.59) 17.62 (+14.80) 109.06 (-39.36) 100.48 (-38.46)
body_narrow c, unit's gm·U_T/I_D held 0.8000 no I_sq        51.04 (-32.37) no I_sq        no I_sq         no I_sq
body_narrow d, fixed, 100 or 25 uA    1.2500 22.76 (+22.40) 22.46 (+23.59) 20.23 (+18.62) 23.61 (+0.22)   19.64 (+13.20)
body_narrow e, fitted gain held       1.0490 3.44 (+2.97)   4.36 (+4.66)   2.92 (-0.07)   4.33 (+0.76)    1.39 (+0.99)
body_wide   a, I_B                    0.9000 2.85 (+1.30)   4.61 (+1.51)   4.15 (-3.07)   4.41 (-0.38)    2.29 (+0.57)
body_wide   b, 1.25·I_B               0.9815 8.99 (+10.27)  10.85 (+13.26) 3.54 (+2.43)   10.81 (+0.09)   8.69 (+4.89)
body_wide   c, unit's gm·U_T/I_D held 0.8000 no I_sq        no I_sq        no I_sq        no I_sq         no I_sq
body_wide   d, fixed, 100 or 25 uA    0.8945 2.54 (+0.70)   4.28 (+3.56)   4.31 (-1.76)   3.63 (+2.49)    3.27 (+1.96)
body_wide   e, fitted gain held       1.0055 10.75 (+0.40)  12.09 (+0.40)  9.78 (+0.40)   12.39 (+0.49)   10.25 (+0.51)
=========== ========================= ====== ============== ============== ============== =============== =================

low range:

=========== ========================= ====== ============== ============== ============== =============== =================
Variant     Route                     Ratio  tt             ss_cold        ff_hot         ss_hot          ff_hot_low_supply
=========== ========================= ====== ============== ============== ============== =============== =================
present     a, I_B                    1.2500 28.61 (+29.66) 28.34 (+32.17) 22.76 (+20.86) 47.58 (-8.86)   28.27 (+15.96)
present     b, 1.25·I_B               1.2500 28.62 (+28.14) 31.56 (+33.34) 19.89 (+16.73) 98.02 (-36.09)  51.23 (-11.30)
present     c, unit's gm·U_T/I_D held 1.0310 6.74 (+7.31)   9.08 (+10.56)  3.00 (+2.32)   9.10 (+1.15)    6.68 (+4.90)
present     d, fixed, 100 or 25 uA    0.9705 1.38 (+1.09)   3.66 (+4.10)   2.90 (-2.69)   3.66 (-0.31)    1.41 (+0.41)
present     e, fitted gain held       0.9825 2.17 (+2.33)   4.49 (+2.28)   3.09 (-0.87)   2.90 (+2.32)    2.44 (+2.30)
body        a, I_B                    1.0755 10.09 (+10.88) 10.83 (+12.89) 5.06 (+3.96)   10.85 (+1.31)   9.16 (+6.15)
body        b, 1.25·I_B               1.2500 27.47 (+27.65) 30.17 (+31.96) 20.40 (+18.30) 45.34 (-6.56)   26.33 (+13.71)
body        c, unit's gm·U_T/I_D held 0.9770 1.43 (+0.90)   3.45 (+3.73)   3.42 (-3.42)   1.89 (-0.14)    1.83 (-0.58)
body        d, fixed, 100 or 25 uA    0.9775 1.44 (+0.93)   3.40 (+3.82)   3.43 (-2.71)   1.46 (+0.78)    1.21 (+0.29)
body        e, fitted gain held       1.0340 4.97 (+3.16)   6.42 (+3.14)   3.03 (+3.05)   6.46 (+3.36)    5.29 (+3.45)
narrow      a, I_B                    0.8000 21.90 (-21.90) 21.47 (-19.68) 27.19 (-27.11) 120.12 (-78.29) 106.10 (-66.45)
narrow      b, 1.25·I_B               0.8000 23.59 (-23.31) 21.26 (-20.70) 30.82 (-28.74) 138.51 (-80.16) 138.45 (-84.27)
narrow      c, unit's gm·U_T/I_D held 0.8000 38.26 (-27.59) 40.80 (-28.34) no I_sq        no I_sq         no I_sq
narrow      d, fixed, 100 or 25 uA    1.2500 22.88 (+22.01) 23.72 (+23.39) 19.96 (+17.84) 56.61 (-17.05)  20.54 (+6.83)
narrow      e, fitted gain held       1.0475 3.33 (+2.65)   4.76 (+4.56)   2.17 (-0.56)   2.71 (+0.37)    4.73 (+0.57)
wide        a, I_B                    0.9030 3.63 (+2.79)   5.54 (+3.11)   3.16 (-2.18)   5.53 (+0.09)    2.99 (+1.80)
wide        b, 1.25·I_B               1.0505 17.73 (+19.23) 18.56 (+22.65) 11.19 (+9.87)  18.55 (+1.67)   17.11 (+12.65)
wide        c, unit's gm·U_T/I_D held 0.8000 no I_sq        no I_sq        no I_sq        no I_sq         no I_sq
wide        d, fixed, 100 or 25 uA    0.8860 2.66 (+0.91)   4.60 (+4.11)   4.57 (-2.03)   3.69 (+2.60)    3.26 (+1.96)
wide        e, fitted gain held       1.0200 9.69 (+1.81)   11.11 (+1.81)  8.50 (+1.80)   15.32 (+1.72)   12.16 (+1.86)
body_narrow a, I_B                    1.2000 17.49 (+16.76) 18.07 (+18.22) 12.00 (+11.57) 101.20 (-44.84) 55.40 (-16.15)
body_narrow b, 1.25·I_B               0.8000 22.36 (-22.24) 21.16 (-20.32) 27.30 (-26.20) 140.80 (-84.24) 114.16 (-67.67)
body_narrow c, unit's gm·U_T/I_D held 0.8000 no I_sq        53.22 (-33.68) no I_sq        no I_sq         no I_sq
body_narrow d, fixed, 100 or 25 uA    1.1900 16.52 (+15.80) 17.91 (+18.03) 13.57 (+11.62) 17.93 (+2.50)   12.32 (+11.51)
body_narrow e, fitted gain held       1.0525 3.25 (+2.56)   4.75 (+4.63)   4.71 (-1.31)   1.68 (-0.14)    3.09 (+0.35)
body_wide   a, I_B                    0.9035 2.79 (+1.27)   4.58 (+1.56)   4.14 (-3.11)   2.49 (+0.81)    2.13 (+0.72)
body_wide   b, 1.25·I_B               0.9185 3.22 (+3.00)   5.69 (+5.95)   5.41 (-4.52)   5.72 (-1.87)    3.08 (-1.01)
body_wide   c, unit's gm·U_T/I_D held 0.8000 no I_sq        no I_sq        no I_sq        no I_sq         no I_sq
body_wide   d, fixed, 100 or 25 uA    0.8995 2.57 (+0.83)   4.37 (+3.83)   4.37 (-1.81)   3.53 (+2.54)    3.18 (+1.93)
body_wide   e, fitted gain held       1.0160 9.61 (+1.42)   11.05 (+1.42)  8.47 (+1.41)   11.05 (+1.49)   10.64 (+1.42)
=========== ========================= ====== ============== ============== ============== =============== =================

Gate branch in the high range over the grid, including k = ±2: the highest gate of a signal device (V), and vdd less that feed's vdsat less that gate (mV); and the least vds − vdsat of the loop devices and feeds (mV) with its device:

=========== ===== =================== ============= ============================== =======================
Variant     Route ss_hot gate, margin ss_hot least  ff_hot_low_supply gate, margin ff_hot_low_supply least
=========== ===== =================== ============= ============================== =======================
present     a     1.620, -248         -248 (xpg1a1) 1.580, -204                    -204 (xpg1a1)
present     b     1.620, -274         -274 (xpg1b1) 1.619, -269                    -269 (xpg1b1)
present     c     1.573, -177         -177 (xpg1a1) 1.514, -117                    -118 (xpg1b1)
present     d     1.536, -130         -130 (xpg1a1) 1.468, -59                     -60 (xpg1a1)
present     e     1.448, -27          -27 (xpg1a1)  1.412, 6                       5 (xpg1a1)
body        a     1.564, -191         -192 (xpg1b1) 1.507, -131                    -131 (xpg1a1)
body        b     1.608, -263         -263 (xpg1b1) 1.563, -213                    -214 (xpg1b1)
body        c     1.490, -92          -92 (xpg1a1)  1.427, -29                     -29 (xpg1a1)
body        d     1.446, -40          -40 (xpg1b1)  1.371, 38                      37 (xpg1a1)
body        e     1.499, -102         -103 (xpg1a1) 1.461, -73                     -73 (xpg1a1)
narrow      a     1.620, -248         -248 (xpg1a1) 1.620, -244                    -244 (xpg1a1)
narrow      b     1.620, -274         -274 (xpg1b1) 1.620, -271                    -270 (xpg1a1)
narrow      c     no I_sq                           no I_sq
narrow      d     1.620, -214         -214 (xpg1b1) 1.619, -211                    -211 (xpg1b1)
narrow      e     1.506, -68          -68 (xpg1b1)  1.432, 8                       8 (xpg1a1)
wide        a     1.510, -137         -138 (xpg1b1) 1.439, -63                     -64 (xpg1a1)
wide        b     1.552, -206         -206 (xpg1a1) 1.494, -145                    -145 (xpg1a1)
wide        c     no I_sq                           no I_sq
wide        d     1.404, 2            2 (xpg1b1)    1.321, 88                      87 (xpg1b1)
wide        e     1.527, -164         -164 (xpg1b1) 1.491, -144                    -145 (xpg1a1)
body_narrow a     1.620, -248         -248 (xpg1b1) 1.620, -244                    -244 (xpg1b1)
body_narrow b     1.620, -274         -274 (xpg1a1) 1.620, -270                    -270 (xpg1b1)
body_narrow c     no I_sq                           no I_sq
body_narrow d     1.617, -211         -211 (xpg1b1) 1.569, -161                    -161 (xpg1b1)
body_narrow e     1.434, 4            4 (xpg1b1)    1.447, -21                     -22 (xpg1b1)
body_wide   a     1.423, -51          -51 (xpg1a1)  1.348, 28                      27 (xpg1a1)
body_wide   b     1.468, -122         -123 (xpg1a1) 1.407, -57                     -58 (xpg1a1)
body_wide   c     no I_sq                           no I_sq
body_wide   d     1.319, 87           87 (xpg1a1)   1.240, 169                     168 (xpg1a1)
body_wide   e     1.476, -135         -136 (xpg1a1) 1.441, -115                    -116 (xpg1b1)
=========== ===== =================== ============= ============================== =======================

.. End of the tables written by benches/study/table.tcl.
