v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -28 -32 -20 {}
L 4 -40 -12 -32 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clock dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=reset dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {reset} -36 12 0 0 0.15 0.15 {}
T {q} 26 -28 0 0 0.15 0.15 {}
T {TSPC} -18 -6 0 0 0.15 0.15 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
T {@symname} -40 45 0 0 0.15 0.15 {}
