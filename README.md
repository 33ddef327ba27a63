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

The table is spec/table.md of `signoff run signoff/atamul.toml` at commit 6b4361f. Its rows took 32 min on 8 cores, which other runs shared. The squarer pair and the output mirror are simulated from their extracted layouts (capacitance only), and the bias block and the conveyors from their schematics with junction areas and estimated wire loads; signoff calls such a run "on the schematic" because part of the cell is a schematic. Every row is judged at the five corners of the specification: tt, ss_cold, ff_hot, ss_hot (ss, 1.62 V, 85 C, resistors low, capacitors high) and ff_hot_low_supply (ff, 1.62 V, 85 C). The feedthrough rows are mean and three sigma of 30 mismatch samples at tt.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD of I_Z, I_X a 1 MHz sine at 80% of full scale, I_G = I_B, high range | at most 2 | 1.8466 | % | ss_cold | 0.9267 | 1.8466 | met on the schematic |
| THD of I_Z, stretch | at most 1 | 1.8466 | % | ss_cold | 0.9267 | 1.8466 | missed on the schematic (stretch) |
| X-to-Z -3 dB current bandwidth, unity gain, high range | at least 50 | 52 | MHz | ss_cold | 52 | 66.582 | met on the schematic |
| X-to-Z -3 dB current bandwidth, stretch | at least 150 | 52 | MHz | ss_cold | 52 | 66.582 | missed on the schematic (stretch) |
| Y-to-X voltage gain over 0.1 V either side of mid-supply, I_X = 0 | at least 0.95, at most 1 | 0.9455 | V/V | ss_hot | 0.9455 | 0.96869 | missed on the schematic |
| I_Z feedthrough with I_G = 0 and I_X at full scale, % of full scale | at most 3 | 9.9163 | % | tt, 3sigma of 30 samples | -1.7526 | 9.9163 | missed on the schematic |
| I_B in the high range over I_B in the low range | at least 3.88, at most 4.12 | 3.9756 |  | ss_cold | 3.9756 | 3.9761 | met on the schematic |
| I_B error 5 us after a 10 us supply ramp ends, % of its final value | at most 1 | 0.0033478 | % | ss_hot | 3.5061e-09 | 0.0033478 | met on the schematic |
| quiescent supply current, high range | at most 2.7 | 2.5721 | mA | tt | 2.5721 | 2.5721 | met on the schematic |
| four-quadrant product error over the DC grid, both ranges, % of full scale, typical | at most 2 | 2.3348 | % | tt | 2.3348 | 2.3348 | missed on the schematic |
| four-quadrant product error over the DC grid, both ranges, % of full scale | at most 4 | 7.6475 | % | ff_hot | 2.3348 | 7.6475 | missed on the schematic |
| I_Z overshoot for a 10% of full-scale step of I_X, unity gain | at most 10 | 16.029 | % | ss_cold | 8.6766 | 16.029 | missed on the schematic |
| model I_Z against the transistors over the DC grid, % of full scale | at most 3 | 0.9676 | % | tt | 0.9676 | 0.9676 | met on the schematic |
| product error at I_G = ±2·I_B (k = ±2), both ranges, over the points with \|I_X\| + \|I_G\| at most 4·I_B; the specification's I_G range held to the product row's limit | at most 4 | 16.333 | % | ff_hot | 4.7573 | 16.333 | missed on the schematic |
| I_Z feedthrough in the low range (full scale 50 uA), I_G = 0, mean plus three sigma of mismatch | at most 3 | 10.19 | % | tt, 3sigma of 30 samples | -2.2872 | 10.19 | missed on the schematic |
| G-to-Z feedthrough: change of I_Z as I_G goes to ±FS with I_X = 0, % of full scale, worse range; the X feedthrough row's limit, held at every corner without mismatch | at most 3 | 3.8948 | % | ss_hot | 0.8576 | 3.8948 | missed on the schematic |
| least vds - vdsat over the transistors of the cell meant to be saturated (the exemption list of the headroom bench names the others), at rest and at (I_X, k) = (±FS, ±1), high range | at least 50 | 37.377 | mV | ss_cold | 37.377 | 61.975 | missed on the schematic |
| least vds - vdsat of the conveyor's output stage, follower, level diode, their bias devices and both pickups over y = vcm ± 0.2 V, conveyor alone; the y range of the pin table of Atamul architecture | at least 50 | -7.3775 | mV | ss_cold | -7.3775 | 64.243 | missed on the schematic |

THD, bandwidth, the I_B ratio and start-up are met at every corner, the supply current and the model row at tt, where they are judged, and the multiplier works at 1.62 V and 85 C, and the squarer pair and the output mirror keep their headroom there. The product rows (2.33 % at tt, up to 7.65 % at ff_hot), the step overshoot (up to 16.0 % at ss_cold), the voltage gain at ss_hot, feedthrough over mismatch in both ranges, and the project's rows for k = ±2, G-to-Z feedthrough at the hot low-supply corners, headroom (the conveyors keep 37 to 62 mV) and the y range are not met. They stand on the pending list, signoff/pending, with their figures and the records of the attempts made, so the verdict is SIGNOFF OPEN, which is not a sign-off.

The squarer pair and the output mirror are drawn; doc/layout.rst describes their layouts and their own configurations, signoff/atamul_squarers.toml and signoff/atamul_outmirror.toml, which pass DRC and LVS and each judge one row on the leaf alone.

| Leaf | Area | From |
|---|---|---|
| atamul_squarers | 24226 um² | atamul_squarers.area_um2, `signoff run signoff/atamul_squarers.toml` at commit 23f24bd |
| atamul_outmirror | 8998 um² | atamul_outmirror.area_um2, `signoff run signoff/atamul_outmirror.toml` at commit 23f24bd |

The datasheet (doc/datasheet.rst) gives both ranges, the port matrix, the port impedances and bandwidths at each corner, every row at each corner with its margin, the model's parameters, the areas and the curves. The design review table, the review runs, the gain budget by block and the notes on design failures are under doc/.

## Tools

The project needs ngspice, xschem and Magic with the sky130A PDK under $PDK_ROOT, Icarus Verilog (iverilog and vvp) and Verilator (lint only) for the model, tclsh with tcllib, GNU make and `signoff`, the sign-off command installed on the machine. `signoff run` judges the project against the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which holds every row, part and planted fault that is not met or not built yet, with its reason. gnuplot draws the datasheet's plots (`make plots`), and Python with the klayout module ($PYTHON_EXE) the layout plots (`make layout-plot`), and neither is needed for anything else.

## Planted faults

Each is a patch under tests/faults/ that `signoff run` applies to a copy of the project, rebuilds and judges; the fault must turn a passing item into a failing one.

| Patch | Slip | Caught by |
|---|---|---|
| startup_tied_off.patch | the bias block's start-up injector has its gate tied to vss | the start-up row (signoff/atamul.toml) |
| squarer_b_bias.patch | squarer B's loop feeds have eight units where four were meant, in the schematic and the layout alike, so squarer B runs at 2·I_B | the row model: the model's parameters come from the block benches, but a pair of unequal squarers gives terms that its law cannot follow |
| squarers_via.patch | a gate stub of the squarer pair's layout has no via | LVS (signoff/atamul_squarers.toml) |

## Real-number model

model/atamul.sv is a timed real-number SystemVerilog model of the port matrix for the array's chip simulations (Icarus Verilog, `iverilog -g2012`). It reads like its equations: I_Y = 0, V_X = V_Y + R_X·I_X, V_G = vcm + R_G·I_G, and I_Z = GAIN·I_X·I_G/I_B plus the offset and the squarers' higher terms, through one pole, with range and enable pins and I(ibo) as the reference that the array reads. Its parameters are never typed in: the model bench (model/bench.tcl, the command bench `model` of signoff/atamul.toml) simulates the block benches of the gain budget and a port bench at a corner, derives them, and writes them as atamul_params.svh in its run folder. It then runs the model over the product bench's grid and compares it with the whole cell simulated over the same grid; the row model holds the difference to 3 % of full scale at tt. tests/model_tb.sv checks the model's equations in `make test`, and `make model-records` writes doc/model_records.rst, the records too long for CI. The datasheet's section on the model gives the parameters at each corner.

## Use

    make          # netlists the leaves, simulates every bench at tt and prints the table
    make test     # measurement tests, the model's testbench, then signoff run on every configuration; what CI runs
    make model-test      # the model's own testbench in Icarus
    make model-records   # the model's long records, doc/model_records.rst, outside CI
    make review   # the review runs of doc/review_runs.rst, outside CI
    make headroom-table   # the headroom tables of doc/headroom.rst, from the headroom bench at the five corners, outside CI
    make budget   # the gain and offset budget by block, doc/gain_budget.rst, outside CI
    make routes   # the gain routes study on the squarer pair alone, doc/gain_budget.rst, outside CI
    make crossings   # every block's shortest bench at the crossings of the specification's ranges, outside CI
    make plots    # the datasheet's plots, from the tt runs of the product, step, thd and model benches
    make layout   # the drawn leaves, as build/layout/*.gds
    make layout-plot   # doc/*_layout.png from the GDS of the drawn leaves

`bash .ci/run` installs the Debian packages that the build uses, sets an empty HOME and calls `make test`.

### In a tile

xschem/atamul.sym is the symbol of the whole cell, with the pins of the datasheet's pin table. Add the project's xschem/ folder to xschem's library path, place the symbol, and include the netlists in the tile's SPICE, for example in a code block of the tile's schematic:

    # xschemrc of the tile
    append XSCHEM_LIBRARY_PATH :/path/to/atamul/xschem

    * code block of the tile's schematic
    .include /path/to/atamul/netlist/atamul_bias.spice
    .include /path/to/atamul/netlist/atamul_conveyor.spice
    .include /path/to/atamul/netlist/atamul_squarers.spice
    .include /path/to/atamul/netlist/atamul_outmirror.spice
    .include /path/to/atamul/netlist/atamul.spice

The symbol is netlisted as one line in the order of the subcircuit, `x1 vdd vss y x g z vcm ibo range en atamul`; it draws no schematic of its own, so xschem writes no empty .subckt for it. Return x and g through the previous tiles to vcm, load z with the next tile's x (or a node held near vcm, within the pin table's z range), hold ibo near vcm and program I_G as k·I(ibo). The leaf netlists are the schematics; the drawn squarer pair and output mirror are extracted by `signoff run`, which simulates them so.

For a chip simulation, take atamul_params.svh from `signoff sim signoff/atamul.toml model --corner CORNER` (it lands in build/signoff/atamul.sim.model/spec/model/CORNER/) and instantiate the model with it:

    `include "atamul_params.svh"
    atamul `ATAMUL_PARAMS x1 (.v_y(v_y), .i_y(i_y), .i_x(i_x), .v_x(v_x), .i_g(i_g), .v_g(v_g),
                              .v_z(v_z), .i_z(i_z), .vcm(vcm), .i_ibo(i_ibo), .range(range), .en(en));

Every current of the model is into its pin, every voltage against ground; an unknown range or en makes every output NaN.
