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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=PI model=pfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
N 20 30 20 50 {lab=iom}
C {lab_pin.sym} 20 50 3 0 {name=l1 lab=iom}
N -20 0 -40 0 {lab=iom}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=iom}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 1 0 {name=l3 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 2 0 {name=l4 lab=vdd}
T {pin diode, 20 uA, keeps the pin near 0.7 V for the bias sink} -60 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=P1 model=pfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
N 380 30 380 50 {lab=nb}
C {lab_pin.sym} 380 50 3 0 {name=l5 lab=nb}
N 340 0 320 0 {lab=iom}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=iom}
N 380 -30 380 -50 {lab=vdd}
C {lab_pin.sym} 380 -50 1 0 {name=l7 lab=vdd}
N 380 0 400 0 {lab=vdd}
C {lab_pin.sym} 400 0 2 0 {name=l8 lab=vdd}
T {copy of xpi into the nfet bias diode} 300 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=N1 model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1 mult=1}
N 740 -30 740 -50 {lab=nb}
C {lab_pin.sym} 740 -50 1 0 {name=l9 lab=nb}
N 700 0 680 0 {lab=nb}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=nb}
N 740 30 740 50 {lab=vss}
C {lab_pin.sym} 740 50 3 0 {name=l11 lab=vss}
N 740 0 760 0 {lab=vss}
C {lab_pin.sym} 760 0 2 0 {name=l12 lab=vss}
T {nfet bias diode, 20 uA} 660 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=NV model=nfet_01v8 spiceprefix=X W=2 L=2 nf=1 mult=1}
N 1100 -30 1100 -50 {lab=vb}
C {lab_pin.sym} 1100 -50 1 0 {name=l13 lab=vb}
N 1060 0 1040 0 {lab=nb}
C {lab_pin.sym} 1040 0 0 0 {name=l14 lab=nb}
N 1100 30 1100 50 {lab=vss}
C {lab_pin.sym} 1100 50 3 0 {name=l15 lab=vss}
N 1100 0 1120 0 {lab=vss}
C {lab_pin.sym} 1120 0 2 0 {name=l16 lab=vss}
T {copy of xn1 through xd} 1020 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=D model=pfet_01v8_lvt spiceprefix=X W=4 L=1.5 nf=1 mult=1}
N 1460 30 1460 50 {lab=vb}
C {lab_pin.sym} 1460 50 3 0 {name=l17 lab=vb}
N 1420 0 1400 0 {lab=vb}
C {lab_pin.sym} 1400 0 0 0 {name=l18 lab=vb}
N 1460 -30 1460 -50 {lab=vdd}
C {lab_pin.sym} 1460 -50 1 0 {name=l19 lab=vdd}
N 1460 0 1480 0 {lab=vdd}
C {lab_pin.sym} 1480 0 2 0 {name=l20 lab=vdd}
T {holds the sum nodes about 0.57 V under vdd through xmca, so the squarer signal devices stay saturated with l at 0.49 V} 1380 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=P2 model=pfet_01v8_lvt spiceprefix=X W=2 L=1 nf=1 mult=1}
N 1820 30 1820 50 {lab=vcn}
C {lab_pin.sym} 1820 50 3 0 {name=l21 lab=vcn}
N 1780 0 1760 0 {lab=iom}
C {lab_pin.sym} 1760 0 0 0 {name=l22 lab=iom}
N 1820 -30 1820 -50 {lab=vdd}
C {lab_pin.sym} 1820 -50 1 0 {name=l23 lab=vdd}
N 1820 0 1840 0 {lab=vdd}
C {lab_pin.sym} 1840 0 2 0 {name=l24 lab=vdd}
T {half of xpi, feeds the nfet cascode bias} 1740 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=K model=nfet_01v8 spiceprefix=X W=1 L=6 nf=1 mult=1}
N 2180 -30 2180 -50 {lab=vcn}
C {lab_pin.sym} 2180 -50 1 0 {name=l25 lab=vcn}
N 2140 0 2120 0 {lab=vcn}
C {lab_pin.sym} 2120 0 0 0 {name=l26 lab=vcn}
N 2180 30 2180 50 {lab=vss}
C {lab_pin.sym} 2180 50 3 0 {name=l27 lab=vss}
N 2180 0 2200 0 {lab=vss}
C {lab_pin.sym} 2200 0 2 0 {name=l28 lab=vss}
T {long diode, keeps the mirror units 0.1 V out of triode at full scale, ss_cold} 2100 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=NE model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1 mult=1}
N 2540 -30 2540 -50 {lab=vcp}
C {lab_pin.sym} 2540 -50 1 0 {name=l29 lab=vcp}
N 2500 0 2480 0 {lab=nb}
C {lab_pin.sym} 2480 0 0 0 {name=l30 lab=nb}
N 2540 30 2540 50 {lab=vss}
C {lab_pin.sym} 2540 50 3 0 {name=l31 lab=vss}
N 2540 0 2560 0 {lab=vss}
C {lab_pin.sym} 2560 0 2 0 {name=l32 lab=vss}
T {half of xn1, pulls the pfet cascode bias} 2460 70 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=E model=pfet_01v8 spiceprefix=X W=10 L=1 nf=1 mult=1}
N 20 350 20 370 {lab=vcp}
C {lab_pin.sym} 20 370 3 0 {name=l33 lab=vcp}
N -20 320 -40 320 {lab=vcp}
C {lab_pin.sym} -40 320 0 0 {name=l34 lab=vcp}
N 20 290 20 270 {lab=vdd}
C {lab_pin.sym} 20 270 1 0 {name=l35 lab=vdd}
N 20 320 40 320 {lab=vdd}
C {lab_pin.sym} 40 320 2 0 {name=l36 lab=vdd}
T {regular diode, one vt under vdd for the lvt cascodes} -60 390 0 0 0.2 0.2 {layer=8}
T {the capacitor across xmca puts a zero on the pole at the sum node; without it the pickup loop} 0 540 0 0 0.4 0.4 {}
T {has about 25 degrees of phase margin and i_z rings near 250 mhz.} 0 860 0 0 0.4 0.4 {}
T {pickup a} 0 1180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=QPA model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 20 1310 20 1330 {lab=pa}
C {lab_pin.sym} 20 1330 3 0 {name=l37 lab=pa}
N -20 1280 -40 1280 {lab=fa}
C {lab_pin.sym} -40 1280 0 0 {name=l38 lab=fa}
N 20 1250 20 1230 {lab=vdd}
C {lab_pin.sym} 20 1230 1 0 {name=l39 lab=vdd}
N 20 1280 40 1280 {lab=vdd}
C {lab_pin.sym} 40 1280 2 0 {name=l40 lab=vdd}
T {sum source, vov about 0.2 V at 2 ib} -60 1350 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1280 0 0 {name=QPCA model=pfet_01v8_lvt spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 380 1310 380 1330 {lab=suma}
C {lab_pin.sym} 380 1330 3 0 {name=l41 lab=suma}
N 340 1280 320 1280 {lab=vcp}
C {lab_pin.sym} 320 1280 0 0 {name=l42 lab=vcp}
N 380 1250 380 1230 {lab=pa}
C {lab_pin.sym} 380 1230 1 0 {name=l43 lab=pa}
N 380 1280 400 1280 {lab=vdd}
C {lab_pin.sym} 400 1280 2 0 {name=l44 lab=vdd}
T {cascode, same density as the copies} 300 1350 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1280 0 0 {name=MCA model=pfet_01v8_lvt spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 740 1310 740 1330 {lab=fa}
C {lab_pin.sym} 740 1330 3 0 {name=l45 lab=fa}
N 700 1280 680 1280 {lab=vb}
C {lab_pin.sym} 680 1280 0 0 {name=l46 lab=vb}
N 740 1250 740 1230 {lab=suma}
C {lab_pin.sym} 740 1230 1 0 {name=l47 lab=suma}
N 740 1280 760 1280 {lab=suma}
C {lab_pin.sym} 760 1280 2 0 {name=l48 lab=suma}
T {fvf sense, weak inversion at 10 uA, well on its source} 660 1350 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1280 0 0 {name=NFA model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1 mult=1}
N 1100 1250 1100 1230 {lab=fa}
C {lab_pin.sym} 1100 1230 1 0 {name=l49 lab=fa}
N 1060 1280 1040 1280 {lab=nb}
C {lab_pin.sym} 1040 1280 0 0 {name=l50 lab=nb}
N 1100 1310 1100 1330 {lab=vss}
C {lab_pin.sym} 1100 1330 3 0 {name=l51 lab=vss}
N 1100 1280 1120 1280 {lab=vss}
C {lab_pin.sym} 1120 1280 2 0 {name=l52 lab=vss}
T {fvf sink, half of xn1} 1020 1350 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1280 0 0 {name=LEADA model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
N 1440 1250 1440 1230 {lab=fa}
C {lab_pin.sym} 1440 1230 1 0 {name=l53 lab=fa}
N 1440 1310 1440 1330 {lab=suma}
C {lab_pin.sym} 1440 1330 3 0 {name=l54 lab=suma}
T {0.5 pf mim, zero near the suma pole} 1380 1350 0 0 0.2 0.2 {layer=8}
T {pickup b} 0 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=QPB model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 20 1630 20 1650 {lab=pb}
C {lab_pin.sym} 20 1650 3 0 {name=l55 lab=pb}
N -20 1600 -40 1600 {lab=fb}
C {lab_pin.sym} -40 1600 0 0 {name=l56 lab=fb}
N 20 1570 20 1550 {lab=vdd}
C {lab_pin.sym} 20 1550 1 0 {name=l57 lab=vdd}
N 20 1600 40 1600 {lab=vdd}
C {lab_pin.sym} 40 1600 2 0 {name=l58 lab=vdd}
T {matched to xqpa} -60 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1600 0 0 {name=QPCB model=pfet_01v8_lvt spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 380 1630 380 1650 {lab=sumb}
C {lab_pin.sym} 380 1650 3 0 {name=l59 lab=sumb}
N 340 1600 320 1600 {lab=vcp}
C {lab_pin.sym} 320 1600 0 0 {name=l60 lab=vcp}
N 380 1570 380 1550 {lab=pb}
C {lab_pin.sym} 380 1550 1 0 {name=l61 lab=pb}
N 380 1600 400 1600 {lab=vdd}
C {lab_pin.sym} 400 1600 2 0 {name=l62 lab=vdd}
T {matched to xqpca} 300 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1600 0 0 {name=MCB model=pfet_01v8_lvt spiceprefix=X W=40 L=0.5 nf=4 mult=1}
N 740 1630 740 1650 {lab=fb}
C {lab_pin.sym} 740 1650 3 0 {name=l63 lab=fb}
N 700 1600 680 1600 {lab=vb}
C {lab_pin.sym} 680 1600 0 0 {name=l64 lab=vb}
N 740 1570 740 1550 {lab=sumb}
C {lab_pin.sym} 740 1550 1 0 {name=l65 lab=sumb}
N 740 1600 760 1600 {lab=sumb}
C {lab_pin.sym} 760 1600 2 0 {name=l66 lab=sumb}
T {matched to xmca} 660 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1600 0 0 {name=NFB model=nfet_01v8 spiceprefix=X W=1 L=2 nf=1 mult=1}
N 1100 1570 1100 1550 {lab=fb}
C {lab_pin.sym} 1100 1550 1 0 {name=l67 lab=fb}
N 1060 1600 1040 1600 {lab=nb}
C {lab_pin.sym} 1040 1600 0 0 {name=l68 lab=nb}
N 1100 1630 1100 1650 {lab=vss}
C {lab_pin.sym} 1100 1650 3 0 {name=l69 lab=vss}
N 1100 1600 1120 1600 {lab=vss}
C {lab_pin.sym} 1120 1600 2 0 {name=l70 lab=vss}
T {fvf sink, half of xn1} 1020 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1600 0 0 {name=LEADB model=cap_mim_m3_1 spiceprefix=X W=15.7 L=15.7 MF=1}
N 1440 1570 1440 1550 {lab=fb}
C {lab_pin.sym} 1440 1550 1 0 {name=l71 lab=fb}
N 1440 1630 1440 1650 {lab=sumb}
C {lab_pin.sym} 1440 1650 3 0 {name=l72 lab=sumb}
T {matched to xleada} 1380 1670 0 0 0.2 0.2 {layer=8}
T {sum a copy} 0 1820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=QA model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 20 1950 20 1970 {lab=qa}
C {lab_pin.sym} 20 1970 3 0 {name=l73 lab=qa}
N -20 1920 -40 1920 {lab=fa}
C {lab_pin.sym} -40 1920 0 0 {name=l74 lab=fa}
N 20 1890 20 1870 {lab=vdd}
C {lab_pin.sym} 20 1870 1 0 {name=l75 lab=vdd}
N 20 1920 40 1920 {lab=vdd}
C {lab_pin.sym} 40 1920 2 0 {name=l76 lab=vdd}
T {1:1 copy of xqpa} -60 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1920 0 0 {name=QCA model=pfet_01v8_lvt spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 380 1950 380 1970 {lab=da}
C {lab_pin.sym} 380 1970 3 0 {name=l77 lab=da}
N 340 1920 320 1920 {lab=vcp}
C {lab_pin.sym} 320 1920 0 0 {name=l78 lab=vcp}
N 380 1890 380 1870 {lab=qa}
C {lab_pin.sym} 380 1870 1 0 {name=l79 lab=qa}
N 380 1920 400 1920 {lab=vdd}
C {lab_pin.sym} 400 1920 2 0 {name=l80 lab=vdd}
T {drain of xqa tracks that of xqpa} 300 1990 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 720 1920 0 0 {name=QDA model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 740 1950 740 1970 {lab=vdd}
C {lab_pin.sym} 740 1970 3 0 {name=l81 lab=vdd}
N 700 1920 680 1920 {lab=fa}
C {lab_pin.sym} 680 1920 0 0 {name=l82 lab=fa}
N 740 1890 740 1870 {lab=vdd}
C {lab_pin.sym} 740 1870 1 0 {name=l83 lab=vdd}
N 740 1920 760 1920 {lab=vdd}
C {lab_pin.sym} 760 1920 2 0 {name=l84 lab=vdd}
T {gate load only, so fa carries three units as fb does} 660 1990 0 0 0.2 0.2 {layer=8}
T {sum a inversion} 0 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=ND model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 20 2210 20 2190 {lab=nda}
C {lab_pin.sym} 20 2190 1 0 {name=l85 lab=nda}
N -20 2240 -40 2240 {lab=da}
C {lab_pin.sym} -40 2240 0 0 {name=l86 lab=da}
N 20 2270 20 2290 {lab=vss}
C {lab_pin.sym} 20 2290 3 0 {name=l87 lab=vss}
N 20 2240 40 2240 {lab=vss}
C {lab_pin.sym} 40 2240 2 0 {name=l88 lab=vss}
T {vov about 0.17 V at 2 ib} -60 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 360 2240 0 0 {name=NDC model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 380 2210 380 2190 {lab=da}
C {lab_pin.sym} 380 2190 1 0 {name=l89 lab=da}
N 340 2240 320 2240 {lab=vcn}
C {lab_pin.sym} 320 2240 0 0 {name=l90 lab=vcn}
N 380 2270 380 2290 {lab=nda}
C {lab_pin.sym} 380 2290 3 0 {name=l91 lab=nda}
N 380 2240 400 2240 {lab=vss}
C {lab_pin.sym} 400 2240 2 0 {name=l92 lab=vss}
T {low-voltage cascode, sets the drain of xnd} 300 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 720 2240 0 0 {name=NZ1 model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 740 2210 740 2190 {lab=nza}
C {lab_pin.sym} 740 2190 1 0 {name=l93 lab=nza}
N 700 2240 680 2240 {lab=da}
C {lab_pin.sym} 680 2240 0 0 {name=l94 lab=da}
N 740 2270 740 2290 {lab=vss}
C {lab_pin.sym} 740 2290 3 0 {name=l95 lab=vss}
N 740 2240 760 2240 {lab=vss}
C {lab_pin.sym} 760 2240 2 0 {name=l96 lab=vss}
T {first of two units of xnd} 660 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2240 0 0 {name=NZ2 model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 1100 2210 1100 2190 {lab=nza}
C {lab_pin.sym} 1100 2190 1 0 {name=l97 lab=nza}
N 1060 2240 1040 2240 {lab=da}
C {lab_pin.sym} 1040 2240 0 0 {name=l98 lab=da}
N 1100 2270 1100 2290 {lab=vss}
C {lab_pin.sym} 1100 2290 3 0 {name=l99 lab=vss}
N 1100 2240 1120 2240 {lab=vss}
C {lab_pin.sym} 1120 2240 2 0 {name=l100 lab=vss}
T {second unit, 2 x sum a into z} 1020 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2240 0 0 {name=NZC1 model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 1460 2210 1460 2190 {lab=z}
C {lab_pin.sym} 1460 2190 1 0 {name=l101 lab=z}
N 1420 2240 1400 2240 {lab=vcn}
C {lab_pin.sym} 1400 2240 0 0 {name=l102 lab=vcn}
N 1460 2270 1460 2290 {lab=nza}
C {lab_pin.sym} 1460 2290 3 0 {name=l103 lab=nza}
N 1460 2240 1480 2240 {lab=vss}
C {lab_pin.sym} 1480 2240 2 0 {name=l104 lab=vss}
T {cascode unit, matched to xndc} 1380 2310 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2240 0 0 {name=NZC2 model=nfet_01v8 spiceprefix=X W=20 L=0.5 nf=4 mult=1}
N 1820 2210 1820 2190 {lab=z}
C {lab_pin.sym} 1820 2190 1 0 {name=l105 lab=z}
N 1780 2240 1760 2240 {lab=vcn}
C {lab_pin.sym} 1760 2240 0 0 {name=l106 lab=vcn}
N 1820 2270 1820 2290 {lab=nza}
C {lab_pin.sym} 1820 2290 3 0 {name=l107 lab=nza}
N 1820 2240 1840 2240 {lab=vss}
C {lab_pin.sym} 1840 2240 2 0 {name=l108 lab=vss}
T {cascode unit, matched to xndc} 1740 2310 0 0 0.2 0.2 {layer=8}
T {sum b copy} 0 2460 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=QB1 model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 20 2590 20 2610 {lab=qb}
C {lab_pin.sym} 20 2610 3 0 {name=l109 lab=qb}
N -20 2560 -40 2560 {lab=fb}
C {lab_pin.sym} -40 2560 0 0 {name=l110 lab=fb}
N 20 2530 20 2510 {lab=vdd}
C {lab_pin.sym} 20 2510 1 0 {name=l111 lab=vdd}
N 20 2560 40 2560 {lab=vdd}
C {lab_pin.sym} 40 2560 2 0 {name=l112 lab=vdd}
T {first of two units of xqpb} -60 2630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 360 2560 0 0 {name=QB2 model=pfet_01v8 spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 380 2590 380 2610 {lab=qb}
C {lab_pin.sym} 380 2610 3 0 {name=l113 lab=qb}
N 340 2560 320 2560 {lab=fb}
C {lab_pin.sym} 320 2560 0 0 {name=l114 lab=fb}
N 380 2530 380 2510 {lab=vdd}
C {lab_pin.sym} 380 2510 1 0 {name=l115 lab=vdd}
N 380 2560 400 2560 {lab=vdd}
C {lab_pin.sym} 400 2560 2 0 {name=l116 lab=vdd}
T {second unit, 2 x sum b out of z} 300 2630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2560 0 0 {name=QCB1 model=pfet_01v8_lvt spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 740 2590 740 2610 {lab=z}
C {lab_pin.sym} 740 2610 3 0 {name=l117 lab=z}
N 700 2560 680 2560 {lab=vcp}
C {lab_pin.sym} 680 2560 0 0 {name=l118 lab=vcp}
N 740 2530 740 2510 {lab=qb}
C {lab_pin.sym} 740 2510 1 0 {name=l119 lab=qb}
N 740 2560 760 2560 {lab=vdd}
C {lab_pin.sym} 760 2560 2 0 {name=l120 lab=vdd}
T {cascode unit, matched to xqpcb} 660 2630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2560 0 0 {name=QCB2 model=pfet_01v8_lvt spiceprefix=X W=90 L=0.5 nf=18 mult=1}
N 1100 2590 1100 2610 {lab=z}
C {lab_pin.sym} 1100 2610 3 0 {name=l121 lab=z}
N 1060 2560 1040 2560 {lab=vcp}
C {lab_pin.sym} 1040 2560 0 0 {name=l122 lab=vcp}
N 1100 2530 1100 2510 {lab=qb}
C {lab_pin.sym} 1100 2510 1 0 {name=l123 lab=qb}
N 1100 2560 1120 2560 {lab=vdd}
C {lab_pin.sym} 1120 2560 2 0 {name=l124 lab=vdd}
T {cascode unit, matched to xqpcb} 1020 2630 0 0 0.2 0.2 {layer=8}
