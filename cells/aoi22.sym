v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin_n=@nfin_n nfin_p=@nfin_p"
template="name=x1 nfin_n=1 nfin_p=1"}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -40 -30 -30 -30 {}
L 4 -40 -10 -30 -10 {}
L 4 -40 10 -30 10 {}
L 4 -40 30 -30 30 {}
L 4 30 0 40 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=a dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=b dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=c dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=d dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {AOI22} -22 -8 0 0 0.18 0.18 {}
T {a} -27 -35 0 0 0.1 0.1 {}
T {b} -27 -15 0 0 0.1 0.1 {}
T {c} -27 5 0 0 0.1 0.1 {}
T {d} -27 25 0 0 0.1 0.1 {}
T {@name} -30 -62 0 0 0.15 0.15 {}
T {@nfin_p/@nfin_n} 8 28 0 0 0.12 0.12 {}
