Atamul datasheet
================

Atamul is a four-quadrant current-mode cell for an analog array tile in SKY130. It conveys V_Y to the low-impedance port X, accepts I_G at a second low-impedance port G and delivers I_Z = I_X·I_G/I_B at the high-impedance port Z. With I_G programmed as k·I(ibo), one cell serves as a multiplier, a squarer (x and g driven together) or a second-generation current conveyor of programmable gain k from −2 to 2.

Sources of the figures
----------------------

Every figure names the run that made it and is marked by its source:

- *extracted*: the whole cell in the benches' fixture, with the squarer pair and the output mirror extracted from their layouts (capacitance only) and the bias block and the two conveyors as schematics with junction areas and estimated wire loads. signoff calls such a run "on the schematic", because part of the cell is a schematic. Block benches marked extracted hold the drawn leaf extracted and the others as schematics.
- *schematic*: every leaf as a schematic.
- *model*: the real-number model, model/atamul.sv, with the parameters that the model bench derived at the corner named.
- *published*: a figure of another design, as its authors give it.

The corners are those of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), ss_hot (ss, 1.62 V, 85 C, resistors low and capacitors high) and ff_hot_low_supply (ff, 1.62 V, 85 C, resistors and capacitors low).

Design
------

The product is made by two MOS translinear squarers of nfet_01v8_lvt devices. Each squarer's sum carries 2·I_B + u²/(8·I_B) for an input u, and the X and G conveyors feed squarer A with I_X + I_G and squarer B with I_X − I_G, so the sums differ by γ·I_X·I_G/(2·I_B). A 2:1 output mirror restores the product at Z. The squarers' gain γ is about 1.04 at tt; the bias block sinks I(ibo), a copy of I_B/γ, which the array reads to program I_G = k·I(ibo), so k = 1 is unity gain. The range pin switches I_B and the loop devices of the squarers together, by four, so the current density and the shape of the squarer law stay the same in both ranges. The README gives the block diagram and the leaves.

Pins
----

The pin order is that of the subcircuit atamul and of the symbol xschem/atamul.sym. The ranges are those that the benches cover.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     -
   * - vss
     - ground
     - 0 V
     - substrate
   * - y
     - analog in
     - vcm ± 0.1 V
     - high-impedance voltage input
   * - x
     - analog in/out
     - V_X = V_Y
     - low-impedance current port, I_X within the full scale
   * - g
     - analog in
     - V_G = vcm
     - low-impedance current input, I_G = k·I(ibo) with \|k\| ≤ 2
   * - z
     - analog out
     - vcm ± 0.2 V. I_Z moves with the level through R_Z, and at full scale by more than R_Z alone predicts: up to 2.02 % of full scale at ss_cold (text under the port table).
     - high-impedance output, I_Z = I_X·I_G/I_B
   * - vcm
     - analog in
     - vdd/2
     - tile signal ground, gate load only
   * - ibo
     - analog out
     - 0.4 V to vdd − 0.1 V
     - sinks I(ibo) = I_B/γ for the array's I_G
   * - range
     - digital in
     - CMOS
     - 1 selects I_B = 100 uA, 0 selects 25 uA
   * - en
     - digital in
     - CMOS
     - 1 enables, 0 turns every current off

Port matrix
-----------

Every port current is positive into the cell. Within \|I_X\| + \|I_G\| ≤ 4·I_B:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Relation
   * - I_Y
     - 0
   * - V_X
     - V_Y + R_X·I_X
   * - V_G
     - vcm + R_G·I_G
   * - I_Z
     - I_X·I_G/I(ibo) = k·I_X, with a pole near the X-to-Z bandwidth and the output conductance 1/R_Z against vcm
   * - I(ibo)
     - I_B/γ

.. list-table::
   :header-rows: 1

   * - Quantity
     - range = 1 (high)
     - range = 0 (low)
   * - I_B, nominal
     - 100 uA
     - 25 uA
   * - full scale of I_X and I_Z
     - ±200 uA
     - ±50 uA
   * - I_G, and k = I_G/I(ibo)
     - ±2·I(ibo), k from −2 to 2
     - ±2·I(ibo), k from −2 to 2
   * - input range
     - \|I_X\| + \|I_G\| ≤ 4·I_B
     - \|I_X\| + \|I_G\| ≤ 4·I_B

Full scale is an absolute current at every corner, while I_B follows the beta multiplier. At k = ±2 and full scale, \|I_X\| + \|I_G\| reaches 3.92·I_B at tt; the benches judge only the points within 4·I(ibo).

Bias and port impedances at each corner
---------------------------------------

From the model bench (extracted): I_B and I(ibo) from its bias block bench, R_X, R_G and the bandwidths from its port bench on the whole cell at I_X = 0 and k = 1, and R_Z from its output mirror bench as 1 over the output conductance at z. R_X and R_G are the real part of V over I at 100 kHz. The bandwidths are the −3 dB points of the X-to-Z current gain, which is the model's pole, and of the Y-to-X voltage gain through the fixture's 1 kOhm source with x returned through the previous tile's network.

.. The table below is written by doc/datasheet_tables.py from the model bench runs.

From `signoff run signoff/atamul.toml` at commit 6b4361f for tt and `signoff sim signoff/atamul.toml model --corner CORNER` at commit 11bec9f, the same circuits, for the other corners, one run a corner (extracted).

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, high
     - tt, low
     - ss_cold, high
     - ss_cold, low
     - ff_hot, high
     - ff_hot, low
     - ss_hot, high
     - ss_hot, low
     - ff_hot_low_supply, high
     - ff_hot_low_supply, low
   * - I_B
     - 100.0 uA
     - 25.0 uA
     - 80.0 uA
     - 20.0 uA
     - 138.1 uA
     - 34.5 uA
     - 138.7 uA
     - 34.8 uA
     - 137.3 uA
     - 34.4 uA
   * - I(ibo)
     - 97.5 uA
     - 24.5 uA
     - 78.6 uA
     - 19.8 uA
     - 134.1 uA
     - 33.7 uA
     - 136.4 uA
     - 34.3 uA
     - 133.6 uA
     - 33.6 uA
   * - R_X
     - 841 Ohm
     - 1531 Ohm
     - 1042 Ohm
     - 1921 Ohm
     - 666 Ohm
     - 1192 Ohm
     - 732 Ohm
     - 1326 Ohm
     - 704 Ohm
     - 1264 Ohm
   * - R_G
     - 627 Ohm
     - 1504 Ohm
     - 710 Ohm
     - 1844 Ohm
     - 538 Ohm
     - 1178 Ohm
     - 522 Ohm
     - 1236 Ohm
     - 547 Ohm
     - 1228 Ohm
   * - R_Z (output mirror)
     - 232 kOhm
     - 953 kOhm
     - 248 kOhm
     - 1082 kOhm
     - 189 kOhm
     - 769 kOhm
     - 152 kOhm
     - 682 kOhm
     - 135 kOhm
     - 592 kOhm
   * - X-to-Z bandwidth, −3 dB
     - 59.8 MHz
     - 34.1 MHz
     - 52.0 MHz
     - 28.3 MHz
     - 66.6 MHz
     - 40.3 MHz
     - 58.3 MHz
     - 35.0 MHz
     - 62.8 MHz
     - 37.2 MHz
   * - Y-to-X voltage bandwidth, −3 dB
     - 64.0 MHz
     - 34.7 MHz
     - 50.6 MHz
     - 28.0 MHz
     - 79.0 MHz
     - 42.9 MHz
     - 66.9 MHz
     - 38.3 MHz
     - 71.4 MHz
     - 40.3 MHz

.. End of the port table written by doc/datasheet_tables.py.

R_G is lower than R_X because the G conveyor carries I_G = I(ibo) at k = 1. R_Z sets how far I_Z moves with the load's level; at full scale it moves further than R_Z alone predicts. Over vcm ± 0.2 V at ss_cold, k = 1, high range, I_Z moves by 1.59 % of full scale at I_X = +200 uA and 2.02 % at −200 uA (``signoff sim signoff/atamul.toml review_zsweep --corner ss_cold -j 1`` at commit d794d13, with the squarer pair and the output mirror extracted; review runs, section Z compliance).

The port bench of the review runs gives, in the high range at k = 1 (``signoff sim signoff/atamul.toml review_ports --corner CORNER``, commit a9bd6c9, before the changes for 1.62 V and 85 C and not run since; extracted), R_Z of the whole cell with its load, V(z) over the current into z for a test voltage in series with the load: 229 kOhm at tt, 278 kOhm at ss_cold and 136 kOhm at ff_hot; and the Y input capacitance, the imaginary part of the y admittance at 1 MHz: 2.5 fF, 3.5 fF and 2.2 fF. The conveyor carries no estimated wire load on its y input, so the route to the pin is not in C_Y.

Characteristics
---------------

.. The tables below are written by doc/datasheet_tables.py from the run named above them.

Every row at each corner, from `signoff run signoff/atamul.toml` at commit 6b4361f (extracted). A figure that misses its limit is in bold; the least margin is the limit less the worst figure, negative when missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low_supply
     - Least margin
     - Status
   * - thd: THD of I_Z, I_X a 1 MHz sine at 80% of full scale, I_G = I_B, high range
     - ≤ 2.00 %
     - 1.21
     - 1.85
     - 0.927
     - 0.933
     - 0.993
     - 0.153 %
     - met
   * - thd_stretch: THD of I_Z, stretch
     - ≤ 1.00 %
     - 1.21
     - 1.85
     - 0.927
     - 0.933
     - 0.993
     - -0.847 %
     - stretch, missed
   * - bandwidth: X-to-Z -3 dB current bandwidth, unity gain, high range
     - ≥ 50.0 MHz
     - 59.8
     - 52.0
     - 66.6
     - 58.3
     - 62.8
     - 2.00 MHz
     - met
   * - bandwidth_stretch: X-to-Z -3 dB current bandwidth, stretch
     - ≥ 150 MHz
     - 59.8
     - 52.0
     - 66.6
     - 58.3
     - 62.8
     - -98.0 MHz
     - stretch, missed
   * - voltage_gain: Y-to-X voltage gain over 0.1 V either side of mid-supply, I_X = 0
     - 0.950 to 1.00 V/V
     - 0.964
     - 0.955
     - 0.968
     - **0.945**
     - 0.952
     - -0.0045 V/V
     - missed, pending
   * - feedthrough: I_Z feedthrough with I_G = 0 and I_X at full scale, % of full scale (30 samples, 3sigma)
     - ≤ 3.00 %
     - **9.92**
     - not judged
     - not judged
     - not judged
     - not judged
     - -6.92 %
     - missed, pending
   * - ib_ratio: I_B in the high range over I_B in the low range
     - 3.88 to 4.12
     - 3.98
     - 3.98
     - 3.98
     - 3.98
     - 3.98
     - 0.0956
     - met
   * - startup: I_B error 5 us after a 10 us supply ramp ends, % of its final value
     - ≤ 1.00 %
     - 0.0000
     - 0.0004
     - 0.0012
     - 0.0033
     - 0.0000
     - 0.997 %
     - met
   * - supply_current: quiescent supply current, high range
     - ≤ 2.70 mA
     - 2.57
     - not judged
     - not judged
     - not judged
     - not judged
     - 0.128 mA
     - met
   * - product_tt: four-quadrant product error over the DC grid, both ranges, % of full scale, typical
     - ≤ 2.00 %
     - **2.33**
     - not judged
     - not judged
     - not judged
     - not judged
     - -0.335 %
     - missed, pending
   * - product: four-quadrant product error over the DC grid, both ranges, % of full scale
     - ≤ 4.00 %
     - 2.33
     - **4.99**
     - **7.65**
     - **5.51**
     - **6.00**
     - -3.65 %
     - missed, pending
   * - stability: I_Z overshoot for a 10% of full-scale step of I_X, unity gain
     - ≤ 10.0 %
     - **11.2**
     - **16.0**
     - **10.7**
     - **12.7**
     - **12.3**
     - -6.03 %
     - missed, pending
   * - model: model I_Z against the transistors over the DC grid, % of full scale
     - ≤ 3.00 %
     - 0.968
     - not judged
     - not judged
     - not judged
     - not judged
     - 2.03 %
     - met
   * - product_wide: product error at I_G = ±2·I_B (k = ±2), both ranges, over the points with \|I_X\| + \|I_G\| at most 4·I_B; the specification's I_G range held to the product row's limit
     - ≤ 4.00 %
     - **8.24**
     - **4.76**
     - **16.3**
     - **13.2**
     - **9.26**
     - -12.3 %
     - missed, pending
   * - feedthrough_low: I_Z feedthrough in the low range (full scale 50 uA), I_G = 0, mean plus three sigma of mismatch (30 samples, 3sigma)
     - ≤ 3.00 %
     - **10.2**
     - not judged
     - not judged
     - not judged
     - not judged
     - -7.19 %
     - missed, pending
   * - g_feedthrough: G-to-Z feedthrough: change of I_Z as I_G goes to ±FS with I_X = 0, % of full scale, worse range; the X feedthrough row's limit, held at every corner without mismatch
     - ≤ 3.00 %
     - 1.58
     - 0.858
     - 2.38
     - **3.89**
     - **3.86**
     - -0.895 %
     - missed, pending
   * - headroom: least vds - vdsat over the transistors of the cell meant to be saturated (the exemption list of the headroom bench names the others), at rest and at (I_X, k) = (±FS, ±1), high range
     - ≥ 50.0 mV
     - **43.5**
     - **37.4**
     - 62.0
     - **43.7**
     - **49.0**
     - -12.6 mV
     - missed, pending
   * - y_range: least vds - vdsat of the conveyor's output stage, follower, level diode, their bias devices and both pickups over y = vcm ± 0.2 V, conveyor alone; the y range of the pin table of Atamul architecture
     - ≥ 50.0 mV
     - 64.2
     - **-7.38**
     - 60.8
     - **3.12**
     - **2.88**
     - -57.4 mV
     - missed, pending

The voltage gain is the secant of each half, from vcm to vcm ± 0.1 V at I_X = 0, and the small-signal gain toward vcm + 0.1 V at 85 C is lower.

The product error in each range, from the product bench's records of the same run (meas/product.tcl over each range's files):

.. list-table::
   :header-rows: 1

   * - Corner
     - high, \|k\| ≤ 1
     - high, k = ±2
     - low, \|k\| ≤ 1
     - low, k = ±2
   * - tt
     - 1.68 %
     - 7.56 %
     - 2.33 %
     - 8.24 %
   * - ss_cold
     - 4.24 %
     - 4.05 %
     - 4.99 %
     - 4.76 %
   * - ff_hot
     - 7.39 %
     - 14.92 %
     - 7.65 %
     - 16.33 %
   * - ss_hot
     - 5.51 %
     - 13.21 %
     - 5.19 %
     - 6.68 %
   * - ff_hot_low_supply
     - 6.00 %
     - 9.26 %
     - 5.91 %
     - 9.14 %

X feedthrough, output offset and G-to-Z feedthrough over the 30 mismatch samples at tt of the same run (the feedthrough bench's figures of each sample; σ with n − 1):

.. list-table::
   :header-rows: 1

   * - Figure, % of full scale
     - mean
     - σ
     - mean + 3σ
     - largest sample
   * - X feedthrough, high range
     - 1.86 %
     - 1.12 %
     - 5.21 %
     - 4.08 %
   * - X feedthrough, low range
     - 3.95 %
     - 2.08 %
     - 10.19 %
     - 8.37 %
   * - output offset at I_X = 0, worse range
     - 6.06 %
     - 4.08 %
     - 18.28 %
     - 13.42 %
   * - G-to-Z feedthrough, high range
     - 2.47 %
     - 1.53 %
     - 7.07 %
     - 8.30 %
   * - G-to-Z feedthrough, low range
     - 4.25 %
     - 2.90 %
     - 12.96 %
     - 13.65 %

.. End of the tables written by doc/datasheet_tables.py.

The rows that are missed stand on the project's pending list with their reasons and the records of the attempts made; in short:

- feedthrough and feedthrough_low: the low range is the binding case; the squarer shunts' mismatch at about 2.25·I_B and the conveyors' copy residues dominate, and shunts that would meet 3 % put a pole near 45 MHz (three recorded attempts).
- product and product_tt: the squarers' γ follows I_B over µ·U_T², which moves with the sheet resistance and temperature, while the ibo units are a ratio trimmed at tt. The gain budget's section Gain routes weighs the routes that would follow it (three recorded attempts).
- product_wide: the squarers compress near 4·I_B, and the gain moves over the corners as for the product row.
- stability: the changes for 1.62 V and 85 C together ring near 25 MHz; damping that holds the step takes the bandwidth under 50 MHz at ss_cold (three recorded attempts).
- voltage_gain at ss_hot: the input follower and the output devices' conductance at 85 C take the upper half to 0.9455 (three recorded attempts).
- g_feedthrough at the two hot low-supply corners, headroom (the conveyors keep 37 to 62 mV) and y_range.
- the stretch rows, THD of 1 % and 150 MHz, are missed.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Conditions
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_hot_low_supply
     - Source
   * - G-to-Z bandwidth, −3 dB
     - I_X = 100 uA, k = 1, high range
     - 83.4 MHz
     - 81.7 MHz
     - 84.2 MHz
     - 91.5 MHz
     - 91.1 MHz
     - ac bench, `signoff run signoff/atamul.toml` at commit 6b4361f (extracted)
   * - supply current, high range
     - quiescent, no signal
     - 2.57 mA
     - 2.01 mA
     - 3.61 mA
     - 3.44 mA
     - 3.46 mA
     - supply bench, ``signoff sim signoff/atamul.toml supply --corner CORNER`` at commit aa8d780 (extracted)
   * - supply current, low range
     - quiescent, no signal
     - 1.02 mA
     - 0.79 mA
     - 1.45 mA
     - 1.37 mA
     - 1.39 mA
     - supply bench, ``signoff sim signoff/atamul.toml supply --corner CORNER`` at commit aa8d780 (extracted)
   * - start-up time of I(ibo), to within 1 %
     - after a 10 us supply ramp ends; after en rises
     - 0 us; 1.12 us
     - 0.10 us; 1.67 us
     - 0 us; 0.86 us
     - 0 us; 1.68 us
     - 0 us; 1.27 us
     - start-up bench's record, `signoff run signoff/atamul.toml` at commit 6b4361f, by doc/startup_time.tcl (extracted)

The supply current of the high range at tt is the row supply_current's figure; the specification bounds it at tt only. A start-up time of 0 us means that I(ibo) is within 1 % as the ramp ends. The start-up times are read from a record sampled every 20 ns, and the supply ramps from 0 V in 10 us, over which I(ibo) follows it. Without mismatch, at tt, the X feedthrough read 0.45 % (low range; 0.05 % in the high range) and the static output offset 0.38 % of full scale, the G-to-Z feedthrough 1.69 % (low) and 1.31 % (high), and I(g) at k = 0 read 0.12 nA (``signoff sim signoff/atamul.toml feedthrough --corner tt --samples 0`` at commit b8a56fa, before the changes for 1.62 V and 85 C and not run since; extracted). The y sweep of the conveyor alone (row y_range) gives the margins over y = vcm ± 0.2 V at each corner in the table of rows above.

Real-number model
-----------------

model/atamul.sv models the port matrix for the array's chip simulations in Icarus Verilog. Its equations, per range:

    I_Y = 0, V_X = V_Y + R_X·I_X, V_G = vcm + R_G·I_G, I(ibo) = I_BO

    ξ = (I_X + X_OFFSET)/I_B, η = (I_G + G_OFFSET)/I_B, p(v) = L1·v + v² + L3·v³ + L4·v⁴ + L6·v⁶

    I_Z0 = GAIN·I_B/4·(p(ξ + η) − p(ξ − η)) + Z_OFFSET = GAIN·I_X·I_G/I_B + Z_OFFSET + the squarers' linear and higher terms

    I_Z follows I_Z0 through one pole at POLE_HZ, plus (V_Z − vcm)/R_Z

p is each squarer's law normalised to its square term: L1 is the squarers' linear term, which makes the offset follow k, and L4 and L6 their compression near 4·I_B. With en low the model is off: I_Z falls to zero through the pole, I(ibo) is zero and x and g sit at vcm. An unknown or floating range or en makes every output NaN.

The model bench derives every parameter from figures of the block benches of the gain budget and of its port bench, simulated in the same run at the same corner, and none is typed in (model/derive.tcl gives each derivation). It then simulates the whole cell over the product bench's grid (k = ±0.5, ±1, ±2, I_X over ±FS in 17 steps, both ranges), runs the model in Icarus over the same I_X, I_G and V_Z, and prints err_pct, the worst difference in % of full scale over the points within \|I_X\| + \|I_G\| ≤ 4·I(ibo). The row model holds it to 3 % at tt.

.. The tables below are written by doc/datasheet_tables.py from the model bench runs.

The parameters and the model row's figure in each range, from `signoff run signoff/atamul.toml` at commit 6b4361f for tt and `signoff sim signoff/atamul.toml model --corner CORNER` at commit 11bec9f, the same circuits, for the other corners, one run a corner (extracted):

.. list-table::
   :header-rows: 1

   * - Parameter (SI units)
     - tt, high
     - tt, low
     - ss_cold, high
     - ss_cold, low
     - ff_hot, high
     - ff_hot, low
     - ss_hot, high
     - ss_hot, low
     - ff_hot_low_supply, high
     - ff_hot_low_supply, low
   * - I_B
     - 9.997e-05
     - 2.5e-05
     - 7.995e-05
     - 2e-05
     - 0.0001381
     - 3.454e-05
     - 0.0001387
     - 3.477e-05
     - 0.0001373
     - 3.44e-05
   * - I_BO
     - 9.752e-05
     - 2.453e-05
     - 7.857e-05
     - 1.976e-05
     - 0.0001341
     - 3.371e-05
     - 0.0001364
     - 3.43e-05
     - 0.0001336
     - 3.36e-05
   * - GAIN
     - 1.042
     - 1.033
     - 1.127
     - 1.118
     - 0.9239
     - 0.914
     - 0.9403
     - 0.9384
     - 0.9423
     - 0.939
   * - X_OFFSET
     - -2.141e-08
     - 1.299e-07
     - 2.481e-09
     - 1.224e-07
     - -1.462e-07
     - 9.795e-08
     - -4.075e-07
     - -6.797e-08
     - -3.219e-07
     - -9.121e-09
   * - G_OFFSET
     - -2.136e-08
     - 1.296e-07
     - 2.478e-09
     - 1.221e-07
     - -1.46e-07
     - 9.777e-08
     - -4.076e-07
     - -6.793e-08
     - -3.218e-07
     - -9.109e-09
   * - L1
     - 0.04274
     - 0.04328
     - 0.03766
     - 0.03767
     - 0.05805
     - 0.05907
     - 0.08075
     - 0.07699
     - 0.07359
     - 0.07201
   * - L3
     - -0.005464
     - -0.006006
     - -0.005008
     - -0.005412
     - -0.006626
     - -0.007448
     - -0.005302
     - -0.006778
     - -0.006747
     - -0.007364
   * - L4
     - 0.002061
     - 0.002129
     - -0.003361
     - -0.003406
     - 0.01204
     - 0.01206
     - 0.01343
     - 0.01319
     - 0.01235
     - 0.01238
   * - L6
     - -0.0003815
     - -0.0003744
     - -0.0002245
     - -0.0002148
     - -0.0006644
     - -0.000655
     - -0.0008853
     - -0.0007783
     - -0.0007429
     - -0.0007248
   * - Z_OFFSET
     - 6.249e-07
     - 2.373e-07
     - 1.726e-07
     - 1.083e-07
     - 1.344e-06
     - 4.702e-07
     - 1.767e-07
     - 1.956e-07
     - 4.57e-07
     - 2.715e-07
   * - POLE_HZ
     - 5.979e+07
     - 3.406e+07
     - 5.2e+07
     - 2.826e+07
     - 6.658e+07
     - 4.031e+07
     - 5.832e+07
     - 3.497e+07
     - 6.276e+07
     - 3.718e+07
   * - R_X
     - 840.6
     - 1531
     - 1042
     - 1921
     - 666.4
     - 1192
     - 732
     - 1326
     - 703.7
     - 1264
   * - R_G
     - 627.4
     - 1504
     - 709.6
     - 1844
     - 538.1
     - 1178
     - 522.5
     - 1236
     - 546.6
     - 1228
   * - R_Z
     - 2.324e+05
     - 9.526e+05
     - 2.478e+05
     - 1.082e+06
     - 1.887e+05
     - 7.687e+05
     - 1.519e+05
     - 6.815e+05
     - 1.347e+05
     - 5.919e+05
   * - model.err_pct, % of full scale
     - 0.71
     - 0.97
     - 0.81
     - 0.87
     - 1.80
     - 2.25
     - 2.73
     - 1.17
     - 2.10
     - 1.69

.. End of the model bench tables written by doc/datasheet_tables.py.

The model's own testbench, tests/model_tb.sv, checks its equations at known points in both ranges, with I_G of both signs, with en low, the pole's step response, and that no output is unknown after reset; ``make test`` runs it. The records too long for CI, the linearity of the product over a fine grid in both ranges and a long spectrum of a four-quadrant product of two sines, are in the model records (``make model-records``). In short, at tt: over the fine grid the model's product error is at most 1.59 % of full scale in the high range and 1.74 % in the low range for \|k\| ≤ 1, and 7.3 % and 8.8 % for 1 < \|k\| ≤ 2, where the squarers compress and the model's law is extrapolated beyond its fit; in the spectrum of the product of two sines the product's tones stand 1.5 % above the ideal, and the largest other component is the G feedthrough at fg, 37 dB under a tone, then 2·fx ± fg at 47 dB under it (model).

Area
----

The squarer pair and the output mirror are drawn in Magic and pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, as the layout document describes. The bias block and the conveyors are not drawn.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area
     - Source
   * - atamul_squarers
     - 24226 um² (138.8 × 174.5 um)
     - reported: atamul_squarers.area_um2 of `signoff run signoff/atamul_squarers.toml`, commit 23f24bd
   * - atamul_outmirror
     - 8998 um² (91.9 × 98.0 um)
     - reported: atamul_outmirror.area_um2 of `signoff run signoff/atamul_outmirror.toml`, commit 23f24bd
   * - atamul_bias
     - about 8300 um²
     - estimated
   * - atamul_conveyor, placed twice
     - about 29400 um² each
     - estimated
   * - the cell
     - about 0.10 mm², before the routing between the leaves
     - estimated

The estimate is ``tclsh doc/area_estimate.tcl 24225.8 8997.6`` at commit 6b4361f, with the circuits of now: the drawn leaves take 4.7 (squarer pair) and 4.9 (output mirror) times the sum of W·L of their transistors, resistors and capacitors, and each leaf not drawn is given its own sum times the larger of the two, 4.9. The conveyors are large because of their class-AB output stages and the four copies of each polarity.

Comparison with published conveyors
-----------------------------------

The reference, "A novel current conveyor with high functionality and optimized ports" (A. Mahmoodi and A. Abrishamifar), compares its cell with two earlier conveyors in its Table I. Those figures are published ones, each at its own technology and typical conditions, from other simulators; Atamul's are this project's at tt in the high range, taken from this datasheet's tables: THD from the row thd, and the current and voltage bandwidths from the port table (tt, high), all from `signoff run signoff/atamul.toml` at commit 6b4361f (extracted); the supply currents from the table of other figures, ``signoff sim signoff/atamul.toml supply --corner tt`` at commit aa8d780 (extracted), with power as that current times 1.8 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - S. Minaei, O. K. Sayin, H. Kuntman (published)
     - C.-C. Chen, K.-Y. Lin, N.-K. Lu (published)
     - the reference's cell (published)
     - Atamul, tt, high range
   * - technology
     - 0.35 um
     - 0.18 um
     - 0.18 um
     - SKY130 (0.13 um)
   * - supply
     - 3 V
     - 1.8 V
     - 1.8 V
     - 1.8 V
   * - THD
     - 1.3 %
     - not given
     - 1.02 %
     - 1.21 % (I_X 160 uA at 1 MHz, k = 1)
   * - power
     - 6.6 mW
     - 5.02 mW
     - 1.71 mW
     - 4.63 mW (2.57 mA; 1.84 mW, 1.02 mA, in the low range)
   * - current bandwidth
     - 100 MHz
     - 204.5 MHz
     - 574 MHz
     - 59.8 MHz (X to Z, k = 1, I_X = 0, loaded by the next tile's X)
   * - voltage bandwidth
     - 0.2 GHz
     - 2.05 GHz
     - 4.67 GHz
     - 64.0 MHz (Y to X through 1 kOhm, x returned through the previous tile's network)
   * - current dynamic range
     - ±200 uA
     - ±392 uA
     - ±200 uA
     - ±200 uA (±50 uA in the low range)
   * - voltage dynamic range
     - −0.5 to 0.6 V
     - −0.13 to 0.88 V
     - −0.40 to 0.40 V
     - vcm ± 0.1 V
   * - current gain
     - 0 to 3
     - 1 and −1
     - −3 to 3
     - −2 to 2 (k)

The reference's cell is the origin of Atamul's port matrix. Its 574 MHz is an average of its current gains, with no array load and no range switching; Atamul carries the array's loads (the next tile's X at z, the previous tile's network at x), holds its figures at the slow and fast corners, and pays for the second range and for matching in the squarer pair's size, whose l and s nodes carry 180 to 250 fF of wiring.

Curves
------

The plots are drawn by ``make plots`` (doc/plots.gp, doc/thd_harmonics.tcl) from runs at tt at commit 67c162e, with the squarer pair and the output mirror extracted, before the changes for 1.62 V and 85 C; they have not been drawn again since.

.. figure:: product_transfer.png

   I_Z against I_X at six ratios k of I_G to I(ibo), high range (product bench; extracted).

.. figure:: product_error.png

   Product error over the DC grid in both ranges, inside \|I_X\| + \|I_G\| ≤ 4·I(ibo) (product bench; extracted). The offset at I_X = 0 follows k, and the curves bend at the ends of the range where the squarers compress.

.. figure:: model_error.png

   I_Z of the model less I_Z of the cell over the same grid (model bench; model against extracted).

.. figure:: thd_harmonics.png

   Harmonics of I_Z for I_X a 160 uA sine at 1 MHz, k = 1, high range (thd bench; extracted).

.. figure:: ac_responses.png

   X-to-Z current gain and Y-to-X voltage gain in both ranges, k = 1, I_X = 0 (the model bench's port bench; extracted).

.. figure:: step_response.png

   I_Z for a 20 uA step of I_X with a 1 ns edge, k = 1, high range (step bench; extracted).

Layout
------

.. image:: atamul_squarers_layout.png

.. image:: atamul_outmirror_layout.png
