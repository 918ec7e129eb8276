v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y = NOT ((a OR b) AND c)} -160 -280 0 0 0.25 0.25 {}
T {sizes from the instance: each p nfin_p, each n nfin_n} -160 -250 0 0 0.2 0.2 {}
C {iopin.sym} -160 -200 0 1 {name=p5 lab=vdd}
C {ipin.sym} -160 -140 0 0 {name=p1 lab=a}
C {ipin.sym} -160 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -160 40 0 0 {name=p3 lab=c}
C {opin.sym} 240 -10 0 0 {name=p4 lab=y}
C {iopin.sym} -160 200 0 1 {name=p6 lab=vss}
C {pfet.sym} 0 -140 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 0 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 100 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} 100 40 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 0 140 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 100 140 0 0 {name=N6 model=nmos_rvt l=20n nfin=nfin_n}
C {lab_pin.sym} 60 140 0 0 {name=l1 lab=b}
N -160 -200 160 -200 {lab=vdd}
N 20 -200 20 -170 {lab=vdd}
N 120 -200 120 -90 {lab=vdd}
N 20 -140 40 -140 {lab=vdd}
N 40 -140 40 -200 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -140 {lab=vdd}
N 120 -60 140 -60 {lab=vdd}
N 140 -60 140 -200 {lab=vdd}
N 20 -110 20 -90 {}
N 20 -30 20 -10 {lab=y}
N 120 -30 120 10 {lab=y}
N 20 -10 120 -10 {lab=y}
N 120 -10 240 -10 {lab=y}
N 120 70 120 110 {}
N 20 90 120 90 {}
N 20 90 20 110 {}
N -160 200 160 200 {lab=vss}
N 20 170 20 200 {lab=vss}
N 120 170 120 200 {lab=vss}
N 120 40 140 40 {lab=vss}
N 140 40 140 200 {lab=vss}
N 120 140 140 140 {lab=vss}
N 20 140 40 140 {lab=vss}
N 40 140 40 200 {lab=vss}
N -160 -140 -20 -140 {lab=a}
N -100 -140 -100 140 {lab=a}
N -100 140 -20 140 {lab=a}
N -160 -60 -20 -60 {lab=b}
N 60 140 80 140 {lab=b}
N -160 40 80 40 {lab=c}
N 60 40 60 -60 {lab=c}
N 60 -60 80 -60 {lab=c}
