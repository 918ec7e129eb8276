v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 -40 80 40 80 {}
L 4 -40 -80 -40 80 {}
L 4 40 -80 40 80 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=vdd dir=inout}
L 4 -60 -70 -40 -70 {}
T {vdd} -35 -75 0 0 0.15 0.15 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=vss dir=inout}
L 4 -60 -50 -40 -50 {}
T {vss} -35 -55 0 0 0.15 0.15 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=clock dir=in}
L 4 -60 -30 -40 -30 {}
T {clock} -35 -35 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=modulus_b dir=in}
L 4 -60 -10 -40 -10 {}
T {modulus_b} -35 -15 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=q1 dir=out}
L 4 -60 10 -40 10 {}
T {q1} -35 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=q2 dir=out}
L 4 -60 30 -40 30 {}
T {q2} -35 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=q2_b dir=out}
L 4 -60 50 -40 50 {}
T {q2_b} -35 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=q3 dir=out}
L 4 -60 70 -40 70 {}
T {q3} -35 65 0 0 0.15 0.15 {}
T {@symname} -35 85 0 0 0.2 0.2 {}
T {@name} -35 -100 0 0 0.2 0.2 {}
