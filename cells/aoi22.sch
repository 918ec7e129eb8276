v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {y = NOT (a AND b OR c AND d)} -160 -300 0 0 0.25 0.25 {}
T {sizes from the instance: each p nfin_p, each n nfin_n} -160 -270 0 0 0.2 0.2 {}
C {iopin.sym} -160 -220 0 1 {name=p6 lab=vdd}
C {ipin.sym} -160 -160 0 0 {name=p1 lab=a}
C {ipin.sym} -160 120 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -60 0 0 {name=p3 lab=c}
C {ipin.sym} -160 80 0 0 {name=p4 lab=d}
C {opin.sym} 220 -10 0 0 {name=p5 lab=y}
C {iopin.sym} -160 180 0 1 {name=p7 lab=vss}
C {pfet.sym} 0 -160 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 100 -160 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 0 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 100 -60 0 0 {name=N4 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} 0 40 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 100 40 0 0 {name=N6 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 0 120 0 0 {name=N7 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 100 120 0 0 {name=N8 model=nmos_rvt l=20n nfin=nfin_n}
C {lab_pin.sym} 60 -160 0 0 {name=l1 lab=b}
C {lab_pin.sym} 60 -60 0 0 {name=l2 lab=d}
C {lab_pin.sym} 60 40 0 0 {name=l3 lab=c}
C {lab_pin.sym} 60 120 0 0 {name=l4 lab=d}
N -160 -220 160 -220 {lab=vdd}
N 20 -220 20 -190 {lab=vdd}
N 120 -220 120 -190 {lab=vdd}
N 20 -160 40 -160 {lab=vdd}
N 40 -160 40 -220 {lab=vdd}
N 120 -160 140 -160 {lab=vdd}
N 140 -160 140 -220 {lab=vdd}
N 20 -60 40 -60 {lab=vdd}
N 40 -60 40 -160 {lab=vdd}
N 120 -60 140 -60 {lab=vdd}
N 140 -60 140 -160 {lab=vdd}
N 20 -130 20 -90 {}
N 120 -130 120 -90 {}
N 20 -110 120 -110 {}
N 20 -30 20 10 {lab=y}
N 120 -30 120 10 {lab=y}
N 20 -10 120 -10 {lab=y}
N 120 -10 220 -10 {lab=y}
N 20 70 20 90 {}
N 120 70 120 90 {}
N -160 180 160 180 {lab=vss}
N 20 150 20 180 {lab=vss}
N 120 150 120 180 {lab=vss}
N 20 40 40 40 {lab=vss}
N 40 40 40 180 {lab=vss}
N 20 120 40 120 {lab=vss}
N 120 40 140 40 {lab=vss}
N 140 40 140 180 {lab=vss}
N 120 120 140 120 {lab=vss}
N -160 -160 -20 -160 {lab=a}
N -60 -160 -60 40 {lab=a}
N -60 40 -20 40 {lab=a}
N -160 -60 -20 -60 {lab=c}
N -160 120 -20 120 {lab=b}
N 60 -160 80 -160 {lab=b}
N 60 -60 80 -60 {lab=d}
N 60 40 80 40 {lab=c}
N 60 120 80 120 {lab=d}
