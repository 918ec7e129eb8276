v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin=@nfin"
template="name=x1 nfin=1"}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -30 20 -20 30 {}
L 4 -20 30 -30 40 {}
L 4 -70 -20 -60 -20 {}
L 4 -70 20 -60 20 {}
A 4 -100 0 39 320 80 {}
A 4 -60 0 20 270 180 {}
A 4 -35 0 5 180 360 {}
L 4 -80 -10 -66 -10 {}
L 4 -80 10 -66 10 {}
L 4 -40 30 -30 30 {}
L 4 30 0 40 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=a dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=b dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=clock dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=q dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {q} 18 -6 0 0 0.12 0.12 {}
T {TSPC} -16 -30 0 0 0.14 0.14 {}
T {NOR merged} -78 -38 0 0 0.1 0.1 {}
T {@name} -30 -62 0 0 0.15 0.15 {}
T {@nfin} 8 26 0 0 0.12 0.12 {}
