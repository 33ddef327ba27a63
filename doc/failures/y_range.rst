Y range of the conveyor at ss_cold
==================================

The project's row y_range holds the conveyor alone, at I_X = 0, to 50 mV of vds − vdsat in its output stage, input follower, level diode, their bias devices and both pickups over y = vcm ± 0.2 V. The y sweep (``signoff sim signoff/atamul.toml review_conveyor_ysweep --corner CORNER --schematic``, commit 83ea13c) reads 10 mV at tt, −17 mV at ss_cold and 13 mV at ff_hot.

Cause
-----

At ss_cold four devices run short, two at each end of the range.

.. list-table::
   :header-rows: 1

   * - y − vcm
     - device
     - vds
     - vdsat
     - vds − vdsat
   * - +0.2 V
     - output nfet (xout_n)
     - 35 mV
     - 52 mV
     - −17 mV
   * - +0.2 V
     - pfet bias source of yup (xbias_up)
     - 104 mV
     - 94 mV
     - 10 mV
   * - −0.2 V
     - bias sink of the level diodes (xbias_down)
     - 65 mV
     - 73 mV
     - −7 mV
   * - −0.2 V
     - bias sink of the input follower (xbias_follower)
     - 103 mV
     - 73 mV
     - 30 mV

At +0.2 V, X sits at 0.99 V and vdd at 1.62 V. The top pickup's flipped follower holds top_sense 0.60 V under vdd, which leaves the output nfet 35 mV. The pickup cascode between top_sense and the pickup device takes the rest, and the two share 98 mV of margin at I_X = 0 (−17 mV and +115 mV), so no level of top_sense gives both 50 mV. The pickup device above them needs its 0.40 V for full-scale current, with 64 mV of margin at I_X = −200 uA in the headroom run. The bias source of yup sits at the floor of its vdsat, because yup is one nfet gate-source drop above X.

At −0.2 V, the node ydown sits 65 mV above vss. It is yreplica (0.63 V) less the 0.57 V source-gate drop of the lvt pfet level diode at ss_cold. The two nfet bias sinks run in moderate inversion, where vdsat does not fall much below 73 mV.

At ff_hot the limit is the bottom pickup's follower, at 13 mV at every point of the sweep, so it does not depend on y.

Attempt
-------

The follower level diode of the pickups (xdiode_pfollower) was widened from W = 1 to 1.5 at L = 3 (commit 5007d33), which raises top_sense by 79 mV at tt, to 0.57 V under vdd. Every run below is a ``signoff sim signoff/atamul.toml BENCH --corner CORNER``, with the output mirror from its extracted layout, and the y sweep with ``--schematic``. The first cut's figures are from the same runs at commit 83ea13c.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - first cut
     - wider diode
   * - y_margin_mv
     - tt
     - 10.2
     - 44.7
   * - y_margin_mv
     - ss_cold
     - −16.7
     - −7.4
   * - y_margin_mv
     - ff_hot
     - 12.5
     - 13.6
   * - bw_mhz
     - tt
     - 64.6
     - 65.7
   * - bw_mhz
     - ss_cold
     - 55.8
     - 56.7
   * - gain (two halves)
     - tt
     - 0.9612, 0.9635
     - 0.9634, 0.9644
   * - gain (two halves)
     - ss_cold
     - 0.9525, 0.9528
     - 0.9536, 0.9546
   * - overshoot_pct
     - tt
     - 5.43
     - 6.03
   * - overshoot_pct
     - ss_cold
     - 6.74
     - 7.30
   * - thd_pct
     - tt
     - 1.04
     - 1.03
   * - thd_pct
     - ss_cold
     - 1.73
     - 1.72
   * - err_pct (product)
     - tt
     - 1.65
     - 1.70
   * - least pickup cascode margin at ±200 uA, headroom run
     - ss_cold
     - 74 mV
     - 8 mV

No row of the specification was lost, and y_range was still missed at every corner. At ss_cold the limit moved to the bias sink of the level diodes at −0.2 V. The pickup cascodes of both conveyors lost the same 66 mV at full scale (xtop_cascode at +200 uA, xfold_cascode at −200 uA), far below the 50 mV that the design review asks of every device. The diode was restored (commit f82b81b).

A fix needs room at both ends. At the top the pickup device must need less voltage at full scale, for example a wider pickup and copies with their poles computed again against the bandwidth row, before top_sense can rise. At the bottom the level diodes' and the input follower's sinks need about 60 mV more, which weaker inversion alone does not give.

Second attempt
--------------

The pickup levels were reset for the hot corners (note on conveyor headroom at 1.62 V and 85 C): cascode lines from a diode at the cascode's full-scale density over a triode device, smaller follower diodes, wider followers and a larger standing current in each pickup. The y sweep then reads as below (``signoff sim signoff/atamul.toml review_conveyor_ysweep --corner CORNER --schematic``, commit a402d43; the earlier figures are those of the first cut above and of the pending list at commit 31a7085).

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
     - limiting device
   * - tt
     - 10 mV
     - 64.2 mV
     - xbottom_cascode, −0.2 V
   * - ss_cold
     - −17 mV
     - −7.4 mV
     - xbias_down, −0.2 V
   * - ff_hot
     - 13 mV
     - 60.8 mV
     - xbottom_cascode, −0.2 V
   * - ss_hot
     - −74 mV
     - 3.1 mV
     - xout_n, +0.2 V
   * - ff_hot_low_supply
     - no figure
     - 2.9 mV
     - xout_n, +0.2 V

The pickups no longer limit the sweep at tt and ff_hot, and X follows y at every corner. The row is still missed at three corners. At ss_cold the bias sink of the level diodes (xbias_down) and the pfet source of yup (xbias_up, 10 mV at +0.2 V) run out of room as before, and neither is set by a pickup. At the two hot corners top_sense sits 0.52 to 0.56 V under vdd, which leaves the output nfets 3 mV at y = vcm + 0.2 V. Raising top_sense further takes the same millivolts from the top pickup cascode at I_X = +200 uA, which has 46 to 50 mV at those corners in the headroom bench, so the row cannot be met at 1.62 V while the pickup cascode keeps its full-scale current.
