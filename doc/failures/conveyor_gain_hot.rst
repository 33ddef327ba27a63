Y-to-X gain at ss_hot
=====================

The voltage gain row asks 0.95 to 1.00 of each half of y = vcm ± 0.1 V. After the pickup levels were reset (note on conveyor headroom at 1.62 V and 85 C) the halves read 0.954 (below vcm) and 0.946 (above vcm) at ss_hot, and 0.952 and 0.960 at ff_hot_low_supply, against 0.927 and 0.695, and 0.903 and 0.546, at commit 918ea73 (``signoff sim signoff/atamul.toml vgain --corner ss_hot,ff_hot_low_supply --schematic``, commit a402d43 against 918ea73). The other three corners read 0.954 to 0.969.

Cause. Operating points of the headroom bench's deck at y = vcm and vcm ± 0.1 V, run outside signoff at ss_hot, put the loss in two places. The input follower and its level diodes carry y to yup with a gain of 0.977 (0.985 at tt), and the output stage loses another 2.7 % above vcm (2.0 % at tt), because the output devices' drain voltages are held by the pickups while X moves, and at 85 C their output conductance is higher. Raising top_sense by 16 mV moved the upper half only from 0.946 to 0.948, so the output nfets' saturation margin is not the cause.

Attempt. The output nfets and xlevel_up were lengthened from 0.6 to 0.8 um at the same W/L. The upper half rose to 0.950 and the lower half to 0.956 at ss_hot in the same operating points, while the X-to-copy bandwidth of the conveyor alone at ss_hot fell from 99 to 86 MHz (review deck of the conveyor dynamics). The change was withdrawn, because it leaves no margin on the row and costs the bandwidth row at ss_hot, which is already missed.
