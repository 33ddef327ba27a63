atamul budget: path gain of the whole cell at mid-scale and full scale, and its offset at i_x = 0
* a transient staircase, because every dc point of the whole cell falls back to source stepping.
* each level is held 1 us and read at its end, from 1 us on, so the operating point is never read.
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=1 vy=0 ixac=0 fs=200u dwell=1u edge=20n

* i_x levels 0, -fs, -0.55 fs, -fs/2, -0.45 fs, 0.45 fs, fs/2, 0.55 fs, fs, added to the fixture's source
istair vcm xs pwl(0 0 {1*dwell} 0 {1*dwell+edge} {-fs} {2*dwell} {-fs} {2*dwell+edge} {-0.55*fs}
+ {3*dwell} {-0.55*fs} {3*dwell+edge} {-0.5*fs} {4*dwell} {-0.5*fs} {4*dwell+edge} {-0.45*fs}
+ {5*dwell} {-0.45*fs} {5*dwell+edge} {0.45*fs} {6*dwell} {0.45*fs} {6*dwell+edge} {0.5*fs}
+ {7*dwell} {0.5*fs} {7*dwell+edge} {0.55*fs} {8*dwell} {0.55*fs} {8*dwell+edge} {fs})

* gear, because trapezoidal integration lets the conveyor copy currents drift by tenths of a
* microampere over microseconds after a large step, while every node voltage holds still
.option method=gear

.control
set num_threads=1
option interp

foreach rng 1 0
  if $rng = 1
    set range = high
    set fs = 200e-6
  else
    set range = low
    set fs = 50e-6
  end

  * i_z at i_x = 0 for k = 0, and the part odd in i_g at k = 1 and 2
  alterparam rng = $rng
  alterparam fs = $fs
  alterparam kg = 0
  reset
  tran 1u 1u 0 10n
  let iz = i(vsz)[length(time) - 1]
  let path_offset_{$range}_ua = iz*1e6
  let path_offset_{$range}_pct = 100*iz/$fs
  print path_offset_{$range}_ua path_offset_{$range}_pct
  foreach k 1 2
    alterparam rng = $rng
    alterparam fs = $fs
    alterparam kg = -$k
    reset
    tran 1u 1u 0 10n
    let iz = i(vsz)[length(time) - 1]
    set minus = "$&iz"
    alterparam rng = $rng
    alterparam fs = $fs
    alterparam kg = $k
    reset
    tran 1u 1u 0 10n
    let iz = i(vsz)[length(time) - 1]
    let path_linear_k{$k}_{$range}_ua = (iz - $minus)/2*1e6
    let path_linear_k{$k}_{$range}_pct = 100*(iz - $minus)/2/$fs
    print path_linear_k{$k}_{$range}_ua path_linear_k{$k}_{$range}_pct
  end

  * the staircase at k = 0.5, 1 and 2. k is taken as i(g)/i(ibo), as the cell sees it. the slope at
  * mid-scale is the mean of the slopes at +-fs/2; the gains are secants through -i_x and +i_x
  foreach k 0.5 1 2
    set name = k$k
    if $k = 0.5
      set name = k0p5
    end
    alterparam rng = $rng
    alterparam fs = $fs
    alterparam kg = $k
    reset
    tran 1u 9u 1u 10n
    let ix = i(vsx)
    let iz = i(vsz)
    let ratio = mean(i(vsg)/i(vsibo))
    let ibo = mean(i(vsibo))
    let slope_plus = (iz[7] - iz[5])/(ix[7] - ix[5])
    let slope_minus = (iz[4] - iz[2])/(ix[4] - ix[2])
    let path_slope_mid_{$name}_{$range} = (slope_plus + slope_minus)/(2*ratio)
    let path_gain_mid_{$name}_{$range} = (iz[6] - iz[3])/(ratio*(ix[6] - ix[3]))
    let reach = ($fs + ratio*ibo)/ibo
    let path_reach_full_{$name}_{$range} = reach
    print path_slope_mid_{$name}_{$range} path_gain_mid_{$name}_{$range} path_reach_full_{$name}_{$range}
    if $k = 1
      let path_load_ohm_{$range} = -(v(z)[6] - v(z)[3])/(iz[6] - iz[3])
      print path_load_ohm_{$range}
    end
    if reach <= 4
      let path_gain_full_{$name}_{$range} = (iz[8] - iz[1])/(ratio*(ix[8] - ix[1]))
      print path_gain_full_{$name}_{$range}
    end
  end
end
.endc
.end
