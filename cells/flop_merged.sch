v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {true single-phase clock flip-flop whose first stage is a NOR: q = NOT (a OR b) on the rising edge} -160 -360 0 0 0.25 0.25 {}
T {every device nfin from the instance} -160 -330 0 0 0.2 0.2 {}
T {merged gate: the p stack and the two n in parallel} -60 -300 0 0 0.18 0.18 {}
T {a nearest vdd} -60 -280 0 0 0.18 0.18 {}
T {second: evaluates NOT first} 260 -300 0 0 0.18 0.18 {}
T {output: q holds while clock is low} 460 -300 0 0 0.18 0.18 {}
C {iopin.sym} -160 -260 0 1 {name=p5 lab=vdd}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -160 -120 0 0 {name=p2 lab=b}
C {ipin.sym} -160 -40 0 0 {name=p3 lab=clock}
C {opin.sym} 620 10 0 0 {name=p4 lab=q}
C {iopin.sym} -160 200 0 1 {name=p6 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin}
C {pfet.sym} 0 -120 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin}
C {pfet.sym} 0 -40 0 0 {name=N3 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 0 60 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin}
C {nfet.sym} 100 60 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin}
C {pfet.sym} 300 -40 0 0 {name=N6 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 300 60 0 0 {name=N7 model=nmos_rvt l=20n nfin=nfin}
C {nfet.sym} 300 140 0 0 {name=N8 model=nmos_rvt l=20n nfin=nfin}
C {pfet.sym} 500 -40 0 0 {name=N9 model=pmos_rvt l=20n nfin=nfin}
C {nfet.sym} 500 60 0 0 {name=N10 model=nmos_rvt l=20n nfin=nfin}
C {nfet.sym} 500 140 0 0 {name=N11 model=nmos_rvt l=20n nfin=nfin}
C {lab_pin.sym} 60 60 0 0 {name=l1 lab=b}
C {lab_wire.sym} 200 10 0 0 {name=l2 lab=first}
C {lab_wire.sym} 380 10 0 0 {name=l3 lab=second}
C {lab_pin.sym} 240 -40 0 0 {name=l4 lab=clock}
C {lab_pin.sym} 240 140 0 0 {name=l5 lab=clock}
C {lab_pin.sym} 450 60 0 0 {name=l6 lab=clock}
C {lab_wire.sym} 20 -160 1 0 {name=l7 lab=stack_a}
C {lab_wire.sym} 20 -80 1 0 {name=l8 lab=stack_b}
C {lab_wire.sym} 320 100 1 0 {name=l9 lab=second_foot}
C {lab_wire.sym} 520 100 1 0 {name=l10 lab=output_foot}
N -160 -260 540 -260 {lab=vdd}
N 20 -260 20 -230 {lab=vdd}
N 20 -200 40 -200 {lab=vdd}
N 40 -200 40 -260 {lab=vdd}
N 20 -120 40 -120 {lab=vdd}
N 40 -120 40 -200 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -120 {lab=vdd}
N 320 -260 320 -70 {lab=vdd}
N 320 -40 340 -40 {lab=vdd}
N 340 -40 340 -260 {lab=vdd}
N 520 -260 520 -70 {lab=vdd}
N 520 -40 540 -40 {lab=vdd}
N 540 -40 540 -260 {lab=vdd}
N 20 -170 20 -150 {lab=stack_a}
N 20 -90 20 -70 {lab=stack_b}
N 20 -10 20 30 {lab=first}
N 20 10 260 10 {lab=first}
N 120 10 120 30 {lab=first}
N 260 10 260 60 {lab=first}
N 260 60 280 60 {lab=first}
N 320 -10 320 30 {lab=second}
N 320 10 420 10 {lab=second}
N 420 -40 420 140 {lab=second}
N 420 -40 480 -40 {lab=second}
N 420 140 480 140 {lab=second}
N 320 90 320 110 {lab=second_foot}
N 520 -10 520 30 {lab=q}
N 520 10 620 10 {lab=q}
N 520 90 520 110 {lab=output_foot}
N -160 200 540 200 {lab=vss}
N 20 90 20 200 {lab=vss}
N 20 60 40 60 {lab=vss}
N 40 60 40 200 {lab=vss}
N 120 90 120 200 {lab=vss}
N 120 60 140 60 {lab=vss}
N 140 60 140 200 {lab=vss}
N 320 170 320 200 {lab=vss}
N 320 60 340 60 {lab=vss}
N 340 60 340 200 {lab=vss}
N 320 140 340 140 {lab=vss}
N 520 170 520 200 {lab=vss}
N 520 60 540 60 {lab=vss}
N 540 60 540 200 {lab=vss}
N 520 140 540 140 {lab=vss}
N -160 -200 -20 -200 {lab=a}
N -100 -200 -100 60 {lab=a}
N -100 60 -20 60 {lab=a}
N -160 -120 -20 -120 {lab=b}
N 60 60 80 60 {lab=b}
N -160 -40 -20 -40 {lab=clock}
N 240 -40 280 -40 {lab=clock}
N 240 140 280 140 {lab=clock}
N 450 60 480 60 {lab=clock}
