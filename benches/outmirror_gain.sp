atamul_outmirror gain error over the sum range of the squarers
vdd vdd 0 {vdd}
.param ib=100u

* bias pin, sunk by the bias block
iiom iom 0 20u

* squarer sums, 0.5 to 3.5 ib each, set by the sweep
isa suma 0 {ib}
isb sumb 0 {ib}

* z held at vcm through a sense source
vcm zs 0 {vdd/2}
vz zs z 0

xdut vdd 0 iom suma sumb z atamul_outmirror

.control
set num_threads=1
dc isa 50u 350u 50u isb 50u 350u 50u
let iz = i(vz)

* each pair of sums against the swapped pair: the offset and the common-mode part cancel,
* which leaves the gain from 2(i_suma - i_sumb) to i_z
let worst = 0
let a = 0
while a lt 7
  let b = 0
  while b lt 7
    if a ne b
      let secant = (iz[7*b + a] - iz[7*a + b])/(4*50u*(a - b))
      let error = abs(secant - 1)
      if error > worst
        let worst = error
      end
    end
    let b = b + 1
  end
  let a = a + 1
end
let gain_err_pct = 100*worst
let offset_ua = 1e6*iz[24]
print gain_err_pct offset_ua
.endc
.end
