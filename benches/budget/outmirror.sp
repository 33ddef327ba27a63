atamul_outmirror budget: gain from the sums to z, and offset with equal sums at rest
* levels of the neighbouring leaves at tt, ss_cold and ff_hot, read off the whole cell. rest is each
* sum at i_x = i_g = 0 over 2 i_b, as the squarer bench prints it
* the three corners have three supplies, so vdd picks the level of each
.func corner(typical, slow, fast) {vdd < 1.7 ? slow : vdd > 1.9 ? fast : typical}
.param rng=1 fs=200u dwell=1u edge=20n
.param isq_high={corner(0.563, 0.360, 0.787)} isq_low={corner(0.686, 0.468, 0.941)}
.param rest_high={corner(0.992, 0.988, 0.988)} rest_low={corner(0.994, 0.989, 0.989)}
.param ic_high={corner(0.703, 0.483, 0.960)} ic_low={corner(0.747, 0.523, 1.014)}
.param isq_level={rng > 0.5 ? isq_high : isq_low}
.param ic_level={rng > 0.5 ? ic_high : ic_low}
.param rest={rng > 0.5 ? rest_high : rest_low}

* supplies and drivers
vvdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrange ranges 0 {rng*vdd}
rrange ranges range 1k
ven ens 0 {vdd}
ren ens en 1k

* bias block, its other sinks at the levels of their loads
xbias vdd 0 en range rng rngb isqa isqb icx icg iom ibo atamul_bias
vsisqa isqlevel isqa 0
vsisqb isqlevel isqb 0
visqlevel isqlevel 0 {isq_level}
vsicx iclevel icx 0
vsicg iclevel icg 0
viclevel iclevel 0 {ic_level}
vsibo vcm ibo 0

* the squarer pair sinks its sums as the square law gives them, s = rest 2 i_b + (i_x +- i_g)^2/(8 i_b),
* with i_b as the bias block sends it and i_g = k i(ibo)
vix ix 0 pwl(0 0 {1*dwell} 0 {1*dwell+edge} {-fs} {2*dwell} {-fs} {2*dwell+edge} {-0.55*fs}
+ {3*dwell} {-0.55*fs} {3*dwell+edge} {-0.5*fs} {4*dwell} {-0.5*fs} {4*dwell+edge} {-0.45*fs}
+ {5*dwell} {-0.45*fs} {5*dwell+edge} {0.45*fs} {6*dwell} {0.45*fs} {6*dwell+edge} {0.5*fs}
+ {7*dwell} {0.5*fs} {7*dwell+edge} {0.55*fs} {8*dwell} {0.55*fs} {8*dwell+edge} {fs})
vkg kg 0 0
bsuma suma_sink 0 i = {rest}*4*(i(vsisqa) + i(vsisqb)) + (v(ix) + v(kg)*i(vsibo))^2/(16*(i(vsisqa) + i(vsisqb)))
bsumb sumb_sink 0 i = {rest}*4*(i(vsisqa) + i(vsisqb)) + (v(ix) - v(kg)*i(vsibo))^2/(16*(i(vsisqa) + i(vsisqb)))
vsuma suma suma_sink 0
vsumb sumb sumb_sink 0

* output mirror, z held at vcm
xdut vdd 0 iom suma sumb z atamul_outmirror
vsz vcm z 0

* a transient staircase, because the first dc point of this bench failed even source stepping at tt.
* each level is held 1 us and read at its end, from 1 us on, so the operating point is never read.
* gear, as in the conveyor bench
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

  * offset with both sums at rest
  alterparam rng = $rng
  alterparam fs = $fs
  reset
  alter vkg dc = 0
  tran 1u 1u 0 10n
  let last = length(time) - 1
  let ibo = i(vsibo)[last]
  set ibo = "$&ibo"
  let om_offset_{$range}_ua = i(vsz)[last]*1e6
  let om_offset_{$range}_pct = 100*i(vsz)[last]/$fs
  let om_rest_{$range}_ua = i(vsuma)[last]*1e6
  print om_offset_{$range}_ua om_offset_{$range}_pct om_rest_{$range}_ua

  * output conductance at z, which the next tile's x resistance turns into gain error
  alter vsz dc = 0.05
  tran 1u 1u 0 10n
  let iz = i(vsz)[length(time) - 1]
  set low_z = "$&iz"
  alter vsz dc = -0.05
  tran 1u 1u 0 10n
  let iz = i(vsz)[length(time) - 1]
  let om_gz_{$range}_us = (iz - $low_z)/0.1*1e6
  print om_gz_{$range}_us
  alter vsz dc = 0

  * i_x levels are points 0 to 8: 0, -fs, -0.55 fs, -fs/2, -0.45 fs, 0.45 fs, fs/2, 0.55 fs, fs. the
  * gain is i_z over 2 (suma - sumb), as a slope at mid-scale and as secants through -i_x and +i_x
  foreach k 0.5 1 2
    set name = k$k
    if $k = 0.5
      set name = k0p5
    end
    alterparam rng = $rng
    alterparam fs = $fs
    reset
    alter vkg dc = $k
    tran 1u 9u 1u 10n
    let iz = i(vsz)
    let twice = 2*(i(vsuma) - i(vsumb))
    let slope_plus = (iz[7] - iz[5])/(twice[7] - twice[5])
    let slope_minus = (iz[4] - iz[2])/(twice[4] - twice[2])
    let om_slope_mid_{$name}_{$range} = (slope_plus + slope_minus)/2
    let om_gain_mid_{$name}_{$range} = (iz[6] - iz[3])/(twice[6] - twice[3])
    let reach = ($fs + $k*$ibo)/$ibo
    print om_slope_mid_{$name}_{$range} om_gain_mid_{$name}_{$range}
    if reach <= 4
      let om_gain_full_{$name}_{$range} = (iz[8] - iz[1])/(twice[8] - twice[1])
      print om_gain_full_{$name}_{$range}
    end
  end
end
.endc
.end
