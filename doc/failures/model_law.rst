The model's squarer law at k = ±2
=================================

The first cut of the real-number model took each squarer's law as a polynomial up to the fourth power of its input, p(v) = L1·v + v² + L3·v³ + L4·v⁴, with L4 fitted to the squarer bench's secant gains at I_X = FS/2 and FS for k = 0.5, 1 and 2. At tt it followed the whole cell within 0.5 % of full scale for \|k\| ≤ 1, but at k = ±2 it was 4.3 % off at I_X = ±175 uA, the outermost points of the product grid within \|I_X\| + \|I_G\| ≤ 4·I(ibo), and 7 % at full scale (a development run of the model bench at tt, on the circuits of commit 46971ec, which this note records).

Cause. The squarer pair compresses faster than a fourth-power term near 4·I_B, and no secant of the squarer bench reached there: at k = 2 its full-scale secant lies beyond 4·I(ibo) and is left out, so the fit saw inputs up to 3.1·I_B only. The compression came from the pair alone: the cell's secant at k = 2 and 0.875·FS, 0.975, is the pair's, 0.973, times the mirror and conveyor gains.

Fix. The squarer bench adds a secant at ±0.875·FS, which at k = 2 reaches 3.67·I_B, and the law has a sixth-power term, fitted with the others by least squares over eight secants. The model bench then read 0.65 % at tt, 0.95 % at ss_cold and 1.05 % at ff_hot (``signoff sim signoff/atamul.toml model --corner CORNER`` at commit 67c162e, the first commit of the model, with the circuits of commit 46971ec).

The same bench first ran the squarer pair as DC sweeps, which fell back to gmin or source stepping at most points and took 315 s at tt; it is now a transient staircase of 20 s with the same figures to four digits (``signoff sim signoff/atamul.toml budget_squarers --corner tt`` on the circuits of commit 46971ec; the 315 s run had six other benches beside it on the eight cores, the 20 s run ran alone). Its first staircase lost its last level: ngspice's interpolated output of a 1 to 5 us run held four points, not five, and the index past the end read 0 with only a warning. The staircases now run one level past the last point they read, and the model bench fails on that warning.
