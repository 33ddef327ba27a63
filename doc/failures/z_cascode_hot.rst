Z cascodes short of drain voltage at 1.62 V and 85 C
====================================================

With the pfet triode replica at 0.8 by 0.5 um, the z cascodes XQCB1 and XQCB2 kept only 30.7 mV at ff_hot_low_supply at I_X = +200 uA, k = −1, where z rises above vcm (``signoff sim signoff/atamul.toml headroom --corner ff_hot_low_supply --schematic -j 1``, commit f92cf14). The sum sources had 204 mV there.

Cause. The lvt replica's drop grows faster with temperature than the vdsat of the regular sum sources, 0.26 V at ss_cold against 0.39 V at ff_hot_low_supply with the final sizes, while the sum sources' rest vdsat goes from 0.12 to 0.16 V. The z cascodes' drains sit at z, so every millivolt given to the sources at the hot corners is taken from them.

Change. XKP was widened to 0.88 um, which left 48.2 mV at the same point (same command, tree of commit f92cf14 with that width), and then to 0.92 um, which gives 56.6 mV there and 60.0 mV for the sum sources at ss_cold (commit 7107d62). The wider XKP costs gain accuracy, since the sum sources run closer to the edge of saturation at the largest sums (see the note on the output mirror gain with plain cascode levels).
