v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nfin_mirror=@nfin_mirror nfin_switch=@nfin_switch"
template="name=x1 nfin_mirror=1 nfin_switch=2"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 0 -60 0 {}
L 4 -30 -80 -30 -60 {}
L 4 0 -80 0 -60 {}
L 4 30 -80 30 -60 {}
L 4 -30 60 -30 80 {}
L 4 0 60 0 80 {}
L 4 30 60 30 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=icp dir=in}
B 5 -32.5 -82.5 -27.5 -77.5 {name=pbias dir=in}
B 5 -32.5 77.5 -27.5 82.5 {name=ngate dir=in}
B 5 27.5 -82.5 32.5 -77.5 {name=source dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=sink dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {icp} -55 -8 0 0 0.15 0.15 {}
T {pbias} -45 -55 0 0 0.12 0.12 {}
T {source} 8 -55 0 0 0.12 0.12 {}
T {ngate} -45 45 0 0 0.12 0.12 {}
T {sink} 15 45 0 0 0.12 0.12 {}
T {@nfin_mirror / @nfin_switch} -20 -10 0 0 0.15 0.15 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} 65 62 0 0 0.15 0.15 {}
