Headroom exemptions lost in the extracted leaf
==============================================

The first whole-cell run with the output mirror's new cascode replicas read the headroom row at −179 mV (tt) to −255 mV (ff_hot) on the extracted core, while the same bench on the schematic read 37 to 62 mV (``signoff run signoff/atamul.toml`` at commit 23f24bd against ``make review-headroom``). The least device was x244, drain kp, gate vcp, source vdd: the triode replica xkp, which is out of saturation on purpose.

Cause. The exemption list named xkp and xkb by instance name, and the extracted leaf numbers its devices instead.

Fix. A rule `nets DRAIN GATE SOURCE` exempts a device by its nets, with drain and source in either order, and the list names the two replicas that way as well as by name. Two measurement tests cover the rule. Measured again on the operating points of that run, the row reads 43.5 / 37.4 / 62.0 / 43.7 / 49.0 mV at tt, ss_cold, ff_hot, ss_hot and ff_hot_low_supply, the figures that the next full run (commit 6b4361f) printed.
