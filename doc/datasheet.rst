Atamul datasheet
================

Atamul is a four-quadrant current-mode cell for an analog array tile in SKY130. It conveys V_Y to the low-impedance port X, accepts I_G at a second low-impedance port G and delivers I_Z = I_X·I_G/I_B at the high-impedance port Z. With I_G programmed as k·I(ibo), one cell serves as a multiplier, a squarer (x and g driven together) or a second-generation conveyor of programmable gain k.

Pins
----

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
     - low-impedance current port, R_X 0.69 to 1.07 kOhm
   * - g
     - analog in
     - V_G = vcm
     - low-impedance current input I_G, R_G 0.55 to 0.72 kOhm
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
     - sinks I_B/γ for the array's I_G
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

Every port current is positive into the cell.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Relation
   * - I_Y
     - 0
   * - V_X
     - V_Y
   * - V_G
     - vcm
   * - I_Z
     - I_X·I_G/I_B = k·I_X, with I_G = k·I(ibo)
   * - I(ibo)
     - I_B/γ, the bias current divided by the squarers' gain simulated at tt

Port impedances
---------------

From the port bench, benches/review/atamul_ports.sp, on the whole cell in the benches' fixture at I_X = 0, k = 1, high range, with the squarer pair and the output mirror extracted (``signoff sim signoff/atamul.toml review_ports --corner CORNER``, commit a9bd6c9; extracted). R_X and R_G are the real part of V over I at 10 Hz for a test current into x and g. R_Z is V(z) over the current into z, for a test voltage in series with the load. C_Y is the imaginary part of the Y input admittance at 1 MHz; the conveyor carries no estimated wire load on its y input, so the route to the pin is not in it.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - R_X
     - 868 Ohm
     - 1073 Ohm
     - 692 Ohm
   * - R_G
     - 637 Ohm
     - 719 Ohm
     - 548 Ohm
   * - R_Z
     - 229 kOhm
     - 278 kOhm
     - 136 kOhm
   * - C_Y
     - 2.5 fF
     - 3.5 fF
     - 2.2 fF

R_G is lower than R_X because the G conveyor carries I_G = I(ibo) at k = 1. R_Z sets how far I_Z moves with the load's level; over vcm ± 0.2 V at ss_cold it moves by up to 1.6 % of full scale at full scale (review runs, section on z compliance).

Ranges
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - range = 1
     - range = 0
   * - I_B at tt
     - 100 uA
     - 25 uA
   * - I(ibo) at tt
     - 96.1 uA
     - 23.9 uA
   * - full scale of I_X and I_Z
     - ±200 uA
     - ±50 uA
   * - input range
     - \|I_X\| + \|I_G\| ≤ 4·I_B
     - \|I_X\| + \|I_G\| ≤ 4·I_B
   * - I_G for unity gain (k = 1)
     - I(ibo)
     - I(ibo)

Full scale is an absolute current at every corner. I_B follows the beta multiplier over the corners, from 80.0 uA (ss_cold) to 138.1 uA (ff_hot) in the high range, and I(ibo) from 77.4 to 132.1 uA. These figures, and I_B and I(ibo) in the table above, come from the bias table of the gain budget (``make budget`` at commit 341ac06, the same bias circuit as now).

Characteristics
---------------

Figures from `signoff run signoff/atamul.toml` at commit 7e7a856; the CI run at commit 7cfe6fc, with the same circuits and benches, printed the same table. The squarer pair and the output mirror are simulated from their extracted layouts (capacitance only), the bias block and the conveyors from their schematics with junction areas and estimated wire loads. Rows of the specification are marked with their limit, and a figure that misses its limit is in bold.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - THD of I_Z
     - I_X 160 uA at 1 MHz, k = 1, high range
     - ≤ 2 %
     - 1.09 %
     - 1.79 %
     - 1.00 %
   * - X-to-Z bandwidth, −3 dB
     - k = 1, high range
     - ≥ 50 MHz
     - 61.4 MHz
     - 52.0 MHz
     - 61.7 MHz
   * - G-to-Z bandwidth, −3 dB
     - I_X = 100 uA, k = 1, high range
     -
     - 63.0 MHz
     - 58.5 MHz
     - 63.2 MHz
   * - Y-to-X voltage gain
     - y = vcm ± 0.1 V, I_X = 0
     - 0.95 to 1.00
     - 0.961, 0.964
     - 0.953, 0.953
     - 0.960, 0.966
   * - X feedthrough, mean + 3σ of 30 samples
     - k = 0, I_X at ±FS, worse range
     - ≤ 3 %
     - **10.65 %**
     - not judged
     - not judged
   * - G-to-Z feedthrough, without mismatch
     - I_X = 0, I_G at ±FS, worse range
     - ≤ 3 % (project row)
     - 1.69 %
     - 1.25 %
     - 2.20 %
   * - I(ibo) ratio between ranges
     -
     - 3.88 to 4.12
     - 4.016
     - 4.016
     - 4.016
   * - I(ibo) error after start-up
     - 5 us after a 10 us supply ramp, and after en rises
     - ≤ 1 %
     - < 0.001 %
     - 0.005 %
     - 0.011 %
   * - supply current
     - quiescent, high range
     - ≤ 2.7 mA at tt
     - 2.45 mA
     - not judged
     - not judged
   * - product error
     - DC grid, k = ±0.5, ±1, both ranges
     - ≤ 2 % at tt, ≤ 4 %
     - 1.72 %
     - 3.90 %
     - **10.19 %**
   * - product error, k = ±2
     - \|I_X\| + \|I_G\| ≤ 4·I_B, both ranges
     - ≤ 4 % (project row)
     - **6.12 %**
     - 3.84 %
     - **14.33 %**
   * - I_Z overshoot
     - 20 uA step of I_X, 1 ns edge, k = 1
     - ≤ 10 %
     - 8.0 %
     - 9.0 %
     - 2.5 %
   * - least vds − vdsat of the conveyor
     - y = vcm ± 0.2 V (project row)
     - ≥ 50 mV
     - **10 mV**
     - **−17 mV**
     - **13 mV**

Without mismatch, at tt, the X feedthrough reads 0.45 %, the static output offset 0.38 % of full scale, and I(g) at k = 0 reads 0.12 nA. At ff_hot the static output offset reaches 3.0 % of the low range's full scale. Over 30 samples the X feedthrough reads 4.03 ± 2.27 % in the low range and 1.87 ± 0.95 % in the high range, the static output offset 6.5 ± 3.8 % and the G-to-Z feedthrough 4.5 ± 2.6 % of the worse range's full scale (the same run as the table). The G-to-Z bandwidth comes from the ac bench at each corner (`signoff sim signoff/atamul.toml ac`, commits df6c971 and af8e622, the same circuits as the table). The conveyor holds V_X − V_Y within 9 mV over y = vcm ± 0.1 V at tt and ss_cold (conveyor alone), which the pin table gives as the y range (y sweep of make review, commit 282596c, the same conveyor as now). The stretch rows, THD of 1 % and bandwidth of 150 MHz, are missed. The model row is not measured, because the model is not built yet. Every unmet figure is listed, with its reason, in the project's pending list. The cell stops multiplying at 1.62 V and 85 C, a crossing of the specification's ranges that its corners leave out (review runs, section on crossings).

Curves
------

.. figure:: product_transfer.png

   I_Z against I_X at six ratios k of I_G to I(ibo), high range, tt (product bench).

.. figure:: product_error.png

   Product error over the DC grid in both ranges, inside |I_X| + |I_G| ≤ 4·I_B, tt (product bench). The offset at I_X = 0 follows k, and the curves bend at the ends of the range where the squarers compress.

.. figure:: step_response.png

   I_Z for a 20 uA step of I_X with a 1 ns edge, k = 1, tt (step bench).

The plots are drawn by ``make plots`` from runs at commit 7e7a856, with the squarer pair and the output mirror extracted.

Layout
------

The squarer pair and the output mirror are drawn in Magic and pass DRC (the kit's KLayout deck and Magic's full rules) and LVS, as the layout document describes. The bias block and the conveyors are not drawn.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area
   * - atamul_squarers
     - 24226 um² (138.8 × 174.5 um)
   * - atamul_outmirror
     - 6117 um² (91.9 × 66.6 um)

The areas are the figures CELL.area_um2 of the lvs checks of `signoff run signoff/atamul_squarers.toml` (commit 8457a1c) and `signoff run signoff/atamul_outmirror.toml --only drc,lvs` (commit e653586). The cell's whole area is not estimated yet.

.. image:: atamul_squarers_layout.png

.. image:: atamul_outmirror_layout.png
