Conveyor headroom at 1.62 V and 85 C
====================================

The headroom row asks every saturated device of the cell for 50 mV of vds − vdsat at rest and at (I_X, k) = (±200 uA, ±1). At commit 918ea73 the conveyors' flipped followers, output nfets and bias feeds left saturation at the hot corners, and the least conveyor margin read −138 mV at ss_hot and −97 mV at ff_hot and ff_hot_low_supply, all at the bottom follower. The levels of the pickups are now set by devices that follow the pickups, and the least conveyor margin is 37 to 62 mV, still short of 50 mV at four corners.

Cause
-----

Each pickup level came from a long, narrow diode in strong inversion (xdiode_pcascode W = 1, L = 4 and xdiode_nfollower W = 0.5, L = 7.4, for example), fed by one bias unit. The unit current goes as T/R and the mobility falls with temperature, so the overdrive of these diodes grows by 25 to 40 % from tt to ss_hot, while the thresholds of the pickups that they bias fall. At ss_hot the pcascode line sat 83 mV above vss (xfeed_pcascode −22 mV), top_sense sat 0.71 V under vdd, which left the output nfets no drain voltage once X rose above vcm, and bottom_sense sat 0.56 V above vss while bottom_gate was 0.57 V, which put the bottom follower in triode.

Change
------

.. list-table::
   :header-rows: 1

   * - device
     - change
     - reason
   * - xdiode_pcascode, xdiode_ncascode
     - a diode at the pickup cascode's full-scale density over a triode device (xtriode_pcascode, xtriode_ncascode)
     - the cascode lines follow the cascodes' own gate-source voltage, as the sink cascode line of the bias block does
   * - xdiode_pfollower
     - W = 0.5, L = 0.75 (was 1, 3)
     - less overdrive, and short like the followers so that it moves with them between ss and ff
   * - xdiode_nfollower
     - W = 0.565, L = 4 (was 0.5, 7.4)
     - less overdrive
   * - xtop_follower, xfold_follower, xbottom_follower
     - W = 96 (was 32)
     - lower vdsat
   * - xbottom_cascode, xcopy_cascode
     - W = 192 and 171.2 (was 96 and 85.6)
     - lower vdsat and a smaller gate-source swing
   * - xreturn_top
     - 2 units (was 4)
     - the top standing current rises to 12.5 uA, which narrows the top cascode's gate-source swing
   * - xbias_bottom
     - 8 units (was 6)
     - the bottom standing current rises to 20 uA, which lifts the low end of bottom_gate
   * - xreturn_fold, xreturn_fold_cascode
     - 10 units plus 3.5 %, cascode W = 12
     - takes the bottom standing current back to the top one, 10 nA apart at tt

Figure
------

Least conveyor margin over the five points of the headroom bench, schematic leaves (``signoff sim signoff/atamul.toml headroom --corner CORNER --schematic``). The middle column is the uncommitted cut that this change started from, with wider pickups and cascodes and the bottom return removed.

.. list-table::
   :header-rows: 1

   * - corner
     - commit 918ea73
     - earlier cut
     - commit a402d43
     - device at a402d43
   * - tt
     - 61.9 mV
     - 45.5 mV
     - 43.5 mV
     - xbottom_cascode at −200 uA
   * - ss_cold
     - 48.8 mV
     - 46.3 mV
     - 37.4 mV
     - xtop at −200 uA
   * - ff_hot
     - −96.5 mV
     - −98.6 mV
     - 62.0 mV
     - xbottom_cascode at −200 uA
   * - ss_hot
     - −138.4 mV
     - −136.7 mV
     - 43.7 mV
     - xbottom_follower at −200 uA
   * - ff_hot_low_supply
     - −97.1 mV
     - −107.2 mV
     - 49.0 mV
     - xout_n at +200 uA

The hot corners gain 100 to 180 mV and tt and ss_cold lose 11 to 18 mV, because the levels are now set for all five corners at once.

The remaining shortfall is one of tracking, not of room. At each corner the pickup stack has 100 to 260 mV of margin to share, but a diode in strong inversion moves its level up with temperature, a triode device does the same, and the thresholds that the levels must follow move down. The best single sizes leave the top cascode line about 25 mV high at ss_cold against the hot corners, and the bottom follower line about 40 mV low at ss_cold and tt against ss_hot. A level that holds 50 mV at all five corners needs an offset that does not grow with T/R, which the unit currents of the bias block cannot give.
