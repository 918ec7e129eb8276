v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flip-flop on the rising clock, clock_b from outside; clear holds q at 0; q is the complement of d} -300 -320 0 0 0.25 0.25 {}
T {every device 1 fin: q is a level that the controller samples 2 ns after the edge} -300 -290 0 0 0.2 0.2 {}
T {master: transparent while clock is low, held through its feedback gate while high, so that a sample near the edge resolves here} -300 -100 0 0 0.18 0.18 {}
T {isolating inverter: the slave's old level reaches no master node, so that a reading near the edge does not follow the last one (design notes)} 120 -140 0 0 0.18 0.18 {}
T {slave: transparent while clock is high, held through its feedback gate while low} 280 -100 0 0 0.18 0.18 {}
T {clear in the slave's loop, a NOR: it fights no feedback} 440 -60 0 0 0.18 0.18 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=clock}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=clock_b}
C {ipin.sym} -300 260 0 0 {name=p4 lab=clear}
C {opin.sym} 760 -100 0 0 {name=p5 lab=q}
C {iopin.sym} -300 -240 0 1 {name=p6 lab=vdd}
C {iopin.sym} -300 300 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -260 -160 0 1 {name=l1 lab=clock}
C {lab_pin.sym} -260 -200 0 1 {name=l2 lab=clock_b}
C {lab_pin.sym} -260 260 0 1 {name=l3 lab=clear}
C {lab_pin.sym} -260 -240 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -260 300 0 1 {name=l5 lab=vss}
C {transmission_gate.sym} -200 0 0 0 {name=xmaster nfin=1}
C {inverter.sym} -40 0 0 0 {name=xmaster_inverter nfin_n=1 nfin_p=1}
C {inverter.sym} 60 160 0 1 {name=xhold nfin_n=1 nfin_p=1}
C {transmission_gate.sym} -80 160 0 1 {name=xmaster_hold nfin=1}
C {inverter.sym} 180 0 0 0 {name=xisolate nfin_n=1 nfin_p=1}
C {transmission_gate.sym} 320 0 0 0 {name=xslave nfin=1}
C {nor2.sym} 500 10 0 0 {name=xq nfin_n=1 nfin_p=1}
C {inverter.sym} 660 160 0 1 {name=xfeedback nfin_n=1 nfin_p=1}
C {transmission_gate.sym} 480 160 0 1 {name=xslave_hold nfin=1}
C {lab_wire.sym} -100 0 0 0 {name=l6 lab=master}
C {lab_wire.sym} 60 0 0 0 {name=l7 lab=master_b}
C {lab_wire.sym} 0 160 0 0 {name=l8 lab=hold}
C {lab_wire.sym} 260 0 0 0 {name=l9 lab=slave_in}
C {lab_wire.sym} 380 0 0 0 {name=l10 lab=slave}
C {lab_wire.sym} 580 160 0 0 {name=l11 lab=feedback}
C {lab_pin.sym} -220 -60 3 0 {name=l12 lab=clock_b}
C {lab_pin.sym} -180 -60 3 0 {name=l13 lab=vdd}
C {lab_pin.sym} -220 60 1 0 {name=l14 lab=clock}
C {lab_pin.sym} -180 60 1 0 {name=l15 lab=vss}
C {lab_pin.sym} -40 -50 3 0 {name=l16 lab=vdd}
C {lab_pin.sym} -40 50 1 0 {name=l17 lab=vss}
C {lab_pin.sym} 60 110 3 0 {name=l18 lab=vdd}
C {lab_pin.sym} 60 210 1 0 {name=l19 lab=vss}
C {lab_pin.sym} -100 100 3 0 {name=l20 lab=vdd}
C {lab_pin.sym} -60 100 3 0 {name=l21 lab=clock}
C {lab_pin.sym} -100 220 1 0 {name=l22 lab=vss}
C {lab_pin.sym} -60 220 1 0 {name=l23 lab=clock_b}
C {lab_pin.sym} 180 -50 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} 180 50 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 300 -60 3 0 {name=l26 lab=clock}
C {lab_pin.sym} 340 -60 3 0 {name=l27 lab=vdd}
C {lab_pin.sym} 300 60 1 0 {name=l28 lab=clock_b}
C {lab_pin.sym} 340 60 1 0 {name=l29 lab=vss}
C {lab_pin.sym} 440 20 0 0 {name=l30 lab=clear}
C {lab_pin.sym} 500 -40 3 0 {name=l31 lab=vdd}
C {lab_pin.sym} 500 60 1 0 {name=l32 lab=vss}
C {lab_pin.sym} 660 110 3 0 {name=l33 lab=vdd}
C {lab_pin.sym} 660 210 1 0 {name=l34 lab=vss}
C {lab_pin.sym} 460 100 3 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 100 3 0 {name=l36 lab=clock_b}
C {lab_pin.sym} 460 220 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 500 220 1 0 {name=l38 lab=clock}
N -300 0 -240 0 {lab=d}
N -300 -160 -260 -160 {lab=clock}
N -300 -200 -260 -200 {lab=clock_b}
N -300 260 -260 260 {lab=clear}
N -300 -240 -260 -240 {lab=vdd}
N -300 300 -260 300 {lab=vss}
N -220 -40 -220 -60 {lab=clock_b}
N -180 -40 -180 -60 {lab=vdd}
N -220 40 -220 60 {lab=clock}
N -180 40 -180 60 {lab=vss}
N -160 0 -120 0 {lab=master}
N -120 0 -80 0 {lab=master}
N -120 0 -120 160 {lab=master}
N -40 -30 -40 -50 {lab=vdd}
N -40 30 -40 50 {lab=vss}
N 0 0 100 0 {lab=master_b}
N 100 0 140 0 {lab=master_b}
N 100 0 100 160 {lab=master_b}
N 20 160 -40 160 {lab=hold}
N 60 130 60 110 {lab=vdd}
N 60 190 60 210 {lab=vss}
N -100 120 -100 100 {lab=vdd}
N -60 120 -60 100 {lab=clock}
N -100 200 -100 220 {lab=vss}
N -60 200 -60 220 {lab=clock_b}
N 180 -30 180 -50 {lab=vdd}
N 180 30 180 50 {lab=vss}
N 220 0 280 0 {lab=slave_in}
N 300 -40 300 -60 {lab=clock}
N 340 -40 340 -60 {lab=vdd}
N 300 40 300 60 {lab=clock_b}
N 340 40 340 60 {lab=vss}
N 360 0 400 0 {lab=slave}
N 400 0 460 0 {lab=slave}
N 400 0 400 160 {lab=slave}
N 400 160 440 160 {lab=slave}
N 460 20 440 20 {lab=clear}
N 500 -20 500 -40 {lab=vdd}
N 500 40 500 60 {lab=vss}
N 540 10 620 10 {lab=q}
N 620 10 620 -100 {lab=q}
N 620 -100 760 -100 {lab=q}
N 620 10 700 10 {lab=q}
N 700 10 700 160 {lab=q}
N 660 130 660 110 {lab=vdd}
N 660 190 660 210 {lab=vss}
N 620 160 520 160 {lab=feedback}
N 460 120 460 100 {lab=vdd}
N 500 120 500 100 {lab=clock_b}
N 460 200 460 220 {lab=vss}
N 500 200 500 220 {lab=clock}
