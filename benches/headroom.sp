atamul headroom: vds - vdsat of every transistor at rest and at (+-FS, +-1), high range
* the operating points come from source stepping, because newton alone fails on the whole cell
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=0 vy=0 ixac=0
.control
set num_threads=1
set altshow

op
show m : vds vdsat > headroom_rest.txt

alterparam ix = 200u
alterparam kg = 1
reset
op
show m : vds vdsat > headroom_plus_plus.txt

alterparam ix = -200u
alterparam kg = -1
reset
op
show m : vds vdsat > headroom_minus_minus.txt

alterparam ix = 200u
alterparam kg = -1
reset
op
show m : vds vdsat > headroom_plus_minus.txt

alterparam ix = -200u
alterparam kg = 1
reset
op
show m : vds vdsat > headroom_minus_plus.txt
.endc
.end
