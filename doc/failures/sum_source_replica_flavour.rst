Sum source replica in pfet_01v8
===============================

The pfet cascode line was first built from replicas in the flavour of each device whose headroom it sets: a pfet_01v8 diode beside a pfet_01v8 device in triode under its gate, for the regular sum sources, and a pfet_01v8_lvt diode on top at the cascode density, for the lvt cascodes.

Cause. A device in triode under the gate of a diode keeps a drain voltage below the diode's overdrive. The sum sources need about twice their rest vdsat, so the diode must run at a high overdrive, and its gate then sits a regular threshold plus that overdrive under vdd. At 1.62 V and 0 C that leaves too little for the nfet sink that carries the diode current. A Sooch pair with its bottom device in pfet_01v8 under the gate of the lvt diode does not work either, because the lvt gate-source voltage is below the regular threshold (0.61 to 0.70 V against about 1.1 V at ss, 0 C), and cascodes in pfet_01v8 would put the cascode line a regular threshold lower, near vss at ss_cold.

Figure. With a pfet_01v8 diode of 1 by 0.5 um at 20 uA, a pfet_01v8 triode device of 0.7 by 0.5 um under its gate and the lvt diode XKC on top, the diode's gate sits 0.16 V above vss at ss_cold, which leaves its sink XNG 3 mV, and the triode drop of 0.23 V leaves the sum sources 38 mV (``signoff sim signoff/atamul.toml headroom --corner ss_cold --schematic -j 1``, commit 7107d62 with those three devices in place of XKP). A larger drop needs a larger overdrive in the diode and puts its gate lower still.

Change. The replica pair is in pfet_01v8_lvt, the flavour of the cascodes (XKC on the triode device XKP), and its drop sets the drains of the sum sources. The lvt overdrive tracks the regular vdsat within the margins of the headroom run over the five corners, and it grows faster with temperature, which is why XKP is sized for ss_cold against ff_hot_low_supply.
