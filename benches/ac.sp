atamul ac: x to z current gain, unity gain, high range, then g to z at i_x = i(ibo)
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=1 igac=0
igac vcm gs dc 0 ac {igac}
.control
set num_threads=1
ac dec 40 100k 10g
let gain = db(i(vsz)/i(vsx))
meas ac reference find gain at=100k
let drop = gain - reference
meas ac bw when drop=-3 fall=1
let bw_mhz = bw/1e6
let gain_dc = 10^(reference/20)
print bw_mhz gain_dc

* g to z: with i_x near i_b the small-signal gain from i_g to i_z is near one
alterparam ix = 100u
alterparam ixac = 0
alterparam igac = 1
reset
ac dec 40 100k 10g
let ggain = db(i(vsz)/i(vsg))
meas ac greference find ggain at=100k
let gdrop = ggain - greference
meas ac gbw when gdrop=-3 fall=1
let g_bw_mhz = gbw/1e6
print g_bw_mhz
.endc
.end
