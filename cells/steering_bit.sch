v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one bit of the pump: mirrors gated by their code, steered onto the shared source and sink} -200 -260 0 0 0.25 0.25 {}
T {mirrors nfin_mirror fins, 2.5 uA a fin} 250 -150 0 0 0.2 0.2 {}
T {switches twice the mirror: small drop in series with the mirror} 250 -60 0 0 0.2 0.2 {}
T {code inverters 2 fins: static code} -120 80 0 0 0.2 0.2 {}
N -200 -180 220 -180 {lab=vdd}
N 220 -180 220 -150 {lab=vdd}
N -200 200 220 200 {lab=vss}
N 220 170 220 200 {lab=vss}
N -200 -120 180 -120 {lab=pbias}
N -200 140 180 140 {lab=ngate}
N -200 20 -100 20 {lab=icp}
N -20 20 40 20 {lab=enable_b}
N 20 -40 20 20 {lab=enable_b}
N 20 -40 180 -40 {lab=enable_b}
N 120 20 150 20 {lab=enable}
N 150 20 150 60 {lab=enable}
N 150 60 180 60 {lab=enable}
N 220 -90 220 -70 {lab=source_leg}
N 220 -10 400 -10 {lab=source}
N 220 30 400 30 {lab=sink}
N 220 90 220 110 {lab=sink_leg}
C {iopin.sym} -200 -180 0 1 {name=p6 lab=vdd}
C {iopin.sym} -200 200 0 1 {name=p7 lab=vss}
C {ipin.sym} -200 20 0 0 {name=p1 lab=icp}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=pbias}
C {ipin.sym} -200 140 0 0 {name=p3 lab=ngate}
C {iopin.sym} 400 -10 0 0 {name=p4 lab=source}
C {iopin.sym} 400 30 0 0 {name=p5 lab=sink}
C {pfet.sym} 200 -120 0 0 {name=Nsource model=pmos_rvt l=20n nfin=nfin_mirror}
C {pfet.sym} 200 -40 0 0 {name=Nsource_switch model=pmos_rvt l=20n nfin=nfin_switch}
C {nfet.sym} 200 60 0 0 {name=Nsink_switch model=nmos_rvt l=20n nfin=nfin_switch}
C {nfet.sym} 200 140 0 0 {name=Nsink model=nmos_rvt l=20n nfin=nfin_mirror}
C {lab_pin.sym} 220 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l4 lab=vss}
C {inverter.sym} -60 20 0 0 {name=xcomplement nfin_n=2 nfin_p=2}
C {lab_pin.sym} -60 -10 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -60 50 0 1 {name=l6 lab=vss}
C {inverter.sym} 80 20 0 0 {name=xenable nfin_n=2 nfin_p=2}
C {lab_pin.sym} 80 -10 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 80 50 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 0 20 0 0 {name=l9 lab=enable_b}
C {lab_wire.sym} 150 40 0 0 {name=l10 lab=enable}
C {lab_wire.sym} 220 -80 0 0 {name=l11 lab=source_leg}
C {lab_wire.sym} 220 100 0 0 {name=l12 lab=sink_leg}
