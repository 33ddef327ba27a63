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
* b takes x - g, as the top level wires them
vix ix 0 0
vkg kg 0 0
bina_p vdd ina_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} + v(kg)*i(vsibo)/2
bina_n vdd ina_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} - v(kg)*i(vsibo)/2
binb_p vdd inb_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} - v(kg)*i(vsibo)/2
binb_n vdd inb_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(kg)*i(vsibo))^2/4) + {standing} + v(kg)*i(vsibo)/2

* newton needs up to about 200 iterations from the nodeset, against the default limit of 100
.option itl1=500 itl2=200
.nodeset v(xbias.vp)=0.55 v(xbias.n1)=0.55 v(xbias.vcn)=0.94 v(xbias.vcc)=0.94 v(xbias.vn)=0.66 v(xbias.vb)=0.66 v(xbias.vf)=0.66

.control
set num_threads=1

foreach rng 1 0
  if $rng = 1
    set range = high
    set fs = 200e-6
  else
    set range = low
    set fs = 50e-6
  end
  alterparam rng = $rng
  reset

  * bias as the squarers receive it
  alter vkg dc = 0
  alter vix dc = 0
  op
  let ib = 2*(i(vsisqa) + i(vsisqb))
  let ibo = i(vsibo)
  set ibo = "$&ibo"
  let sq_ib_{$range}_ua = ib*1e6
  let sq_ibo_ratio_{$range} = ibo/ib
  print sq_ib_{$range}_ua sq_ibo_ratio_{$range}

  * each sum at rest over 2 i_b, the offset, and the linear term: the part of 2(suma - sumb) that
  * is odd in i_g, at i_x = 0
  let sq_rest_{$range} = (i(vsuma) + i(vsumb))/(4*ib)
  let sq_offset_{$range}_ua = 2*(i(vsuma) - i(vsumb))*1e6
  let sq_offset_{$range}_pct = 100*2*(i(vsuma) - i(vsumb))/$fs
  print sq_rest_{$range} sq_offset_{$range}_ua sq_offset_{$range}_pct
  foreach k 1 2
    alter vkg dc = -$k
    op
    let minus = i(vsuma) - i(vsumb)
    set minus = "$&minus"
    alter vkg dc = $k
    op
    let plus = i(vsuma) - i(vsumb)
    let sq_linear_k{$k}_{$range}_ua = (plus - $minus)*1e6
    let sq_linear_k{$k}_{$range}_pct = 100*(plus - $minus)/$fs
    print sq_linear_k{$k}_{$range}_ua sq_linear_k{$k}_{$range}_pct
  end

  * i_x over +-fs in 40 steps: -fs/2, 0, +fs/2 are points 10, 20, 30. the slope at mid-scale is the
  * mean of the slopes at +-fs/2, and the gains are secants through -i_x and +i_x, so terms even in i_x drop out
  let step = $fs/20
  set step = "$&step"
  foreach k 0.5 1 2
    set name = k$k
    if $k = 0.5
      set name = k0p5
    end
    alter vkg dc = $k
    dc vix -$fs $fs $step
    let delta = i(vsuma) - i(vsumb)
    let ix = v(ix)
    let slope_plus = (delta[31] - delta[29])/(ix[31] - ix[29])
    let slope_minus = (delta[11] - delta[9])/(ix[11] - ix[9])
    let sq_slope_mid_{$name}_{$range} = (slope_plus + slope_minus)/$k
    let sq_gain_mid_{$name}_{$range} = 2*(delta[30] - delta[10])/($k*(ix[30] - ix[10]))
    let reach = ($fs + $k*$ibo)/$ibo
    let sq_reach_full_{$name}_{$range} = reach
    print sq_slope_mid_{$name}_{$range} sq_gain_mid_{$name}_{$range} sq_reach_full_{$name}_{$range}
    if reach <= 4
      let sq_gain_full_{$name}_{$range} = 2*(delta[40] - delta[0])/($k*(ix[40] - ix[0]))
      print sq_gain_full_{$name}_{$range}
    end
  end
end
.endc
.end
