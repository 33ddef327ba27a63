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
let k = vector(49)
let row = floor(k/7 + 1e-6)
let ia = 50u*(1 + k - 7*row)
let ib = 50u*(1 + row)
let target = 2*(ia - ib)
let equal = target eq 0
let error = abs(iz/(target + equal) - 1)*(1 - equal)
let gain_err_pct = 100*vecmax(error)
let offset_ua = 1e6*vecmax(abs(iz*equal))
print gain_err_pct offset_ua
print ia ib iz error
.endc
.end
