atamul_bias budget: i_b as the squarers receive it, i(ibo) and their ratio in each range
* levels of the loads at tt, ss_cold and ff_hot, read off the whole cell
* the three corners have three supplies, so vdd picks the level of each
.func corner(typical, slow, fast) {vdd < 1.7 ? slow : vdd > 1.9 ? fast : typical}
.param rng=1
.param isq_high={corner(0.563, 0.360, 0.787)} isq_low={corner(0.686, 0.468, 0.941)}
.param ic_high={corner(0.703, 0.483, 0.960)} ic_low={corner(0.747, 0.523, 1.014)}
.param om_level={corner(0.926, 0.679, 1.163)}
.param isq_level={rng > 0.5 ? isq_high : isq_low}
.param ic_level={rng > 0.5 ? ic_high : ic_low}

* supplies and drivers
vvdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrange ranges 0 {rng*vdd}
rrange ranges range 1k
ven ens 0 {vdd}
ren ens en 1k

xdut vdd 0 en range rng rngb isqa isqb icx icg iom ibo atamul_bias

* sinks at the levels of their loads, ibo at vcm as the array holds it
vsisqa isqlevel isqa 0
vsisqb isqlevel isqb 0
visqlevel isqlevel 0 {isq_level}
vsicx iclevel icx 0
vsicg iclevel icg 0
viclevel iclevel 0 {ic_level}
vsiom omlevel iom 0
vomlevel omlevel 0 {om_level}
vsibo vcm ibo 0

* start newton near the running core, otherwise every dc point falls back to source stepping
.nodeset v(xdut.vp)=0.55 v(xdut.n1)=0.55 v(xdut.vcn)=0.94 v(xdut.vcc)=0.94 v(xdut.vn)=0.66 v(xdut.vb)=0.66 v(xdut.vf)=0.66

.control
set num_threads=1

foreach rng 1 0
  if $rng = 1
    set range = high
  else
    set range = low
  end
  alterparam rng = $rng
  reset
  op

  * each squarer's bias diode takes a quarter of its i_b
  let ib_isqa_{$range}_ua = 4*i(vsisqa)*1e6
  let ib_isqb_{$range}_ua = 4*i(vsisqb)*1e6
  let ib_{$range}_ua = 2*(i(vsisqa) + i(vsisqb))*1e6
  let ibo_{$range}_ua = i(vsibo)*1e6
  let ibo_ratio_{$range} = ibo_{$range}_ua/ib_{$range}_ua
  let icx_{$range}_ua = i(vsicx)*1e6
  let icg_{$range}_ua = i(vsicg)*1e6
  let iom_{$range}_ua = i(vsiom)*1e6
  print ib_isqa_{$range}_ua ib_isqb_{$range}_ua ib_{$range}_ua ibo_{$range}_ua ibo_ratio_{$range}
  print icx_{$range}_ua icg_{$range}_ua iom_{$range}_ua
  let value = i(vsibo)
  if $rng = 1
    set ibo_high = "$&value"
  else
    set ibo_low = "$&value"
  end
end

let ib_ratio = $ibo_high/$ibo_low
print ib_ratio
.endc
.end
