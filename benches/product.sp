atamul product: i_x stepped over the DC grid at six ratios of i_g to i(ibo), both ranges
* a transient staircase, because every dc point of the whole cell falls back to source stepping.
* each level is held 1 us, far longer than the slowest loop settles, and read at its end. rows
* start at 1 us, so the operating point, which can come from the transient fallback, is never read.
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=0 st=25u
* i_x staircase over -8 to +8 steps of st, added to the fixture's i_x source
istair vcm xs pwl(0 {-8*st} 1.00u {-8*st} 1.02u {-7*st} 2.00u {-7*st} 2.02u {-6*st} 3.00u {-6*st}
+ 3.02u {-5*st} 4.00u {-5*st} 4.02u {-4*st} 5.00u {-4*st} 5.02u {-3*st} 6.00u {-3*st} 6.02u {-2*st}
+ 7.00u {-2*st} 7.02u {-1*st} 8.00u {-1*st} 8.02u {0*st} 9.00u {0*st} 9.02u {1*st} 10.00u {1*st}
+ 10.02u {2*st} 11.00u {2*st} 11.02u {3*st} 12.00u {3*st} 12.02u {4*st} 13.00u {4*st} 13.02u {5*st}
+ 14.00u {5*st} 14.02u {6*st} 15.00u {6*st} 15.02u {7*st} 16.00u {7*st} 16.02u {8*st})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* output only at whole microseconds, the ends of the levels
option interp
* both ranges, unless ngspice is called with -D ranges=1 (high) or -D ranges=0 (low)
if $?ranges = 0
  set ranges = ( 1 0 )
end
foreach rng $ranges
  if $rng = 1
    set range = high
    set st = 25u
  else
    set range = low
    set st = 6.25u
  end
  foreach k -2 -1 -0.5 0.5 1 2
    alterparam rng = $rng
    alterparam st = $st
    alterparam kg = $k
    reset
    tran 1u 17u 1u 10n
    let ix = i(vsx)
    let ig = i(vsg)
    let iz = i(vsz)
    let ib = i(vsibo)
    * z against vcm, which the load's x sets, for the model bench
    let vz = v(z) - v(vcm)
    set name = "product_{$range}_{$k}.dat"
    wrdata $name ix ig iz ib vz
  end
end
.endc
.end
