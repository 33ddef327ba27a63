Second state of the squarer level loop
======================================

In copies of commit 23f24bd whose squarer lead capacitors were 25 or 26 um square instead of 22.2 um, the whole cell settled at ss_cold with the squarers' held nodes L and S near 0.67 V instead of 0.35 V, and their gate nodes near 1.42 V instead of 1.05 V. The X-to-Z gain at 100 kHz read 1.128 against 1.074, and the step and ac benches gave figures of another circuit (note on the step overshoot after the changes for the hot corners). In the 25 um copy the state held for 20 us of transient from both the benches' operating point and a start from zero volts (ngspice on the ac bench's deck of each copy, with ``tran 10n 20u`` and with ``uic``), so it is a second stable state of the circuit, not a solver's artefact.

Cause. In that state the level follower xnfl has its source L at 0.67 V and its gate at the level diode's 0.93 V, so it is nearly off, and L and the follower's drain fa sit together at about 0.67 V. The shunt then sinks the conveyor's current at L with its gate at fa, and the loop that should hold L at the overdrive of the level diode has no gain. A lead capacitor only changes which state the start-up reaches, so the state must be reachable from the signed-off layout as well.

Fix. None yet. The benches of commit 23f24bd land in the intended state at every corner (L within 0.35 to 0.49 V, headroom document). The case stands on the pending list until the loop has a single operating point, for example by a start-up path that pulls fa low while L is high, which needs a review of the squarer pair.
