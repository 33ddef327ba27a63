atamul_squarers budget: gain of the pair against i(ibo)/i_b, and its linear term
* levels of the neighbouring leaves at tt, ss_cold and ff_hot, read off the whole cell. each conveyor
* copy carries the class-ab common part sqrt(q^2 + i^2/4) + standing, fitted to the cell's copies in each range
* the three corners have three supplies, so vdd picks the level of each
.func corner(typical, slow, fast) {vdd < 1.7 ? slow : vdd > 1.9 ? fast : typical}
.param rng=1
.param drop_high={corner(0.570, 0.488, 0.711)} drop_low={corner(0.565, 0.483, 0.702)}
.param q_high={corner(30.0u, 22.1u, 45.0u)} q_low={corner(16.0u, 11.7u, 24.1u)}
.param standing_high={corner(5.9u, 4.8u, 7.2u)} standing_low={corner(3.0u, 2.5u, 3.8u)}
.param ic_high={corner(0.703, 0.483, 0.960)} ic_low={corner(0.747, 0.523, 1.014)}
.param om_level={corner(0.926, 0.679, 1.163)}
.param sum_drop={rng > 0.5 ? drop_high : drop_low}
.param ic_level={rng > 0.5 ? ic_high : ic_low}
.param q={rng > 0.5 ? q_high : q_low}
.param standing={rng > 0.5 ? standing_high : standing_low}

* supplies and drivers
vvdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrange ranges 0 {rng*vdd}
rrange ranges range 1k
ven ens 0 {vdd}
ren ens en 1k

* bias block, its other sinks at the levels of their loads
xbias vdd 0 en range rng rngb isqa isqb icx icg iom ibo atamul_bias
vsicx iclevel icx 0
vsicg iclevel icg 0
viclevel iclevel 0 {ic_level}
vsiom omlevel iom 0
vomlevel omlevel 0 {om_level}
vsibo vcm ibo 0

* squarer pair, bias pins straight from the bias block
vsisqa isqa_pin isqa 0
vsisqb isqb_pin isqb 0
xdut vdd 0 isqa_pin isqb_pin rng rngb ina_p ina_n inb_p inb_n suma sumb atamul_squarers

* sums held by the output pickups
vsuma sumlevel suma 0
vsumb sumlevel sumb 0
vsumlevel vdd sumlevel {sum_drop}

* conveyor copies: each port feeds a bottom copy c + i/2 and a top copy c - i/2. a takes x + g and
* b takes x - g, as the top level wires them.
* a transient staircase, because the dc sweeps of this bench fell back to gmin or source stepping at
* most points and took over five minutes at tt. each level is held 1 us and read at its end, from
* 1 us on, so the operating point is never read. with xs = 1 and ks = 0, i_x steps through the
* levels of the output mirror bench, then -0.875 fs and 0.875 fs, at a fixed k = kg; with xs = 0 and ks = 1, i_x stays at 0 and k
* steps through 0, -1, 1, -2 and 2
.param fs=200u dwell=1u edge=20n xs=1 kg=0 ks=0
vix ix 0 pwl(0 0 {1*dwell} 0 {1*dwell+edge} {-fs*xs} {2*dwell} {-fs*xs} {2*dwell+edge} {-0.55*fs*xs}
+ {3*dwell} {-0.55*fs*xs} {3*dwell+edge} {-0.5*fs*xs} {4*dwell} {-0.5*fs*xs} {4*dwell+edge} {-0.45*fs*xs}
+ {5*dwell} {-0.45*fs*xs} {5*dwell+edge} {0.45*fs*xs} {6*dwell} {0.45*fs*xs} {6*dwell+edge} {0.5*fs*xs}
+ {7*dwell} {0.5*fs*xs} {7*dwell+edge} {0.55*fs*xs} {8*dwell} {0.55*fs*xs} {8*dwell+edge} {fs*xs}
+ {9*dwell} {fs*xs} {9*dwell+edge} {-0.875*fs*xs} {10*dwell} {-0.875*fs*xs} {10*dwell+edge} {0.875*fs*xs})
vkg kg 0 pwl(0 {kg} {1*dwell} {kg} {1*dwell+edge} {kg-ks} {2*dwell} {kg-ks} {2*dwell+edge} {kg+ks}
+ {3*dwell} {kg+ks} {3*dwell+edge} {kg-2*ks} {4*dwell} {kg-2*ks} {4*dwell+edge} {kg+2*ks})
bina_p vdd ina_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} + v(kg)*i(vsibo)/2
bina_n vdd ina_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} - v(kg)*i(vsibo)/2
binb_p vdd inb_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} - v(kg)*i(vsibo)/2
binb_n vdd inb_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} + v(kg)*i(vsibo)/2

* newton needs up to about 200 iterations from the nodeset, against the default limit of 100
.option itl1=500 itl2=200
.nodeset v(xbias.vp)=0.55 v(xbias.n1)=0.55 v(xbias.vcn)=0.94 v(xbias.vcc)=0.94 v(xbias.vn)=0.66 v(xbias.vb)=0.66 v(xbias.vf)=0.66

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

  * points 0 to 4 hold i_x at 0 and k at 0, -1, 1, -2 and 2
  alterparam rng = $rng
  alterparam fs = $fs
  alterparam xs = 0
  alterparam kg = 0
  alterparam ks = 1
  reset
  * the run goes on one level past point 4, whose output point the interpolation drops at 5 us
  tran 1u 6u 1u 10n

  * bias as the squarers receive it
  let ib = 2*(i(vsisqa)[0] + i(vsisqb)[0])
  let ibo = i(vsibo)[0]
  set ibo = "$&ibo"
  let sq_ib_{$range}_ua = ib*1e6
  let sq_ibo_ratio_{$range} = ibo/ib
  print sq_ib_{$range}_ua sq_ibo_ratio_{$range}

  * each sum at rest over 2 i_b, the offset, and the linear term: the part of 2(suma - sumb) that
  * is odd in i_g, at i_x = 0
  let delta = i(vsuma) - i(vsumb)
  let sq_rest_{$range} = (i(vsuma)[0] + i(vsumb)[0])/(4*ib)
  let sq_offset_{$range}_ua = 2*delta[0]*1e6
  let sq_offset_{$range}_pct = 100*2*delta[0]/$fs
  print sq_rest_{$range} sq_offset_{$range}_ua sq_offset_{$range}_pct
  let sq_linear_k1_{$range}_ua = (delta[2] - delta[1])*1e6
  let sq_linear_k1_{$range}_pct = 100*(delta[2] - delta[1])/$fs
  let sq_linear_k2_{$range}_ua = (delta[4] - delta[3])*1e6
  let sq_linear_k2_{$range}_pct = 100*(delta[4] - delta[3])/$fs
  print sq_linear_k1_{$range}_ua sq_linear_k1_{$range}_pct sq_linear_k2_{$range}_ua sq_linear_k2_{$range}_pct

  * i_x levels are points 0 to 10: 0, -fs, -0.55 fs, -fs/2, -0.45 fs, 0.45 fs, fs/2, 0.55 fs, fs,
  * -0.875 fs and 0.875 fs. the slope at mid-scale is the mean of the slopes at +-fs/2, and the gains
  * are secants through -i_x and +i_x, so terms even in i_x drop out. the secant at 0.875 fs reaches
  * the largest inputs of the product bench's grid at k = 2 that lie within 4 i(ibo)
  foreach k 0.5 1 2
    set name = k$k
    if $k = 0.5
      set name = k0p5
    end
    alterparam rng = $rng
    alterparam fs = $fs
    alterparam xs = 1
    alterparam kg = $k
    alterparam ks = 0
    reset
    * the run goes on one level past point 10, whose output point the interpolation can drop
    tran 1u 12u 1u 10n
    let delta = i(vsuma) - i(vsumb)
    let ix = v(ix)
    let slope_plus = (delta[7] - delta[5])/(ix[7] - ix[5])
    let slope_minus = (delta[4] - delta[2])/(ix[4] - ix[2])
    let sq_slope_mid_{$name}_{$range} = (slope_plus + slope_minus)/$k
    let sq_gain_mid_{$name}_{$range} = 2*(delta[6] - delta[3])/($k*(ix[6] - ix[3]))
    let reach = ($fs + $k*$ibo)/$ibo
    let sq_reach_full_{$name}_{$range} = reach
    print sq_slope_mid_{$name}_{$range} sq_gain_mid_{$name}_{$range} sq_reach_full_{$name}_{$range}
    if reach <= 4
      let sq_gain_full_{$name}_{$range} = 2*(delta[8] - delta[1])/($k*(ix[8] - ix[1]))
      print sq_gain_full_{$name}_{$range}
    end
    let reach = (0.875*$fs + $k*$ibo)/$ibo
    if reach <= 4
      let sq_gain_edge_{$name}_{$range} = 2*(delta[10] - delta[9])/($k*(ix[10] - ix[9]))
      print sq_gain_edge_{$name}_{$range}
    end
  end
end
.endc
.end
