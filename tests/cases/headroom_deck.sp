headroom test deck: the top level and one leaf, as a run's deck holds them
xdut vdd 0 in out atamul
.subckt atamul vdd vss in out
xleaf vdd vss in out mid pair
.ends
.subckt pair vdd vss in out mid
XM1 out in mid vss sky130_fd_pr__nfet_01v8 W=1 L=1
XM2 mid in vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
XS1 mid sw vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XC1 vss mid vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
