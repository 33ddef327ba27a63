Feedthrough over mismatch
=========================

The first 30-sample run of the feedthrough bench at tt (signoff run, commit 7d5c90c) read 2.56 ± 1.25 % of full scale in the high range and 5.46 ± 3.22 % in the low range, 15.0 % for mean plus three sigma against the specification's 3 %. Without mismatch the figure was 0.05 %.

Cause. The terms were separated sample by sample, with probe decks on a copy of that commit, from the currents of every copy, pickup, squarer loop device, shunt, bias unit and output mirror device. The largest were input offsets that do not depend on the input and are fixed in microamperes: the mismatch of the G conveyor's top and bottom copy chains at its quiescent current (1.85 uA at 1σ), the mismatch of the squarer shunts, which sink 280 to 390 uA (about 2 uA at 1σ in the low range), and the X copies' residues. The budget in Atamul architecture, section Budgets, had no shunt term and scaled the copy residues with full scale, although the conveyor biases do not switch with range. In the high range the ratio of the A and B bias currents (1.8 % at 1σ, from the isqa and isqb sinks, the two pfet_01v8_lvt diodes and their units) set most of the squarer coefficient mismatch.

Fix, in part. The squarer bias moved to pfet_01v8, and half of each loop bias group is fed from the other squarer's diode, so the sinks and diodes move both squarers alike (bias ratio 0.3 % at 1σ). The loop units are 10/2 um and the shunts 340/1.4 um, twice the area at the same W/L, and the conveyor's pickups and copies have twice the area too. The ibo copy was trimmed again for the new gain. The run now reads 1.72 ± 0.91 % (high) and 3.99 ± 2.17 % (low), 10.5 % for mean plus three sigma, and the bandwidth at ss_cold fell to 58 MHz (signoff run, commit 282596c; the feedthrough figures are the same at da15643). Sizing has no room left. The row needs the conveyor bias switched with range, a G conveyor sized for matching alone (it carries only DC, so its copies cost no bandwidth), and less current, or less mismatch, in the squarer shunts.

Second round. The conveyor biases were switched with range, the squarer shunts split into four range-switched units, and the held squarer node raised (commit 3326d21). Over 30 samples at tt (`signoff sim signoff/atamul.toml feedthrough --corner tt --samples 30`):

.. list-table::
   :header-rows: 1

   * - Variant
     - 1σ, high range
     - 1σ, low range
     - mean plus three sigma
   * - conveyor biases quartered in the low range
     - 0.76 %
     - 1.63 %
     - 8.33 % (high), 8.60 % (low)
   * - X conveyor fixed, G conveyor quartered
     - 0.76 %
     - 1.78 %
     - 8.90 %, 9.21 %
   * - G conveyor fixed, X conveyor quartered
     - 0.76 %
     - 2.08 %
     - 11.0 %, 11.2 %
   * - both halved in the low range (kept)
     - 0.76 %
     - 1.77 %
     - 9.02 %, 9.38 %
   * - both halved, shunt units not switched
     - 1.04 %
     - 2.15 %
     - 9.77 %, 9.96 %

Quartering both conveyor biases gave the lowest figure, but left the G conveyor's top and bottom copies 2 % apart in gain between positive and negative I_G (conveyor alone, ic of 5 uA against 20 uA), and the product error at tt rose to 2.35 %, over the 2 % row. Halving keeps the copies within 0.15 % and the product at tt at 1.65 %. The shunt units were tried unswitched, which keeps their whole area in the low range (design review, D1 and R18); the run reads worse, though the scatter of 30 samples is about a quarter of σ, so the two are not told apart. The row stays unmet, at 9.0 % against 3 %, and the low range remains the binding case. The remaining terms are the ones the first round found: the shunt pair's mismatch at about 2.25·I_B and the conveyors' copy residues. Meeting the 0.75 % target at 1σ needs shunts of about 1600 um² per unit, whose pole at the follower's gate node falls to about 45 MHz (design review, D1).

Attempts, in order, each with the figure it gave (mean plus three sigma of 30 samples at tt, both ranges):

1. Squarer bias on pfet_01v8, cross-fed between A and B; loop units, shunts, conveyor pickups and copies of twice the area (commit 282596c): 15.0 % to 10.5 %.
2. Conveyor biases switched with range, halved in the low range after the quartered variants of the table above (commit 3326d21): 9.77 % and 9.96 % with the shunts still fixed.
3. Squarer shunts split into four range-switched units (commit 3326d21): 9.02 % (high) and 9.38 % (low) as schematics, and 10.65 % and 10.83 % with the squarer pair and the output mirror drawn and extracted (signoff run, commit 7e7a856).

The row stays on the pending list with these records.
