atamul operating point by newton alone, whole cell
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=0
.option gminsteps=0 srcsteps=0
.control
set num_threads=1

* optran overrides the two options above with its first three arguments, and its
* zero step turns off the transient fallback, which would otherwise answer silently
optran 1 0 0 0 10u 0
op
let vx_mv = (v(x) - v(y))*1000
let ibo_ua = i(vsibo)*1e6
print vx_mv ibo_ua
.endc
.end
