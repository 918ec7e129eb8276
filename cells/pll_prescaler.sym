v {xschem version=3.4.6 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -30 60 -30 {}
L 4 40 -10 60 -10 {}
L 4 40 10 60 10 {}
L 4 40 30 60 30 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clock dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=modulus_b dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=q1 dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=q2 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=q2_b dir=out}
B 5 57.5 27.5 62.5 32.5 {name=q3 dir=out}
T {4/5} -12 -44 0 0 0.2 0.2 {}
T {clock} -36 -26 0 0 0.12 0.12 {}
T {modulus_b} -36 14 0 0 0.12 0.12 {}
T {q1} 22 -36 0 0 0.12 0.12 {}
T {q2} 22 -16 0 0 0.12 0.12 {}
T {q2_b} 14 4 0 0 0.12 0.12 {}
T {q3} 22 24 0 0 0.12 0.12 {}
T {@name} -40 -72 0 0 0.15 0.15 {}
T {@symname} -40 54 0 0 0.15 0.15 {}
