v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -30 -25 -30 25 {}
L 4 -30 -25 15 0 {}
L 4 -30 25 15 0 {}
A 4 20 0 5 180 360 {}
L 4 -100 0 -30 0 {}
L 4 25 0 100 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 -60 60 -60 80 {}
L 4 -40 60 -40 80 {}
L 4 -20 60 -20 80 {}
L 4 0 60 0 80 {}
L 4 20 60 20 80 {}
L 4 40 60 40 80 {}
L 4 60 60 60 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=starve_p dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=starve_n dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=band0 dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=band1 dir=in}
B 5 -22.5 77.5 -17.5 82.5 {name=band2 dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=band3 dir=in}
B 5 17.5 77.5 22.5 82.5 {name=band4 dir=in}
B 5 37.5 77.5 42.5 82.5 {name=band5 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 57.5 77.5 62.5 82.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd_b dir=in}
T {@name} -80 -78 0 0 0.15 0.15 {}
T {starve_p} -76 -46 0 0 0.1 0.1 {}
T {in} -76 -14 0 0 0.1 0.1 {}
T {starve_n} -76 34 0 0 0.1 0.1 {}
T {pd} -76 -26 0 0 0.1 0.1 {}
T {pd_b} -76 14 0 0 0.1 0.1 {}
T {out} 56 -14 0 0 0.1 0.1 {}
T {vdd} 4 -56 0 0 0.1 0.1 {}
T {band0 to band5} -64 46 0 0 0.1 0.1 {}
T {vss} 50 46 0 0 0.1 0.1 {}
T {starved stage} -28 30 0 0 0.1 0.1 {}
