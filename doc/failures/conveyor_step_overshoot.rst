Step overshoot of the wide top pickup
=====================================

With the pickup levels of the note on conveyor headroom at 1.62 V and 85 C, and the pickup cascodes widened to 216 um (top and fold) with copy cascodes of 192 um, the step bench read an overshoot of 14.8 % at tt and 16.9 % at ss_cold against the specification's 10 % (commit 9f3da82, ``signoff sim signoff/atamul.toml step --corner tt,ss_cold --schematic``). Commit 918ea73 reads 4.2 % and 5.6 % on the same runs, and the uncommitted cut with the wider pickups read 10.8 % at ss_cold.

Cause. The pickup cascodes run in weak inversion, where their transconductance is set by the current alone, so a wider cascode only adds capacitance at the pickup drain and lowers the second pole of the top pickup's loop. The review deck of the conveyor dynamics (benches/review/atamul_conveyor_dynamics.sp, run outside signoff at ss_cold with the bias current of that corner) shows the top copy overshoot rising from 18.7 % to 27.7 % on the rising step and from 26.5 % to 41.0 % on the falling step, while the bottom copies stay under 1 %. Four times the top gate load alone brought the top copy to 24.7 % and 36.5 %, and a 0.2 um cascode, which lowers the gate capacitance, cost 50 to 80 mV of cascode headroom at the hot corners.

Change. The pickup cascodes are 144 um again (copies 128 um, the cascode line's diode 1.66 um) and the top gate load (xdamping_top) is 72 um by 1.5 um, about 800 fF. The step bench then reads 7.9 % at tt, 9.1 % at ss_cold, 3.0 % at ff_hot, 2.7 % at ss_hot and 4.4 % at ff_hot_low_supply (commit a402d43, same command at the five corners). The gate load costs bandwidth: the ac bench reads 43.6 MHz at ss_hot against 51.7 MHz at commit 9f3da82 and 39.5 MHz at commit 918ea73 (``signoff sim signoff/atamul.toml ac --corner ss_hot --schematic``), so the bandwidth row is still missed there.
