atamul budget: levels that the leaves give each other in the whole cell, for the block benches
* a transient staircase at k = 0, i_x at 0, -fs, +fs, -fs/2 and +fs/2, each level held 1 us and read
* at its end. the copy currents are read from the conveyor's devices, which keep their names while the
* conveyor is not drawn
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=0 vy=0 ixac=0 fs=200u
istair vcm xs pwl(0 0 1.00u 0 1.02u {-fs} 2.00u {-fs} 2.02u {fs} 3.00u {fs} 3.02u {-fs/2} 4.00u {-fs/2} 4.02u {fs/2})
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
  tran 1u 5u 1u 10n

  * points 0 to 4 are i_x = 0, -fs, +fs, -fs/2, +fs/2
  let ix = i(vsx)
  let level_l_{$range} = (v(xdut.ina_p)[0] + v(xdut.inb_p)[0])/2
  let level_s_ohm_{$range} = (v(xdut.ina_n)[1] - v(xdut.ina_n)[2])/(ix[2] - ix[1])
  let level_sum_drop_{$range} = v(vdd)[0] - (v(xdut.suma)[0] + v(xdut.sumb)[0])/2
  let level_isq_{$range} = (v(xdut.isqa)[0] + v(xdut.isqb)[0])/2
  let level_ic_{$range} = (v(xdut.icx)[0] + v(xdut.icg)[0])/2
  let level_om_{$range} = v(xdut.iom)[0]
  print level_l_{$range} level_s_ohm_{$range} level_sum_drop_{$range} level_isq_{$range} level_ic_{$range} level_om_{$range}

  * class-ab common part of an x copy, c = sqrt(q^2 + i^2/4) + standing, solved from c at 0 and at
  * +-fs in each range, since the conveyor biases switch with range. misfit is c at +-fs/2 less the fit
  let common = (@m.xdut.xconvx.xzta_cascode.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xconvx.xzba_cascode.msky130_fd_pr__pfet_01v8[id])/2
  let rise = (common[1] + common[2])/2 - common[0]
  let q = ($fs*$fs/4 - rise*rise)/(2*rise)
  let standing = common[0] - q
  let level_q_{$range}_ua = q*1e6
  let level_standing_{$range}_ua = standing*1e6
  let level_misfit_{$range}_ua = ((common[3] + common[4])/2 - sqrt(q*q + $fs*$fs/16) - standing)*1e6
  print level_q_{$range}_ua level_standing_{$range}_ua level_misfit_{$range}_ua
end
.endc
.end
