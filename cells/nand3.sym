v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin_n=@nfin_n nfin_p=@nfin_p"
template="name=x1 nfin_n=1 nfin_p=1"}
V {}
S {}
E {}
L 4 -20 -30 0 -30 {}
L 4 -20 30 0 30 {}
L 4 -20 -30 -20 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 180 360 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=a dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=b dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=c dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@name} -20 -52 0 0 0.15 0.15 {}
T {@nfin_p/@nfin_n} 8 22 0 0 0.12 0.12 {}
