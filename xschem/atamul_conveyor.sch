v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by typeout.tcl from atamul_conveyor.cir} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=yin}
C {iopin.sym} -400 120 0 0 {name=p4 lab=xio}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ic}
C {iopin.sym} -400 200 0 0 {name=p6 lab=zta}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ztb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=zba}
C {iopin.sym} -400 320 0 0 {name=p9 lab=zbb}
T {every nfet_01v8_lvt here has its body on its own source and must sit in an isolated p-well} 0 -100 0 0 0.4 0.4 {}
T {(deep n-well). with these bodies on vss the y-to-x gain falls from 0.965 to about 0.85 at tt.} 0 220 0 0 0.4 0.4 {}
T {bias input diode} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=ic_diode model=pfet_01v8 spiceprefix=X W=128 L=2 nf=8 mult=1}
N 20 670 20 690 {lab=ic}
C {lab_pin.sym} 20 690 3 0 {name=l1 lab=ic}
N -20 640 -40 640 {lab=ic}
C {lab_pin.sym} -40 640 0 0 {name=l2 lab=ic}
N 20 610 20 590 {lab=vdd}
C {lab_pin.sym} 20 590 1 0 {name=l3 lab=vdd}
N 20 640 40 640 {lab=vdd}
C {lab_pin.sym} 40 640 2 0 {name=l4 lab=vdd}
T {8 units of w=16 l=2 at 2.5 ua, weak inversion keeps ic above 0.45 v} -60 710 0 0 0.2 0.2 {layer=8}
T {pfet bias sources} 0 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=bias_up model=pfet_01v8 spiceprefix=X W=96 L=2 nf=6 mult=1}
N 20 990 20 1010 {lab=yup}
C {lab_pin.sym} 20 1010 3 0 {name=l5 lab=yup}
N -20 960 -40 960 {lab=ic}
C {lab_pin.sym} -40 960 0 0 {name=l6 lab=ic}
N 20 930 20 910 {lab=vdd}
C {lab_pin.sym} 20 910 1 0 {name=l7 lab=vdd}
N 20 960 40 960 {lab=vdd}
C {lab_pin.sym} 40 960 2 0 {name=l8 lab=vdd}
T {6 units, 15 ua through xlevel_up} -60 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=feed_nbias model=pfet_01v8 spiceprefix=X W=32 L=2 nf=2 mult=1}
N 380 990 380 1010 {lab=nbias}
C {lab_pin.sym} 380 1010 3 0 {name=l9 lab=nbias}
N 340 960 320 960 {lab=ic}
C {lab_pin.sym} 320 960 0 0 {name=l10 lab=ic}
N 380 930 380 910 {lab=vdd}
C {lab_pin.sym} 380 910 1 0 {name=l11 lab=vdd}
N 380 960 400 960 {lab=vdd}
C {lab_pin.sym} 400 960 2 0 {name=l12 lab=vdd}
T {2 units into xnbias} 300 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=bias_bottom model=pfet_01v8 spiceprefix=X W=128 L=2 nf=8 mult=1}
N 740 990 740 1010 {lab=bottom_gate}
C {lab_pin.sym} 740 1010 3 0 {name=l13 lab=bottom_gate}
N 700 960 680 960 {lab=ic}
C {lab_pin.sym} 680 960 0 0 {name=l14 lab=ic}
N 740 930 740 910 {lab=vdd}
C {lab_pin.sym} 740 910 1 0 {name=l15 lab=vdd}
N 740 960 760 960 {lab=vdd}
C {lab_pin.sym} 760 960 2 0 {name=l16 lab=vdd}
T {8 units, 20 ua bottom follower bias and bottom standing current} 660 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1080 960 0 0 {name=feed_ncascode model=pfet_01v8 spiceprefix=X W=16 L=2 nf=1 mult=1}
N 1100 990 1100 1010 {lab=ncascode}
C {lab_pin.sym} 1100 1010 3 0 {name=l17 lab=ncascode}
N 1060 960 1040 960 {lab=ic}
C {lab_pin.sym} 1040 960 0 0 {name=l18 lab=ic}
N 1100 930 1100 910 {lab=vdd}
C {lab_pin.sym} 1100 910 1 0 {name=l19 lab=vdd}
N 1100 960 1120 960 {lab=vdd}
C {lab_pin.sym} 1120 960 2 0 {name=l20 lab=vdd}
T {1 unit into xdiode_ncascode} 1020 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=feed_nfollower model=pfet_01v8 spiceprefix=X W=16 L=2 nf=1 mult=1}
N 1460 990 1460 1010 {lab=nfollower}
C {lab_pin.sym} 1460 1010 3 0 {name=l21 lab=nfollower}
N 1420 960 1400 960 {lab=ic}
C {lab_pin.sym} 1400 960 0 0 {name=l22 lab=ic}
N 1460 930 1460 910 {lab=vdd}
C {lab_pin.sym} 1460 910 1 0 {name=l23 lab=vdd}
N 1460 960 1480 960 {lab=vdd}
C {lab_pin.sym} 1480 960 2 0 {name=l24 lab=vdd}
T {1 unit into xdiode_nfollower} 1380 1030 0 0 0.2 0.2 {layer=8}
T {the pfet returns are 3 % wide because they run at a lower drain voltage than xic_diode.} 0 1180 0 0 0.4 0.4 {}
T {a small cascode keeps their drain capacitance off the sense nodes. the top return is 5 units} 0 1500 0 0 0.4 0.4 {}
T {short of its follower bias and the bottom pickup has no return, so the top pickup keeps 12.5 ua} 0 1820 0 0 0.4 0.4 {}
T {and the bottom pickup 20 ua when the output stage cuts its side off. the standing current sets} 0 2140 0 0 0.4 0.4 {}
T {the low end of each pickup cascode's gate-source swing, so it is what keeps the cascodes} 0 2460 0 0 0.4 0.4 {}
T {saturated at 1.62 v. the fold return brings the bottom copies back to the top copies' 12.5 ua,} 0 2780 0 0 0.4 0.4 {}
T {which cancels in the squarers. the two standing currents must match to tens of na, because in} 0 3100 0 0 0.4 0.4 {}
T {the g conveyor their difference reaches the squarers as a gain step between positive and negative k.} 0 3420 0 0 0.4 0.4 {}
T {follower current returns} 0 3740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3840 0 0 {name=return_top model=pfet_01v8 spiceprefix=X W=32.95 L=2 nf=2 mult=1}
N 20 3870 20 3890 {lab=top_return}
C {lab_pin.sym} 20 3890 3 0 {name=l25 lab=top_return}
N -20 3840 -40 3840 {lab=ic}
C {lab_pin.sym} -40 3840 0 0 {name=l26 lab=ic}
N 20 3810 20 3790 {lab=vdd}
C {lab_pin.sym} 20 3790 1 0 {name=l27 lab=vdd}
N 20 3840 40 3840 {lab=vdd}
C {lab_pin.sym} 40 3840 2 0 {name=l28 lab=vdd}
T {2 units plus 3 %, 5 units short of xbias_top} -60 3910 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 3840 0 0 {name=return_top_cascode model=pfet_01v8 spiceprefix=X W=4 L=0.35 nf=1 mult=1}
N 380 3870 380 3890 {lab=top_sense}
C {lab_pin.sym} 380 3890 3 0 {name=l29 lab=top_sense}
N 340 3840 320 3840 {lab=pcascode}
C {lab_pin.sym} 320 3840 0 0 {name=l30 lab=pcascode}
N 380 3810 380 3790 {lab=top_return}
C {lab_pin.sym} 380 3790 1 0 {name=l31 lab=top_return}
N 380 3840 400 3840 {lab=vdd}
C {lab_pin.sym} 400 3840 2 0 {name=l32 lab=vdd}
T {minimum size, keeps top_sense light} 300 3910 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 3840 0 0 {name=return_fold model=pfet_01v8 spiceprefix=X W=165.6 L=2 nf=10 mult=1}
N 740 3870 740 3890 {lab=fold_return}
C {lab_pin.sym} 740 3890 3 0 {name=l33 lab=fold_return}
N 700 3840 680 3840 {lab=ic}
C {lab_pin.sym} 680 3840 0 0 {name=l34 lab=ic}
N 740 3810 740 3790 {lab=vdd}
C {lab_pin.sym} 740 3790 1 0 {name=l35 lab=vdd}
N 740 3840 760 3840 {lab=vdd}
C {lab_pin.sym} 760 3840 2 0 {name=l36 lab=vdd}
T {10 units plus 3.5 %, fold standing current equal to the top one at tt} 660 3910 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3840 0 0 {name=return_fold_cascode model=pfet_01v8 spiceprefix=X W=12 L=0.35 nf=3 mult=1}
N 1100 3870 1100 3890 {lab=fold_sense}
C {lab_pin.sym} 1100 3890 3 0 {name=l37 lab=fold_sense}
N 1060 3840 1040 3840 {lab=pcascode}
C {lab_pin.sym} 1040 3840 0 0 {name=l38 lab=pcascode}
N 1100 3810 1100 3790 {lab=fold_return}
C {lab_pin.sym} 1100 3790 1 0 {name=l39 lab=fold_return}
N 1100 3840 1120 3840 {lab=vdd}
C {lab_pin.sym} 1120 3840 2 0 {name=l40 lab=vdd}
T {small, keeps fold_sense light, wide enough for 25 ua} 1020 3910 0 0 0.2 0.2 {layer=8}
T {nfet bias master and sinks} 0 4060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=nbias model=nfet_01v8 spiceprefix=X W=32 L=4 nf=2 mult=1}
N 20 4130 20 4110 {lab=nbias}
C {lab_pin.sym} 20 4110 1 0 {name=l41 lab=nbias}
N -20 4160 -40 4160 {lab=nbias}
C {lab_pin.sym} -40 4160 0 0 {name=l42 lab=nbias}
N 20 4190 20 4210 {lab=vss}
C {lab_pin.sym} 20 4210 3 0 {name=l43 lab=vss}
N 20 4160 40 4160 {lab=vss}
C {lab_pin.sym} 40 4160 2 0 {name=l44 lab=vss}
T {2 units of w=16 l=4 at 2.5 ua, long for a low output conductance} -60 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 4160 0 0 {name=bias_down model=nfet_01v8 spiceprefix=X W=48 L=4 nf=3 mult=1}
N 380 4130 380 4110 {lab=ydown}
C {lab_pin.sym} 380 4110 1 0 {name=l45 lab=ydown}
N 340 4160 320 4160 {lab=nbias}
C {lab_pin.sym} 320 4160 0 0 {name=l46 lab=nbias}
N 380 4190 380 4210 {lab=vss}
C {lab_pin.sym} 380 4210 3 0 {name=l47 lab=vss}
N 380 4160 400 4160 {lab=vss}
C {lab_pin.sym} 400 4160 2 0 {name=l48 lab=vss}
T {3 units, 7.5 ua through xlevel_down} 300 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 4160 0 0 {name=bias_follower model=nfet_01v8 spiceprefix=X W=144 L=4 nf=9 mult=1}
N 740 4130 740 4110 {lab=input_source}
C {lab_pin.sym} 740 4110 1 0 {name=l49 lab=input_source}
N 700 4160 680 4160 {lab=nbias}
C {lab_pin.sym} 680 4160 0 0 {name=l50 lab=nbias}
N 740 4190 740 4210 {lab=vss}
C {lab_pin.sym} 740 4210 3 0 {name=l51 lab=vss}
N 740 4160 760 4160 {lab=vss}
C {lab_pin.sym} 760 4160 2 0 {name=l52 lab=vss}
T {9 units, 15 ua for xinput_n and 7.5 ua for xlevel_low} 660 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 4160 0 0 {name=bias_top model=nfet_01v8 spiceprefix=X W=112 L=4 nf=7 mult=1}
N 1100 4130 1100 4110 {lab=top_gate}
C {lab_pin.sym} 1100 4110 1 0 {name=l53 lab=top_gate}
N 1060 4160 1040 4160 {lab=nbias}
C {lab_pin.sym} 1040 4160 0 0 {name=l54 lab=nbias}
N 1100 4190 1100 4210 {lab=vss}
C {lab_pin.sym} 1100 4210 3 0 {name=l55 lab=vss}
N 1100 4160 1120 4160 {lab=vss}
C {lab_pin.sym} 1120 4160 2 0 {name=l56 lab=vss}
T {7 units, 17.5 ua sets the damping of the top pickup} 1020 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1440 4160 0 0 {name=bias_fold model=nfet_01v8 spiceprefix=X W=112 L=4 nf=7 mult=1}
N 1460 4130 1460 4110 {lab=fold_gate}
C {lab_pin.sym} 1460 4110 1 0 {name=l57 lab=fold_gate}
N 1420 4160 1400 4160 {lab=nbias}
C {lab_pin.sym} 1400 4160 0 0 {name=l58 lab=nbias}
N 1460 4190 1460 4210 {lab=vss}
C {lab_pin.sym} 1460 4210 3 0 {name=l59 lab=vss}
N 1460 4160 1480 4160 {lab=vss}
C {lab_pin.sym} 1480 4160 2 0 {name=l60 lab=vss}
T {7 units, same as xbias_top} 1380 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4160 0 0 {name=feed_pcascode model=nfet_01v8 spiceprefix=X W=16 L=4 nf=1 mult=1}
N 1820 4130 1820 4110 {lab=pcascode}
C {lab_pin.sym} 1820 4110 1 0 {name=l61 lab=pcascode}
N 1780 4160 1760 4160 {lab=nbias}
C {lab_pin.sym} 1760 4160 0 0 {name=l62 lab=nbias}
N 1820 4190 1820 4210 {lab=vss}
C {lab_pin.sym} 1820 4210 3 0 {name=l63 lab=vss}
N 1820 4160 1840 4160 {lab=vss}
C {lab_pin.sym} 1840 4160 2 0 {name=l64 lab=vss}
T {1 unit out of xdiode_pcascode} 1740 4230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 4160 0 0 {name=feed_pfollower model=nfet_01v8 spiceprefix=X W=16 L=4 nf=1 mult=1}
N 2180 4130 2180 4110 {lab=pfollower}
C {lab_pin.sym} 2180 4110 1 0 {name=l65 lab=pfollower}
N 2140 4160 2120 4160 {lab=nbias}
C {lab_pin.sym} 2120 4160 0 0 {name=l66 lab=nbias}
N 2180 4190 2180 4210 {lab=vss}
C {lab_pin.sym} 2180 4210 3 0 {name=l67 lab=vss}
N 2180 4160 2200 4160 {lab=vss}
C {lab_pin.sym} 2200 4160 2 0 {name=l68 lab=vss}
T {1 unit out of xdiode_pfollower} 2100 4230 0 0 0.2 0.2 {layer=8}
T {each cascode line is a diode at its cascode's full-scale density over a triode device, as the} 0 4380 0 0 0.4 0.4 {}
T {sink cascode line of the bias block, so that the line follows the cascode's own gate-source} 0 4700 0 0 0.4 0.4 {}
T {voltage over the corners. the pfet follower diode is short like the followers, so that it moves} 0 5020 0 0 0.4 0.4 {}
T {with them between ss and ff.} 0 5340 0 0 0.4 0.4 {}
T {level diodes} 0 5660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5760 0 0 {name=diode_pcascode model=pfet_01v8 spiceprefix=X W=1.66 L=0.35 nf=1 mult=1}
N 20 5790 20 5810 {lab=pcascode}
C {lab_pin.sym} 20 5810 3 0 {name=l69 lab=pcascode}
N -20 5760 -40 5760 {lab=pcascode}
C {lab_pin.sym} -40 5760 0 0 {name=l70 lab=pcascode}
N 20 5730 20 5710 {lab=pcascode_source}
C {lab_pin.sym} 20 5710 1 0 {name=l71 lab=pcascode_source}
N 20 5760 40 5760 {lab=vdd}
C {lab_pin.sym} 40 5760 2 0 {name=l72 lab=vdd}
T {density of xtop_cascode at full scale} -60 5830 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 5760 0 0 {name=triode_pcascode model=pfet_01v8 spiceprefix=X W=1 L=1.8 nf=1 mult=1}
N 380 5790 380 5810 {lab=pcascode_source}
C {lab_pin.sym} 380 5810 3 0 {name=l73 lab=pcascode_source}
N 340 5760 320 5760 {lab=pcascode}
C {lab_pin.sym} 320 5760 0 0 {name=l74 lab=pcascode}
N 380 5730 380 5710 {lab=vdd}
C {lab_pin.sym} 380 5710 1 0 {name=l75 lab=vdd}
N 380 5760 400 5760 {lab=vdd}
C {lab_pin.sym} 400 5760 2 0 {name=l76 lab=vdd}
T {triode, adds the full-scale vdsat of xtop and margin} 300 5830 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 5760 0 0 {name=diode_pfollower model=pfet_01v8_lvt spiceprefix=X W=0.5 L=0.75 nf=1 mult=1}
N 740 5790 740 5810 {lab=pfollower}
C {lab_pin.sym} 740 5810 3 0 {name=l77 lab=pfollower}
N 700 5760 680 5760 {lab=pfollower}
C {lab_pin.sym} 680 5760 0 0 {name=l78 lab=pfollower}
N 740 5730 740 5710 {lab=vdd}
C {lab_pin.sym} 740 5710 1 0 {name=l79 lab=vdd}
N 740 5760 760 5760 {lab=vdd}
C {lab_pin.sym} 760 5760 2 0 {name=l80 lab=vdd}
T {lvt like the flipped followers, top_sense 0.52 v below vdd at tt} 660 5830 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 5760 0 0 {name=diode_ncascode model=nfet_01v8 spiceprefix=X W=2.2 L=0.35 nf=1 mult=1}
N 1100 5730 1100 5710 {lab=ncascode}
C {lab_pin.sym} 1100 5710 1 0 {name=l81 lab=ncascode}
N 1060 5760 1040 5760 {lab=ncascode}
C {lab_pin.sym} 1040 5760 0 0 {name=l82 lab=ncascode}
N 1100 5790 1100 5810 {lab=ncascode_source}
C {lab_pin.sym} 1100 5810 3 0 {name=l83 lab=ncascode_source}
N 1100 5760 1120 5760 {lab=vss}
C {lab_pin.sym} 1120 5760 2 0 {name=l84 lab=vss}
T {density of xbottom_cascode at full scale} 1020 5830 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1440 5760 0 0 {name=triode_ncascode model=nfet_01v8 spiceprefix=X W=0.8 L=2 nf=1 mult=1}
N 1460 5730 1460 5710 {lab=ncascode_source}
C {lab_pin.sym} 1460 5710 1 0 {name=l85 lab=ncascode_source}
N 1420 5760 1400 5760 {lab=ncascode}
C {lab_pin.sym} 1400 5760 0 0 {name=l86 lab=ncascode}
N 1460 5790 1460 5810 {lab=vss}
C {lab_pin.sym} 1460 5810 3 0 {name=l87 lab=vss}
N 1460 5760 1480 5760 {lab=vss}
C {lab_pin.sym} 1480 5760 2 0 {name=l88 lab=vss}
T {triode, adds the full-scale vdsat of xbottom and margin} 1380 5830 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5760 0 0 {name=diode_nfollower model=nfet_01v8 spiceprefix=X W=0.565 L=4 nf=1 mult=1}
N 1820 5730 1820 5710 {lab=nfollower}
C {lab_pin.sym} 1820 5710 1 0 {name=l89 lab=nfollower}
N 1780 5760 1760 5760 {lab=nfollower}
C {lab_pin.sym} 1760 5760 0 0 {name=l90 lab=nfollower}
N 1820 5790 1820 5810 {lab=vss}
C {lab_pin.sym} 1820 5810 3 0 {name=l91 lab=vss}
N 1820 5760 1840 5760 {lab=vss}
C {lab_pin.sym} 1840 5760 2 0 {name=l92 lab=vss}
T {strong inversion, bottom_sense near 0.31 v at tt} 1740 5830 0 0 0.2 0.2 {layer=8}
T {the level diodes drive their lines through up to 140 kohm. each line is held by about 1 pf,} 0 5980 0 0 0.4 0.4 {}
T {because otherwise the follower and cascode gates move with their sources and the pickups ring.} 0 6300 0 0 0.4 0.4 {}
T {bias line decoupling} 0 6620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6720 0 0 {name=decouple_pcascode model=pfet_01v8 spiceprefix=X W=20 L=6 nf=4 mult=1}
N 20 6750 20 6770 {lab=vdd}
C {lab_pin.sym} 20 6770 3 0 {name=l93 lab=vdd}
N -20 6720 -40 6720 {lab=pcascode}
C {lab_pin.sym} -40 6720 0 0 {name=l94 lab=pcascode}
N 20 6690 20 6670 {lab=vdd}
C {lab_pin.sym} 20 6670 1 0 {name=l95 lab=vdd}
N 20 6720 40 6720 {lab=vdd}
C {lab_pin.sym} 40 6720 2 0 {name=l96 lab=vdd}
T {mos capacitor, 120 um2} -60 6790 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 6720 0 0 {name=decouple_pfollower model=nfet_01v8_lvt spiceprefix=X W=20 L=6 nf=4 mult=1}
N 380 6690 380 6670 {lab=vss}
C {lab_pin.sym} 380 6670 1 0 {name=l97 lab=vss}
N 340 6720 320 6720 {lab=pfollower}
C {lab_pin.sym} 320 6720 0 0 {name=l98 lab=pfollower}
N 380 6750 380 6770 {lab=vss}
C {lab_pin.sym} 380 6770 3 0 {name=l99 lab=vss}
N 380 6720 400 6720 {lab=vss}
C {lab_pin.sym} 400 6720 2 0 {name=l100 lab=vss}
T {mos capacitor, 120 um2} 300 6790 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 6720 0 0 {name=decouple_ncascode model=nfet_01v8_lvt spiceprefix=X W=20 L=6 nf=4 mult=1}
N 740 6690 740 6670 {lab=vss}
C {lab_pin.sym} 740 6670 1 0 {name=l101 lab=vss}
N 700 6720 680 6720 {lab=ncascode}
C {lab_pin.sym} 680 6720 0 0 {name=l102 lab=ncascode}
N 740 6750 740 6770 {lab=vss}
C {lab_pin.sym} 740 6770 3 0 {name=l103 lab=vss}
N 740 6720 760 6720 {lab=vss}
C {lab_pin.sym} 760 6720 2 0 {name=l104 lab=vss}
T {mos capacitor, 120 um2} 660 6790 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 6720 0 0 {name=decouple_nfollower model=nfet_01v8_lvt spiceprefix=X W=20 L=6 nf=4 mult=1}
N 1100 6690 1100 6670 {lab=vss}
C {lab_pin.sym} 1100 6670 1 0 {name=l105 lab=vss}
N 1060 6720 1040 6720 {lab=nfollower}
C {lab_pin.sym} 1040 6720 0 0 {name=l106 lab=nfollower}
N 1100 6750 1100 6770 {lab=vss}
C {lab_pin.sym} 1100 6770 3 0 {name=l107 lab=vss}
N 1100 6720 1120 6720 {lab=vss}
C {lab_pin.sym} 1120 6720 2 0 {name=l108 lab=vss}
T {mos capacitor, 120 um2} 1020 6790 0 0 0.2 0.2 {layer=8}
T {each gate line is shifted from y by one follower and two diodes of the output device's own type,} 0 6940 0 0 0.4 0.4 {}
T {so nfet and pfet thresholds, which do not track across corners, drop out of v(xio) - v(yin).} 0 7260 0 0 0.4 0.4 {}
T {input follower and level diodes} 0 7580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 7680 0 0 {name=input_n model=nfet_01v8_lvt spiceprefix=X W=56 L=0.6 nf=8 mult=1}
N 20 7650 20 7630 {lab=input_n_drain}
C {lab_pin.sym} 20 7630 1 0 {name=l109 lab=input_n_drain}
N -20 7680 -40 7680 {lab=yin}
C {lab_pin.sym} -40 7680 0 0 {name=l110 lab=yin}
N 20 7710 20 7730 {lab=input_source}
C {lab_pin.sym} 20 7730 3 0 {name=l111 lab=input_source}
N 20 7680 40 7680 {lab=input_source}
C {lab_pin.sym} 40 7680 2 0 {name=l112 lab=input_source}
T {2 units at 15 ua, weak inversion, isolated p-well at source} -60 7750 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 7680 0 0 {name=input_n_cascode model=nfet_01v8_lvt spiceprefix=X W=16 L=0.35 nf=4 mult=1}
N 380 7650 380 7630 {lab=vdd}
C {lab_pin.sym} 380 7630 1 0 {name=l113 lab=vdd}
N 340 7680 320 7680 {lab=yup}
C {lab_pin.sym} 320 7680 0 0 {name=l114 lab=yup}
N 380 7710 380 7730 {lab=input_n_drain}
C {lab_pin.sym} 380 7730 3 0 {name=l115 lab=input_n_drain}
N 380 7680 400 7680 {lab=input_n_drain}
C {lab_pin.sym} 400 7680 2 0 {name=l116 lab=input_n_drain}
T {gate on yup, wide so xinput_n sees about the drain voltage of xlevel_low} 300 7750 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 7680 0 0 {name=level_low model=nfet_01v8_lvt spiceprefix=X W=26 L=0.6 nf=4 mult=1}
N 740 7650 740 7630 {lab=yreplica}
C {lab_pin.sym} 740 7630 1 0 {name=l117 lab=yreplica}
N 700 7680 680 7680 {lab=yreplica}
C {lab_pin.sym} 680 7680 0 0 {name=l118 lab=yreplica}
N 740 7710 740 7730 {lab=input_source}
C {lab_pin.sym} 740 7730 3 0 {name=l119 lab=input_source}
N 740 7680 760 7680 {lab=input_source}
C {lab_pin.sym} 760 7680 2 0 {name=l120 lab=input_source}
T {one unit at 7.5 ua, 7 % narrow to centre v(xio) - v(yin) over the corners} 660 7750 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 7680 0 0 {name=level_up model=nfet_01v8_lvt spiceprefix=X W=56 L=0.6 nf=8 mult=1}
N 1100 7650 1100 7630 {lab=yup}
C {lab_pin.sym} 1100 7630 1 0 {name=l121 lab=yup}
N 1060 7680 1040 7680 {lab=yup}
C {lab_pin.sym} 1040 7680 0 0 {name=l122 lab=yup}
N 1100 7710 1100 7730 {lab=yreplica}
C {lab_pin.sym} 1100 7730 3 0 {name=l123 lab=yreplica}
N 1100 7680 1120 7680 {lab=yreplica}
C {lab_pin.sym} 1120 7680 2 0 {name=l124 lab=yreplica}
T {2 units at 15 ua, same density as xout_n} 1020 7750 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 7680 0 0 {name=level_down model=pfet_01v8_lvt spiceprefix=X W=128 L=1 nf=8 mult=1}
N 1460 7710 1460 7730 {lab=ydown}
C {lab_pin.sym} 1460 7730 3 0 {name=l125 lab=ydown}
N 1420 7680 1400 7680 {lab=ydown}
C {lab_pin.sym} 1400 7680 0 0 {name=l126 lab=ydown}
N 1460 7650 1460 7630 {lab=yreplica}
C {lab_pin.sym} 1460 7630 1 0 {name=l127 lab=yreplica}
N 1460 7680 1480 7680 {lab=yreplica}
C {lab_pin.sym} 1480 7680 2 0 {name=l128 lab=yreplica}
T {unit of xout_p, well tied to source} 1380 7750 0 0 0.2 0.2 {layer=8}
T {output stage top} 0 7900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 8000 0 0 {name=out_n1 model=nfet_01v8_lvt spiceprefix=X W=28 L=0.6 nf=4 mult=1}
N 20 7970 20 7950 {lab=top_sense}
C {lab_pin.sym} 20 7950 1 0 {name=l129 lab=top_sense}
N -20 8000 -40 8000 {lab=yup}
C {lab_pin.sym} -40 8000 0 0 {name=l130 lab=yup}
N 20 8030 20 8050 {lab=xio}
C {lab_pin.sym} 20 8050 3 0 {name=l131 lab=xio}
N 20 8000 40 8000 {lab=xio}
C {lab_pin.sym} 40 8000 2 0 {name=l132 lab=xio}
T {unit of xlevel_up, 4 units give i_q near 29 ua} -60 8070 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 8000 0 0 {name=out_n2 model=nfet_01v8_lvt spiceprefix=X W=28 L=0.6 nf=4 mult=1}
N 380 7970 380 7950 {lab=top_sense}
C {lab_pin.sym} 380 7950 1 0 {name=l133 lab=top_sense}
N 340 8000 320 8000 {lab=yup}
C {lab_pin.sym} 320 8000 0 0 {name=l134 lab=yup}
N 380 8030 380 8050 {lab=xio}
C {lab_pin.sym} 380 8050 3 0 {name=l135 lab=xio}
N 380 8000 400 8000 {lab=xio}
C {lab_pin.sym} 400 8000 2 0 {name=l136 lab=xio}
T {unit of xlevel_up} 300 8070 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 8000 0 0 {name=out_n3 model=nfet_01v8_lvt spiceprefix=X W=28 L=0.6 nf=4 mult=1}
N 740 7970 740 7950 {lab=top_sense}
C {lab_pin.sym} 740 7950 1 0 {name=l137 lab=top_sense}
N 700 8000 680 8000 {lab=yup}
C {lab_pin.sym} 680 8000 0 0 {name=l138 lab=yup}
N 740 8030 740 8050 {lab=xio}
C {lab_pin.sym} 740 8050 3 0 {name=l139 lab=xio}
N 740 8000 760 8000 {lab=xio}
C {lab_pin.sym} 760 8000 2 0 {name=l140 lab=xio}
T {unit of xlevel_up} 660 8070 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 8000 0 0 {name=out_n4 model=nfet_01v8_lvt spiceprefix=X W=28 L=0.6 nf=4 mult=1}
N 1100 7970 1100 7950 {lab=top_sense}
C {lab_pin.sym} 1100 7950 1 0 {name=l141 lab=top_sense}
N 1060 8000 1040 8000 {lab=yup}
C {lab_pin.sym} 1040 8000 0 0 {name=l142 lab=yup}
N 1100 8030 1100 8050 {lab=xio}
C {lab_pin.sym} 1100 8050 3 0 {name=l143 lab=xio}
N 1100 8000 1120 8000 {lab=xio}
C {lab_pin.sym} 1120 8000 2 0 {name=l144 lab=xio}
T {unit of xlevel_up} 1020 8070 0 0 0.2 0.2 {layer=8}
T {output stage bottom} 0 8220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 8320 0 0 {name=out_p1 model=pfet_01v8_lvt spiceprefix=X W=128 L=1 nf=8 mult=1}
N 20 8350 20 8370 {lab=bottom_sense}
C {lab_pin.sym} 20 8370 3 0 {name=l145 lab=bottom_sense}
N -20 8320 -40 8320 {lab=ydown}
C {lab_pin.sym} -40 8320 0 0 {name=l146 lab=ydown}
N 20 8290 20 8270 {lab=xio}
C {lab_pin.sym} 20 8270 1 0 {name=l147 lab=xio}
N 20 8320 40 8320 {lab=xio}
C {lab_pin.sym} 40 8320 2 0 {name=l148 lab=xio}
T {unit of xlevel_down, l = 1 for output conductance, well at xio} -60 8390 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 8320 0 0 {name=out_p2 model=pfet_01v8_lvt spiceprefix=X W=128 L=1 nf=8 mult=1}
N 380 8350 380 8370 {lab=bottom_sense}
C {lab_pin.sym} 380 8370 3 0 {name=l149 lab=bottom_sense}
N 340 8320 320 8320 {lab=ydown}
C {lab_pin.sym} 320 8320 0 0 {name=l150 lab=ydown}
N 380 8290 380 8270 {lab=xio}
C {lab_pin.sym} 380 8270 1 0 {name=l151 lab=xio}
N 380 8320 400 8320 {lab=xio}
C {lab_pin.sym} 400 8320 2 0 {name=l152 lab=xio}
T {unit of xlevel_down} 300 8390 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 8320 0 0 {name=out_p3 model=pfet_01v8_lvt spiceprefix=X W=128 L=1 nf=8 mult=1}
N 740 8350 740 8370 {lab=bottom_sense}
C {lab_pin.sym} 740 8370 3 0 {name=l153 lab=bottom_sense}
N 700 8320 680 8320 {lab=ydown}
C {lab_pin.sym} 680 8320 0 0 {name=l154 lab=ydown}
N 740 8290 740 8270 {lab=xio}
C {lab_pin.sym} 740 8270 1 0 {name=l155 lab=xio}
N 740 8320 760 8320 {lab=xio}
C {lab_pin.sym} 760 8320 2 0 {name=l156 lab=xio}
T {unit of xlevel_down} 660 8390 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 8320 0 0 {name=out_p4 model=pfet_01v8_lvt spiceprefix=X W=128 L=1 nf=8 mult=1}
N 1100 8350 1100 8370 {lab=bottom_sense}
C {lab_pin.sym} 1100 8370 3 0 {name=l157 lab=bottom_sense}
N 1060 8320 1040 8320 {lab=ydown}
C {lab_pin.sym} 1040 8320 0 0 {name=l158 lab=ydown}
N 1100 8290 1100 8270 {lab=xio}
C {lab_pin.sym} 1100 8270 1 0 {name=l159 lab=xio}
N 1100 8320 1120 8320 {lab=xio}
C {lab_pin.sym} 1120 8320 2 0 {name=l160 lab=xio}
T {unit of xlevel_down} 1020 8390 0 0 0.2 0.2 {layer=8}
T {top pickup} 0 8540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 8640 0 0 {name=top model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 20 8670 20 8690 {lab=top_drain}
C {lab_pin.sym} 20 8690 3 0 {name=l161 lab=top_drain}
N -20 8640 -40 8640 {lab=top_gate}
C {lab_pin.sym} -40 8640 0 0 {name=l162 lab=top_gate}
N 20 8610 20 8590 {lab=vdd}
C {lab_pin.sym} 20 8590 1 0 {name=l163 lab=vdd}
N 20 8640 40 8640 {lab=vdd}
C {lab_pin.sym} 40 8640 2 0 {name=l164 lab=vdd}
T {115 um2 for the zero-input residue, vdsat near 0.15 v at full scale} -60 8710 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 8640 0 0 {name=top_cascode model=pfet_01v8 spiceprefix=X W=144 L=0.35 nf=24 mult=1}
N 380 8670 380 8690 {lab=top_sense}
C {lab_pin.sym} 380 8690 3 0 {name=l165 lab=top_sense}
N 340 8640 320 8640 {lab=pcascode}
C {lab_pin.sym} 320 8640 0 0 {name=l166 lab=pcascode}
N 380 8610 380 8590 {lab=top_drain}
C {lab_pin.sym} 380 8590 1 0 {name=l167 lab=top_drain}
N 380 8640 400 8640 {lab=vdd}
C {lab_pin.sym} 400 8640 2 0 {name=l168 lab=vdd}
T {wide, so its gate-source swing over full scale stays small} 300 8710 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 8640 0 0 {name=top_follower model=pfet_01v8_lvt spiceprefix=X W=96 L=0.35 nf=24 mult=1}
N 740 8670 740 8690 {lab=top_gate}
C {lab_pin.sym} 740 8690 3 0 {name=l169 lab=top_gate}
N 700 8640 680 8640 {lab=pfollower}
C {lab_pin.sym} 680 8640 0 0 {name=l170 lab=pfollower}
N 740 8610 740 8590 {lab=top_sense}
C {lab_pin.sym} 740 8590 1 0 {name=l171 lab=top_sense}
N 740 8640 760 8640 {lab=top_sense}
C {lab_pin.sym} 760 8640 2 0 {name=l172 lab=top_sense}
T {flipped follower, wide for a low vdsat, well at source} 660 8710 0 0 0.2 0.2 {layer=8}
T {the copy cascodes are 11 % narrower than the pickup cascodes to offset the drain-induced shift} 0 8860 0 0 0.4 0.4 {}
T {that their lower drain voltage (the pin) gives them.} 0 9180 0 0 0.4 0.4 {}
T {top copies} 0 9500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 9600 0 0 {name=zta model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 20 9630 20 9650 {lab=zta_drain}
C {lab_pin.sym} 20 9650 3 0 {name=l173 lab=zta_drain}
N -20 9600 -40 9600 {lab=top_gate}
C {lab_pin.sym} -40 9600 0 0 {name=l174 lab=top_gate}
N 20 9570 20 9550 {lab=vdd}
C {lab_pin.sym} 20 9550 1 0 {name=l175 lab=vdd}
N 20 9600 40 9600 {lab=vdd}
C {lab_pin.sym} 40 9600 2 0 {name=l176 lab=vdd}
T {1:1 with xtop} -60 9670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 9600 0 0 {name=zta_cascode model=pfet_01v8 spiceprefix=X W=128 L=0.35 nf=24 mult=1}
N 380 9630 380 9650 {lab=zta}
C {lab_pin.sym} 380 9650 3 0 {name=l177 lab=zta}
N 340 9600 320 9600 {lab=pcascode}
C {lab_pin.sym} 320 9600 0 0 {name=l178 lab=pcascode}
N 380 9570 380 9550 {lab=zta_drain}
C {lab_pin.sym} 380 9550 1 0 {name=l179 lab=zta_drain}
N 380 9600 400 9600 {lab=vdd}
C {lab_pin.sym} 400 9600 2 0 {name=l180 lab=vdd}
T {0.89 of xtop_cascode} 300 9670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 9600 0 0 {name=ztb model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 740 9630 740 9650 {lab=ztb_drain}
C {lab_pin.sym} 740 9650 3 0 {name=l181 lab=ztb_drain}
N 700 9600 680 9600 {lab=top_gate}
C {lab_pin.sym} 680 9600 0 0 {name=l182 lab=top_gate}
N 740 9570 740 9550 {lab=vdd}
C {lab_pin.sym} 740 9550 1 0 {name=l183 lab=vdd}
N 740 9600 760 9600 {lab=vdd}
C {lab_pin.sym} 760 9600 2 0 {name=l184 lab=vdd}
T {1:1 with xtop} 660 9670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1080 9600 0 0 {name=ztb_cascode model=pfet_01v8 spiceprefix=X W=128 L=0.35 nf=24 mult=1}
N 1100 9630 1100 9650 {lab=ztb}
C {lab_pin.sym} 1100 9650 3 0 {name=l185 lab=ztb}
N 1060 9600 1040 9600 {lab=pcascode}
C {lab_pin.sym} 1040 9600 0 0 {name=l186 lab=pcascode}
N 1100 9570 1100 9550 {lab=ztb_drain}
C {lab_pin.sym} 1100 9550 1 0 {name=l187 lab=ztb_drain}
N 1100 9600 1120 9600 {lab=vdd}
C {lab_pin.sym} 1120 9600 2 0 {name=l188 lab=vdd}
T {0.89 of xtop_cascode} 1020 9670 0 0 0.2 0.2 {layer=8}
T {bottom pickup} 0 9820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 9920 0 0 {name=bottom model=nfet_01v8 spiceprefix=X W=160 L=0.5 nf=16 mult=1}
N 20 9890 20 9870 {lab=bottom_drain}
C {lab_pin.sym} 20 9870 1 0 {name=l189 lab=bottom_drain}
N -20 9920 -40 9920 {lab=bottom_gate}
C {lab_pin.sym} -40 9920 0 0 {name=l190 lab=bottom_gate}
N 20 9950 20 9970 {lab=vss}
C {lab_pin.sym} 20 9970 3 0 {name=l191 lab=vss}
N 20 9920 40 9920 {lab=vss}
C {lab_pin.sym} 40 9920 2 0 {name=l192 lab=vss}
T {w/l 320 for a low knee at full scale, 80 um2 for matching} -60 9990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 9920 0 0 {name=bottom_cascode model=nfet_01v8 spiceprefix=X W=192 L=0.35 nf=48 mult=1}
N 380 9890 380 9870 {lab=bottom_sense}
C {lab_pin.sym} 380 9870 1 0 {name=l193 lab=bottom_sense}
N 340 9920 320 9920 {lab=ncascode}
C {lab_pin.sym} 320 9920 0 0 {name=l194 lab=ncascode}
N 380 9950 380 9970 {lab=bottom_drain}
C {lab_pin.sym} 380 9970 3 0 {name=l195 lab=bottom_drain}
N 380 9920 400 9920 {lab=vss}
C {lab_pin.sym} 400 9920 2 0 {name=l196 lab=vss}
T {wide, so its gate-source swing over full scale stays small} 300 9990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 9920 0 0 {name=bottom_follower model=nfet_01v8 spiceprefix=X W=96 L=0.3 nf=24 mult=1}
N 740 9890 740 9870 {lab=bottom_gate}
C {lab_pin.sym} 740 9870 1 0 {name=l197 lab=bottom_gate}
N 700 9920 680 9920 {lab=nfollower}
C {lab_pin.sym} 680 9920 0 0 {name=l198 lab=nfollower}
N 740 9950 740 9970 {lab=bottom_sense}
C {lab_pin.sym} 740 9970 3 0 {name=l199 lab=bottom_sense}
N 740 9920 760 9920 {lab=vss}
C {lab_pin.sym} 760 9920 2 0 {name=l200 lab=vss}
T {flipped follower, wide for a low vdsat} 660 9990 0 0 0.2 0.2 {layer=8}
T {fold} 0 10140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 10240 0 0 {name=copy model=nfet_01v8 spiceprefix=X W=160 L=0.5 nf=16 mult=1}
N 20 10210 20 10190 {lab=copy_drain}
C {lab_pin.sym} 20 10190 1 0 {name=l201 lab=copy_drain}
N -20 10240 -40 10240 {lab=bottom_gate}
C {lab_pin.sym} -40 10240 0 0 {name=l202 lab=bottom_gate}
N 20 10270 20 10290 {lab=vss}
C {lab_pin.sym} 20 10290 3 0 {name=l203 lab=vss}
N 20 10240 40 10240 {lab=vss}
C {lab_pin.sym} 40 10240 2 0 {name=l204 lab=vss}
T {1:1 with xbottom} -60 10310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 10240 0 0 {name=copy_cascode model=nfet_01v8 spiceprefix=X W=171.2 L=0.35 nf=48 mult=1}
N 380 10210 380 10190 {lab=fold_sense}
C {lab_pin.sym} 380 10190 1 0 {name=l205 lab=fold_sense}
N 340 10240 320 10240 {lab=ncascode}
C {lab_pin.sym} 320 10240 0 0 {name=l206 lab=ncascode}
N 380 10270 380 10290 {lab=copy_drain}
C {lab_pin.sym} 380 10290 3 0 {name=l207 lab=copy_drain}
N 380 10240 400 10240 {lab=vss}
C {lab_pin.sym} 400 10240 2 0 {name=l208 lab=vss}
T {0.89 of xbottom_cascode, as for the pfet copies} 300 10310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 10240 0 0 {name=fold model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 740 10270 740 10290 {lab=fold_drain}
C {lab_pin.sym} 740 10290 3 0 {name=l209 lab=fold_drain}
N 700 10240 680 10240 {lab=fold_gate}
C {lab_pin.sym} 680 10240 0 0 {name=l210 lab=fold_gate}
N 740 10210 740 10190 {lab=vdd}
C {lab_pin.sym} 740 10190 1 0 {name=l211 lab=vdd}
N 740 10240 760 10240 {lab=vdd}
C {lab_pin.sym} 760 10240 2 0 {name=l212 lab=vdd}
T {same as xtop} 660 10310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1080 10240 0 0 {name=fold_cascode model=pfet_01v8 spiceprefix=X W=144 L=0.35 nf=24 mult=1}
N 1100 10270 1100 10290 {lab=fold_sense}
C {lab_pin.sym} 1100 10290 3 0 {name=l213 lab=fold_sense}
N 1060 10240 1040 10240 {lab=pcascode}
C {lab_pin.sym} 1040 10240 0 0 {name=l214 lab=pcascode}
N 1100 10210 1100 10190 {lab=fold_drain}
C {lab_pin.sym} 1100 10190 1 0 {name=l215 lab=fold_drain}
N 1100 10240 1120 10240 {lab=vdd}
C {lab_pin.sym} 1120 10240 2 0 {name=l216 lab=vdd}
T {same as xtop_cascode} 1020 10310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 10240 0 0 {name=fold_follower model=pfet_01v8_lvt spiceprefix=X W=96 L=0.35 nf=24 mult=1}
N 1460 10270 1460 10290 {lab=fold_gate}
C {lab_pin.sym} 1460 10290 3 0 {name=l217 lab=fold_gate}
N 1420 10240 1400 10240 {lab=pfollower}
C {lab_pin.sym} 1400 10240 0 0 {name=l218 lab=pfollower}
N 1460 10210 1460 10190 {lab=fold_sense}
C {lab_pin.sym} 1460 10190 1 0 {name=l219 lab=fold_sense}
N 1460 10240 1480 10240 {lab=fold_sense}
C {lab_pin.sym} 1480 10240 2 0 {name=l220 lab=fold_sense}
T {same as xtop_follower} 1380 10310 0 0 0.2 0.2 {layer=8}
T {bottom copies} 0 10460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 10560 0 0 {name=zba model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 20 10590 20 10610 {lab=zba_drain}
C {lab_pin.sym} 20 10610 3 0 {name=l221 lab=zba_drain}
N -20 10560 -40 10560 {lab=fold_gate}
C {lab_pin.sym} -40 10560 0 0 {name=l222 lab=fold_gate}
N 20 10530 20 10510 {lab=vdd}
C {lab_pin.sym} 20 10510 1 0 {name=l223 lab=vdd}
N 20 10560 40 10560 {lab=vdd}
C {lab_pin.sym} 40 10560 2 0 {name=l224 lab=vdd}
T {1:1 with xfold} -60 10630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 10560 0 0 {name=zba_cascode model=pfet_01v8 spiceprefix=X W=128 L=0.35 nf=24 mult=1}
N 380 10590 380 10610 {lab=zba}
C {lab_pin.sym} 380 10610 3 0 {name=l225 lab=zba}
N 340 10560 320 10560 {lab=pcascode}
C {lab_pin.sym} 320 10560 0 0 {name=l226 lab=pcascode}
N 380 10530 380 10510 {lab=zba_drain}
C {lab_pin.sym} 380 10510 1 0 {name=l227 lab=zba_drain}
N 380 10560 400 10560 {lab=vdd}
C {lab_pin.sym} 400 10560 2 0 {name=l228 lab=vdd}
T {0.89 of xfold_cascode} 300 10630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 10560 0 0 {name=zbb model=pfet_01v8 spiceprefix=X W=192 L=0.6 nf=12 mult=1}
N 740 10590 740 10610 {lab=zbb_drain}
C {lab_pin.sym} 740 10610 3 0 {name=l229 lab=zbb_drain}
N 700 10560 680 10560 {lab=fold_gate}
C {lab_pin.sym} 680 10560 0 0 {name=l230 lab=fold_gate}
N 740 10530 740 10510 {lab=vdd}
C {lab_pin.sym} 740 10510 1 0 {name=l231 lab=vdd}
N 740 10560 760 10560 {lab=vdd}
C {lab_pin.sym} 760 10560 2 0 {name=l232 lab=vdd}
T {1:1 with xfold} 660 10630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1080 10560 0 0 {name=zbb_cascode model=pfet_01v8 spiceprefix=X W=128 L=0.35 nf=24 mult=1}
N 1100 10590 1100 10610 {lab=zbb}
C {lab_pin.sym} 1100 10610 3 0 {name=l233 lab=zbb}
N 1060 10560 1040 10560 {lab=pcascode}
C {lab_pin.sym} 1040 10560 0 0 {name=l234 lab=pcascode}
N 1100 10530 1100 10510 {lab=zbb_drain}
C {lab_pin.sym} 1100 10510 1 0 {name=l235 lab=zbb_drain}
N 1100 10560 1120 10560 {lab=vdd}
C {lab_pin.sym} 1120 10560 2 0 {name=l236 lab=vdd}
T {0.89 of xfold_cascode} 1020 10630 0 0 0.2 0.2 {layer=8}
T {the gate loads put the pickup crossover well below the poles at the sense and cascode nodes.} 0 10780 0 0 0.4 0.4 {}
T {without them the pickups of the first cut had 46 to 64 degrees of phase margin.} 0 11100 0 0 0.4 0.4 {}
T {pickup gate loads} 0 11420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 11520 0 0 {name=damping_top model=pfet_01v8_lvt spiceprefix=X W=72 L=1.5 nf=16 mult=1}
N 20 11550 20 11570 {lab=vdd}
C {lab_pin.sym} 20 11570 3 0 {name=l237 lab=vdd}
N -20 11520 -40 11520 {lab=top_gate}
C {lab_pin.sym} -40 11520 0 0 {name=l238 lab=top_gate}
N 20 11490 20 11470 {lab=vdd}
C {lab_pin.sym} 20 11470 1 0 {name=l239 lab=vdd}
N 20 11520 40 11520 {lab=vdd}
C {lab_pin.sym} 40 11520 2 0 {name=l240 lab=vdd}
T {mos capacitor, about 800 ff, holds the step overshoot of the wide pickup, lvt stays inverted at ss_cold} -60 11590 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 11520 0 0 {name=damping_fold model=pfet_01v8_lvt spiceprefix=X W=22 L=1.5 nf=4 mult=1}
N 380 11550 380 11570 {lab=vdd}
C {lab_pin.sym} 380 11570 3 0 {name=l241 lab=vdd}
N 340 11520 320 11520 {lab=fold_gate}
C {lab_pin.sym} 320 11520 0 0 {name=l242 lab=fold_gate}
N 380 11490 380 11470 {lab=vdd}
C {lab_pin.sym} 380 11470 1 0 {name=l243 lab=vdd}
N 380 11520 400 11520 {lab=vdd}
C {lab_pin.sym} 400 11520 2 0 {name=l244 lab=vdd}
T {mos capacitor, about 250 ff, fold adds to the bottom path} 300 11590 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 11520 0 0 {name=damping_bottom model=nfet_01v8_lvt spiceprefix=X W=30 L=1.5 nf=4 mult=1}
N 740 11490 740 11470 {lab=vss}
C {lab_pin.sym} 740 11470 1 0 {name=l245 lab=vss}
N 700 11520 680 11520 {lab=bottom_gate}
C {lab_pin.sym} 680 11520 0 0 {name=l246 lab=bottom_gate}
N 740 11550 740 11570 {lab=vss}
C {lab_pin.sym} 740 11570 3 0 {name=l247 lab=vss}
N 740 11520 760 11520 {lab=vss}
C {lab_pin.sym} 760 11520 2 0 {name=l248 lab=vss}
T {mos capacitor, about 300 ff, the fastest pickup} 660 11590 0 0 0.2 0.2 {layer=8}
T {wire loads} 0 11740 0 0 0.4 0.4 {}
C {capa.sym} 0 11840 0 0 {name=cw_xio value=150f m=1}
N 0 11810 0 11790 {lab=xio}
C {lab_pin.sym} 0 11790 1 0 {name=l249 lab=xio}
N 0 11870 0 11890 {lab=vss}
C {lab_pin.sym} 0 11890 3 0 {name=l250 lab=vss}
T {port route plus the isolated p-well and n-wells of the output stage} -60 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 360 11840 0 0 {name=cw_yup value=30f m=1}
N 360 11810 360 11790 {lab=yup}
C {lab_pin.sym} 360 11790 1 0 {name=l251 lab=yup}
N 360 11870 360 11890 {lab=vss}
C {lab_pin.sym} 360 11890 3 0 {name=l252 lab=vss}
T {route to four gates and the xinput_n_cascode gate} 300 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 720 11840 0 0 {name=cw_ydown value=25f m=1}
N 720 11810 720 11790 {lab=ydown}
C {lab_pin.sym} 720 11790 1 0 {name=l253 lab=ydown}
N 720 11870 720 11890 {lab=vss}
C {lab_pin.sym} 720 11890 3 0 {name=l254 lab=vss}
T {route to four gates} 660 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1080 11840 0 0 {name=cw_input_source value=25f m=1}
N 1080 11810 1080 11790 {lab=input_source}
C {lab_pin.sym} 1080 11790 1 0 {name=l255 lab=input_source}
N 1080 11870 1080 11890 {lab=vss}
C {lab_pin.sym} 1080 11890 3 0 {name=l256 lab=vss}
T {local net with two isolated p-wells} 1020 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1440 11840 0 0 {name=cw_yreplica value=25f m=1}
N 1440 11810 1440 11790 {lab=yreplica}
C {lab_pin.sym} 1440 11790 1 0 {name=l257 lab=yreplica}
N 1440 11870 1440 11890 {lab=vss}
C {lab_pin.sym} 1440 11890 3 0 {name=l258 lab=vss}
T {local net with the xlevel_up p-well and the xlevel_down n-well} 1380 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1800 11840 0 0 {name=cw_input_n_drain value=5f m=1}
N 1800 11810 1800 11790 {lab=input_n_drain}
C {lab_pin.sym} 1800 11790 1 0 {name=l259 lab=input_n_drain}
N 1800 11870 1800 11890 {lab=vss}
C {lab_pin.sym} 1800 11890 3 0 {name=l260 lab=vss}
T {short local net with the cascode p-well} 1740 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2160 11840 0 0 {name=cw_top_gate value=10f m=1}
N 2160 11810 2160 11790 {lab=top_gate}
C {lab_pin.sym} 2160 11790 1 0 {name=l261 lab=top_gate}
N 2160 11870 2160 11890 {lab=vss}
C {lab_pin.sym} 2160 11890 3 0 {name=l262 lab=vss}
T {three gates in one row} 2100 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2520 11840 0 0 {name=cw_fold_gate value=10f m=1}
N 2520 11810 2520 11790 {lab=fold_gate}
C {lab_pin.sym} 2520 11790 1 0 {name=l263 lab=fold_gate}
N 2520 11870 2520 11890 {lab=vss}
C {lab_pin.sym} 2520 11890 3 0 {name=l264 lab=vss}
T {three gates in one row} 2460 11910 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 12160 0 0 {name=cw_bottom_gate value=5f m=1}
N 0 12130 0 12110 {lab=bottom_gate}
C {lab_pin.sym} 0 12110 1 0 {name=l265 lab=bottom_gate}
N 0 12190 0 12210 {lab=vss}
C {lab_pin.sym} 0 12210 3 0 {name=l266 lab=vss}
T {two gates side by side} -60 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 360 12160 0 0 {name=cw_top_sense value=20f m=1}
N 360 12130 360 12110 {lab=top_sense}
C {lab_pin.sym} 360 12110 1 0 {name=l267 lab=top_sense}
N 360 12190 360 12210 {lab=vss}
C {lab_pin.sym} 360 12210 3 0 {name=l268 lab=vss}
T {route plus the xtop_follower n-well} 300 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 720 12160 0 0 {name=cw_fold_sense value=20f m=1}
N 720 12130 720 12110 {lab=fold_sense}
C {lab_pin.sym} 720 12110 1 0 {name=l269 lab=fold_sense}
N 720 12190 720 12210 {lab=vss}
C {lab_pin.sym} 720 12210 3 0 {name=l270 lab=vss}
T {route plus the xfold_follower n-well} 660 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1080 12160 0 0 {name=cw_bottom_sense value=5f m=1}
N 1080 12130 1080 12110 {lab=bottom_sense}
C {lab_pin.sym} 1080 12110 1 0 {name=l271 lab=bottom_sense}
N 1080 12190 1080 12210 {lab=vss}
C {lab_pin.sym} 1080 12210 3 0 {name=l272 lab=vss}
T {short local net} 1020 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1440 12160 0 0 {name=cw_pcascode value=20f m=1}
N 1440 12130 1440 12110 {lab=pcascode}
C {lab_pin.sym} 1440 12110 1 0 {name=l273 lab=pcascode}
N 1440 12190 1440 12210 {lab=vss}
C {lab_pin.sym} 1440 12210 3 0 {name=l274 lab=vss}
T {bias line to eight cascodes} 1380 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1800 12160 0 0 {name=cw_pcascode_source value=2f m=1}
N 1800 12130 1800 12110 {lab=pcascode_source}
C {lab_pin.sym} 1800 12110 1 0 {name=l275 lab=pcascode_source}
N 1800 12190 1800 12210 {lab=vss}
C {lab_pin.sym} 1800 12210 3 0 {name=l276 lab=vss}
T {local} 1740 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2160 12160 0 0 {name=cw_pfollower value=10f m=1}
N 2160 12130 2160 12110 {lab=pfollower}
C {lab_pin.sym} 2160 12110 1 0 {name=l277 lab=pfollower}
N 2160 12190 2160 12210 {lab=vss}
C {lab_pin.sym} 2160 12210 3 0 {name=l278 lab=vss}
T {bias line to two followers} 2100 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2520 12160 0 0 {name=cw_ncascode value=10f m=1}
N 2520 12130 2520 12110 {lab=ncascode}
C {lab_pin.sym} 2520 12110 1 0 {name=l279 lab=ncascode}
N 2520 12190 2520 12210 {lab=vss}
C {lab_pin.sym} 2520 12210 3 0 {name=l280 lab=vss}
T {bias line to two cascodes} 2460 12230 0 0 0.2 0.2 {layer=8}
C {capa.sym} 0 12480 0 0 {name=cw_ncascode_source value=2f m=1}
N 0 12450 0 12430 {lab=ncascode_source}
C {lab_pin.sym} 0 12430 1 0 {name=l281 lab=ncascode_source}
N 0 12510 0 12530 {lab=vss}
C {lab_pin.sym} 0 12530 3 0 {name=l282 lab=vss}
T {local} -60 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 360 12480 0 0 {name=cw_nfollower value=5f m=1}
N 360 12450 360 12430 {lab=nfollower}
C {lab_pin.sym} 360 12430 1 0 {name=l283 lab=nfollower}
N 360 12510 360 12530 {lab=vss}
C {lab_pin.sym} 360 12530 3 0 {name=l284 lab=vss}
T {short bias line} 300 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 720 12480 0 0 {name=cw_nbias value=10f m=1}
N 720 12450 720 12430 {lab=nbias}
C {lab_pin.sym} 720 12430 1 0 {name=l285 lab=nbias}
N 720 12510 720 12530 {lab=vss}
C {lab_pin.sym} 720 12530 3 0 {name=l286 lab=vss}
T {bias line to six sinks} 660 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1080 12480 0 0 {name=cw_ic value=20f m=1}
N 1080 12450 1080 12430 {lab=ic}
C {lab_pin.sym} 1080 12430 1 0 {name=l287 lab=ic}
N 1080 12510 1080 12530 {lab=vss}
C {lab_pin.sym} 1080 12530 3 0 {name=l288 lab=vss}
T {bias line from the bias block} 1020 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1440 12480 0 0 {name=cw_zta value=10f m=1}
N 1440 12450 1440 12430 {lab=zta}
C {lab_pin.sym} 1440 12430 1 0 {name=l289 lab=zta}
N 1440 12510 1440 12530 {lab=vss}
C {lab_pin.sym} 1440 12530 3 0 {name=l290 lab=vss}
T {route to the squarer} 1380 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 1800 12480 0 0 {name=cw_ztb value=10f m=1}
N 1800 12450 1800 12430 {lab=ztb}
C {lab_pin.sym} 1800 12430 1 0 {name=l291 lab=ztb}
N 1800 12510 1800 12530 {lab=vss}
C {lab_pin.sym} 1800 12530 3 0 {name=l292 lab=vss}
T {route to the squarer} 1740 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2160 12480 0 0 {name=cw_zba value=10f m=1}
N 2160 12450 2160 12430 {lab=zba}
C {lab_pin.sym} 2160 12430 1 0 {name=l293 lab=zba}
N 2160 12510 2160 12530 {lab=vss}
C {lab_pin.sym} 2160 12530 3 0 {name=l294 lab=vss}
T {route to the squarer} 2100 12550 0 0 0.2 0.2 {layer=8}
C {capa.sym} 2520 12480 0 0 {name=cw_zbb value=10f m=1}
N 2520 12450 2520 12430 {lab=zbb}
C {lab_pin.sym} 2520 12430 1 0 {name=l295 lab=zbb}
N 2520 12510 2520 12530 {lab=vss}
C {lab_pin.sym} 2520 12530 3 0 {name=l296 lab=vss}
T {route to the squarer} 2460 12550 0 0 0.2 0.2 {layer=8}
