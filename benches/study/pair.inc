* squarer pair alone for the gain routes study, included by the study decks after their xdut line.
* the including deck sets ic_ref_high, ic_ref_low, gamma_ref_high and gamma_ref_low as .csparam lines. ib_high and
* ib_low are the corner's i_b in each range, from the budget_bias run at that corner, which make
* routes passes with --at; the defaults are those of tt.
.param ib_high=99.97u ib_low=25.00u
.csparam ib_high_value={ib_high} ib_low_value={ib_low}
.param rng=1 q=30u standing=5.9u

* supplies and range
vvdd vdd 0 {vdd}
vrng rng 0 {rng*vdd}
vrngb rngb 0 {(1-rng)*vdd}
btemp celsius 0 v = temper

* squarer bias, a quarter of i_sq into each pin
viset iset 0 100u
bisqa isqa 0 i = v(iset)/4
bisqb isqb 0 i = v(iset)/4

* conveyor copies: class-ab common part, a takes x + g and b takes x - g
* i_x is v(ix) and i_g is v(gn) times i_sq
vix ix 0 0
vgn gn 0 0
vindd indd 0 {vdd}
bina_p indd ina_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(gn)*v(iset))^2/4) + {standing} + v(gn)*v(iset)/2
bina_n indd ina_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(gn)*v(iset))^2/4) + {standing} - v(gn)*v(iset)/2
binb_p indd inb_p i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} + v(ix)/2 + sqrt({q}*{q} + (v(gn)*v(iset))^2/4) + {standing} - v(gn)*v(iset)/2
binb_n indd inb_n i = sqrt({q}*{q} + v(ix)*v(ix)/4) + {standing} - v(ix)/2 + sqrt({q}*{q} + (v(gn)*v(iset))^2/4) + {standing} + v(gn)*v(iset)/2

* sums held 0.57 V under vdd by the output pickups
vsa hold suma 0
vsb hold sumb 0
vhold hold 0 {vdd-0.57}

.option itl1=500 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* vectors of one analysis are gone after the next, so every figure that a later step needs is
* kept in a variable

* loop and feed devices of both squarers, unit 1 of each group, whose vds and vdsat are saved
set nlvt = msky130_fd_pr__nfet_01v8_lvt
set nreg = msky130_fd_pr__nfet_01v8
set preg = msky130_fd_pr__pfet_01v8
set watch = ( )
foreach device xmb1a1.$nlvt xm1a1.$nlvt xmb2a1.$nlvt xm2a1.$nlvt xpg1a1.$preg xpg2a1.$preg xpfa.$preg xpsa.$preg xpra.$preg xnla1.$nreg xnlca1.$nreg xnfla1.$nlvt xnra1.$nlvt xmb1b1.$nlvt xm1b1.$nlvt xmb2b1.$nlvt xm2b1.$nlvt xpg1b1.$preg xpg2b1.$preg xpfb.$preg xpsb.$preg xprb.$preg xnlb1.$nreg xnlcb1.$nreg xnflb1.$nlvt xnrb1.$nlvt
  set watch = ( $watch @m.xdut.{$device}[vds] @m.xdut.{$device}[vdsat] )
end
set nodes = ( v(xdut.g1a) v(xdut.g2a) v(xdut.g1b) v(xdut.g2b) v(ina_p) v(ina_n) v(inb_p) v(inb_n) )
set unit = @m.xdut.xmb1a1.$nlvt

* gains are fitted with i(ibo) at this ratio of i_sq, near the cell's own
set ratio = 0.96
set halfratio = 0.48

foreach rng 1 0
  if $rng = 1
    set range = high
    set fs = 200e-6
    set fstep = 25e-6
    let value = ib_high_value
    let reference = gamma_ref_high
    let unit_ref = ic_ref_high
    let qv = 0.300*ib_high_value
    let sv = 0.059*ib_high_value
    set isqd = 100e-6
  else
    set range = low
    set fs = 50e-6
    set fstep = 6.25e-6
    let value = ib_low_value
    let reference = gamma_ref_low
    let unit_ref = ic_ref_low
    let qv = 0.640*ib_low_value
    let sv = 0.120*ib_low_value
    set isqd = 25e-6
  end
  set ib = "$&value"
  set gref = "$&reference"
  set icref = "$&unit_ref"
  set qs = "$&qv"
  set ss = "$&sv"

  * the conveyors' common part follows the corner's i_b, scaled from the tt fit of each range
  alterparam rng = $rng
  alterparam q = $qs
  alterparam standing = $ss
  reset
  op
  let temp_c = v(celsius)
  set celsius = "$&temp_c"
  let ib_{$range}_ua = $ib*1e6
  print ib_{$range}_ua temp_c

  * route c: gm ut / id of one loop unit over i_sq at rest, and the i_sq where it equals its tt value
  delete all
  save v(iset) i(vvdd) {$unit}[gm] {$unit}[id] @m.xdut.xm1a1.{$nlvt}[gm] @m.xdut.xm1a1.{$nlvt}[id]
  let lo = 0.5*$ib
  let hi = 1.6*$ib
  let st = 0.01*$ib
  set los = "$&lo"
  set his = "$&hi"
  set sts = "$&st"
  dc viset $los $his $sts
  let icm = {$unit}[gm]*8.617333e-5*($celsius + 273.15)/{$unit}[id]
  let isq = v(iset)
  wrdata law_{$range}.dat icm {$unit}[gm] {$unit}[id] @m.xdut.xm1a1.{$nlvt}[gm] @m.xdut.xm1a1.{$nlvt}[id] i(vvdd)
  let n = length(icm)
  let j = 0
  let isq_c = 0
  while j < n - 1
    let a0 = icm[j] - $icref
    let a1 = icm[j+1] - $icref
    if a0*a1 <= 0
      if isq_c = 0
        let isq_c = isq[j] + (isq[j+1] - isq[j])*a0/(a0 - a1)
      end
    end
    let j = j + 1
  end
  let ic_at_ib_{$range} = icm[50]
  let isq_c_{$range}_ua = isq_c*1e6
  print ic_at_ib_{$range} isq_c_{$range}_ua
  set isqc = "$&isq_c"

  * route e: the i_sq whose gain, fitted over the product grid at k = +-0.5 and +-1 with
  * i(ibo) = 0.96 i_sq, equals its tt value. a scan from 0.4 to 1.6 i_b keeps the crossing nearest
  * i_b, and eight steps of regula falsi refine it. without a crossing the scan's nearest point
  * stands and e_found is 0
  delete all
  save v(ix) v(gn) i(vsa) i(vsb)
  set found = 0
  set xlo = 0
  set glo = 0
  set xhi = 1
  set ghi = 1
  set nearest = 1e9
  set best = 1e9
  set count = 0
  set done = 0
  repeat 21
    if $count < 13
      let next = (0.4 + 0.1*$count)*$ib
    else
      if $found = 0
        set done = 1
      end
      let next = $xlo - ($glo - $gref)*($xhi - $xlo)/($ghi - $glo)
    end
    set x = "$&next"
    if $done = 0
      alter viset dc = $x
      dc vix -$fs $fs $fstep vgn -$ratio $ratio $halfratio
      let iz = 2*(i(vsa) - i(vsb))
      let ideal = v(ix)*v(gn)
      let g = mean(iz*ideal)/mean(ideal*ideal)
      set gs = "$&g"
      if $count < 13
        if $count = 6
          let gfit_at_ib_{$range} = g
          print gfit_at_ib_{$range}
        end
        let miss = abs($gs - $gref)
        if miss < $nearest
          set nearest = "$&miss"
          set xnear = $x
          set gnear = $gs
        end
        if $count > 0
          if ($gs - $gref)*($gprev - $gref) <= 0
            let distance = abs(($x + $xprev)/2 - $ib)
            if distance < $best
              set best = "$&distance"
              set found = 1
              set xlo = $xprev
              set glo = $gprev
              set xhi = $x
              set ghi = $gs
            end
          end
        end
        set xprev = $x
        set gprev = $gs
      else
        if ($gs - $gref)*($glo - $gref) > 0
          set xlo = $x
          set glo = $gs
        else
          set xhi = $x
          set ghi = $gs
        end
        set xnear = $x
        set gnear = $gs
        if abs($gs - $gref) < 1e-6
          set done = 1
        end
      end
    end
    let counted = $count + 1
    set count = "$&counted"
  end
  set isqe = $xnear
  let isq_e_{$range}_ua = $xnear*1e6
  let gfit_e_{$range} = $gnear
  let e_found_{$range} = $found
  print isq_e_{$range}_ua gfit_e_{$range} e_found_{$range}

  * each route's i_sq over the product grid: i_x over +-fs in eight steps each side, i_g over
  * +-1.4 i_sq and, for k = +-2, over 1.5 to 2.6 i_sq with |i_x| up to 2.5 i_sq, in steps of
  * i_sq/10, so that any ibo ratio from 0.8 to 1.25 can be read by interpolation
  let isqa = $ib
  let isqb = 1.25*$ib
  set isq_a = "$&isqa"
  set isq_b = "$&isqb"
  set isq_c = $isqc
  set isq_d = $isqd
  set isq_e = $isqe
  delete all
  save v(ix) v(gn) i(vsa) i(vsb) i(vvdd) $nodes $watch
  set index = 0
  foreach x $isq_a $isq_b $isq_c $isq_d $isq_e
    let counted = $index + 1
    set index = "$&counted"
    if $index = 1
      set route = a
    end
    if $index = 2
      set route = b
    end
    if $index = 3
      set route = c
    end
    if $index = 4
      set route = d
    end
    if $index = 5
      set route = e
    end
    alter viset dc = $x
    dc vgn -1.4 1.4 0.1 vix -$fs $fs $fstep
    let iz = 2*(i(vsa) - i(vsb))
    wrdata route_{$route}_{$range}_main.dat v(ix) iz i(vvdd) $nodes $watch
    let isq_{$route}_{$range}_ua = $x*1e6
    let idd_pair_{$route}_{$range}_ua = -i(vvdd)[8*29 + 14]*1e6
    print isq_{$route}_{$range}_ua idd_pair_{$route}_{$range}_ua
    let steps = floor(2.5*$x/$fstep)
    let reach = steps*$fstep
    set reachs = "$&reach"
    dc vgn 1.5 2.6 0.1 vix -$reachs $reachs $fstep
    let iz = 2*(i(vsa) - i(vsb))
    wrdata route_{$route}_{$range}_plus.dat v(ix) iz i(vvdd) $nodes $watch
    dc vgn -2.6 -1.5 0.1 vix -$reachs $reachs $fstep
    let iz = 2*(i(vsa) - i(vsb))
    wrdata route_{$route}_{$range}_minus.dat v(ix) iz i(vvdd) $nodes $watch
  end

  * route f: the pair with the same net input into both squarers at the present bias, for a replica
  delete all
  save v(ix) i(vsa) i(vsb)
  alter viset dc = $isq_a
  let hi = 4.4*$isq_a
  let st = $isq_a/20
  set his = "$&hi"
  set sts = "$&st"
  dc vix -$his $his $sts
  wrdata replica_{$range}.dat i(vsa) i(vsb)
end
.endc
