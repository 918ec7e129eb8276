v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin=@nfin"
template="name=x1 nfin=1"}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -15 20 -15 {}
L 4 -20 15 20 15 {}
L 4 -20 -15 -20 15 {}
L 4 20 -15 20 15 {}
L 4 -20 -15 20 15 {}
L 4 -20 15 20 -15 {}
L 4 -20 -40 -20 -15 {}
L 4 -20 20 -20 40 {}
A 4 -20 17.5 2.5 0 360 {}
L 4 20 -40 20 -30 {}
L 4 20 30 20 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -22.5 -42.5 -17.5 -37.5 {name=gate_n dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=gate_p dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {@name} -30 -55 0 0 0.15 0.15 {}
T {@nfin} 24 -28 0 0 0.12 0.12 {}
