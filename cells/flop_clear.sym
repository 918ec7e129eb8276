v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -30 -20 -22 -10 {}
L 4 -22 -10 -30 0 {}
L 4 -40 -30 -30 -30 {}
L 4 -40 -10 -30 -10 {}
L 4 -40 10 -30 10 {}
L 4 -40 30 -30 30 {}
L 4 30 -30 40 -30 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=d dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=clock dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=clock_b dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=clear dir=in}
B 5 37.5 -32.5 42.5 -27.5 {name=q dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {d} -26 -36 0 0 0.12 0.12 {}
T {clock_b} -26 4 0 0 0.1 0.1 {}
T {clear} -26 24 0 0 0.1 0.1 {}
T {q} 20 -36 0 0 0.12 0.12 {}
T {DFF} -4 -6 0 0 0.14 0.14 {}
T {@name} -30 -62 0 0 0.15 0.15 {}
