atamul_conveyor budget: gain and zero-input residue of the x and g copies
* levels of the neighbouring leaves at tt, ss_cold and ff_hot, read off the whole cell
* the three corners have three supplies, so vdd picks the level of each
.func corner(typical, slow, fast) {vdd < 1.7 ? slow : vdd > 1.9 ? fast : typical}
.param rng=1 fs=200u dwell=1u edge=20n
.param l_high={corner(0.493, 0.419, 0.593)} l_low={corner(0.494, 0.419, 0.606)}
.param s_ohm_high={corner(436, 462, 423)} s_ohm_low={corner(1742, 1843, 1694)}
.param isq_high={corner(0.563, 0.360, 0.787)} isq_low={corner(0.686, 0.468, 0.941)}
.param om_level={corner(0.926, 0.679, 1.163)}
.param l_level={rng > 0.5 ? l_high : l_low}
.param s_ohm={rng > 0.5 ? s_ohm_high : s_ohm_low}
.param isq_level={rng > 0.5 ? isq_high : isq_low}

* supplies and drivers
vvdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vrange ranges 0 {rng*vdd}
rrange ranges range 1k
ven ens 0 {vdd}
ren ens en 1k

* bias block, its other sinks at the levels of their loads
xbias vdd 0 en range rng rngb isqa isqb icx icg iom ibo atamul_bias
vsisqa isqlevel isqa 0
vsisqb isqlevel isqb 0
visqlevel isqlevel 0 {isq_level}
vsiom omlevel iom 0
vomlevel omlevel 0 {om_level}
vsibo vcm ibo 0

* a transient staircase, because with the bias block attached every dc point of the conveyors falls
* back to source stepping. each level is held 1 us and read at its end, from 1 us on.
* x: y through 1 kohm, i_x from the previous tile's z, returned to vcm
ry vcm y 1k
iix vcm xs pwl(0 0 {1*dwell} 0 {1*dwell+edge} {-fs} {2*dwell} {-fs} {2*dwell+edge} {-0.55*fs}
+ {3*dwell} {-0.55*fs} {3*dwell+edge} {-0.5*fs} {4*dwell} {-0.5*fs} {4*dwell+edge} {-0.45*fs}
+ {5*dwell} {-0.45*fs} {5*dwell+edge} {0.45*fs} {6*dwell} {0.45*fs} {6*dwell+edge} {0.5*fs}
+ {7*dwell} {0.5*fs} {7*dwell+edge} {0.55*fs} {8*dwell} {0.55*fs} {8*dwell+edge} {fs}
+ {9*dwell} {fs} {9*dwell+edge} 0)
rix xs vcm 1meg
cix xs vcm 100f
vsx xs x 0
xconvx vdd 0 y x icx zta_x ztb_x zba_x zbb_x atamul_conveyor

* g: y at vcm, i_g a ratio k of i(ibo), as the array's dac gives it
vkg kg 0 pwl(0 0 {10*dwell} 0 {10*dwell+edge} -2 {11*dwell} -2 {11*dwell+edge} -1
+ {12*dwell} -1 {12*dwell+edge} -0.5 {13*dwell} -0.5 {13*dwell+edge} 0.5 {14*dwell} 0.5
+ {14*dwell+edge} 0.95 {15*dwell} 0.95 {15*dwell+edge} 1 {16*dwell} 1 {16*dwell+edge} 1.05
+ {17*dwell} 1.05 {17*dwell+edge} 2)
big vcm gs i = v(kg)*i(vsibo)
rig gs vcm 1meg
cig gs vcm 100f
vsg gs g 0
xconvg vdd 0 vcm g icg zta_g ztb_g zba_g zbb_g atamul_conveyor

* squarer inputs: the follower holds l, and s moves with the squarer's net input
vla la 0 {l_level}
vlb lb 0 {l_level}
bsa sa 0 v = {l_level} - {s_ohm}*(i(vsx) + i(vsg))
bsb sb 0 v = {l_level} - {s_ohm}*(i(vsx) - i(vsg))

* copies, wired as in the top level
vzta_x zta_x sa 0
vztb_x ztb_x sb 0
vzba_x zba_x la 0
vzbb_x zbb_x lb 0
vzta_g zta_g sa 0
vztb_g ztb_g lb 0
vzba_g zba_g la 0
vzbb_g zbb_g sb 0

* gear, because trapezoidal integration lets the copy currents drift by tenths of a microampere over
* microseconds after a large step, while every node voltage holds still
.option method=gear

.control
set num_threads=1
option interp

foreach rng 1 0
  if $rng = 1
    set range = high
    set fs = 200e-6
  else
    set range = low
    set fs = 50e-6
  end
  alterparam rng = $rng
  alterparam fs = $fs
  reset
  tran 1u 18u 1u 10n

  * x levels are points 0 to 8: 0, -fs, -0.55 fs, -fs/2, -0.45 fs, 0.45 fs, fs/2, 0.55 fs, fs. each
  * pair is a squarer's bottom copy less its top copy; the slope at mid-scale is the mean at +-fs/2
  let ix = i(vsx)
  foreach pair a b
    let difference = i(vzb{$pair}_x) - i(vzt{$pair}_x)
    let slope_plus = (difference[7] - difference[5])/(ix[7] - ix[5])
    let slope_minus = (difference[4] - difference[2])/(ix[4] - ix[2])
    let cv_x_slope_mid_{$pair}_{$range} = (slope_plus + slope_minus)/2
    let cv_x_gain_mid_{$pair}_{$range} = (difference[6] - difference[3])/(ix[6] - ix[3])
    let cv_x_gain_full_{$pair}_{$range} = (difference[8] - difference[1])/(ix[8] - ix[1])
    let cv_x_residue_{$pair}_{$range}_ua = -difference[0]*1e6
    let cv_x_residue_{$pair}_{$range}_pct = -100*difference[0]/$fs
    print cv_x_slope_mid_{$pair}_{$range} cv_x_gain_mid_{$pair}_{$range} cv_x_gain_full_{$pair}_{$range}
    print cv_x_residue_{$pair}_{$range}_ua cv_x_residue_{$pair}_{$range}_pct
  end

  * g levels are points 9 to 17, k = 0, -2, -1, -0.5, 0.5, 0.95, 1, 1.05, 2. the gain at k is the
  * copy difference over i_g from zero, residue included, because the residue of g moves the level
  * at which the squarers multiply. the b pair feeds squarer b crossed, top copy to l
  let ig = i(vsg)
  foreach pair a b
    let difference = i(vzb{$pair}_g) - i(vzt{$pair}_g)
    let cv_g_slope_k1_{$pair}_{$range} = (difference[16] - difference[14])/(ig[16] - ig[14])
    let cv_g_gain_k0p5_{$pair}_{$range} = difference[13]/ig[13]
    let cv_g_gain_k1_{$pair}_{$range} = difference[15]/ig[15]
    let cv_g_gain_k2_{$pair}_{$range} = difference[17]/ig[17]
    let cv_g_gain_km1_{$pair}_{$range} = difference[11]/ig[11]
    let cv_g_residue_{$pair}_{$range}_ua = -difference[9]*1e6
    let cv_g_residue_{$pair}_{$range}_pct = -100*difference[9]/$fs
    print cv_g_slope_k1_{$pair}_{$range} cv_g_gain_k0p5_{$pair}_{$range} cv_g_gain_k1_{$pair}_{$range} cv_g_gain_k2_{$pair}_{$range} cv_g_gain_km1_{$pair}_{$range}
    print cv_g_residue_{$pair}_{$range}_ua cv_g_residue_{$pair}_{$range}_pct
  end
end
.endc
.end
