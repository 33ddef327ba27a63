.subckt atamul_outmirror vdd vss iom suma sumb z
* bias input
XPI iom iom vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 $ pin diode, 20 uA, holds the pin 0.5 to 0.7 V under vdd for the bias sink
XP1 nb iom vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 $ copy of xpi into the nfet bias diode
XN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ nfet bias diode, 20 uA
* sum level
XNV vb nb vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 $ copy of xn1 through xd
XD vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1.5 nf=1 $ holds the sum nodes 0.5 to 0.75 V under vdd through xmca
* pfet cascode bias
XKP kp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.92 L=0.5 nf=1 $ in triode, its drop is the drain voltage of the sum sources
XKC vcp vcp kp vdd sky130_fd_pr__pfet_01v8_lvt W=8.5 L=0.5 nf=1 $ replica of a cascode at its rest density
XNE vcp nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 $ half of xn1, through the replica
* nfet cascode bias
XP2 vcn iom vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 $ copy of xpi into the replica
XKT vcn vcn kn vss sky130_fd_pr__nfet_01v8 W=3.8 L=0.5 nf=1 $ replica of a cascode unit at its rest density
XKB kn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 nf=1 $ in triode, its drop is the drain voltage of the z units
* the capacitor across xmca puts a zero on the pole at the sum node; without it the pickup loop
* has about 25 degrees of phase margin and i_z rings near 250 mhz.
* pickup a
XQPA pa fa vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ sum source, vov about 0.15 V at 2 ib
XQPCA suma vcp pa vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.5 nf=18 $ cascode, at the density of xkc
XMCA fa vb suma suma sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 $ fvf sense, weak inversion at 10 uA, well on its source
XNFA fa nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 $ fvf sink, half of xn1
XLEADA fa suma sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 $ 0.6 pf mim, zero near the suma pole
* pickup b
XQPB pb fb vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ matched to xqpa
XQPCB sumb vcp pb vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.5 nf=18 $ matched to xqpca
XMCB fb vb sumb sumb sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=4 $ matched to xmca
XNFB fb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 $ fvf sink, half of xn1
XLEADB fb sumb sky130_fd_pr__cap_mim_m3_1 W=17.3 L=17.3 $ matched to xleada
* sum a copy
XQA qa fa vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ 1:1 copy of xqpa
XQCA da vcp qa vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.5 nf=18 $ drain of xqa tracks that of xqpa
XQDA vdd fa vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ gate load only, so fa carries three units as fb does
* sum a inversion
XND nda da vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ vov about 0.15 V at 2 ib
XNDC da vcn nda vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ low-voltage cascode, sets the drain of xnd
XNZ1 nza da vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ first of two units of xnd
XNZ2 nza da vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ second unit, 2 x sum a into z
XNZC1 z vcn nza vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ cascode unit, matched to xndc
XNZC2 z vcn nza vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=4 $ cascode unit, matched to xndc
* sum b copy
XQB1 qb fb vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ first of two units of xqpb
XQB2 qb fb vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=18 $ second unit, 2 x sum b out of z
XQCB1 z vcp qb vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.5 nf=18 $ cascode unit, matched to xqpcb
XQCB2 z vcp qb vdd sky130_fd_pr__pfet_01v8_lvt W=180 L=0.5 nf=18 $ cascode unit, matched to xqpcb
.ends
