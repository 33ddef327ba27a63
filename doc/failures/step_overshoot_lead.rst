Step overshoot at ss_cold with the wider pickups
================================================

With the sum sources at 180 um, the nfet units at 40 um and the lead capacitors XLEADA and XLEADB at 0.5 pF, the whole cell overshoots by 10.02 % at ss_cold on the step back to I_X = 0, against 10 % (``signoff sim signoff/atamul.toml step --corner ss_cold -j 1``, extracted leaves, commit 7107d62). The same run on the output mirror of commit 918ea73 reads 9.01 %.

Cause. The response peaks about 18 ns after the step, the slow ringing of the whole path, not the 250 MHz ringing of the pickup loop. On the schematic the overshoot reads 5.63 % with the old output mirror and 6.44 % with the new one (``signoff sim signoff/atamul.toml step --corner ss_cold --schematic -j 1``). In schematic runs a 5 pF capacitor on the pfet cascode line left it at 6.44 %, the nfet units at 20 um gave 6.04 %, and lead capacitors of 0.75 and 1.0 pF gave 5.81 and 5.43 %. The larger gate area on fa and fb and on da moves the pickup's pole against the zero of the lead capacitor.

Change. The lead capacitor trades overshoot at ss_cold against bandwidth at ss_hot, on the extracted leaves:

.. list-table::
   :header-rows: 1

   * - Lead capacitor
     - step, ss_cold
     - ac bandwidth, ss_hot
   * - 0.5 pF
     - 10.02 %
     - 39.17 MHz
   * - 0.6 pF
     - 9.62 %
     - 38.88 MHz
   * - 0.75 pF
     - 9.22 %
     - 38.63 MHz

The 0.75 pF row comes from the tree of commit ef08a02 with 19.2 um plates. The lead capacitors are 0.6 pF (commit ef08a02), which keeps the stability row. The bandwidth then reads 38.88 MHz at ss_hot and 60.10 MHz at tt, against 39.13 and 61.41 MHz with the output mirror of commit 918ea73 in the same runs (``signoff sim signoff/atamul.toml ac --corner CORNER -j 1``, extracted leaves). The nfet units cannot shrink, since they hold the headroom row at ss_cold, and a smaller unit also lowered the bandwidth (38.63 MHz at ss_hot on the schematic against 39.51 MHz).
