v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -570 0 1 {name=p2 lab=vss}
C {ipin.sym} 1360 -480 0 0 {name=p3 lab=preset}
C {opin.sym} 1400 -60 0 0 {name=p4 lab=nbias}
C {opin.sym} 1400 -230 0 0 {name=p5 lab=pbias}
C {opin.sym} 2120 -180 0 0 {name=p6 lab=vmid}
C {ipin.sym} -300 -540 0 0 {name=p7 lab=pd}
T {REFERENCE} -100 -700 0 0 0.3 0.3 {}
T {the amplifier holds sense at the Vgs of N1, so R1 sets 10 uA; N4 and N5 carry it to sense and to the nbias diode} -100 -655 0 0 0.2 0.2 {}
C {pfet.sym} 0 -300 0 0 {name=N4 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 -350 0 0 {name=l1 lab=vdd}
C {res.sym} 20 -60 0 0 {name=R1 value="\{36k*rscale\}" m=1}
C {lab_pin.sym} 20 -10 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 150 -150 0 0 {name=l3 lab=sense}
N 20 -350 20 -330 {lab=vdd}
N 20 -300 40 -300 {lab=vdd}
N 40 -300 40 -330 {lab=vdd}
N 20 -330 40 -330 {lab=vdd}
N -60 -300 -20 -300 {lab=drive}
N 20 -270 20 -150 {lab=sense}
N 20 -150 20 -90 {lab=sense}
N 20 -30 20 -10 {lab=vss}
N 20 -150 150 -150 {lab=sense}
N 150 -150 280 -150 {lab=sense}
C {pfet.sym} 300 -300 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 320 -350 0 0 {name=l4 lab=vdd}
C {pfet.sym} 500 -300 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 520 -350 0 0 {name=l5 lab=vdd}
C {lab_wire.sym} 400 -240 0 0 {name=l6 lab=mirror}
C {nfet.sym} 300 -150 0 0 {name=N6 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 340 -150 0 1 {name=l7 lab=vss}
C {nfet.sym} 500 -150 0 0 {name=N7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 480 -150 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 540 -150 0 1 {name=l9 lab=vss}
C {lab_wire.sym} 370 -90 0 0 {name=l10 lab=tail}
C {nfet.sym} 400 -40 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 380 -40 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 420 10 0 0 {name=l12 lab=vss}
C {capa.sym} 800 -500 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 800 -550 0 0 {name=l13 lab=vdd}
C {lab_wire.sym} 300 -440 0 0 {name=l14 lab=drive}
N 320 -350 320 -330 {lab=vdd}
N 320 -300 340 -300 {lab=vdd}
N 340 -300 340 -330 {lab=vdd}
N 320 -330 340 -330 {lab=vdd}
N 520 -350 520 -330 {lab=vdd}
N 520 -300 540 -300 {lab=vdd}
N 540 -300 540 -330 {lab=vdd}
N 520 -330 540 -330 {lab=vdd}
N 320 -270 320 -240 {lab=mirror}
N 320 -240 320 -180 {lab=mirror}
N 280 -300 280 -240 {lab=mirror}
N 280 -240 320 -240 {lab=mirror}
N 320 -240 400 -240 {lab=mirror}
N 400 -240 480 -240 {lab=mirror}
N 480 -240 480 -300 {lab=mirror}
N 520 -270 520 -220 {lab=drive}
N 520 -220 520 -180 {lab=drive}
N 320 -150 340 -150 {lab=vss}
N 520 -150 540 -150 {lab=vss}
N 320 -120 320 -90 {lab=tail}
N 320 -90 370 -90 {lab=tail}
N 370 -90 420 -90 {lab=tail}
N 520 -120 520 -90 {lab=tail}
N 520 -90 420 -90 {lab=tail}
N 420 -90 420 -70 {lab=tail}
N 420 -40 440 -40 {lab=vss}
N 440 -40 440 -10 {lab=vss}
N 420 -10 440 -10 {lab=vss}
N 420 -10 420 10 {lab=vss}
N 520 -220 800 -220 {lab=drive}
N 800 -220 800 -180 {lab=drive}
N 800 -220 800 -440 {lab=drive}
N 800 -440 300 -440 {lab=drive}
N 300 -440 -60 -440 {lab=drive}
N -60 -440 -60 -300 {lab=drive}
N 800 -440 1020 -440 {lab=drive}
N 1020 -440 1020 -300 {lab=drive}
N 1020 -300 1040 -300 {lab=drive}
N 800 -550 800 -530 {lab=vdd}
N 800 -470 800 -440 {lab=drive}
T {N4: current source, sense held at the nbias Vgs} -100 80 0 0 0.15 0.15 {}
T {R1: sets 10 uA = Vgs(N1) / R1, same kind as the filter R} -100 95 0 0 0.15 0.15 {}
T {N6, N7: nfin 8, low Vgs leaves headroom for the tail} -100 110 0 0 0.15 0.15 {}
T {N8, N9: amplifier load} -100 125 0 0 0.15 0.15 {}
T {N10: tail 5 uA} -100 140 0 0 0.15 0.15 {}
T {C1: dominant pole of the reference loop} -100 155 0 0 0.15 0.15 {}
T {START-UP} 780 40 0 0 0.3 0.3 {}
T {N12: pulls drive low while nbias is off} 780 80 0 0 0.15 0.15 {}
T {R2 and N11: kick stays high until nbias rises} 780 95 0 0 0.15 0.15 {}
C {nfet.sym} 820 -150 0 1 {name=N12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 800 -100 0 0 {name=l15 lab=vss}
C {res.sym} 920 -210 0 0 {name=R2 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 920 -260 0 0 {name=l16 lab=kick_supply}
C {lab_wire.sym} 880 -150 0 0 {name=l17 lab=kick}
C {nfet.sym} 900 -90 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 880 -90 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 920 -40 0 0 {name=l19 lab=vss}
N 800 -150 780 -150 {lab=vss}
N 780 -150 780 -120 {lab=vss}
N 780 -120 800 -120 {lab=vss}
N 800 -120 800 -100 {lab=vss}
N 920 -260 920 -240 {lab=vdd}
N 920 -180 920 -150 {lab=kick}
N 920 -150 920 -120 {lab=kick}
N 840 -150 880 -150 {lab=kick}
N 880 -150 920 -150 {lab=kick}
N 920 -90 940 -90 {lab=vss}
N 940 -90 940 -60 {lab=vss}
N 920 -60 940 -60 {lab=vss}
N 920 -60 920 -40 {lab=vss}
T {BIAS OUTPUTS} 1040 40 0 0 0.3 0.3 {}
T {N5: same size and drain voltage as N4} 1040 80 0 0 0.15 0.15 {}
T {N1, N2: nfin 4 diodes, 10 uA, 2.5 uA per mirror fin} 1040 95 0 0 0.15 0.15 {}
T {N3: copies nbias into the pbias diode} 1040 110 0 0 0.15 0.15 {}
C {pfet.sym} 1060 -300 0 0 {name=N5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1080 -350 0 0 {name=l20 lab=vdd}
C {nfet.sym} 1060 -150 0 0 {name=N1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1080 -100 0 0 {name=l21 lab=vss}
C {nfet.sym} 1260 -150 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1280 -100 0 0 {name=l22 lab=vss}
C {pfet.sym} 1260 -300 0 0 {name=N2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1280 -350 0 0 {name=l23 lab=vdd}
N 1080 -350 1080 -330 {lab=vdd}
N 1080 -300 1100 -300 {lab=vdd}
N 1100 -300 1100 -330 {lab=vdd}
N 1080 -330 1100 -330 {lab=vdd}
N 1080 -270 1080 -210 {lab=nbias}
N 1080 -210 1080 -180 {lab=nbias}
N 1040 -150 1040 -210 {lab=nbias}
N 1040 -210 1080 -210 {lab=nbias}
N 1080 -150 1100 -150 {lab=vss}
N 1100 -150 1100 -120 {lab=vss}
N 1080 -120 1100 -120 {lab=vss}
N 1080 -120 1080 -100 {lab=vss}
N 1080 -210 1200 -210 {lab=nbias}
N 1200 -210 1200 -150 {lab=nbias}
N 1200 -150 1240 -150 {lab=nbias}
N 1200 -150 1200 -60 {lab=nbias}
N 1200 -60 1400 -60 {lab=nbias}
N 1280 -150 1300 -150 {lab=vss}
N 1300 -150 1300 -120 {lab=vss}
N 1280 -120 1300 -120 {lab=vss}
N 1280 -120 1280 -100 {lab=vss}
N 1280 -350 1280 -330 {lab=vdd}
N 1280 -300 1300 -300 {lab=vdd}
N 1300 -300 1300 -330 {lab=vdd}
N 1280 -330 1300 -330 {lab=vdd}
N 1280 -270 1280 -230 {lab=pbias}
N 1280 -230 1280 -180 {lab=pbias}
N 1240 -300 1240 -230 {lab=pbias}
N 1240 -230 1280 -230 {lab=pbias}
N 1280 -230 1400 -230 {lab=pbias}
T {MIDSCALE AND PRESET} 1360 -720 0 0 0.3 0.3 {}
T {vmid: R3 and R4 at rest; in preset N15 and N16 drive it through R5 and R6} 1360 -680 0 0 0.2 0.2 {}
T {xcomplement: preset complement} 1360 -655 0 0 0.15 0.15 {}
T {xlate, xlate_complement: release vmid's drivers two and three stages after preset falls, once the filter's switches are open} 1360 -640 0 0 0.15 0.15 {}
T {released together they kicked vctrl 22 mV; nfin 6 and 16 taper into the 215 and 300 fin gates} 1360 -625 0 0 0.15 0.15 {}
C {inverter.sym} 1460 -480 0 0 {name=xcomplement nfin_n=2 nfin_p=2}
C {lab_pin.sym} 1460 -550 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1460 -440 0 0 {name=l25 lab=vss}
C {lab_wire.sym} 1530 -480 0 0 {name=l26 lab=preset_b}
C {inverter.sym} 1600 -480 0 0 {name=xlate nfin_n=6 nfin_p=6}
C {lab_pin.sym} 1600 -550 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1600 -440 0 0 {name=l28 lab=vss}
C {lab_wire.sym} 1670 -400 0 0 {name=l29 lab=preset_late}
C {nand2.sym} 1740 -480 0 0 {name=xlate_complement nfin_n=16 nfin_p=16}
C {lab_pin.sym} 1680 -490 0 0 {name=l39 lab=preset_late}
N 1700 -490 1680 -490 {lab=preset_late}
C {lab_pin.sym} 1680 -470 0 0 {name=l40 lab=pd_b}
N 1700 -470 1680 -470 {lab=pd_b}
C {lab_pin.sym} 1740 -550 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1740 -440 0 0 {name=l31 lab=vss}
C {lab_wire.sym} 1800 -400 0 0 {name=l32 lab=preset_late_b}
N 1360 -480 1420 -480 {lab=preset}
N 1460 -550 1460 -510 {lab=vdd}
N 1460 -450 1460 -440 {lab=vss}
N 1500 -480 1530 -480 {lab=preset_b}
N 1530 -480 1560 -480 {lab=preset_b}
N 1600 -550 1600 -510 {lab=vdd}
N 1600 -450 1600 -440 {lab=vss}
N 1640 -480 1670 -480 {lab=preset_late}
N 1670 -480 1670 -400 {lab=preset_late}
N 1670 -400 1670 -30 {lab=preset_late}
N 1670 -30 1820 -30 {lab=preset_late}
N 1740 -550 1740 -510 {lab=vdd}
N 1740 -450 1740 -440 {lab=vss}
N 1780 -480 1800 -480 {lab=preset_late_b}
N 1800 -480 1800 -400 {lab=preset_late_b}
N 1800 -400 1800 -330 {lab=preset_late_b}
N 1800 -330 1820 -330 {lab=preset_late_b}
C {pfet.sym} 1840 -330 0 0 {name=N15 model=pmos_rvt l=20n nfin=300}
C {lab_pin.sym} 1860 -380 0 0 {name=l33 lab=vdd}
C {lab_wire.sym} 1860 -285 0 0 {name=l34 lab=top}
C {res.sym} 1860 -240 0 0 {name=R5 value="\{330*rscale\}" m=1}
C {res.sym} 1860 -120 0 0 {name=R6 value="\{330*rscale\}" m=1}
C {lab_wire.sym} 1860 -75 0 0 {name=l35 lab=bottom}
C {nfet.sym} 1840 -30 0 0 {name=N16 model=nmos_rvt l=20n nfin=215}
C {lab_pin.sym} 1860 20 0 0 {name=l36 lab=vss}
C {res.sym} 2020 -260 0 0 {name=R3 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 2020 -310 0 0 {name=l37 lab=divider_supply}
C {res.sym} 2020 -100 0 0 {name=R4 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 2020 -50 0 0 {name=l38 lab=divider_return}
T {N15, N16: nfin 300 and 215, about 40 Ohm each, so R5 and R6 set vmid and its 0.19 kOhm source in preset} 1660 80 0 0 0.15 0.15 {}
T {preset time constant 5.2 ns at ss} 1660 95 0 0 0.15 0.15 {}
T {R3, R4: 20k, the off preset switches leak into vmid when hot} 1660 110 0 0 0.15 0.15 {}
N 1860 -380 1860 -360 {lab=vdd}
N 1860 -330 1880 -330 {lab=vdd}
N 1880 -330 1880 -360 {lab=vdd}
N 1860 -360 1880 -360 {lab=vdd}
N 1860 -300 1860 -285 {lab=top}
N 1860 -285 1860 -270 {lab=top}
N 1860 -210 1860 -180 {lab=vmid}
N 1860 -180 1860 -150 {lab=vmid}
N 1860 -90 1860 -75 {lab=bottom}
N 1860 -75 1860 -60 {lab=bottom}
N 1860 -30 1880 -30 {lab=vss}
N 1880 -30 1880 0 {lab=vss}
N 1860 0 1880 0 {lab=vss}
N 1860 0 1860 20 {lab=vss}
N 1860 -180 2020 -180 {lab=vmid}
N 2020 -310 2020 -290 {lab=vdd}
N 2020 -230 2020 -180 {lab=vmid}
N 2020 -180 2020 -130 {lab=vmid}
N 2020 -70 2020 -50 {lab=vss}
N 2020 -180 2120 -180 {lab=vmid}
T {POWER-DOWN} -100 260 0 0 0.3 0.3 {}
T {pd high: reference, start-up and vmid divider off, nbias and vmid low, pbias high; no path draws current} -100 300 0 0 0.2 0.2 {}
C {inverter.sym} 0 400 0 0 {name=xpd_complement nfin_n=1 nfin_p=1}
C {lab_pin.sym} -60 400 0 0 {name=l90 lab=pd}
N -40 400 -60 400 {lab=pd}
C {lab_pin.sym} 60 400 0 1 {name=l91 lab=pd_b}
N 40 400 60 400 {lab=pd_b}
C {lab_pin.sym} 20 370 0 1 {name=l92 lab=vdd}
N 0 370 20 370 {lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l93 lab=vss}
N 0 430 20 430 {lab=vss}
C {pfet.sym} 200 400 0 0 {name=Npd_drive model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 370 0 1 {name=l108 lab=vdd}
N 220 370 240 370 {lab=vdd}
C {lab_pin.sym} 160 400 0 0 {name=l109 lab=pd_b}
N 180 400 160 400 {lab=pd_b}
C {lab_pin.sym} 240 430 0 1 {name=l110 lab=drive}
N 220 430 240 430 {lab=drive}
C {lab_pin.sym} 240 400 0 1 {name=l111 lab=vdd}
N 220 400 240 400 {lab=vdd}
C {pfet.sym} 400 400 0 0 {name=Npd_mirror model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 370 0 1 {name=l113 lab=vdd}
N 420 370 440 370 {lab=vdd}
C {lab_pin.sym} 360 400 0 0 {name=l114 lab=pd_b}
N 380 400 360 400 {lab=pd_b}
C {lab_pin.sym} 440 430 0 1 {name=l115 lab=mirror}
N 420 430 440 430 {lab=mirror}
C {lab_pin.sym} 440 400 0 1 {name=l116 lab=vdd}
N 420 400 440 400 {lab=vdd}
C {nfet.sym} 600 400 0 0 {name=Npd_tail model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 370 0 1 {name=l118 lab=tail}
N 620 370 640 370 {lab=tail}
C {lab_pin.sym} 560 400 0 0 {name=l119 lab=pd}
N 580 400 560 400 {lab=pd}
C {lab_pin.sym} 640 430 0 1 {name=l120 lab=vss}
N 620 430 640 430 {lab=vss}
C {lab_pin.sym} 640 400 0 1 {name=l121 lab=vss}
N 620 400 640 400 {lab=vss}
C {nfet.sym} 800 400 0 0 {name=Npd_nbias model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 840 370 0 1 {name=l123 lab=nbias}
N 820 370 840 370 {lab=nbias}
C {lab_pin.sym} 760 400 0 0 {name=l124 lab=pd}
N 780 400 760 400 {lab=pd}
C {lab_pin.sym} 840 430 0 1 {name=l125 lab=vss}
N 820 430 840 430 {lab=vss}
C {lab_pin.sym} 840 400 0 1 {name=l126 lab=vss}
N 820 400 840 400 {lab=vss}
C {pfet.sym} 1000 400 0 0 {name=Npd_pbias model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1040 370 0 1 {name=l128 lab=vdd}
N 1020 370 1040 370 {lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l129 lab=pd_b}
N 980 400 960 400 {lab=pd_b}
C {lab_pin.sym} 1040 430 0 1 {name=l130 lab=pbias}
N 1020 430 1040 430 {lab=pbias}
C {lab_pin.sym} 1040 400 0 1 {name=l131 lab=vdd}
N 1020 400 1040 400 {lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=Npd_kick_supply model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1240 370 0 1 {name=l133 lab=vdd}
N 1220 370 1240 370 {lab=vdd}
C {lab_pin.sym} 1160 400 0 0 {name=l134 lab=pd}
N 1180 400 1160 400 {lab=pd}
C {lab_pin.sym} 1240 430 0 1 {name=l135 lab=kick_supply}
N 1220 430 1240 430 {lab=kick_supply}
C {lab_pin.sym} 1240 400 0 1 {name=l136 lab=vdd}
N 1220 400 1240 400 {lab=vdd}
C {nfet.sym} 1400 400 0 0 {name=Npd_kick model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1440 370 0 1 {name=l138 lab=kick}
N 1420 370 1440 370 {lab=kick}
C {lab_pin.sym} 1360 400 0 0 {name=l139 lab=pd}
N 1380 400 1360 400 {lab=pd}
C {lab_pin.sym} 1440 430 0 1 {name=l140 lab=vss}
N 1420 430 1440 430 {lab=vss}
C {lab_pin.sym} 1440 400 0 1 {name=l141 lab=vss}
N 1420 400 1440 400 {lab=vss}
C {pfet.sym} 1600 400 0 0 {name=Npd_divider_supply model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1640 370 0 1 {name=l143 lab=vdd}
N 1620 370 1640 370 {lab=vdd}
C {lab_pin.sym} 1560 400 0 0 {name=l144 lab=pd}
N 1580 400 1560 400 {lab=pd}
C {lab_pin.sym} 1640 430 0 1 {name=l145 lab=divider_supply}
N 1620 430 1640 430 {lab=divider_supply}
C {lab_pin.sym} 1640 400 0 1 {name=l146 lab=vdd}
N 1620 400 1640 400 {lab=vdd}
T {xpd_complement: nfin 1, drives only static gates} -100 480 0 0 0.15 0.15 {}
T {Npd_drive: holds drive at vdd, N4 and N5 off; nfin 1, drive has C1 and no other load} -100 495 0 0 0.15 0.15 {}
T {Npd_mirror: holds the amplifier's mirror at vdd; its diode alone leaves it near 90%} -100 510 0 0 0.15 0.15 {}
T {Npd_tail: holds tail low; N6 and N7 leak it up} -100 525 0 0 0.15 0.15 {}
T {Npd_nbias: holds nbias low, so the start-up kicks when pd falls; nfin 1 against N5's leakage} -100 540 0 0 0.15 0.15 {}
T {Npd_pbias: holds pbias at vdd; the pump and ring mirrors off} -100 555 0 0 0.15 0.15 {}
T {Npd_kick_supply: cuts R2's 1.7 uA; nfin 1 beside 400k} -100 570 0 0 0.15 0.15 {}
T {Npd_kick: holds kick low, so N12 leaves drive to Npd_drive} -100 585 0 0 0.15 0.15 {}
T {Npd_divider_supply, Npd_divider_return: cut the vmid divider's 17 uA; nfin 16 and 11 have equal resistance, so vmid moves under 1 mV} -100 600 0 0 0.15 0.15 {}
T {Npd_vmid: holds vmid low when preset is low} -100 630 0 0 0.15 0.15 {}
T {xlate_complement: NAND with pd_b, so N15 stays off and preset drives vmid low through N16 in power-down} -100 615 0 0 0.15 0.15 {}
C {nfet.sym} 1800 400 0 0 {name=Npd_divider_return model=nmos_rvt l=20n nfin=11}
C {lab_pin.sym} 1840 370 0 1 {name=l301 lab=divider_return}
N 1820 370 1840 370 {lab=divider_return}
C {lab_pin.sym} 1760 400 0 0 {name=l302 lab=pd_b}
N 1780 400 1760 400 {lab=pd_b}
C {lab_pin.sym} 1840 430 0 1 {name=l303 lab=vss}
N 1820 430 1840 430 {lab=vss}
C {lab_pin.sym} 1840 400 0 1 {name=l304 lab=vss}
N 1820 400 1840 400 {lab=vss}
C {nfet.sym} 2000 400 0 0 {name=Npd_vmid model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2040 370 0 1 {name=l306 lab=vmid}
N 2020 370 2040 370 {lab=vmid}
C {lab_pin.sym} 1960 400 0 0 {name=l307 lab=pd}
N 1980 400 1960 400 {lab=pd}
C {lab_pin.sym} 2040 430 0 1 {name=l308 lab=vss}
N 2020 430 2040 430 {lab=vss}
C {lab_pin.sym} 2040 400 0 1 {name=l309 lab=vss}
N 2020 400 2040 400 {lab=vss}
