v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC flip-flop; reset clears the precharge node} -160 -260 0 0 0.25 0.25 {}
T {3 fins: series p pair} -120 -175 0 0 0.15 0.15 {}
T {2 fins: logic size} 240 75 0 0 0.15 0.15 {}
T {output 2 fins: drives the reset AND and the output path} 300 -130 0 0 0.15 0.15 {}
T {weak keepers, 1 fin: hold the dynamic nodes at DC and leakage} 180 230 0 0 0.15 0.15 {}
N -160 -180 340 -180 {lab=vdd}
N 20 -180 20 -150 {lab=vdd}
N 220 -180 220 -150 {lab=vdd}
N 340 -180 340 -90 {lab=vdd}
N -160 180 220 180 {lab=vss}
N 20 90 20 180 {lab=vss}
N 220 130 220 180 {lab=vss}
N -160 -120 -20 -120 {lab=clock}
N -160 10 -20 10 {lab=reset}
N -20 -40 -20 60 {lab=reset}
N 20 -90 20 -70 {lab=precharge_stack}
N 20 -10 20 30 {lab=pre}
N 20 10 140 10 {lab=pre}
N 140 -120 140 360 {lab=pre}
N 140 -120 180 -120 {lab=pre}
N 140 100 180 100 {lab=pre}
N 100 260 140 260 {lab=pre}
N 100 360 140 360 {lab=pre}
N 20 260 20 360 {lab=pre_b}
N 220 -90 220 -30 {lab=eval}
N 220 -60 300 -60 {lab=eval}
N 260 -60 260 40 {lab=eval}
N 260 40 300 40 {lab=eval}
N 220 30 220 70 {lab=evaluate_stack}
N 380 -60 520 -60 {lab=q}
N 440 -60 440 40 {lab=q}
N 380 40 440 40 {lab=q}
C {ipin.sym} -160 -120 0 0 {name=p1 lab=clock}
C {ipin.sym} -160 10 0 0 {name=p2 lab=reset}
C {opin.sym} 520 -60 0 0 {name=p3 lab=q}
C {iopin.sym} -160 -180 0 1 {name=p4 lab=vdd}
C {iopin.sym} -160 180 0 1 {name=p5 lab=vss}
C {pfet.sym} 0 -120 0 0 {name=N2 model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_rvt l=20n nfin=3}
C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_rvt l=20n nfin=2}
C {pfet.sym} 200 -120 0 0 {name=N4 model=pmos_rvt l=20n nfin=2}
C {nfet.sym} 200 0 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {nfet.sym} 200 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=2}
C {inverter.sym} 340 -60 0 0 {name=xoutput nfin_n=2 nfin_p=2}
C {inverter.sym} 340 40 0 1 {name=xhold_eval nfin_n=1 nfin_p=1}
C {inverter.sym} 60 260 0 1 {name=xhold_pre nfin_n=1 nfin_p=1}
C {inverter.sym} 60 360 0 0 {name=xhold_pre_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} 20 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -120 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clock}
C {lab_pin.sym} 340 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 340 10 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 340 70 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 60 230 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 60 290 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 60 330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 60 390 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 20 -80 0 0 {name=l15 lab=precharge_stack}
C {lab_wire.sym} 80 10 0 0 {name=l16 lab=pre}
C {lab_wire.sym} 240 -60 0 0 {name=l17 lab=eval}
C {lab_wire.sym} 220 50 0 0 {name=l18 lab=evaluate_stack}
C {lab_wire.sym} 20 310 0 0 {name=l19 lab=pre_b}
