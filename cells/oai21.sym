v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin_n=@nfin_n nfin_p=@nfin_p"
template="name=x1 nfin_n=1 nfin_p=1"}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 -30 30 30 30 {}
L 4 -30 -30 -30 30 {}
L 4 30 -30 30 30 {}
L 4 -40 -20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 -40 20 -30 20 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {OAI21} -22 -8 0 0 0.18 0.18 {}
T {a} -27 -25 0 0 0.1 0.1 {}
T {b} -27 -5 0 0 0.1 0.1 {}
T {c} -27 15 0 0 0.1 0.1 {}
T {@name} -30 -52 0 0 0.15 0.15 {}
T {@nfin_p/@nfin_n} 8 18 0 0 0.12 0.12 {}
