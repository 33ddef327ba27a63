atamul z compliance: the load's level swept over vcm +/- 0.2 V, unity gain, i_x at +FS and -FS
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=200u kg=1 vy=0 ixac=0
.control
set num_threads=1
* the fixture's sense source at z is in series with the load's x port, so its dc value
* moves z against the load; the load's own x resistance adds about i_z times 1 kohm, so
* the sweep runs to +/- 0.45 V and i_z is read where v(z) - vcm crosses +/- 0.2 V
foreach current 200u -200u
  alterparam ix = $current
  reset
  dc vsz -0.45 0.45 0.05
  let iz = i(vsz)
  let level = v(z) - v(vcm)
  meas dc iz_top find iz when level=0.2
  meas dc iz_bottom find iz when level=-0.2
  let inside = abs(level) le 0.2
  let inner_most = vecmax(iz*inside - (1 - inside))
  let inner_least = vecmin(iz*inside + (1 - inside))
  let ends_most = (iz_top + iz_bottom + abs(iz_top - iz_bottom))/2
  let ends_least = (iz_top + iz_bottom - abs(iz_top - iz_bottom))/2
  let iz_most = (inner_most + ends_most + abs(inner_most - ends_most))/2
  let iz_least = (inner_least + ends_least - abs(inner_least - ends_least))/2
  let change = 100*(iz_most - iz_least)/200u
  let iz_ua = 1e6*(iz_top + iz_bottom)/2
  echo "iz_ua = $&iz_ua"
  echo "z_change_pct = $&change"
end
.endc
.end
