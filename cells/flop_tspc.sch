v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true single-phase clock flip-flop, rising edge; every device nfin from the instance} -160 -260 0 0 0.25 0.25 {}
T {first: precharged high while clock is low, follows NOT d} -60 -230 0 0 0.18 0.18 {}
T {second: evaluates NOT first on the rising edge} 160 -230 0 0 0.18 0.18 {}
T {output: q holds while clock is low} 360 -230 0 0 0.18 0.18 {}
C {iopin.sym} -160 -180 0 1 {name=p4 lab=vdd}
C {ipin.sym} -160 -120 0 0 {name=p1 lab=d}
C {ipin.sym} -160 -40 0 0 {name=p2 lab=clock}
C {opin.sym} 520 10 0 0 {name=p3 lab=q}
C {iopin.sym} -160 200 0 1 {name=p5 lab=vss}
C {pfet.sym} 0 -120 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin}
C {pfet.sym} 0 -40 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_rvt l=20n nfin=nfin}
C {pfet.sym} 200 -40 0 0 {name=N4 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 200 60 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin}
C {nfet.sym} 200 140 0 0 {name=N6 model=nmos_rvt l=20n nfin=nfin}
C {pfet.sym} 400 -40 0 0 {name=N7 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 400 60 0 0 {name=N8 model=nmos_rvt l=20n nfin=nfin}
C {nfet.sym} 400 140 0 0 {name=N9 model=nmos_rvt l=20n nfin=nfin}
C {lab_wire.sym} 100 10 0 0 {name=l1 lab=first}
C {lab_wire.sym} 280 10 0 0 {name=l2 lab=second}
C {lab_pin.sym} 140 -40 0 0 {name=l3 lab=clock}
C {lab_pin.sym} 140 140 0 0 {name=l4 lab=clock}
C {lab_pin.sym} 350 60 0 0 {name=l5 lab=clock}
C {lab_wire.sym} 20 -80 1 0 {name=l6 lab=stack}
C {lab_wire.sym} 220 100 1 0 {name=l7 lab=second_foot}
C {lab_wire.sym} 420 100 1 0 {name=l8 lab=output_foot}
N -160 -180 440 -180 {lab=vdd}
N 20 -180 20 -150 {lab=vdd}
N 20 -120 40 -120 {lab=vdd}
N 40 -120 40 -180 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -120 {lab=vdd}
N 220 -180 220 -70 {lab=vdd}
N 220 -40 240 -40 {lab=vdd}
N 240 -40 240 -180 {lab=vdd}
N 420 -180 420 -70 {lab=vdd}
N 420 -40 440 -40 {lab=vdd}
N 440 -40 440 -180 {lab=vdd}
N 20 -90 20 -70 {lab=stack}
N 20 -10 20 30 {lab=first}
N 20 10 160 10 {lab=first}
N 160 10 160 60 {lab=first}
N 160 60 180 60 {lab=first}
N 220 -10 220 30 {lab=second}
N 220 10 320 10 {lab=second}
N 320 -40 320 140 {lab=second}
N 320 -40 380 -40 {lab=second}
N 320 140 380 140 {lab=second}
N 220 90 220 110 {lab=second_foot}
N 420 -10 420 30 {lab=q}
N 420 10 520 10 {lab=q}
N 420 90 420 110 {lab=output_foot}
N -160 200 440 200 {lab=vss}
N 20 90 20 200 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 200 {lab=vss}
N 220 170 220 200 {lab=vss}
N 220 60 240 60 {lab=vss}
N 240 60 240 200 {lab=vss}
N 220 140 240 140 {lab=vss}
N 420 170 420 200 {lab=vss}
N 420 60 440 60 {lab=vss}
N 440 60 440 200 {lab=vss}
N 420 140 440 140 {lab=vss}
N -160 -120 -20 -120 {lab=d}
N -100 -120 -100 60 {lab=d}
N -100 60 -20 60 {lab=d}
N -160 -40 -20 -40 {lab=clock}
N 140 -40 180 -40 {lab=clock}
N 140 140 180 140 {lab=clock}
N 350 60 380 60 {lab=clock}
