atamul supply: quiescent current, high range and then low range, no signal
.include benches/fixture.spice
.include netlist/atamul.spice
.param vstart=1 tramp=1n rng=1 tef=1 ter=2 trf=1 ix=0 kg=0 vy=0 ixac=0
.control
set num_threads=1
tran 10n 25u
meas tran idd avg i(vvdd) from=20u to=25u
meas tran ibo avg i(vsibo) from=20u to=25u
let idd_ma = -idd*1000

* an unbiased cell draws almost nothing, so the figure is printed only once i(ibo) shows a bias
if ibo > 40u
  print idd_ma
else
  echo "supply: i(ibo) is $&ibo A, so the cell is not biased and idd_ma is not printed"
end

* the low range, for the datasheet; i(ibo) is a quarter of the high range's there
alterparam rng = 0
reset
tran 10n 25u
meas tran idd_low avg i(vvdd) from=20u to=25u
meas tran ibo_low avg i(vsibo) from=20u to=25u
let idd_low_ma = -idd_low*1000
if ibo_low > 10u
  print idd_low_ma
else
  echo "supply: i(ibo) is $&ibo_low A in the low range, so the cell is not biased and idd_low_ma is not printed"
end
.endc
.end
