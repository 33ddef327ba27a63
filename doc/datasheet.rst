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
     - vcm ± 0.2 V, I_Z moves up to 1.6 % of full scale over it at ss_cold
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

From ``signoff sim signoff/atamul.toml model --corner CORNER`` at commit 67c162e, one run a corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt, high
     - tt, low
     - ss_cold, high
     - ss_cold, low
     - ff_hot, high
     - ff_hot, low
   * - I_B
     - 100.0 uA
     - 25.0 uA
     - 80.0 uA
     - 20.0 uA
     - 138.1 uA
     - 34.5 uA
   * - I(ibo)
     - 96.1 uA
     - 23.9 uA
     - 77.4 uA
     - 19.3 uA
     - 132.1 uA
     - 32.9 uA
   * - R_X
     - 868 Ohm
     - 1567 Ohm
     - 1073 Ohm
     - 1958 Ohm
     - 692 Ohm
     - 1226 Ohm
   * - R_G
     - 637 Ohm
     - 1537 Ohm
     - 719 Ohm
     - 1879 Ohm
     - 548 Ohm
     - 1208 Ohm
   * - R_Z (output mirror)
     - 245 kOhm
     - 978 kOhm
     - 301 kOhm
     - 1218 kOhm
     - 143 kOhm
     - 606 kOhm
   * - X-to-Z bandwidth, −3 dB
     - 61.4 MHz
     - 34.0 MHz
     - 52.0 MHz
     - 27.9 MHz
     - 61.7 MHz
     - 40.6 MHz
   * - Y-to-X voltage bandwidth, −3 dB
     - 62.9 MHz
     - 34.6 MHz
     - 49.9 MHz
     - 28.0 MHz
     - 75.7 MHz
     - 42.5 MHz

.. End of the port table written by doc/datasheet_tables.py.

R_G is lower than R_X because the G conveyor carries I_G = I(ibo) at k = 1. R_Z sets how far I_Z moves with the load's level; over vcm ± 0.2 V at ss_cold it moves by up to 1.6 % of full scale at full scale (review runs, section on z compliance).

The port bench of the review runs gives, in the high range at k = 1 (``signoff sim signoff/atamul.toml review_ports --corner CORNER``, commit a9bd6c9, the same circuits as now; extracted), R_Z of the whole cell with its load, V(z) over the current into z for a test voltage in series with the load: 229 kOhm at tt, 278 kOhm at ss_cold and 136 kOhm at ff_hot; and the Y input capacitance, the imaginary part of the y admittance at 1 MHz: 2.5 fF, 3.5 fF and 2.2 fF. The conveyor carries no estimated wire load on its y input, so the route to the pin is not in C_Y.

Characteristics
---------------

.. The tables below are written by doc/datasheet_tables.py from the run named above them.

Every row at each corner, from `signoff run signoff/atamul.toml` at commit 67c162e (extracted). A figure that misses its limit is in bold; the least margin is the limit less the worst figure, negative when missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Least margin
     - Status
   * - thd: THD of I_Z, I_X a 1 MHz sine at 80% of full scale, I_G = I_B, high range
     - ≤ 2.00 %
     - 1.09
     - 1.79
     - 1.00
     - 0.209 %
     - met
   * - thd_stretch: THD of I_Z, stretch
     - ≤ 1.00 %
     - 1.09
     - 1.79
     - 1.00
     - -0.791 %
     - stretch, missed
   * - bandwidth: X-to-Z -3 dB current bandwidth, unity gain, high range
     - ≥ 50.0 MHz
     - 61.4
     - 52.0
     - 61.7
     - 1.97 MHz
     - met
   * - bandwidth_stretch: X-to-Z -3 dB current bandwidth, stretch
     - ≥ 150 MHz
     - 61.4
     - 52.0
     - 61.7
     - -98.0 MHz
     - stretch, missed
   * - voltage_gain: Y-to-X voltage gain over 0.1 V either side of mid-supply, I_X = 0
     - 0.950 to 1.00 V/V
     - 0.961
     - 0.953
     - 0.960
     - 0.0025 V/V
     - met
   * - feedthrough: I_Z feedthrough with I_G = 0 and I_X at full scale, % of full scale (30 samples, 3sigma)
     - ≤ 3.00 %
     - **10.7**
     - not judged
     - not judged
     - -7.65 %
     - missed, pending
   * - ib_ratio: I_B in the high range over I_B in the low range
     - 3.88 to 4.12
     - 4.02
     - 4.02
     - 4.02
     - 0.104
     - met
   * - startup: I_B error 5 us after a 10 us supply ramp ends, % of its final value
     - ≤ 1.00 %
     - 0.0000
     - 0.0007
     - 0.0106
     - 0.989 %
     - met
   * - supply_current: quiescent supply current, high range
     - ≤ 2.70 mA
     - 2.45
     - not judged
     - not judged
     - 0.247 mA
     - met
   * - product_tt: four-quadrant product error over the DC grid, both ranges, % of full scale, typical
     - ≤ 2.00 %
     - 1.72
     - not judged
     - not judged
     - 0.283 %
     - met
   * - product: four-quadrant product error over the DC grid, both ranges, % of full scale
     - ≤ 4.00 %
     - 1.72
     - 3.90
     - **10.2**
     - -6.19 %
     - missed, pending
   * - stability: I_Z overshoot for a 10% of full-scale step of I_X, unity gain
     - ≤ 10.0 %
     - 8.02
     - 9.01
     - 2.54
     - 0.990 %
     - met
   * - model: model I_Z against the transistors over the DC grid, % of full scale
     - ≤ 3.00 %
     - 0.648
     - not judged
     - not judged
     - 2.35 %
     - met
   * - product_wide: product error at I_G = ±2·I_B (k = ±2), both ranges, over the points with \|I_X\| + \|I_G\| at most 4·I_B; the specification's I_G range held to the product row's limit
     - ≤ 4.00 %
     - **6.12**
     - 3.84
     - **14.3**
     - -10.3 %
     - missed, pending
   * - feedthrough_low: I_Z feedthrough in the low range (full scale 50 uA), I_G = 0, mean plus three sigma of mismatch (30 samples, 3sigma)
     - ≤ 3.00 %
     - **10.8**
     - not judged
     - not judged
     - -7.83 %
     - missed, pending
   * - g_feedthrough: G-to-Z feedthrough: change of I_Z as I_G goes to ±FS with I_X = 0, % of full scale, worse range; the X feedthrough row's limit, held at every corner without mismatch
     - ≤ 3.00 %
     - 1.69
     - 1.25
     - 2.20
     - 0.799 %
     - met
   * - y_range: least vds - vdsat of the conveyor's output stage, follower, level diode, their bias devices and both pickups over y = vcm ± 0.2 V, conveyor alone; the y range of the pin table of Atamul architecture
     - ≥ 50.0 mV
     - **10.2**
     - **-16.7**
     - **12.5**
     - -66.7 mV
     - missed, pending

The product error in each range, from the product bench's records of the same run (meas/product.tcl over each range's files):

.. list-table::
   :header-rows: 1

   * - Corner
     - high, \|k\| ≤ 1
     - high, k = ±2
     - low, \|k\| ≤ 1
     - low, k = ±2
   * - tt
     - 1.41 %
     - 4.79 %
     - 1.72 %
     - 6.12 %
   * - ss_cold
     - 3.61 %
     - 3.59 %
     - 3.90 %
     - 3.84 %
   * - ff_hot
     - 7.53 %
     - 11.65 %
     - 10.19 %
     - 14.33 %

X feedthrough, output offset and G-to-Z feedthrough over the 30 mismatch samples at tt of the same run (the feedthrough bench's figures of each sample; σ with n − 1):

.. list-table::
   :header-rows: 1

   * - Figure, % of full scale
     - mean
     - σ
     - mean + 3σ
     - largest sample
   * - X feedthrough, high range
     - 1.87 %
     - 0.95 %
     - 4.71 %
     - 4.28 %
   * - X feedthrough, low range
     - 4.03 %
     - 2.27 %
     - 10.83 %
     - 9.53 %
   * - output offset at I_X = 0, worse range
     - 6.49 %
     - 3.83 %
     - 17.98 %
     - 14.87 %
   * - G-to-Z feedthrough, high range
     - 2.25 %
     - 1.45 %
     - 6.61 %
     - 6.29 %
   * - G-to-Z feedthrough, low range
     - 4.41 %
     - 2.73 %
     - 12.61 %
     - 12.21 %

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
     - Source
   * - G-to-Z bandwidth, −3 dB
     - I_X = 100 uA, k = 1, high range
     - 63.0 MHz
     - 58.5 MHz
     - 63.2 MHz
     - ac bench, `signoff run signoff/atamul.toml` at commit 67c162e (extracted)
   * - supply current, high range
     - quiescent, no signal
     - 2.45 mA
     - 1.93 mA
     - 3.42 mA
     - supply bench, ``signoff sim signoff/atamul.toml supply --corner CORNER`` at commit 67c162e (extracted)
   * - supply current, low range
     - quiescent, no signal
     - 0.95 mA
     - 0.74 mA
     - 1.34 mA
     - supply bench, ``signoff sim signoff/atamul.toml supply --corner CORNER`` at commit 67c162e (extracted)
   * - start-up time of I(ibo), to within 1 %
     - after a 10 us supply ramp ends; after en rises
     - 0 us (within 1 % as the ramp ends); 1.12 us
     - 0.09 us; 1.67 us
     - 0 us (within 1 % as the ramp ends); 0.86 us
     - start-up bench's record, `signoff run signoff/atamul.toml` at commit 67c162e, by doc/startup_time.tcl (extracted)

The supply current of the high range at tt is the row supply_current's figure. The start-up times are read from a record sampled every 20 ns, and the supply ramps from 0 V in 10 us, over which I(ibo) follows it. Without mismatch, at tt, the X feedthrough reads 0.45 % (low range; 0.05 % in the high range) and the static output offset 0.38 % of full scale, the G-to-Z feedthrough 1.69 % (low) and 1.31 % (high), and I(g) at k = 0 reads 0.12 nA (``signoff sim signoff/atamul.toml feedthrough --corner tt --samples 0`` at commit b8a56fa; extracted). The conveyor holds V_X − V_Y within 9 mV over y = vcm ± 0.1 V at tt and ss_cold (conveyor alone, schematic; y sweep of make review, commit 282596c, the same conveyor as now). The cell stops multiplying at 1.62 V and 85 C, a crossing of the specification's ranges that its corners leave out (review runs, section on crossings).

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

The parameters and the model row's figure in each range, from ``signoff sim signoff/atamul.toml model --corner CORNER`` at commit 67c162e, one run a corner:

.. list-table::
   :header-rows: 1

   * - Parameter (SI units)
     - tt, high
     - tt, low
     - ss_cold, high
     - ss_cold, low
     - ff_hot, high
     - ff_hot, low
   * - I_B
     - 9.997e-05
     - 2.5e-05
     - 7.995e-05
     - 2e-05
     - 0.0001381
     - 3.454e-05
   * - I_BO
     - 9.606e-05
     - 2.392e-05
     - 7.738e-05
     - 1.927e-05
     - 0.0001321
     - 3.289e-05
   * - GAIN
     - 1.053
     - 1.048
     - 1.128
     - 1.122
     - 0.9345
     - 0.9282
   * - X_OFFSET
     - -3.282e-08
     - 9.778e-08
     - 2.619e-08
     - 1.083e-07
     - -2.063e-07
     - 2.921e-08
   * - G_OFFSET
     - -3.28e-08
     - 9.767e-08
     - 2.618e-08
     - 1.082e-07
     - -2.063e-07
     - 2.919e-08
   * - L1
     - 0.03981
     - 0.03906
     - 0.03611
     - 0.03498
     - 0.05425
     - 0.05319
   * - L3
     - -0.003706
     - -0.003901
     - -0.003627
     - -0.003812
     - -0.003866
     - -0.004244
   * - L4
     - 0.002573
     - 0.002702
     - -0.003083
     - -0.003059
     - 0.01373
     - 0.01376
   * - L6
     - -0.0003813
     - -0.0003784
     - -0.0002183
     - -0.0002122
     - -0.0006778
     - -0.0006662
   * - Z_OFFSET
     - 3.09e-07
     - 1.883e-07
     - -5.991e-08
     - 6.192e-08
     - 1.317e-06
     - 1.516e-06
   * - POLE_HZ
     - 6.141e+07
     - 3.4e+07
     - 5.197e+07
     - 2.787e+07
     - 6.167e+07
     - 4.063e+07
   * - R_X
     - 868.5
     - 1567
     - 1073
     - 1958
     - 692.5
     - 1226
   * - R_G
     - 636.7
     - 1537
     - 718.8
     - 1879
     - 548.3
     - 1208
   * - R_Z
     - 2.446e+05
     - 9.78e+05
     - 3.011e+05
     - 1.218e+06
     - 1.433e+05
     - 6.059e+05
   * - model.err_pct, % of full scale
     - 0.47
     - 0.65
     - 0.77
     - 0.95
     - 1.05
     - 0.43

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

The reference, "A novel current conveyor with high functionality and optimized ports" (A. Mahmoodi and A. Abrishamifar), compares its cell with two earlier conveyors in its Table I. Those figures are published ones, each at its own technology and typical conditions, from other simulators; Atamul's are this project's at tt in the high range.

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
     - 1.09 % (I_X 160 uA at 1 MHz, k = 1)
   * - power
     - 6.6 mW
     - 5.02 mW
     - 1.71 mW
     - 4.42 mW (2.45 mA; 1.71 mW in the low range)
   * - current bandwidth
     - 100 MHz
     - 204.5 MHz
     - 574 MHz
     - 61.4 MHz (X to Z, k = 1, loaded by the next tile's X)
   * - voltage bandwidth
     - 0.2 GHz
     - 2.05 GHz
     - 4.67 GHz
     - 62.9 MHz (Y to X through 1 kOhm, x returned through the previous tile's network)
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

The plots are drawn by ``make plots`` (doc/plots.gp, doc/thd_harmonics.tcl) from runs at tt at commit 67c162e, with the squarer pair and the output mirror extracted.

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
