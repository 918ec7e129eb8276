v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname nfin=@nfin length=@length"
template="name=x1 nfin=1 length=60n"}
V {}
S {}
E {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -20 -20 -20 20 {}
A 4 20 0 5 180 360 {}
L 4 -40 0 -20 0 {}
L 4 25 0 40 0 {}
L 4 0 -30 0 -11 {}
L 4 0 11 0 30 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -32.5 2.5 -27.5 {name=vdd dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=vss dir=inout}
T {@name} -20 -42 0 0 0.15 0.15 {}
T {@nfin, @length} 8 12 0 0 0.12 0.12 {}
