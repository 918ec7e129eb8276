v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {taper into the 70 fF stub; rvt throughout, since 144 rvt fins meet the edge at ss} -60 -200 0 0 0.25 0.25 {}
T {4 fins: light load on the ring output, which also clocks the divider} -60 -140 0 0 0.2 0.2 {}
T {24 fins: fanout 6 from stage 1, 11 into stage 3} 140 -120 0 0 0.2 0.2 {}
T {144 p, 112 n fins: stub edge 21.5 ps at ss, where 64 fins gave 34.9 ps; p wider for the slow rise at ss} 340 -100 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=in}
C {opin.sym} -200 -140 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_rvt l=20n nfin=4}
C {nfet.sym} 0 40 0 0 {name=N2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} -20 -40 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -10 0 0 {name=l5 lab=stage1}
C {lab_pin.sym} 20 10 0 0 {name=l6 lab=stage1}
C {lab_pin.sym} 20 70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=vss}
C {pfet.sym} 200 -40 0 0 {name=N3 model=pmos_rvt l=20n nfin=24}
C {nfet.sym} 200 40 0 0 {name=N4 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 180 -40 0 0 {name=l9 lab=stage1}
C {lab_pin.sym} 180 40 0 0 {name=l10 lab=stage1}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -10 0 0 {name=l13 lab=stage2}
C {lab_pin.sym} 220 10 0 0 {name=l14 lab=stage2}
C {lab_pin.sym} 220 70 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 40 0 0 {name=l16 lab=vss}
C {pfet.sym} 400 -40 0 0 {name=N5 model=pmos_rvt l=20n nfin=144}
C {nfet.sym} 400 40 0 0 {name=N6 model=nmos_rvt l=20n nfin=112}
C {lab_pin.sym} 380 -40 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 380 40 0 0 {name=l18 lab=stage2}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -40 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 420 -10 0 0 {name=l21 lab=out}
C {lab_pin.sym} 420 10 0 0 {name=l22 lab=out}
C {lab_pin.sym} 420 70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 40 0 0 {name=l24 lab=vss}
