v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STARVED RING STAGE} -240 -300 0 0 0.3 0.3 {}
T {inverter between a starve header and footer, each with a device beside it that is on unless pd; load: fixed capacitor and the band bank} -240 -260 0 0 0.15 0.15 {}
C {iopin.sym} -240 -200 0 1 {name=p11 lab=vdd}
C {ipin.sym} -240 -140 0 0 {name=p3 lab=starve_p}
C {ipin.sym} -240 0 0 0 {name=p1 lab=in}
C {ipin.sym} -240 140 0 0 {name=p4 lab=starve_n}
C {iopin.sym} -240 200 0 1 {name=p12 lab=vss}
C {opin.sym} 1560 0 0 0 {name=p2 lab=out}
C {ipin.sym} -240 -60 0 0 {name=p13 lab=pd}
C {ipin.sym} -240 60 0 0 {name=p14 lab=pd_b}
C {ipin.sym} -240 280 0 0 {name=p5 lab=band0}
C {ipin.sym} -240 300 0 0 {name=p6 lab=band1}
C {ipin.sym} -240 320 0 0 {name=p7 lab=band2}
C {ipin.sym} -240 340 0 0 {name=p8 lab=band3}
C {ipin.sym} -240 360 0 0 {name=p9 lab=band4}
C {ipin.sym} -240 380 0 0 {name=p10 lab=band5}
C {pfet.sym} 0 -140 0 0 {name=N1 model=pmos_rvt l=20n nfin=192}
T {nfin 192: starve header} -230 -175 0 0 0.15 0.15 {}
C {pfet.sym} 240 -140 0 0 {name=N5 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 200 -140 0 0 {name=l1 lab=pd}
T {nfin 12: on beside the header, so the starve is light; off in power-down, so the stage has no supply} 340 -165 0 0 0.15 0.15 {}
T {a quarter more spread ff from ss too far} 340 -150 0 0 0.15 0.15 {}
C {lab_wire.sym} 140 -95 0 0 {name=l2 lab=header}
C {pfet.sym} 0 -50 0 0 {name=N2 model=pmos_rvt l=40n nfin=256}
C {lab_pin.sym} 40 -50 0 1 {name=l3 lab=vdd}
C {nfet.sym} 0 50 0 0 {name=N3 model=nmos_rvt l=40n nfin=256}
C {lab_pin.sym} 40 50 0 1 {name=l4 lab=vss}
T {inverter l=40n for flicker} -230 -110 0 0 0.15 0.15 {}
T {nfin 256: headers and footers set the delay; four times the first sizes for noise} -230 -95 0 0 0.15 0.15 {}
C {lab_wire.sym} 140 95 0 0 {name=l5 lab=footer}
C {nfet.sym} 0 140 0 0 {name=N4 model=nmos_rvt l=20n nfin=192}
T {nfin 192: starve footer} -230 155 0 0 0.15 0.15 {}
C {nfet.sym} 240 140 0 0 {name=N6 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 200 140 0 0 {name=l6 lab=pd_b}
T {nfin 12: on beside the footer; off in power-down} 340 150 0 0 0.15 0.15 {}
C {capa.sym} 480 60 0 0 {name=C1 value="\{2f*cscale\}" m=1}
T {fixed load: band 0 near 6.6 GHz at ss and 8.7 GHz at ff} 490 -60 0 0 0.15 0.15 {}
T {bank: switch nfin = 4 x bit weight, C raised on low bits for the floating-node load} 620 -110 0 0 0.15 0.15 {}
T {104 fF in all puts band 63 below 3.85 GHz at ff} 620 -95 0 0 0.15 0.15 {}
C {bank_bit.sym} 640 60 0 0 {name=xbit0 capacitance=1.828f nfin=4}
C {lab_pin.sym} 600 90 0 0 {name=l7 lab=band0}
C {bank_bit.sym} 800 60 0 0 {name=xbit1 capacitance=3.264f nfin=8}
C {lab_pin.sym} 760 90 0 0 {name=l8 lab=band1}
C {bank_bit.sym} 960 60 0 0 {name=xbit2 capacitance=6.084f nfin=16}
C {lab_pin.sym} 920 90 0 0 {name=l9 lab=band2}
C {bank_bit.sym} 1120 60 0 0 {name=xbit3 capacitance=11.684f nfin=32}
C {lab_pin.sym} 1080 90 0 0 {name=l10 lab=band3}
C {bank_bit.sym} 1280 60 0 0 {name=xbit4 capacitance=22.844f nfin=64}
C {lab_pin.sym} 1240 90 0 0 {name=l11 lab=band4}
C {bank_bit.sym} 1440 60 0 0 {name=xbit5 capacitance=45.156f nfin=128}
C {lab_pin.sym} 1400 90 0 0 {name=l12 lab=band5}
N -240 -200 20 -200 {lab=vdd}
N 20 -200 260 -200 {lab=vdd}
N 20 -200 20 -170 {lab=vdd}
N 20 -140 40 -140 {lab=vdd}
N 40 -140 40 -170 {lab=vdd}
N 20 -170 40 -170 {lab=vdd}
N 260 -200 260 -170 {lab=vdd}
N 260 -140 280 -140 {lab=vdd}
N 280 -140 280 -170 {lab=vdd}
N 260 -170 280 -170 {lab=vdd}
N 200 -140 220 -140 {lab=vss}
N -240 -140 -20 -140 {lab=starve_p}
N 20 -110 20 -95 {lab=header}
N 20 -95 20 -80 {lab=header}
N 20 -95 140 -95 {lab=header}
N 140 -95 260 -95 {lab=header}
N 260 -95 260 -110 {lab=header}
N 20 -50 40 -50 {lab=vdd}
N -240 0 -20 0 {lab=in}
N -20 -50 -20 0 {lab=in}
N -20 0 -20 50 {lab=in}
N 20 -20 20 0 {lab=out}
N 20 0 20 20 {lab=out}
N 20 50 40 50 {lab=vss}
N 20 80 20 95 {lab=footer}
N 20 95 20 110 {lab=footer}
N 20 95 140 95 {lab=footer}
N 140 95 260 95 {lab=footer}
N 260 95 260 110 {lab=footer}
N -240 140 -20 140 {lab=starve_n}
N 20 140 40 140 {lab=vss}
N 40 140 40 170 {lab=vss}
N 20 170 40 170 {lab=vss}
N 20 170 20 200 {lab=vss}
N 200 140 220 140 {lab=vdd}
N 260 140 280 140 {lab=vss}
N 280 140 280 170 {lab=vss}
N 260 170 280 170 {lab=vss}
N 260 170 260 200 {lab=vss}
N -240 200 20 200 {lab=vss}
N 20 200 260 200 {lab=vss}
N 260 200 480 200 {lab=vss}
N 20 0 480 0 {lab=out}
N 480 0 480 30 {lab=out}
N 480 90 480 200 {lab=vss}
N 480 0 640 0 {lab=out}
N 640 0 640 20 {lab=out}
N 640 110 640 200 {lab=vss}
N 480 200 640 200 {lab=vss}
N 640 0 800 0 {lab=out}
N 800 0 800 20 {lab=out}
N 800 110 800 200 {lab=vss}
N 640 200 800 200 {lab=vss}
N 800 0 960 0 {lab=out}
N 960 0 960 20 {lab=out}
N 960 110 960 200 {lab=vss}
N 800 200 960 200 {lab=vss}
N 960 0 1120 0 {lab=out}
N 1120 0 1120 20 {lab=out}
N 1120 110 1120 200 {lab=vss}
N 960 200 1120 200 {lab=vss}
N 1120 0 1280 0 {lab=out}
N 1280 0 1280 20 {lab=out}
N 1280 110 1280 200 {lab=vss}
N 1120 200 1280 200 {lab=vss}
N 1280 0 1440 0 {lab=out}
N 1440 0 1440 20 {lab=out}
N 1440 110 1440 200 {lab=vss}
N 1280 200 1440 200 {lab=vss}
N 1440 0 1560 0 {lab=out}
