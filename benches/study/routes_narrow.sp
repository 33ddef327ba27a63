atamul_squarers gain routes study: study copy of the pair, loop bodies on vss, loop units W=7.07 L=2.83
* references of routes c and e: gm ut / id of a loop unit of 0.25 and a fitted gain of 1.000, which
* are round values, not this variant's own at tt
.csparam ic_ref_high=0.25 ic_ref_low=0.25 gamma_ref_high=1.0 gamma_ref_low=1.0
.include build/study/atamul_squarers_narrow.cir
xdut vdd 0 isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb atamul_squarers_narrow
.include benches/study/pair.inc
.end
