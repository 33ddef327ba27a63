v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 80 120 80 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -82.5 -117.5 -77.5 {name=y dir=in sim_pinnumber=3}
B 5 -122.5 -42.5 -117.5 -37.5 {name=x dir=inout sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=g dir=in sim_pinnumber=5}
B 5 117.5 -82.5 122.5 -77.5 {name=z dir=out sim_pinnumber=6}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in sim_pinnumber=7}
B 5 117.5 -42.5 122.5 -37.5 {name=ibo dir=out sim_pinnumber=8}
B 5 -122.5 77.5 -117.5 82.5 {name=range dir=in sim_pinnumber=9}
B 5 117.5 37.5 122.5 42.5 {name=en dir=in sim_pinnumber=10}
T {vdd} 4 -116 0 0 0.2 0.2 {}
T {vss} 4 104 0 0 0.2 0.2 {}
T {y} -95 -86 0 0 0.2 0.2 {}
T {x} -95 -46 0 0 0.2 0.2 {}
T {g} -95 -6 0 0 0.2 0.2 {}
T {vcm} -95 34 0 0 0.2 0.2 {}
T {range} -95 74 0 0 0.2 0.2 {}
T {z} 95 -86 0 1 0.2 0.2 {}
T {ibo} 95 -46 0 1 0.2 0.2 {}
T {en} 95 34 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 104 -136 0 0 0.2 0.2 {}
T {I_Z = I_X I_G / I_B} -60 10 0 0 0.15 0.15 {}
