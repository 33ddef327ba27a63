Sum sources short of drain voltage at ss_cold
=============================================

The first sizing of the pfet cascode replica (XKC, 17 um at 20 uA, on a triode device XKP of 2.2 by 0.5 um) left the sum sources XQPA and XQPB 37 mV out of triode at ss_cold at I_X = ±200 uA, k = ±1, while the pickup cascodes kept 145 mV (``signoff sim signoff/atamul.toml headroom --corner ss_cold --schematic -j 1``, tree of commit ae19b3e with those two sizes).

Cause. The sum level sits only 0.49 V under vdd at ss_cold against 0.67 V at ss_hot, and the replica drop of 0.235 V there was too small for a source whose vdsat of 0.12 V at rest rises with the largest sum.

Change. The replica runs at 10 uA (XKC 8.5 um, XKP 0.8 um), which raises the drop by about 40 mV at ss_cold. That sizing then starved the z cascodes at ff_hot_low_supply, see the note on the z cascodes at 1.62 V and 85 C.
