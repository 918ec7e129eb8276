v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static master-slave flip-flop, rising edge, with its own clock inverter: q = d} -300 -320 0 0 0.25 0.25 {}
T {1 fin but the slave inverters, which take nfin_q and nfin_q_b from the instance} -300 -290 0 0 0.2 0.2 {}
T {master: transparent while clock is low} -240 -110 0 0 0.18 0.18 {}
T {slave: transparent while clock is high} 160 -110 0 0 0.18 0.18 {}
C {iopin.sym} -300 -240 0 1 {name=p5 lab=vdd}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=clock}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {opin.sym} 640 -100 0 0 {name=p3 lab=q}
C {opin.sym} 640 0 0 0 {name=p4 lab=q_b}
C {iopin.sym} -300 300 0 1 {name=p6 lab=vss}
C {inverter.sym} -200 -160 0 0 {name=xclock nfin_n=1 nfin_p=1}
C {transmission_gate.sym} -200 0 0 0 {name=xmaster nfin=1}
C {inverter.sym} -40 0 0 0 {name=xmaster_inverter nfin_n=1 nfin_p=1}
C {inverter.sym} 60 160 0 1 {name=xhold nfin_n=1 nfin_p=1}
C {transmission_gate.sym} -80 160 0 1 {name=xmaster_hold nfin=1}
C {transmission_gate.sym} 200 0 0 0 {name=xslave nfin=1}
C {inverter.sym} 360 0 0 0 {name=xq nfin_n=nfin_q nfin_p=nfin_q}
C {inverter.sym} 520 0 0 0 {name=xq_b nfin_n=nfin_q_b nfin_p=nfin_q_b}
C {transmission_gate.sym} 360 160 0 1 {name=xslave_hold nfin=1}
C {lab_wire.sym} -120 -160 0 0 {name=l1 lab=clock_b}
C {lab_wire.sym} -100 0 0 0 {name=l2 lab=master}
C {lab_wire.sym} 60 0 0 0 {name=l3 lab=master_b}
C {lab_wire.sym} 0 160 0 0 {name=l4 lab=hold}
C {lab_wire.sym} 260 0 0 0 {name=l5 lab=slave}
C {lab_pin.sym} -200 -210 3 0 {name=l6 lab=vdd}
C {lab_pin.sym} -200 -110 1 0 {name=l7 lab=vss}
C {lab_pin.sym} -220 -60 3 0 {name=l8 lab=clock_b}
C {lab_pin.sym} -180 -60 3 0 {name=l9 lab=vdd}
C {lab_pin.sym} -220 60 1 0 {name=l10 lab=clock}
C {lab_pin.sym} -180 60 1 0 {name=l11 lab=vss}
C {lab_pin.sym} -40 -50 3 0 {name=l12 lab=vdd}
C {lab_pin.sym} -40 50 1 0 {name=l13 lab=vss}
C {lab_pin.sym} 60 110 3 0 {name=l14 lab=vdd}
C {lab_pin.sym} 60 210 1 0 {name=l15 lab=vss}
C {lab_pin.sym} -100 100 3 0 {name=l16 lab=vdd}
C {lab_pin.sym} -60 100 3 0 {name=l17 lab=clock}
C {lab_pin.sym} -100 220 1 0 {name=l18 lab=vss}
C {lab_pin.sym} -60 220 1 0 {name=l19 lab=clock_b}
C {lab_pin.sym} 180 -60 3 0 {name=l20 lab=clock}
C {lab_pin.sym} 220 -60 3 0 {name=l21 lab=vdd}
C {lab_pin.sym} 180 60 1 0 {name=l22 lab=clock_b}
C {lab_pin.sym} 220 60 1 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 -50 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} 360 50 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 520 -50 3 0 {name=l26 lab=vdd}
C {lab_pin.sym} 520 50 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 100 3 0 {name=l28 lab=vdd}
C {lab_pin.sym} 380 100 3 0 {name=l29 lab=clock_b}
C {lab_pin.sym} 340 220 1 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 220 1 0 {name=l31 lab=clock}
N -300 -160 -240 -160 {lab=clock}
N -160 -160 -100 -160 {lab=clock_b}
N -200 -190 -200 -210 {lab=vdd}
N -200 -130 -200 -110 {lab=vss}
N -300 0 -240 0 {lab=d}
N -220 -40 -220 -60 {lab=clock_b}
N -180 -40 -180 -60 {lab=vdd}
N -220 40 -220 60 {lab=clock}
N -180 40 -180 60 {lab=vss}
N -160 0 -80 0 {lab=master}
N -120 0 -120 160 {lab=master}
N -40 -30 -40 -50 {lab=vdd}
N -40 30 -40 50 {lab=vss}
N 0 0 160 0 {lab=master_b}
N 100 0 100 160 {lab=master_b}
N 20 160 -40 160 {lab=hold}
N 60 130 60 110 {lab=vdd}
N 60 190 60 210 {lab=vss}
N -100 120 -100 100 {lab=vdd}
N -60 120 -60 100 {lab=clock}
N -100 200 -100 220 {lab=vss}
N -60 200 -60 220 {lab=clock_b}
N 180 -40 180 -60 {lab=clock}
N 220 -40 220 -60 {lab=vdd}
N 180 40 180 60 {lab=clock_b}
N 220 40 220 60 {lab=vss}
N 240 0 320 0 {lab=slave}
N 280 0 280 160 {lab=slave}
N 280 160 320 160 {lab=slave}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=vss}
N 400 0 480 0 {lab=q}
N 440 0 440 -100 {lab=q}
N 440 -100 640 -100 {lab=q}
N 520 -30 520 -50 {lab=vdd}
N 520 30 520 50 {lab=vss}
N 560 0 640 0 {lab=q_b}
N 600 0 600 160 {lab=q_b}
N 600 160 400 160 {lab=q_b}
N 340 120 340 100 {lab=vdd}
N 380 120 380 100 {lab=clock_b}
N 340 200 340 220 {lab=vss}
N 380 200 380 220 {lab=clock}
