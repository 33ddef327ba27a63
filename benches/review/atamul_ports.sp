atamul port impedances at i_x = 0, unity gain, high range
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=0

* test current into g, beside the dac
igtest vcm gs dc 0 ac 0

.control
set num_threads=1

* r_x, current into x through the previous tile's network
alter iix acmag = 1
ac lin 1 10 10
let r_x_ohm = real(v(x)/i(vsx))
print r_x_ohm
alter iix acmag = 0

* r_g
alter igtest acmag = 1
ac lin 1 10 10
let r_g_ohm = real(v(g)/i(vsg))
print r_g_ohm
alter igtest acmag = 0

* the load at z is a conveyor's x port of about 1 kohm, so z is driven by a voltage in
* series with it and r_z is read from v(z) over the current into z
alter vsz acmag = 1
ac lin 1 10 10
let r_z_ohm = real(v(z)/i(vsz))
print r_z_ohm
alter vsz acmag = 0

* y input capacitance from the current through the 1 kohm source resistor
alter vysrc acmag = 1
ac lin 1 1meg 1meg
let y_current = (v(ys) - v(y))/1k
let c_y_ff = imag(y_current/v(y))/(2*pi*1meg)*1e15

print c_y_ff
.endc
.end
