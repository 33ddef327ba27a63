* typed out by atamul_squarers.tcl
.subckt atamul_squarers vdd vss isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb

* squarer a bias
XPDa isqa isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ diode at i_b/4, w/l 64, pin 0.49 V at ss_cold, room for the sink cascodes
XPG1a1 g1a isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ 4 units, i_b into mb1; regular vt for matching, w/l 64 for vdsat 0.14 V at ss_hot
XPG1a2 g1a isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4
XPG1a3 g1a isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG1a4 g1a isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG2a1 g2a isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ 4 units, i_b into mb2
XPG2a2 g2a isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4
XPG2a3 g2a isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG2a4 g2a isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPFa fa isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ follower bias, i_b/4
XPSa ina_n isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ puts the follower current back at s
XPRa ra isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ level diode bias

* squarer a level of l
XNRa1 ra ra vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ regular vt as the shunts, low overdrive, so l stays within 0.35 to 0.49 V over the corners
XNRa2 ra rsa vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNRa3 ra rsa vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNRa4 ra rsa vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNFLa1 fa ra ina_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ follower in weak inversion, so l follows xnr
XNFLa2 fa rsa ina_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNFLa3 fa rsa ina_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNFLa4 fa rsa ina_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNLa1 ina_p fa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ shunt, vdsat 0.15 V at 500 uA, 476 um2 in four units for matching
XNLa2 ina_p fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLa3 ina_p fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLa4 ina_p fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCa1 ina_n fa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ copy of xnl at s, so i1 - i2 is the net input
XNLCa2 ina_n fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCa3 ina_n fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCa4 ina_n fsa vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XLEADa fa ina_p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pf mim, zero near the l pole, 70 degrees or more at every corner

* squarer a loop
XMB1a1 g1a g1a ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ bias diode on s, w/l 5 for the shape at ss_cold, 20 um2 for matching
XMB1a2 g1a g1ba ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB1a3 g1a g1ba ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB1a4 g1a g1ba ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1a1 suma g1a ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ signal device on l
XM1a2 suma g1ma ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1a3 suma g1ma ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1a4 suma g1ma ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2a1 g2a g2a ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ bias diode on l
XMB2a2 g2a g2ba ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2a3 g2a g2ba ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2a4 g2a g2ba ina_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2a1 suma g2a ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ signal device on s
XM2a2 suma g2ma ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2a3 suma g2ma ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2a4 suma g2ma ina_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit

* squarer a range switches
XTrsan ra rng rsa vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTrsap ra rngb rsa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTrsad rsa rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg1ban g1a rng g1ba vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg1bap g1a rngb g1ba vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg1bad g1ba rngb ina_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg1man g1a rng g1ma vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg1map g1a rngb g1ma vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg1mad g1ma rngb ina_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg2ban g2a rng g2ba vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg2bap g2a rngb g2ba vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg2bad g2ba rngb ina_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg2man g2a rng g2ma vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg2map g2a rngb g2ma vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg2mad g2ma rngb ina_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTfsan fa rng fsa vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTfsap fa rngb fsa vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTfsad fsa rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off

* squarer b bias
XPDb isqb isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ diode at i_b/4, w/l 64, pin 0.49 V at ss_cold, room for the sink cascodes
XPG1b1 g1b isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ 4 units, i_b into mb1; regular vt for matching, w/l 64 for vdsat 0.14 V at ss_hot
XPG1b2 g1b isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4
XPG1b3 g1b isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG1b4 g1b isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG2b1 g2b isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ 4 units, i_b into mb2
XPG2b2 g2b isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4
XPG2b3 g2b isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPG2b4 g2b isqa vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ unit of i_b/4, from the other squarer's diode
XPFb fb isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ follower bias, i_b/4
XPSb inb_n isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ puts the follower current back at s
XPRb rb isqb vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=4 $ level diode bias

* squarer b level of l
XNRb1 rb rb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ regular vt as the shunts, low overdrive, so l stays within 0.35 to 0.49 V over the corners
XNRb2 rb rsb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNRb3 rb rsb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNRb4 rb rsb vss vss sky130_fd_pr__nfet_01v8 W=1 L=2.5 nf=1 $ switched unit
XNFLb1 fb rb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ follower in weak inversion, so l follows xnr
XNFLb2 fb rsb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNFLb3 fb rsb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNFLb4 fb rsb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 $ switched unit
XNLb1 inb_p fb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ shunt, vdsat 0.15 V at 500 uA, 476 um2 in four units for matching
XNLb2 inb_p fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLb3 inb_p fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLb4 inb_p fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCb1 inb_n fb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ copy of xnl at s, so i1 - i2 is the net input
XNLCb2 inb_n fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCb3 inb_n fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XNLCb4 inb_n fsb vss vss sky130_fd_pr__nfet_01v8 W=85 L=1.4 nf=10 $ switched unit
XLEADb fb inb_p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pf mim, zero near the l pole, 70 degrees or more at every corner

* squarer b loop
XMB1b1 g1b g1b inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ bias diode on s, w/l 5 for the shape at ss_cold, 20 um2 for matching
XMB1b2 g1b g1bb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB1b3 g1b g1bb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB1b4 g1b g1bb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1b1 sumb g1b inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ signal device on l
XM1b2 sumb g1mb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1b3 sumb g1mb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM1b4 sumb g1mb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2b1 g2b g2b inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ bias diode on l
XMB2b2 g2b g2bb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2b3 g2b g2bb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XMB2b4 g2b g2bb inb_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2b1 sumb g2b inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ signal device on s
XM2b2 sumb g2mb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2b3 sumb g2mb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit
XM2b4 sumb g2mb inb_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=1 $ switched unit

* squarer b range switches
XTrsbn rb rng rsb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTrsbp rb rngb rsb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTrsbd rsb rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg1bbn g1b rng g1bb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg1bbp g1b rngb g1bb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg1bbd g1bb rngb inb_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg1mbn g1b rng g1mb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg1mbp g1b rngb g1mb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg1mbd g1mb rngb inb_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg2bbn g2b rng g2bb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg2bbp g2b rngb g2bb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg2bbd g2bb rngb inb_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTg2mbn g2b rng g2mb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTg2mbp g2b rngb g2mb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTg2mbd g2mb rngb inb_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
XTfsbn fb rng fsb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 $ passes low gate levels
XTfsbp fb rngb fsb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 $ passes high gate levels
XTfsbd fsb rngb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 $ idle units off
.ends
