Output mirror gain with plain cascode levels
============================================

With both cascode lines set by replicas instead of level loops, the output mirror's gain error reads 0.67 % (tt), 0.90 % (ss_cold), 0.57 % (ff_hot), 0.34 % (ss_hot) and 0.19 % (ff_hot_low_supply) on the extracted layout, against 0.2 % (``signoff run signoff/atamul_outmirror.toml``, commit 7107d62). The committed circuit before it read 0.94 to 1.00 % at the first four corners and 0.41 % at ff_hot_low_supply.

Cause. The pfet sum sources and their copies share one cascode gate, so their drains differ by what their cascodes pass on from their own drains. The pickup cascodes end at the sum nodes, 0.5 to 0.75 V under vdd, while the copy cascodes end at da (about one nfet gate-source voltage) and at z (vcm). At rest the drains of XQA and XQB1 sit 19 and 14 mV further from vdd than that of XQPA at tt, and 15 and 13 mV at ss_cold, while the nfet units see the drain voltage of XND within 1 mV (``signoff sim signoff/atamul.toml headroom --corner tt --schematic -j 1``, commit 7107d62). The regular pfet sources are 0.5 um long and run close to the edge of saturation at the bench's largest sum of 3.5·I_B, so those millivolts become current in both copies. The bench's gain is the mean of the two paths, so the two errors add.

The error follows the sources' drain voltage. With the triode replica XKP at 0.8 um instead of 0.92 um, which gives the sources about 20 mV more, the same run reads 0.55, 0.60, 0.53, 0.26 and 0.17 % (commit f92cf14), but the z cascodes then miss the headroom row at ff_hot_low_supply.

Change tried. None beyond the replicas. Longer cascodes or longer sources would cut the term, but either needs about four times the area of its row for the same vdsat, which the bandwidth row cannot spare at ss_hot (38.9 MHz on the extracted leaves, see the note on the step overshoot at ss_cold). A width trim of the copy cascodes would be a fixed ratio against an error that moves from 0.19 to 0.90 % over the corners.
