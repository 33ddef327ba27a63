.subckt atamul_conveyor vdd vss yin xio ic zta ztb zba zbb

* every nfet_01v8_lvt here has its body on its own source and must sit in an isolated p-well
* (deep n-well). with these bodies on vss the y-to-x gain falls from 0.965 to about 0.85 at tt.

* bias input diode
Xic_diode ic ic vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=8 $ 8 units of w=16 l=2 at 2.5 ua, weak inversion keeps ic above 0.45 v

* pfet bias sources
Xbias_up yup ic vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=2 nf=6 $ 6 units, 15 ua through xlevel_up
Xfeed_nbias nbias ic vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=2 nf=2 $ 2 units into xnbias
Xbias_bottom bottom_gate ic vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=2 nf=8 $ 8 units, 20 ua bottom follower bias and bottom standing current
Xfeed_ncascode ncascode ic vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 $ 1 unit into xdiode_ncascode
Xfeed_nfollower nfollower ic vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=1 $ 1 unit into xdiode_nfollower

* the pfet returns are 3 % wide because they run at a lower drain voltage than xic_diode.
* a small cascode keeps their drain capacitance off the sense nodes. the top return is 5 units
* short of its follower bias and the bottom pickup has no return, so the top pickup keeps 12.5 ua
* and the bottom pickup 20 ua when the output stage cuts its side off. the standing current sets
* the low end of each pickup cascode's gate-source swing, so it is what keeps the cascodes
* saturated at 1.62 v. the fold return brings the bottom copies back to the top copies' 12.5 ua,
* which cancels in the squarers. the two standing currents must match to tens of na, because in
* the g conveyor their difference reaches the squarers as a gain step between positive and negative k.
* follower current returns
Xreturn_top top_return ic vdd vdd sky130_fd_pr__pfet_01v8 W=32.95 L=2 nf=2 $ 2 units plus 3 %, 5 units short of xbias_top
Xreturn_top_cascode top_sense pcascode top_return vdd sky130_fd_pr__pfet_01v8 W=4 L=0.35 nf=1 $ minimum size, keeps top_sense light
Xreturn_fold fold_return ic vdd vdd sky130_fd_pr__pfet_01v8 W=165.6 L=2 nf=10 $ 10 units plus 3.5 %, fold standing current equal to the top one at tt
Xreturn_fold_cascode fold_sense pcascode fold_return vdd sky130_fd_pr__pfet_01v8 W=12 L=0.35 nf=3 $ small, keeps fold_sense light, wide enough for 25 ua

* nfet bias master and sinks
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=2 $ 2 units of w=16 l=4 at 2.5 ua, long for a low output conductance
Xbias_down ydown nbias vss vss sky130_fd_pr__nfet_01v8 W=48 L=4 nf=3 $ 3 units, 7.5 ua through xlevel_down
Xbias_follower input_source nbias vss vss sky130_fd_pr__nfet_01v8 W=144 L=4 nf=9 $ 9 units, 15 ua for xinput_n and 7.5 ua for xlevel_low
Xbias_top top_gate nbias vss vss sky130_fd_pr__nfet_01v8 W=112 L=4 nf=7 $ 7 units, 17.5 ua sets the damping of the top pickup
Xbias_fold fold_gate nbias vss vss sky130_fd_pr__nfet_01v8 W=112 L=4 nf=7 $ 7 units, same as xbias_top
Xfeed_pcascode pcascode nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 $ 1 unit out of xdiode_pcascode
Xfeed_pfollower pfollower nbias vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 $ 1 unit out of xdiode_pfollower

* each cascode line is a diode at its cascode's full-scale density over a triode device, as the
* sink cascode line of the bias block, so that the line follows the cascode's own gate-source
* voltage over the corners. the pfet follower diode is short like the followers, so that it moves
* with them between ss and ff.
* level diodes
Xdiode_pcascode pcascode pcascode pcascode_source vdd sky130_fd_pr__pfet_01v8 W=1.66 L=0.35 nf=1 $ density of xtop_cascode at full scale
Xtriode_pcascode pcascode_source pcascode vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.8 nf=1 $ triode, adds the full-scale vdsat of xtop and margin
Xdiode_pfollower pfollower pfollower vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.75 nf=1 $ lvt like the flipped followers, top_sense 0.52 v below vdd at tt
Xdiode_ncascode ncascode ncascode ncascode_source vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.35 nf=1 $ density of xbottom_cascode at full scale
Xtriode_ncascode ncascode_source ncascode vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=2 nf=1 $ triode, adds the full-scale vdsat of xbottom and margin
Xdiode_nfollower nfollower nfollower vss vss sky130_fd_pr__nfet_01v8 W=0.565 L=4 nf=1 $ strong inversion, bottom_sense near 0.31 v at tt

* the level diodes drive their lines through up to 140 kohm. each line is held by about 1 pf,
* because otherwise the follower and cascode gates move with their sources and the pickups ring.
* bias line decoupling
Xdecouple_pcascode vdd pcascode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=6 nf=4 $ mos capacitor, 120 um2
Xdecouple_pfollower vss pfollower vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=6 nf=4 $ mos capacitor, 120 um2
Xdecouple_ncascode vss ncascode vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=6 nf=4 $ mos capacitor, 120 um2
Xdecouple_nfollower vss nfollower vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=6 nf=4 $ mos capacitor, 120 um2

* each gate line is shifted from y by one follower and two diodes of the output device's own type,
* so nfet and pfet thresholds, which do not track across corners, drop out of v(xio) - v(yin).
* input follower and level diodes
Xinput_n input_n_drain yin input_source input_source sky130_fd_pr__nfet_01v8_lvt W=56 L=0.6 nf=8 $ 2 units at 15 ua, weak inversion, isolated p-well at source
Xinput_n_cascode vdd yup input_n_drain input_n_drain sky130_fd_pr__nfet_01v8_lvt W=16 L=0.35 nf=4 $ gate on yup, wide so xinput_n sees about the drain voltage of xlevel_low
Xlevel_low yreplica yreplica input_source input_source sky130_fd_pr__nfet_01v8_lvt W=26 L=0.6 nf=4 $ one unit at 7.5 ua, 7 % narrow to centre v(xio) - v(yin) over the corners
Xlevel_up yup yup yreplica yreplica sky130_fd_pr__nfet_01v8_lvt W=56 L=0.6 nf=8 $ 2 units at 15 ua, same density as xout_n
Xlevel_down ydown ydown yreplica yreplica sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=8 $ unit of xout_p, well tied to source

* output stage top
Xout_n1 top_sense yup xio xio sky130_fd_pr__nfet_01v8_lvt W=28 L=0.6 nf=4 $ unit of xlevel_up, 4 units give i_q near 29 ua
Xout_n2 top_sense yup xio xio sky130_fd_pr__nfet_01v8_lvt W=28 L=0.6 nf=4 $ unit of xlevel_up
Xout_n3 top_sense yup xio xio sky130_fd_pr__nfet_01v8_lvt W=28 L=0.6 nf=4 $ unit of xlevel_up
Xout_n4 top_sense yup xio xio sky130_fd_pr__nfet_01v8_lvt W=28 L=0.6 nf=4 $ unit of xlevel_up

* output stage bottom
Xout_p1 bottom_sense ydown xio xio sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=8 $ unit of xlevel_down, l = 1 for output conductance, well at xio
Xout_p2 bottom_sense ydown xio xio sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=8 $ unit of xlevel_down
Xout_p3 bottom_sense ydown xio xio sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=8 $ unit of xlevel_down
Xout_p4 bottom_sense ydown xio xio sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=8 $ unit of xlevel_down

* top pickup
Xtop top_drain top_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ 115 um2 for the zero-input residue, vdsat near 0.15 v at full scale
Xtop_cascode top_sense pcascode top_drain vdd sky130_fd_pr__pfet_01v8 W=144 L=0.35 nf=24 $ wide, so its gate-source swing over full scale stays small
Xtop_follower top_gate pfollower top_sense top_sense sky130_fd_pr__pfet_01v8_lvt W=96 L=0.35 nf=24 $ flipped follower, wide for a low vdsat, well at source

* the copy cascodes are 11 % narrower than the pickup cascodes to offset the drain-induced shift
* that their lower drain voltage (the pin) gives them.
* top copies
Xzta zta_drain top_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ 1:1 with xtop
Xzta_cascode zta pcascode zta_drain vdd sky130_fd_pr__pfet_01v8 W=128 L=0.35 nf=24 $ 0.89 of xtop_cascode
Xztb ztb_drain top_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ 1:1 with xtop
Xztb_cascode ztb pcascode ztb_drain vdd sky130_fd_pr__pfet_01v8 W=128 L=0.35 nf=24 $ 0.89 of xtop_cascode

* bottom pickup
Xbottom bottom_drain bottom_gate vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 $ w/l 320 for a low knee at full scale, 80 um2 for matching
Xbottom_cascode bottom_sense ncascode bottom_drain vss sky130_fd_pr__nfet_01v8 W=192 L=0.35 nf=48 $ wide, so its gate-source swing over full scale stays small
Xbottom_follower bottom_gate nfollower bottom_sense vss sky130_fd_pr__nfet_01v8 W=96 L=0.3 nf=24 $ flipped follower, wide for a low vdsat

* fold
Xcopy copy_drain bottom_gate vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 $ 1:1 with xbottom
Xcopy_cascode fold_sense ncascode copy_drain vss sky130_fd_pr__nfet_01v8 W=171.2 L=0.35 nf=48 $ 0.89 of xbottom_cascode, as for the pfet copies
Xfold fold_drain fold_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ same as xtop
Xfold_cascode fold_sense pcascode fold_drain vdd sky130_fd_pr__pfet_01v8 W=144 L=0.35 nf=24 $ same as xtop_cascode
Xfold_follower fold_gate pfollower fold_sense fold_sense sky130_fd_pr__pfet_01v8_lvt W=96 L=0.35 nf=24 $ same as xtop_follower

* bottom copies
Xzba zba_drain fold_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ 1:1 with xfold
Xzba_cascode zba pcascode zba_drain vdd sky130_fd_pr__pfet_01v8 W=128 L=0.35 nf=24 $ 0.89 of xfold_cascode
Xzbb zbb_drain fold_gate vdd vdd sky130_fd_pr__pfet_01v8 W=192 L=0.6 nf=12 $ 1:1 with xfold
Xzbb_cascode zbb pcascode zbb_drain vdd sky130_fd_pr__pfet_01v8 W=128 L=0.35 nf=24 $ 0.89 of xfold_cascode

* the gate loads put the pickup crossover well below the poles at the sense and cascode nodes.
* without them the pickups of the first cut had 46 to 64 degrees of phase margin.
* pickup gate loads
Xdamping_top vdd top_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=1.5 nf=16 $ mos capacitor, about 800 ff, holds the step overshoot of the wide pickup, lvt stays inverted at ss_cold
Xdamping_fold vdd fold_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22 L=1.5 nf=4 $ mos capacitor, about 250 ff, fold adds to the bottom path
Xdamping_bottom vss bottom_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=30 L=1.5 nf=4 $ mos capacitor, about 300 ff, the fastest pickup

* wire loads
cw_xio xio vss 150f $ port route plus the isolated p-well and n-wells of the output stage
cw_yup yup vss 30f $ route to four gates and the xinput_n_cascode gate
cw_ydown ydown vss 25f $ route to four gates
cw_input_source input_source vss 25f $ local net with two isolated p-wells
cw_yreplica yreplica vss 25f $ local net with the xlevel_up p-well and the xlevel_down n-well
cw_input_n_drain input_n_drain vss 5f $ short local net with the cascode p-well
cw_top_gate top_gate vss 10f $ three gates in one row
cw_fold_gate fold_gate vss 10f $ three gates in one row
cw_bottom_gate bottom_gate vss 5f $ two gates side by side
cw_top_sense top_sense vss 20f $ route plus the xtop_follower n-well
cw_fold_sense fold_sense vss 20f $ route plus the xfold_follower n-well
cw_bottom_sense bottom_sense vss 5f $ short local net
cw_pcascode pcascode vss 20f $ bias line to eight cascodes
cw_pcascode_source pcascode_source vss 2f $ local
cw_pfollower pfollower vss 10f $ bias line to two followers
cw_ncascode ncascode vss 10f $ bias line to two cascodes
cw_ncascode_source ncascode_source vss 2f $ local
cw_nfollower nfollower vss 5f $ short bias line
cw_nbias nbias vss 10f $ bias line to six sinks
cw_ic ic vss 20f $ bias line from the bias block
cw_zta zta vss 10f $ route to the squarer
cw_ztb ztb vss 10f $ route to the squarer
cw_zba zba vss 10f $ route to the squarer
cw_zbb zbb vss 10f $ route to the squarer
.ends
