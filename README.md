# Atamul

Atamul is a programmable four-quadrant current-mode cell for the signal-processing tile of a field-programmable analog array in SKY130. One cell is a second-generation current conveyor and a multiplier at once: it conveys V_Y to the low-impedance port X and delivers I_Z = I_X·I_G/I_B at the high-impedance port Z, where I_G enters a second low-impedance port G. A range pin sets I_B to 100 uA (full scale ±200 uA) or 25 uA (full scale ±50 uA). The supply is 1.62 to 1.98 V and the temperature 0 to 85 C.

The product is made by two MOS translinear squarers of nfet_01v8_lvt devices, fed I_X + I_G and I_X − I_G. Their sums differ by γ·I_X·I_G/(2·I_B), which a 2:1 output mirror restores at Z. The array programs I_G as a ratio k of the current that the cell sinks at ibo, a copy of I_B/γ, so k = 1 is unity gain.

## Block diagram

```
        en  range
         |    |
   +-----v----v--------------------+
   | atamul_bias                   |-----> ibo (sinks I_B/γ)
   | beta multiplier, start-up,    |
   | range-switched mirrors        |
   +---+-----------+-----------+---+
       | icx, icg  | isqa, isqb| iom
       v           v           v
     +-----------+   +-------------+   +---------------+
y -->| conveyor  |-->| squarer A   |   |               |
x <->| X         |-->| Ix + Ig     |-->| atamul_       |
     +-----------+   |             |suma outmirror    |--> z
vcm->| conveyor  |-->| squarer B   |-->| 2:1, A minus B|
g -->| G         |-->| Ix - Ig     |sumb               |
     +-----------+   +-------------+   +---------------+
                      atamul_squarers
```

| Leaf | Contents |
|---|---|
| atamul_bias | weak-inversion beta multiplier with a res_high_po resistor, start-up injector, enable, mirrors switched by four with range, the ibo copy |
| atamul_conveyor | class-AB conveyor with a translinear input loop, low-voltage pickups and two copies of each polarity; placed twice |
| atamul_squarers | squarers A and B in one cell, loop devices switched with range |
| atamul_outmirror | low-voltage sum pickups and cascoded mirrors forming I_Z = 2(sumA − sumB) |

The leaves are xschem schematics under xschem/, typed out from the annotated subcircuits beside them (xschem/typeout.tcl) and netlisted by xschem. The top level netlist/atamul.spice only wires them.

## Results

The table is spec/table.md of `signoff run signoff/atamul.toml` in the CI run of commit 44ea043, whose circuits and benches are those of commit da15643. Every figure comes from the schematic, with junction areas and estimated wire loads, because no part of the cell is drawn yet. The feedthrough rows are mean and three sigma of 30 mismatch samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of I_Z, I_X a 1 MHz sine at 80% of full scale, I_G = I_B, high range | at most 2 | 1.8741 | % | ss_cold | 0.94693 | 1.8741 | met on the schematic |
| THD of I_Z, stretch | at most 1 | 1.8741 | % | ss_cold | 0.94693 | 1.8741 | missed on the schematic (stretch) |
| X-to-Z -3 dB current bandwidth, unity gain, high range | at least 50 | 57.667 | MHz | ss_cold | 57.667 | 60.768 | met on the schematic |
| X-to-Z -3 dB current bandwidth, stretch | at least 150 | 57.667 | MHz | ss_cold | 57.667 | 60.768 | missed on the schematic (stretch) |
| Y-to-X voltage gain over 0.1 V either side of mid-supply, I_X = 0 | at least 0.95, at most 1 | 0.95203 | V/V | ss_cold | 0.95203 | 0.96559 | met on the schematic |
| I_Z feedthrough with I_G = 0 and I_X at full scale, % of full scale | at most 3 | 10.478 | % | tt, 3sigma of 30 samples | -2.5021 | 10.478 | missed on the schematic |
| I_B in the high range over I_B in the low range | at least 3.88, at most 4.12 | 3.9512 |  | ss_cold | 3.9512 | 3.9521 | met on the schematic |
| I_B error 5 us after a 10 us supply ramp ends, % of its final value | at most 1 | 0.0018753 | % | ss_cold | 9.235e-10 | 0.0018753 | met on the schematic |
| quiescent supply current, high range | at most 2.7 | 2.458 | mA | tt | 2.458 | 2.458 | met on the schematic |
| four-quadrant product error over the DC grid, both ranges, % of full scale, typical | at most 2 | 1.6454 | % | tt | 1.6454 | 1.6454 | met on the schematic |
| four-quadrant product error over the DC grid, both ranges, % of full scale | at most 4 | 9.9637 | % | ff_hot | 1.6454 | 9.9637 | missed on the schematic |
| I_Z overshoot for a 10% of full-scale step of I_X, unity gain | at most 10 | 6.3056 | % | ss_cold | 0.41462 | 6.3056 | met on the schematic |
| model I_Z against the transistors over the DC grid, % of full scale | at most 3 |  | % |  |  |  | not measured |
| product error at I_G = ±2·I_B (k = ±2), both ranges, over the points with \|I_X\| + \|I_G\| at most 4·I_B; the specification's I_G range held to the product row's limit | at most 4 | 14.621 | % | ff_hot | 3.9052 | 14.621 | missed on the schematic |
| I_Z feedthrough in the low range (full scale 50 uA), I_G = 0, mean plus three sigma of mismatch; the conveyor biases do not switch with range | at most 3 | 10.481 | % | tt, 3sigma of 30 samples | -2.5075 | 10.481 | missed on the schematic |
| least vds - vdsat of the conveyor's output stage, follower, level diode, their bias devices and both pickups over y = vcm ± 0.2 V, conveyor alone; the y range of the pin table of Atamul architecture | at least 50 | -16.664 | mV | ss_cold | -16.664 | 12.507 | missed on the schematic |

The row product_tt, the main function at typical, is met, and so is the product row at ss_cold. Feedthrough over mismatch, the product at ff_hot, the project's rows for k = ±2 and for the y range, and the model row are not. They stand on the pending list, so the verdict is SIGNOFF OPEN, which is not a sign-off.

The output mirror and the squarer pair are drawn, and doc/layout.rst describes their layouts and their own configurations, signoff/atamul_outmirror.toml and signoff/atamul_squarers.toml. The whole-cell configuration simulates both from their extracted layouts.

The datasheet (doc/datasheet.rst) gives both ranges, the port matrix and the curves. The design review table, the review runs, the gain budget by block and the notes on design failures are under doc/.

## Tools

The project needs ngspice, xschem and Magic with the sky130A PDK under $PDK_ROOT, tclsh with tcllib, GNU make and `signoff`, the sign-off command installed on the machine. `signoff run` judges the project against the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which holds every row, part and planted fault that is not met or not built yet, with its reason. gnuplot draws the datasheet's plots (`make plots`), and Python with the klayout module ($PYTHON_EXE) the layout plots (`make layout-plot`), and neither is needed for anything else.

## Use

    make          # netlists the leaves, simulates every bench at tt and prints the table
    make test     # measurement tests, then signoff run on every configuration; what CI runs
    make review   # the review runs of doc/review_runs.rst, outside CI
    make budget   # the gain and offset budget by block, doc/gain_budget.rst, outside CI
    make crossings   # every block's shortest bench at the crossings of the specification's ranges, outside CI
    make plots    # the datasheet's plots, from the tt runs of the product and step benches
    make layout   # the drawn leaves, as build/layout/*.gds
    make layout-plot   # doc/*_layout.png from the GDS of the drawn leaves

`bash .ci/run` installs the Debian packages that the build uses, sets an empty HOME and calls `make test`.
