v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper into the 70 fF stub; rvt throughout, since 144 rvt fins meet the edge at ss} -260 -220 0 0 0.25 0.25 {}
T {4 fins: light load on the ring output, which also clocks the divider} -200 40 0 0 0.2 0.2 {}
T {24 fins: fanout 6 from stage 1, 11 into stage 3} -40 70 0 0 0.2 0.2 {}
T {144 p, 112 n fins: stub edge 21.5 ps at ss, where 64 fins gave 34.9 ps; p wider for the slow rise at ss} 120 40 0 0 0.2 0.2 {}
N -260 -120 180 -120 {lab=vdd}
N -140 -120 -140 -30 {lab=vdd}
N 20 -120 20 -30 {lab=vdd}
N 180 -120 180 -30 {lab=vdd}
N -260 120 180 120 {lab=vss}
N -140 30 -140 120 {lab=vss}
N 20 30 20 120 {lab=vss}
N 180 30 180 120 {lab=vss}
N -260 0 -180 0 {lab=in}
N -100 0 -20 0 {lab=stage1}
N 60 0 140 0 {lab=stage2}
N 220 0 320 0 {lab=out}
C {iopin.sym} -260 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 120 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 0 0 0 {name=p3 lab=in}
C {opin.sym} 320 0 0 0 {name=p4 lab=out}
C {inverter.sym} -140 0 0 0 {name=xstage1 nfin_n=4 nfin_p=4}
C {inverter.sym} 20 0 0 0 {name=xstage2 nfin_n=24 nfin_p=24}
C {inverter.sym} 180 0 0 0 {name=xstage3 nfin_n=112 nfin_p=144}
C {lab_wire.sym} -60 0 0 0 {name=l1 lab=stage1}
C {lab_wire.sym} 100 0 0 0 {name=l2 lab=stage2}
