atamul_squarers gain routes study: the product leaf, loop bodies on vss, loop units W=10 L=2
* references at tt: gm ut / id of a loop unit at 100 uA (25 uA in the low range), and the fitted
* gain at the corner's own i_b
.csparam ic_ref_high=0.259591 ic_ref_low=0.259478 gamma_ref_high=1.046732 gamma_ref_low=1.041778
xdut vdd 0 isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb atamul_squarers
.include benches/study/pair.inc
.end
