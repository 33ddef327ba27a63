.subckt atamul_bias vdd vss en range rng rngb isqa isqb icx icg iom ibo

* enable inverter
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 $ logic, drives gate pulldowns only
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 $ logic, twice the nfet

* range buffers
XMrbn rngb range vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ first stage, drives second stage and 200 ff
XMrbp rngb range vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ twice the nfet
XMrn rng rngb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ 200 ff load, about 1 ns edge
XMrp rng rngb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 $ twice the nfet

* core pfet mirror
XM3 p3 vp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 $ diode side, 25 ua, vdsat about 0.13 v
XM3c vp vp p3 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 $ lvt self cascode, holds xm3 vsd at 0.47 to 0.61 v, flat with vdd
XM4 p4 vp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4 $ matched to xm3
XM4c n1 vp p4 vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 $ matched to xm3c

* beta multiplier pair
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 W=280 L=0.5 nf=28 $ weak inversion, ic 0.1 at 25 ua
XM2 q2 n1 ns vss sky130_fd_pr__nfet_01v8 W=1120 L=0.5 nf=112 $ k = 4, same fingers as xm1, ic 0.025
XM2c vp vcc q2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 $ cascode at sink density, holds xm2 vds at 0.16 to 0.24 v
XR1 ns vss vss sky130_fd_pr__res_high_po W=1.41 L=6.38 $ sets 25 ua at tt, n ut ln(k) over r

* core cascode bias
XM8 vcc vp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 $ one xm3 finger, 6.25 ua
XMcd vcc vcc vcx vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ one xm2c finger
XMcb vcx vcc vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 $ triode, as xmvb

* start-up injector
XMsp1 sp1 enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 $ weak pullup, four in series give 0.14 ua at tt
XMsp2 sp2 enb sp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 $ series pullup
XMsp3 sp3 enb sp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 $ series pullup
XMsp4 sup_g enb sp3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 $ series pullup
XMss sup_g n1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 $ 0.6 of an xm1 finger, outruns the pullup above a quarter of i_u
XMsi vp sup_g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 $ injector, about 5 ua at tt with its gate at vdd
XMsd sup_g enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ holds the injector off while disabled

* enable clamps
XMep vp en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ pfet gates to vdd
XMe1 n1 enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ core gate to vss
XMe2 vcn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ cascode gate to vss
XMe5 vcc enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ core cascode gate to vss
XMe3 vn enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ sink gate to vss
XMe4 vb enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ ibo gate to vss
XMe6 vf enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ fixed sink gate to vss

* sink cascode bias
XM6 vcn vp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 $ one xm3 finger, 6.25 ua
XMvc vcn vcn vx vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ one cascode finger, same density as the sinks
XMvb vx vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 $ triode, puts the sink vds near twice vdsat

* sink reference
XM5 p5 vp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 $ two xm3 fingers, 12.5 ua
XM5c vn vp p5 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 $ two xm3c fingers
XMnc vn vcn qn vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 $ two cascode fingers
XMn qn vn vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 $ two sink fingers, 6.25 ua each

* ibo reference
XM7 p7 vp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 $ two xm3 fingers, 12.5 ua
XM7c vb vp p7 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 $ two xm3c fingers
XMbc vb vcn qb vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 $ two cascode fingers
XMb qb vb vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 $ two xmn fingers, 12.5 ua

* fixed sink reference
XM9 p9 vp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 $ one xm3 finger, 6.25 ua
XM9c vf vp p9 vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 $ one xm3c finger
XMfc vf vcn qf vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ one cascode finger
XMf qf vf vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ one sink finger, own line so range steps do not reach it

* range gate switches
XMtn vn rng vns vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ lvt, passes vn at ss_cold
XMtp vn rngb vns vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ lvt, minimum length of its bin
XMtd vns rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XMun vb rng vbs vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ as xmtn
XMup vb rngb vbs vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ as xmtp
XMud vbs rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off

* squarer a sink
XMa1 qa1 vn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, i_b/16, always on
XMa1c isqa vcn qa1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode, same drain in both ranges
XMa2 qa2 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMa2c isqa vcn qa2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode
XMa3 qa3 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMa3c isqa vcn qa3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode
XMa4 qa4 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMa4c isqa vcn qa4 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode

* squarer b sink
XMb1 qb1 vn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, i_b/16, always on
XMb1c isqb vcn qb1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode, same drain in both ranges
XMb2 qb2 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMb2c isqb vcn qb2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode
XMb3 qb3 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMb3c isqb vcn qb3 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode
XMb4 qb4 vns vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ unit, range switched
XMb4c isqb vcn qb4 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 $ own cascode

* the ibo units are trimmed for the least product error at tt, 0.981 of i_b in the low range and
* 0.975 in the high range, with the ibo ratio between ranges at 3.98. these trims
* stand for the squarers' gamma at tt and do not follow it over the corners.
* ibo sink
XMo1 qo1 vb vss vss sky130_fd_pr__nfet_01v8 W=31.39 L=2 nf=4 $ unit, always on, sets the low range alone, 0.981 of 32
XMo1c ibo vcn qo1 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 $ own cascode, same drain in both ranges
XMo2 qo2 vbs vss vss sky130_fd_pr__nfet_01v8 W=31.14 L=2 nf=4 $ unit, range switched, 0.973 of 32
XMo2c ibo vcn qo2 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 $ own cascode
XMo3 qo3 vbs vss vss sky130_fd_pr__nfet_01v8 W=31.14 L=2 nf=4 $ unit, range switched
XMo3c ibo vcn qo3 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 $ own cascode
XMo4 qo4 vbs vss vss sky130_fd_pr__nfet_01v8 W=31.14 L=2 nf=4 $ unit, range switched
XMo4c ibo vcn qo4 vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 $ own cascode

* the conveyor biases halve in the low range, so their standing currents and zero-input residues
* shrink with full scale. a quarter left the g conveyor's top and bottom copies 2 % apart in gain.
* conveyor bias sinks
XMx1 qx1 vn vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, 5 ua, always on
XMx1c icx vcn qx1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode, as the squarer sink units
XMx2 qx2 vn vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, always on
XMx2c icx vcn qx2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMx3 qx3 vns vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, range switched
XMx3c icx vcn qx3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMx4 qx4 vns vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, range switched
XMx4c icx vcn qx4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMg1 qg1 vn vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, 5 ua, always on
XMg1c icg vcn qg1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMg2 qg2 vn vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, always on
XMg2c icg vcn qg2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMg3 qg3 vns vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, range switched
XMg3c icg vcn qg3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode
XMg4 qg4 vns vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=2 nf=1 $ unit, range switched
XMg4c icg vcn qg4 vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 $ own cascode

* output bias sink
XMm qm vf vss vss sky130_fd_pr__nfet_01v8 W=25.6 L=2 nf=3 $ 0.8 i_u, 20 ua, fingers wide enough to ignore narrow width
XMmc iom vcn qm vss sky130_fd_pr__nfet_01v8 W=15 L=0.5 nf=3 $ three cascode fingers

* wire loads
cw_vp vp vss 10f $ core and seven pfet copies
cw_n1 n1 vss 5f $ local to the pair
cw_vcc vcc vss 3f $ local to xm2c
cw_vcn vcn vss 20f $ cascode line to every sink
cw_vn vn vss 20f $ bias line along the sinks
cw_vns vns vss 15f $ switched units
cw_vb vb vss 10f $ ibo units
cw_vf vf vss 15f $ bias line to the fixed sinks
cw_vbs vbs vss 10f $ switched ibo units
cw_sup_g sup_g vss 2f $ local
cw_enb enb vss 10f $ seven clamps and the pullups
cw_rng rng vss 10f $ to the squarers
cw_rngb rngb vss 10f $ to the squarers
cw_isqa isqa vss 10f $ pin to the squarers
cw_isqb isqb vss 10f $ pin to the squarers
cw_icx icx vss 10f $ pin to conveyor x
cw_icg icg vss 10f $ pin to conveyor g
cw_iom iom vss 10f $ pin to the output block
cw_ibo ibo vss 20f $ pin to the array
.ends
