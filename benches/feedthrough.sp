atamul feedthrough: i_g = 0, i_x at 0, +FS and -FS, both ranges, then i_x = 0 with i_g at 0, +FS and -FS, and k = 1 to show the cell multiplies
* a transient staircase, because every dc point of the whole cell falls back to source stepping.
* each level is held 1 us and read at its end. rows start at 1 us, so the operating point,
* which can come from the transient fallback, is never read.
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=0 vy=0 ixac=0 fsx=200u fsg=0
istair vcm xs pwl(0 0 1.00u 0 1.02u {fsx} 2.00u {fsx} 2.02u {-fsx})
istairg vcm gs pwl(0 0 1.00u 0 1.02u {fsg} 2.00u {fsg} 2.02u {-fsg})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
tran 1u 3u 1u 10n
let ix = i(vsx)
let iz = i(vsz)
wrdata ft_high.dat ix iz
let ig_na = vecmax(abs(i(vsg)))*1e9
print ig_na

alterparam rng = 0
alterparam fsx = 50u
reset
tran 1u 3u 1u 10n
let ix = i(vsx)
let iz = i(vsz)
wrdata ft_low.dat ix iz

* g to z: i_g steps over full scale with i_x at 0, both ranges
alterparam fsx = 0
alterparam fsg = 50u
reset
tran 1u 3u 1u 10n
let ig = i(vsg)
let iz = i(vsz)
wrdata gz_low.dat ig iz
alterparam rng = 1
alterparam fsg = 200u
reset
tran 1u 3u 1u 10n
let ig = i(vsg)
let iz = i(vsz)
wrdata gz_high.dat ig iz

* unity gain, high range
alterparam fsg = 0
alterparam fsx = 200u
alterparam kg = 1
reset
tran 1u 3u 1u 10n
let ix = i(vsx)
let ig = i(vsg)
let iz = i(vsz)
let ib = i(vsibo)
wrdata ft_follow.dat ix ig iz ib
.endc
.end
