v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by typeout.tcl from atamul_outmirror.cir} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iom}
C {iopin.sym} -400 120 0 0 {name=p4 lab=suma}
C {iopin.sym} -400 160 0 0 {name=p5 lab=sumb}
C {iopin.sym} -400 200 0 0 {name=p6 lab=z}
T {bias input} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PI model=pfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=1 mult=1}
N 20 30 20 50 {lab=iom}
C {lab_pin.sym} 20 50 3 0 {name=l1 lab=iom}
N -20 0 -40 0 {lab=iom}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=iom}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 1 0 {name=l3 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 lab=vdd}
T {pin diode, 20 uA, holds the pin 0.5 to 0.7 V under vdd for the bias sink} -60 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=P1 model=pfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=1 mult=1}
N 380 30 380 50 {lab=nb}
C {lab_pin.sym} 380 50 3 0 {name=l5 lab=nb}
N 340 0 320 0 {lab=iom}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=iom}
N 380 -30 380 -50 {lab=vdd}
C {lab_pin.sym} 380 -50 1 0 {name=l7 lab=vdd}
N 380 0 400 0 {lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l8 lab=vdd}
T {copy of xpi into the nfet bias diode} 300 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=N1 model=nfet_01v8 spiceprefix=X W=8 L=2 nf=1 mult=1}
N 740 -30 740 -50 {lab=nb}
C {lab_pin.sym} 740 -50 1 0 {name=l9 lab=nb}
N 700 0 680 0 {lab=nb}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=nb}
N 740 30 740 50 {lab=vss}
C {lab_pin.sym} 740 50 3 0 {name=l11 lab=vss}
N 740 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 2 0 {name=l12 lab=vss}
T {nfet bias diode, 20 uA} 660 70 0 0 0.2 0.2 {layer=8}
T {sum level} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=NV model=nfet_01v8 spiceprefix=X W=8 L=2 nf=1 mult=1}
N 20 290 20 270 {lab=vb}
C {lab_pin.sym} 20 270 1 0 {name=l13 lab=vb}
N -20 320 -40 320 {lab=nb}
C {lab_pin.sym} -40 320 0 0 {name=l14 lab=nb}
N 20 350 20 370 {lab=vss}
C {lab_pin.sym} 20 370 3 0 {name=l15 lab=vss}
N 20 320 40 320 {lab=vss}
C {lab_pin.sym} 40 320 2 0 {name=l16 lab=vss}
T {copy of xn1 through xd} -60 390 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 320 0 0 {name=D model=pfet_01v8_lvt spiceprefix=X W=4 L=1.5 nf=1 mult=1}
N 380 350 380 370 {lab=vb}
C {lab_pin.sym} 380 370 3 0 {name=l17 lab=vb}
N 340 320 320 320 {lab=vb}
C {lab_pin.sym} 320 320 0 0 {name=l18 lab=vb}
N 380 290 380 270 {lab=vdd}
C {lab_pin.sym} 380 270 1 0 {name=l19 lab=vdd}
N 380 320 400 320 {lab=vdd}
C {lab_pin.sym} 400 320 2 0 {name=l20 lab=vdd}
T {holds the sum nodes 0.5 to 0.75 V under vdd through xmca} 300 390 0 0 0.2 0.2 {layer=8}
T {pfet cascode bias} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=KP model=pfet_01v8_lvt spiceprefix=X W=0.92 L=0.5 nf=1 mult=1}
N 20 670 20 690 {lab=kp}
C {lab_pin.sym} 20 690 3 0 {name=l21 lab=kp}
N -20 640 -40 640 {lab=vcp}
C {lab_pin.sym} -40 640 0 0 {name=l22 lab=vcp}
N 20 610 20 590 {lab=vdd}
C {lab_pin.sym} 20 590 1 0 {name=l23 lab=vdd}
N 20 640 40 640 {lab=vdd}
C {lab_pin.sym} 40 640 2 0 {name=l24 lab=vdd}
T {in triode, its drop is the drain voltage of the sum sources} -60 710 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 640 0 0 {name=KC model=pfet_01v8_lvt spiceprefix=X W=8.5 L=0.5 nf=1 mult=1}
N 380 670 380 690 {lab=vcp}
C {lab_pin.sym} 380 690 3 0 {name=l25 lab=vcp}
N 340 640 320 640 {lab=vcp}
C {lab_pin.sym} 320 640 0 0 {name=l26 lab=vcp}
N 380 610 380 590 {lab=kp}
C {lab_pin.sym} 380 590 1 0 {name=l27 lab=kp}
N 380 640 400 640 {lab=vdd}
C {lab_pin.sym} 400 640 2 0 {name=l28 lab=vdd}
T {replica of a cascode at its rest density} 300 710 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=NE model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
N 740 610 740 590 {lab=vcp}
C {lab_pin.sym} 740 590 1 0 {name=l29 lab=vcp}
N 700 640 680 640 {lab=nb}
C {lab_pin.sym} 680 640 0 0 {name=l30 lab=nb}
N 740 670 740 690 {lab=vss}
C {lab_pin.sym} 740 690 3 0 {name=l31 lab=vss}
N 740 640 760 640 {lab=vss}
C {lab_pin.sym} 760 640 2 0 {name=l32 lab=vss}
T {half of xn1, through the replica} 660 710 0 0 0.2 0.2 {layer=8}
T {nfet cascode bias} 0 860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=P2 model=pfet_01v8_lvt spiceprefix=X W=8 L=0.5 nf=1 mult=1}
N 20 990 20 1010 {lab=vcn}
C {lab_pin.sym} 20 1010 3 0 {name=l33 lab=vcn}
N -20 960 -40 960 {lab=iom}
C {lab_pin.sym} -40 960 0 0 {name=l34 lab=iom}
N 20 930 20 910 {lab=vdd}
C {lab_pin.sym} 20 910 1 0 {name=l35 lab=vdd}
N 20 960 40 960 {lab=vdd}
C {lab_pin.sym} 40 960 2 0 {name=l36 lab=vdd}
T {copy of xpi into the replica} -60 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=KT model=nfet_01v8 spiceprefix=X W=3.8 L=0.5 nf=1 mult=1}
N 380 930 380 910 {lab=vcn}
C {lab_pin.sym} 380 910 1 0 {name=l37 lab=vcn}
N 340 960 320 960 {lab=vcn}
C {lab_pin.sym} 320 960 0 0 {name=l38 lab=vcn}
N 380 990 380 1010 {lab=kn}
C {lab_pin.sym} 380 1010 3 0 {name=l39 lab=kn}
N 380 960 400 960 {lab=vss}
C {lab_pin.sym} 400 960 2 0 {name=l40 lab=vss}
T {replica of a cascode unit at its rest density} 300 1030 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=KB model=nfet_01v8 spiceprefix=X W=0.6 L=0.5 nf=1 mult=1}
N 740 930 740 910 {lab=kn}
C {lab_pin.sym} 740 910 1 0 {name=l41 lab=kn}
N 700 960 680 960 {lab=vcn}
C {lab_pin.sym} 680 960 0 0 {name=l42 lab=vcn}
N 740 990 740 1010 {lab=vss}
C {lab_pin.sym} 740 1010 3 0 {name=l43 lab=vss}
N 740 960 760 960 {lab=vss}
C {lab_pin.sym} 760 960 2 0 {name=l44 lab=vss}
T {in triode, its drop is the drain voltage of the z units} 660 1030 0 0 0.2 0.2 {layer=8}
T {the capacitor across xmca puts a zero on the pole at the sum node; without it the pickup loop} 0 1180 0 0 0.4 0.4 {}
T {has about 25 degrees of phase margin and i_z rings near 250 mhz.} 0 1500 0 0 0.4 0.4 {}
T {pickup a} 0 1820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=QPA model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 20 1950 20 1970 {lab=pa}
C {lab_pin.sym} 20 1970 3 0 {name=l45 lab=pa}
N -20 1920 -40 1920 {lab=fa}
C {lab_pin.sym} -40 1920 0 0 {name=l46 lab=fa}
N 20 1890 20 1870 {lab=vdd}
C {lab_pin.sym} 20 1870 1 0 {name=l47 lab=vdd}
N 20 1920 40 1920 {lab=vdd}
C {lab_pin.sym} 40 1920 2 0 {name=l48 lab=vdd}
T {sum source, vov about 0.15 V at 2 ib} -60 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1920 0 0 {name=QPCA model=pfet_01v8_lvt spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 380 1950 380 1970 {lab=suma}
C {lab_pin.sym} 380 1970 3 0 {name=l49 lab=suma}
N 340 1920 320 1920 {lab=vcp}
C {lab_pin.sym} 320 1920 0 0 {name=l50 lab=vcp}
N 380 1890 380 1870 {lab=pa}
C {lab_pin.sym} 380 1870 1 0 {name=l51 lab=pa}
N 380 1920 400 1920 {lab=vdd}
C {lab_pin.sym} 400 1920 2 0 {name=l52 lab=vdd}
T {cascode, at the density of xkc} 300 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1920 0 0 {name=MCA model=pfet_01v8_lvt spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 740 1950 740 1970 {lab=fa}
C {lab_pin.sym} 740 1970 3 0 {name=l53 lab=fa}
N 700 1920 680 1920 {lab=vb}
C {lab_pin.sym} 680 1920 0 0 {name=l54 lab=vb}
N 740 1890 740 1870 {lab=suma}
C {lab_pin.sym} 740 1870 1 0 {name=l55 lab=suma}
N 740 1920 760 1920 {lab=suma}
C {lab_pin.sym} 760 1920 2 0 {name=l56 lab=suma}
T {fvf sense, weak inversion at 10 uA, well on its source} 660 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1920 0 0 {name=NFA model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
N 1100 1890 1100 1870 {lab=fa}
C {lab_pin.sym} 1100 1870 1 0 {name=l57 lab=fa}
N 1060 1920 1040 1920 {lab=nb}
C {lab_pin.sym} 1040 1920 0 0 {name=l58 lab=nb}
N 1100 1950 1100 1970 {lab=vss}
C {lab_pin.sym} 1100 1970 3 0 {name=l59 lab=vss}
N 1100 1920 1120 1920 {lab=vss}
C {lab_pin.sym} 1120 1920 2 0 {name=l60 lab=vss}
T {fvf sink, half of xn1} 1020 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1920 0 0 {name=LEADA model=cap_mim_m3_1 spiceprefix=X W=17.3 L=17.3 MF=1}
N 1440 1890 1440 1870 {lab=fa}
C {lab_pin.sym} 1440 1870 1 0 {name=l61 lab=fa}
N 1440 1950 1440 1970 {lab=suma}
C {lab_pin.sym} 1440 1970 3 0 {name=l62 lab=suma}
T {0.6 pf mim, zero near the suma pole} 1380 1990 0 0 0.2 0.2 {layer=8}
T {pickup b} 0 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=QPB model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 20 2270 20 2290 {lab=pb}
C {lab_pin.sym} 20 2290 3 0 {name=l63 lab=pb}
N -20 2240 -40 2240 {lab=fb}
C {lab_pin.sym} -40 2240 0 0 {name=l64 lab=fb}
N 20 2210 20 2190 {lab=vdd}
C {lab_pin.sym} 20 2190 1 0 {name=l65 lab=vdd}
N 20 2240 40 2240 {lab=vdd}
C {lab_pin.sym} 40 2240 2 0 {name=l66 lab=vdd}
T {matched to xqpa} -60 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2240 0 0 {name=QPCB model=pfet_01v8_lvt spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 380 2270 380 2290 {lab=sumb}
C {lab_pin.sym} 380 2290 3 0 {name=l67 lab=sumb}
N 340 2240 320 2240 {lab=vcp}
C {lab_pin.sym} 320 2240 0 0 {name=l68 lab=vcp}
N 380 2210 380 2190 {lab=pb}
C {lab_pin.sym} 380 2190 1 0 {name=l69 lab=pb}
N 380 2240 400 2240 {lab=vdd}
C {lab_pin.sym} 400 2240 2 0 {name=l70 lab=vdd}
T {matched to xqpca} 300 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2240 0 0 {name=MCB model=pfet_01v8_lvt spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 740 2270 740 2290 {lab=fb}
C {lab_pin.sym} 740 2290 3 0 {name=l71 lab=fb}
N 700 2240 680 2240 {lab=vb}
C {lab_pin.sym} 680 2240 0 0 {name=l72 lab=vb}
N 740 2210 740 2190 {lab=sumb}
C {lab_pin.sym} 740 2190 1 0 {name=l73 lab=sumb}
N 740 2240 760 2240 {lab=sumb}
C {lab_pin.sym} 760 2240 2 0 {name=l74 lab=sumb}
T {matched to xmca} 660 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2240 0 0 {name=NFB model=nfet_01v8 spiceprefix=X W=4 L=2 nf=1 mult=1}
N 1100 2210 1100 2190 {lab=fb}
C {lab_pin.sym} 1100 2190 1 0 {name=l75 lab=fb}
N 1060 2240 1040 2240 {lab=nb}
C {lab_pin.sym} 1040 2240 0 0 {name=l76 lab=nb}
N 1100 2270 1100 2290 {lab=vss}
C {lab_pin.sym} 1100 2290 3 0 {name=l77 lab=vss}
N 1100 2240 1120 2240 {lab=vss}
C {lab_pin.sym} 1120 2240 2 0 {name=l78 lab=vss}
T {fvf sink, half of xn1} 1020 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2240 0 0 {name=LEADB model=cap_mim_m3_1 spiceprefix=X W=17.3 L=17.3 MF=1}
N 1440 2210 1440 2190 {lab=fb}
C {lab_pin.sym} 1440 2190 1 0 {name=l79 lab=fb}
N 1440 2270 1440 2290 {lab=sumb}
C {lab_pin.sym} 1440 2290 3 0 {name=l80 lab=sumb}
T {matched to xleada} 1380 2310 0 0 0.2 0.2 {layer=8}
T {sum a copy} 0 2460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=QA model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 20 2590 20 2610 {lab=qa}
C {lab_pin.sym} 20 2610 3 0 {name=l81 lab=qa}
N -20 2560 -40 2560 {lab=fa}
C {lab_pin.sym} -40 2560 0 0 {name=l82 lab=fa}
N 20 2530 20 2510 {lab=vdd}
C {lab_pin.sym} 20 2510 1 0 {name=l83 lab=vdd}
N 20 2560 40 2560 {lab=vdd}
C {lab_pin.sym} 40 2560 2 0 {name=l84 lab=vdd}
T {1:1 copy of xqpa} -60 2630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2560 0 0 {name=QCA model=pfet_01v8_lvt spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 380 2590 380 2610 {lab=da}
C {lab_pin.sym} 380 2610 3 0 {name=l85 lab=da}
N 340 2560 320 2560 {lab=vcp}
C {lab_pin.sym} 320 2560 0 0 {name=l86 lab=vcp}
N 380 2530 380 2510 {lab=qa}
C {lab_pin.sym} 380 2510 1 0 {name=l87 lab=qa}
N 380 2560 400 2560 {lab=vdd}
C {lab_pin.sym} 400 2560 2 0 {name=l88 lab=vdd}
T {drain of xqa tracks that of xqpa} 300 2630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 2560 0 0 {name=QDA model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 740 2590 740 2610 {lab=vdd}
C {lab_pin.sym} 740 2610 3 0 {name=l89 lab=vdd}
N 700 2560 680 2560 {lab=fa}
C {lab_pin.sym} 680 2560 0 0 {name=l90 lab=fa}
N 740 2530 740 2510 {lab=vdd}
C {lab_pin.sym} 740 2510 1 0 {name=l91 lab=vdd}
N 740 2560 760 2560 {lab=vdd}
C {lab_pin.sym} 760 2560 2 0 {name=l92 lab=vdd}
T {gate load only, so fa carries three units as fb does} 660 2630 0 0 0.2 0.2 {layer=8}
T {sum a inversion} 0 2780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=ND model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 20 2850 20 2830 {lab=nda}
C {lab_pin.sym} 20 2830 1 0 {name=l93 lab=nda}
N -20 2880 -40 2880 {lab=da}
C {lab_pin.sym} -40 2880 0 0 {name=l94 lab=da}
N 20 2910 20 2930 {lab=vss}
C {lab_pin.sym} 20 2930 3 0 {name=l95 lab=vss}
N 20 2880 40 2880 {lab=vss}
C {lab_pin.sym} 40 2880 2 0 {name=l96 lab=vss}
T {vov about 0.15 V at 2 ib} -60 2950 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 2880 0 0 {name=NDC model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 380 2850 380 2830 {lab=da}
C {lab_pin.sym} 380 2830 1 0 {name=l97 lab=da}
N 340 2880 320 2880 {lab=vcn}
C {lab_pin.sym} 320 2880 0 0 {name=l98 lab=vcn}
N 380 2910 380 2930 {lab=nda}
C {lab_pin.sym} 380 2930 3 0 {name=l99 lab=nda}
N 380 2880 400 2880 {lab=vss}
C {lab_pin.sym} 400 2880 2 0 {name=l100 lab=vss}
T {low-voltage cascode, sets the drain of xnd} 300 2950 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 2880 0 0 {name=NZ1 model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 740 2850 740 2830 {lab=nza}
C {lab_pin.sym} 740 2830 1 0 {name=l101 lab=nza}
N 700 2880 680 2880 {lab=da}
C {lab_pin.sym} 680 2880 0 0 {name=l102 lab=da}
N 740 2910 740 2930 {lab=vss}
C {lab_pin.sym} 740 2930 3 0 {name=l103 lab=vss}
N 740 2880 760 2880 {lab=vss}
C {lab_pin.sym} 760 2880 2 0 {name=l104 lab=vss}
T {first of two units of xnd} 660 2950 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2880 0 0 {name=NZ2 model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 1100 2850 1100 2830 {lab=nza}
C {lab_pin.sym} 1100 2830 1 0 {name=l105 lab=nza}
N 1060 2880 1040 2880 {lab=da}
C {lab_pin.sym} 1040 2880 0 0 {name=l106 lab=da}
N 1100 2910 1100 2930 {lab=vss}
C {lab_pin.sym} 1100 2930 3 0 {name=l107 lab=vss}
N 1100 2880 1120 2880 {lab=vss}
C {lab_pin.sym} 1120 2880 2 0 {name=l108 lab=vss}
T {second unit, 2 x sum a into z} 1020 2950 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2880 0 0 {name=NZC1 model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 1460 2850 1460 2830 {lab=z}
C {lab_pin.sym} 1460 2830 1 0 {name=l109 lab=z}
N 1420 2880 1400 2880 {lab=vcn}
C {lab_pin.sym} 1400 2880 0 0 {name=l110 lab=vcn}
N 1460 2910 1460 2930 {lab=nza}
C {lab_pin.sym} 1460 2930 3 0 {name=l111 lab=nza}
N 1460 2880 1480 2880 {lab=vss}
C {lab_pin.sym} 1480 2880 2 0 {name=l112 lab=vss}
T {cascode unit, matched to xndc} 1380 2950 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2880 0 0 {name=NZC2 model=nfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 1820 2850 1820 2830 {lab=z}
C {lab_pin.sym} 1820 2830 1 0 {name=l113 lab=z}
N 1780 2880 1760 2880 {lab=vcn}
C {lab_pin.sym} 1760 2880 0 0 {name=l114 lab=vcn}
N 1820 2910 1820 2930 {lab=nza}
C {lab_pin.sym} 1820 2930 3 0 {name=l115 lab=nza}
N 1820 2880 1840 2880 {lab=vss}
C {lab_pin.sym} 1840 2880 2 0 {name=l116 lab=vss}
T {cascode unit, matched to xndc} 1740 2950 0 0 0.2 0.2 {layer=8}
T {sum b copy} 0 3100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=QB1 model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 20 3230 20 3250 {lab=qb}
C {lab_pin.sym} 20 3250 3 0 {name=l117 lab=qb}
N -20 3200 -40 3200 {lab=fb}
C {lab_pin.sym} -40 3200 0 0 {name=l118 lab=fb}
N 20 3170 20 3150 {lab=vdd}
C {lab_pin.sym} 20 3150 1 0 {name=l119 lab=vdd}
N 20 3200 40 3200 {lab=vdd}
C {lab_pin.sym} 40 3200 2 0 {name=l120 lab=vdd}
T {first of two units of xqpb} -60 3270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 3200 0 0 {name=QB2 model=pfet_01v8 spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 380 3230 380 3250 {lab=qb}
C {lab_pin.sym} 380 3250 3 0 {name=l121 lab=qb}
N 340 3200 320 3200 {lab=fb}
C {lab_pin.sym} 320 3200 0 0 {name=l122 lab=fb}
N 380 3170 380 3150 {lab=vdd}
C {lab_pin.sym} 380 3150 1 0 {name=l123 lab=vdd}
N 380 3200 400 3200 {lab=vdd}
C {lab_pin.sym} 400 3200 2 0 {name=l124 lab=vdd}
T {second unit, 2 x sum b out of z} 300 3270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 3200 0 0 {name=QCB1 model=pfet_01v8_lvt spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 740 3230 740 3250 {lab=z}
C {lab_pin.sym} 740 3250 3 0 {name=l125 lab=z}
N 700 3200 680 3200 {lab=vcp}
C {lab_pin.sym} 680 3200 0 0 {name=l126 lab=vcp}
N 740 3170 740 3150 {lab=qb}
C {lab_pin.sym} 740 3150 1 0 {name=l127 lab=qb}
N 740 3200 760 3200 {lab=vdd}
C {lab_pin.sym} 760 3200 2 0 {name=l128 lab=vdd}
T {cascode unit, matched to xqpcb} 660 3270 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 3200 0 0 {name=QCB2 model=pfet_01v8_lvt spiceprefix=X W=180 L=0.5 nf=18 mult=1}
N 1100 3230 1100 3250 {lab=z}
C {lab_pin.sym} 1100 3250 3 0 {name=l129 lab=z}
N 1060 3200 1040 3200 {lab=vcp}
C {lab_pin.sym} 1040 3200 0 0 {name=l130 lab=vcp}
N 1100 3170 1100 3150 {lab=qb}
C {lab_pin.sym} 1100 3150 1 0 {name=l131 lab=qb}
N 1100 3200 1120 3200 {lab=vdd}
C {lab_pin.sym} 1120 3200 2 0 {name=l132 lab=vdd}
T {cascode unit, matched to xqpcb} 1020 3270 0 0 0.2 0.2 {layer=8}
