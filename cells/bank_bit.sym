v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname capacitance=@capacitance nfin=@nfin"
template="name=x1 capacitance=0.457f nfin=1"}
V {}
S {}
E {}
L 4 0 -40 0 -14 {}
L 4 -10 -14 10 -14 {}
L 4 -10 -6 10 -6 {}
L 4 0 -6 0 20 {}
L 4 -5 20 0 20 {}
L 4 -5 16 -5 44 {}
L 4 -5 40 0 40 {}
L 4 0 40 0 50 {}
L 4 -12 20 -12 40 {}
L 4 -40 30 -12 30 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=node dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=band dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@name} 6 -40 0 0 0.15 0.15 {}
T {@capacitance} 14 -16 0 0 0.12 0.12 {}
T {nfin=@nfin} 6 24 0 0 0.12 0.12 {}
