atamul budget: levels that the leaves give each other in the whole cell, for the block benches
* a transient staircase at k = 0, i_x at 0, -fs and +fs, each level held 1 us and read at its end.
* the copy currents are read from the devices, so this bench needs the schematic (--schematic)
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=0 vy=0 ixac=0 fs=200u
istair vcm xs pwl(0 0 1.00u 0 1.02u {-fs} 2.00u {-fs} 2.02u {fs})
.save all @m.xdut.xconvx.xzta_cascode.msky130_fd_pr__pfet_01v8[id] @m.xdut.xconvx.xzba_cascode.msky130_fd_pr__pfet_01v8[id]

* gear, as in the other budget benches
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
  alterparam rng = $rng
  alterparam fs = $fs
  reset
  tran 1u 3u 1u 10n

  * points 0, 1, 2 are i_x = 0, -fs, +fs
  let ix = i(vsx)
  let level_l_{$range} = (v(xdut.ina_p)[0] + v(xdut.inb_p)[0])/2
  let level_s_ohm_{$range} = (v(xdut.ina_n)[1] - v(xdut.ina_n)[2])/(ix[2] - ix[1])
  let level_sum_drop_{$range} = v(vdd)[0] - (v(xdut.suma)[0] + v(xdut.sumb)[0])/2
  let level_isq_{$range} = (v(xdut.isqa)[0] + v(xdut.isqb)[0])/2
  let level_ic_{$range} = (v(xdut.icx)[0] + v(xdut.icg)[0])/2
  let level_om_{$range} = v(xdut.iom)[0]
  print level_l_{$range} level_s_ohm_{$range} level_sum_drop_{$range} level_isq_{$range} level_ic_{$range} level_om_{$range}

  * class-ab common part of an x copy, c = sqrt(q^2 + i^2/4) + standing, solved from c at 0 and at
  * +-fs; the conveyor bias does not switch with range, so the high range sets it
  if $rng = 1
    let common = (@m.xdut.xconvx.xzta_cascode.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xconvx.xzba_cascode.msky130_fd_pr__pfet_01v8[id])/2
    let rise = (common[1] + common[2])/2 - common[0]
    let q = ($fs*$fs/4 - rise*rise)/(2*rise)
    let level_q_ua = q*1e6
    let level_standing_ua = (common[0] - q)*1e6
    print level_q_ua level_standing_ua
  end
end
.endc
.end
