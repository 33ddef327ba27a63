Step overshoot after the changes for the hot corners
====================================================

Each leaf's changes for 1.62 V and 85 C were checked on the step bench with the other leaves of commit 918ea73, where the overshoot stayed under 10 %. Together they overshoot at every corner: 8.68 and 11.16 % at tt, 11.46 and 16.03 % at ss_cold, 10.10 and 10.68 % at ff_hot, 12.90 and 12.67 % at ss_hot and 11.91 and 12.30 % at ff_hot_low_supply, against the stability row's 10 % (``signoff run signoff/atamul.toml`` at commit 23f24bd, extracted core). The first figure of each pair is the step up, the second the step back.

Cause. The response peaks about 18 ns after the step and rings near 25 MHz, the slow pair of poles of the whole path, not one leaf's local loop. Each leaf's change adds to it. With one leaf put back to commit 918ea73 at a time, the overshoot at ss_cold reads 12.63 % (conveyor back), 15.38 % (output mirror back) and 12.98 % (squarer pair back), and at tt 7.64, 10.47 and 12.23 %.

Attempts. Every figure is ``signoff sim signoff/atamul.toml step --corner ss_cold -j 1`` and, where given, the ac bench at ss_cold, on a copy of commit 23f24bd with the change, extracted leaves.

.. list-table::
   :header-rows: 1

   * - Change
     - step, ss_cold
     - ac bandwidth, ss_cold
   * - none (commit 23f24bd)
     - 11.46 / 16.03 %
     - 52.0 MHz
   * - conveyor top gate load twice as large (xdamping_top 144 um, about 1.6 pF)
     - 8.33 / 12.23 %
     - not run
   * - the same, and the output mirror's lead capacitors at 0.75 pF
     - 8.03 / 11.89 %
     - not run
   * - conveyor fold and bottom gate loads twice as large
     - 10.67 / 15.34 %
     - not run
   * - top gate load three times as large, fold and bottom loads twice, lead capacitors 0.75 pF
     - 4.74 / 7.71 %
     - 42.6 MHz
   * - the same with the top gate load four times as large
     - 2.17 / 4.22 %
     - 38.2 MHz
   * - squarer lead capacitors of 18 by 18 um (0.65 pF)
     - 13.29 / 21.92 %
     - 61.4 MHz
   * - squarer lead capacitors of 24 by 24 um (1.15 pF)
     - 13.35 / 21.97 %
     - 61.6 MHz

Squarer lead plates of 25 and 26 um read 4.89 / 7.33 % and 50.3 MHz, but in those copies the squarer pair had settled in its second state (note on the second state of the squarer level loop), so those figures do not stand for the cell.

Result. Damping the conveyor's pickups holds the step but takes the bandwidth row below 50 MHz at ss_cold, and the squarers' lead capacitors move the bandwidth without helping the step. No change was committed. The stability row stays on the pending list at 16.03 % (ss_cold), with the bandwidth row met at every corner (52.0 MHz at ss_cold).
