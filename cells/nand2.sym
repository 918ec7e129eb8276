v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin_n=@nfin_n nfin_p=@nfin_p"
template="name=x1 nfin_n=2 nfin_p=2"}
V {}
S {}
E {}
L 4 -20 -20 0 -20 {}
L 4 -20 20 0 20 {}
L 4 -20 -20 -20 20 {}
A 4 0 0 20 270 180 {}
A 4 25 0 5 180 360 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 30 0 40 0 {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} -20 -42 0 0 0.15 0.15 {}
T {@nfin_p/@nfin_n} 8 14 0 0 0.12 0.12 {}
