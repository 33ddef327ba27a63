atamul_squarers dc sweep of the net input, both ranges
vdd vdd 0 {vdd}
.param ib=100u q=56u rng=1
vrng rng 0 {rng*vdd}
vrngb rngb 0 {(1-rng)*vdd}

* bias sinks as the bias block gives them, i_b/4 in either range
iqa isqa 0 {ib/4}
iqb isqb 0 {ib/4}

* conveyor copies: both squarers see the same net input, with the class-ab common part q
bpa vdd ina_p i = sqrt({q}*{q} + v(din)*v(din)/4) + v(din)/2
bna vdd ina_n i = sqrt({q}*{q} + v(din)*v(din)/4) - v(din)/2
bpb vdd inb_p i = sqrt({q}*{q} + v(din)*v(din)/4) + v(din)/2
bnb vdd inb_n i = sqrt({q}*{q} + v(din)*v(din)/4) - v(din)/2
vdin din 0 0

* sum pickups hold the sums 0.57 V under vdd
vsa hold suma 0
vsb hold sumb 0
vhold hold 0 {vdd-0.57}

xdut vdd 0 isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb atamul_squarers

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range, inputs over +-3.5 i_b
let ibr = 100u
dc vdin -350u 350u 25u
  let sum = i(vsa)
  let n = length(sum)
  let mid = (n - 1)/2
  let step = ibr/4
  let c1 = (sum[mid+4] + sum[mid-4] - 2*sum[mid])/(2*(4*step)^2)
  let c2 = (sum[mid+8] + sum[mid-8] - 2*sum[mid])/(2*(8*step)^2)
  let c3 = (sum[mid+12] + sum[mid-12] - 2*sum[mid])/(2*(12*step)^2)
  let gamma_1ib = 8*ibr*c1
  let gamma_2ib = 8*ibr*c2
  let gamma_3ib = 8*ibr*c3
  let rest_ratio = sum[mid]/(2*ibr)
  let slope = (sum[mid+4] - sum[mid-4])/(8*step)
  let residue_pct = vecmax(abs(sum - sum[mid] - slope*v(din) - c2*v(din)*v(din)))/(8*ibr)*100
  let odd_1ib_pct = 100*(sum[mid+4] - sum[mid-4])/(2*4*step)
  let odd_3ib_pct = 100*(sum[mid+12] - sum[mid-12])/(2*12*step)
  print gamma_1ib gamma_2ib gamma_3ib rest_ratio residue_pct odd_1ib_pct odd_3ib_pct
wrdata squarers_high.dat v(din) i(vsa) i(vsb)

* low range
alterparam ib = 25u
alterparam rng = 0
reset
let ibr = 25u
dc vdin -87.5u 87.5u 6.25u
  let sum = i(vsa)
  let n = length(sum)
  let mid = (n - 1)/2
  let step = ibr/4
  let c1 = (sum[mid+4] + sum[mid-4] - 2*sum[mid])/(2*(4*step)^2)
  let c2 = (sum[mid+8] + sum[mid-8] - 2*sum[mid])/(2*(8*step)^2)
  let c3 = (sum[mid+12] + sum[mid-12] - 2*sum[mid])/(2*(12*step)^2)
  let gamma_1ib = 8*ibr*c1
  let gamma_2ib = 8*ibr*c2
  let gamma_3ib = 8*ibr*c3
  let rest_ratio = sum[mid]/(2*ibr)
  let slope = (sum[mid+4] - sum[mid-4])/(8*step)
  let residue_pct = vecmax(abs(sum - sum[mid] - slope*v(din) - c2*v(din)*v(din)))/(8*ibr)*100
  let odd_1ib_pct = 100*(sum[mid+4] - sum[mid-4])/(2*4*step)
  let odd_3ib_pct = 100*(sum[mid+12] - sum[mid-12])/(2*12*step)
  print gamma_1ib gamma_2ib gamma_3ib rest_ratio residue_pct odd_1ib_pct odd_3ib_pct
wrdata squarers_low.dat v(din) i(vsa) i(vsb)
.endc
.end
