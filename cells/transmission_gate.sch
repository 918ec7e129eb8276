v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {conducts a to y while gate_n is high and gate_p low; nfin from the instance} -120 -180 0 0 0.2 0.2 {}
T {n drawn upside down: source on a, as p} 140 -20 0 0 0.15 0.15 {}
C {iopin.sym} -120 -120 0 1 {name=p5 lab=vdd}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -120 0 0 0 {name=p4 lab=gate_p}
C {ipin.sym} -120 120 0 0 {name=p3 lab=gate_n}
C {opin.sym} 240 60 0 0 {name=p2 lab=y}
C {iopin.sym} -120 180 0 1 {name=p6 lab=vss}
C {nfet.sym} 100 0 2 1 {name=N1 model=nmos_rvt l=20n nfin=nfin}
C {pfet.sym} 0 0 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin}
C {lab_pin.sym} 40 0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=vss}
N -120 -60 120 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 120 -60 120 -30 {lab=a}
N 20 30 20 60 {lab=y}
N 120 30 120 60 {lab=y}
N 20 60 240 60 {lab=y}
N -120 0 -20 0 {lab=gate_p}
N -120 120 60 120 {lab=gate_n}
N 60 120 60 0 {lab=gate_n}
N 60 0 80 0 {lab=gate_n}
N 20 0 40 0 {lab=vdd}
N 120 0 140 0 {lab=vss}
