atamul_squarers gain of the pair against the square law, high range
vdd vdd 0 {vdd}
.param ib=100u q=36u
vrng rng 0 {vdd}
vrngb rngb 0 0

* bias sinks, i_b/4 each
iqa isqa 0 {ib/4}
iqb isqb 0 {ib/4}

* push-pull inputs on the conveyors' common part: a takes i_x + i_g, b takes i_x - i_g
vix ix 0 0
vig ig 0 0
bpa vdd ina_p i = {q} + (v(ix) + v(ig))/2
bna vdd ina_n i = {q} - (v(ix) + v(ig))/2
bpb vdd inb_p i = {q} + (v(ix) - v(ig))/2
bnb vdd inb_n i = {q} - (v(ix) - v(ig))/2

* sum pickups hold the sums 0.57 V under vdd
vsa hold suma 0
vsb hold sumb 0
vhold hold 0 {vdd-0.57}

xdut vdd 0 isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb atamul_squarers

.control
set num_threads=1
let worst = 0

* the gain at each |i_x| is the secant from -i_x to +i_x, so the offset that follows i_g,
* which is even in i_x, stays out of it and is printed on its own
foreach k 0.5 2 1
  alter vig = $k*100u
  dc vix -200u 200u 25u
  let difference = 2*(i(vsa) - i(vsb))
  let step = 1
  while step le 8
    let amplitude = step*25u
    if (amplitude + $k*100u) le 400.001u
      let secant = (difference[8+step] - difference[8-step])/(2*$k*amplitude)
      let error = abs(secant - 1)
      if error > worst
        let worst = error
      end
    end
    let step = step + 1
  end
end

* offset at i_x = 0 and secant gain over +-100 ua, from the last sweep (k = 1)
let offset_ua = 1e6*difference[8]
let slope_gain = (difference[12] - difference[4])/200u
let gain_err_pct = 100*worst
print gain_err_pct slope_gain offset_ua
.endc
.end
