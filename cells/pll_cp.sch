v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary steering bits: bit k a 2^k fin mirror, 2.5 uA a fin; switches twice the mirror} -160 -240 0 0 0.25 0.25 {}
T {steering pairs nfin 12: sized for codes near 20 (50 uA), little stored charge} 1560 -330 0 0 0.2 0.2 {}
T {half-size dummies, 6 fins: cancel the switches' channel charge, equal load on each gate pair} 1720 -20 0 0 0.2 0.2 {}
T {dump balance loop: sets the sink gate so the real source and sink currents match at dump} 1600 760 0 0 0.25 0.25 {}
T {1 pF: dominant pole of the balance loop; holds dump through the steering edges} 1300 490 0 0 0.2 0.2 {}
T {slvt load, 8 fins: leaves the pair headroom at vdd - 0.2 V} 1940 380 0 0 0.2 0.2 {}
T {slvt pair, 8 fins: a 2-fin pair's offset collapsed dump on a mismatch seed} 2140 500 0 0 0.2 0.2 {}
T {tail 16 fins, 40 uA: trim range 0 to 200 percent of the sink, for bias mismatch} 1960 640 0 0 0.2 0.2 {}
T {sink reference diode, 8 fins: 20 uA, 2.5 uA a fin} 1640 580 0 0 0.2 0.2 {}
N -300 -120 1270 -120 {lab=pbias}
N -30 120 1300 120 {lab=ngate}
N 30 -160 1500 -160 {lab=source}
N 1500 -260 1500 -160 {lab=source}
N 1500 -260 2020 -260 {lab=source}
N 1620 -260 1620 -230 {lab=source}
N 2020 -260 2020 -230 {lab=source}
N 30 160 1500 160 {lab=sink}
N 1500 160 1500 260 {lab=sink}
N 1500 260 2020 260 {lab=sink}
N 1620 230 1620 260 {lab=sink}
N 2020 230 2020 260 {lab=sink}
N 1620 -170 1620 170 {lab=dump}
N 1620 -110 1700 -110 {lab=dump}
N 1620 -50 1700 -50 {lab=dump}
N 1620 50 1700 50 {lab=dump}
N 1620 110 1700 110 {lab=dump}
N 2020 -170 2020 170 {lab=vctrl}
N 2020 -110 2100 -110 {lab=vctrl}
N 2020 -50 2100 -50 {lab=vctrl}
N 2020 50 2100 50 {lab=vctrl}
N 2020 110 2100 110 {lab=vctrl}
N 2020 0 2300 0 {lab=vctrl}
N 1560 0 1620 0 {lab=dump}
N 1560 0 1560 540 {lab=dump}
N 1560 540 1740 540 {lab=dump}
N 1480 380 1480 410 {lab=dump}
N 1480 380 1560 380 {lab=dump}
N 1480 470 1480 720 {lab=vss}
N 1480 720 1930 720 {lab=vss}
N 1820 440 1880 440 {lab=loop_mirror}
N 1850 440 1850 490 {lab=loop_mirror}
N 1780 490 1850 490 {lab=loop_mirror}
N 1780 470 1780 510 {lab=loop_mirror}
N 1920 470 1920 510 {lab=ngate}
N 1960 490 1960 540 {lab=ngate}
N 1920 490 1960 490 {lab=ngate}
N 1780 570 1780 600 {lab=loop_tail}
N 1780 600 2080 600 {lab=loop_tail}
N 2080 570 2080 600 {lab=loop_tail}
N 1930 600 1930 620 {lab=loop_tail}
N 1930 680 1930 720 {lab=vss}
N 1820 650 1890 650 {lab=nbias}
N 2200 0 2200 540 {lab=vctrl}
N 2120 540 2200 540 {lab=vctrl}
N -160 0 -80 0 {lab=icp0}
N -30 -120 -30 -80 {lab=pbias}
N 30 -160 30 -80 {lab=source}
N -30 80 -30 120 {lab=ngate}
N 30 80 30 160 {lab=sink}
N 100 0 180 0 {lab=icp1}
N 230 -120 230 -80 {lab=pbias}
N 290 -160 290 -80 {lab=source}
N 230 80 230 120 {lab=ngate}
N 290 80 290 160 {lab=sink}
N 360 0 440 0 {lab=icp2}
N 490 -120 490 -80 {lab=pbias}
N 550 -160 550 -80 {lab=source}
N 490 80 490 120 {lab=ngate}
N 550 80 550 160 {lab=sink}
N 620 0 700 0 {lab=icp3}
N 750 -120 750 -80 {lab=pbias}
N 810 -160 810 -80 {lab=source}
N 750 80 750 120 {lab=ngate}
N 810 80 810 160 {lab=sink}
N 880 0 960 0 {lab=icp4}
N 1010 -120 1010 -80 {lab=pbias}
N 1070 -160 1070 -80 {lab=source}
N 1010 80 1010 120 {lab=ngate}
N 1070 80 1070 160 {lab=sink}
N 1140 0 1220 0 {lab=icp5}
N 1270 -120 1270 -80 {lab=pbias}
N 1330 -160 1330 -80 {lab=source}
N 1270 80 1270 120 {lab=ngate}
N 1330 80 1330 160 {lab=sink}
C {iopin.sym} -400 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -450 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -370 0 0 {name=p4 lab=up_b}
C {ipin.sym} -400 -340 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -310 0 0 {name=p6 lab=dn_b}
C {ipin.sym} -160 0 0 0 {name=p7 lab=icp0}
C {ipin.sym} 100 0 0 0 {name=p8 lab=icp1}
C {ipin.sym} 360 0 0 0 {name=p9 lab=icp2}
C {ipin.sym} 620 0 0 0 {name=p10 lab=icp3}
C {ipin.sym} 880 0 0 0 {name=p11 lab=icp4}
C {ipin.sym} 1140 0 0 0 {name=p12 lab=icp5}
C {ipin.sym} 1820 650 0 0 {name=p13 lab=nbias}
C {ipin.sym} -300 -120 0 0 {name=p14 lab=pbias}
C {iopin.sym} 2300 0 0 0 {name=p15 lab=vctrl}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=pd}
C {steering_bit.sym} 0 0 0 0 {name=xbit0 nfin_mirror=1 nfin_switch=2}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=vss}
C {steering_bit.sym} 260 0 0 0 {name=xbit1 nfin_mirror=2 nfin_switch=4}
C {lab_pin.sym} 260 -80 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 260 80 0 1 {name=l4 lab=vss}
C {steering_bit.sym} 520 0 0 0 {name=xbit2 nfin_mirror=4 nfin_switch=8}
C {lab_pin.sym} 520 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 80 0 1 {name=l6 lab=vss}
C {steering_bit.sym} 780 0 0 0 {name=xbit3 nfin_mirror=8 nfin_switch=16}
C {lab_pin.sym} 780 -80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 780 80 0 1 {name=l8 lab=vss}
C {steering_bit.sym} 1040 0 0 0 {name=xbit4 nfin_mirror=16 nfin_switch=32}
C {lab_pin.sym} 1040 -80 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1040 80 0 1 {name=l10 lab=vss}
C {steering_bit.sym} 1300 0 0 0 {name=xbit5 nfin_mirror=32 nfin_switch=64}
C {lab_pin.sym} 1300 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1300 80 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1300 120 0 1 {name=l13 lab=ngate}
C {pfet.sym} 1600 -200 0 0 {name=Nupdump model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1580 -200 0 0 {name=l14 lab=up}
C {lab_pin.sym} 1620 -200 0 1 {name=l15 lab=vdd}
C {pfet.sym} 2000 -200 0 0 {name=Nup model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1980 -200 0 0 {name=l16 lab=up_b}
C {lab_pin.sym} 2020 -200 0 1 {name=l17 lab=vdd}
C {nfet.sym} 1600 200 0 0 {name=Ndndump model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=dn_b}
C {lab_pin.sym} 1620 200 0 1 {name=l19 lab=vss}
C {nfet.sym} 2000 200 0 0 {name=Ndn model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 1980 200 0 0 {name=l20 lab=dn}
C {lab_pin.sym} 2020 200 0 1 {name=l21 lab=vss}
C {pfet.sym} 1680 -80 0 0 {name=Nupdumpdummy model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1660 -80 0 0 {name=l22 lab=up_b}
C {lab_pin.sym} 1700 -80 0 1 {name=l23 lab=vdd}
C {nfet.sym} 1680 80 0 0 {name=Ndndumpdummy model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1660 80 0 0 {name=l24 lab=dn}
C {lab_pin.sym} 1700 80 0 1 {name=l25 lab=vss}
C {pfet.sym} 2080 -80 0 0 {name=Nupdummy model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2060 -80 0 0 {name=l26 lab=up}
C {lab_pin.sym} 2100 -80 0 1 {name=l27 lab=vdd}
C {nfet.sym} 2080 80 0 0 {name=Ndndummy model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2060 80 0 0 {name=l28 lab=dn_b}
C {lab_pin.sym} 2100 80 0 1 {name=l29 lab=vss}
C {lab_wire.sym} 1500 -210 0 0 {name=l30 lab=source}
C {lab_wire.sym} 1500 210 0 0 {name=l31 lab=sink}
C {lab_wire.sym} 1590 0 0 0 {name=l32 lab=dump}
C {capa.sym} 1480 440 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {pfet.sym} 1800 440 0 1 {name=Nloop4 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1780 410 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1780 440 0 0 {name=l34 lab=vdd}
C {pfet.sym} 1900 440 0 0 {name=Nloop5 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1920 410 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1920 440 0 1 {name=l36 lab=vdd}
C {nfet.sym} 1760 540 0 0 {name=Nloop2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1780 540 0 1 {name=l37 lab=vss}
C {nfet.sym} 1940 540 0 1 {name=Nloop7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1920 540 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1920 570 0 0 {name=l39 lab=vss}
C {nfet.sym} 2100 540 0 1 {name=Nloop1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 2080 510 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2080 540 0 0 {name=l41 lab=vss}
C {nfet.sym} 1910 650 0 0 {name=Nloop3 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1930 650 0 1 {name=l42 lab=vss}
C {lab_wire.sym} 1780 480 0 0 {name=l43 lab=loop_mirror}
C {lab_wire.sym} 1920 480 0 0 {name=l44 lab=ngate}
C {lab_wire.sym} 1850 600 0 0 {name=l45 lab=loop_tail}
C {lab_pin.sym} 1700 720 0 1 {name=l46 lab=vss}
T {POWER-DOWN} -160 860 0 0 0.3 0.3 {}
T {pd high: the balance loop's mirror and tail off, ngate low, so every sink is off; with pbias at vdd every source is off; source, dump and sink held low} -160 900 0 0 0.2 0.2 {}
C {inverter.sym} -100 1000 0 0 {name=xpd_complement nfin_n=1 nfin_p=1}
C {lab_pin.sym} -160 1000 0 0 {name=l201 lab=pd}
N -140 1000 -160 1000 {lab=pd}
C {lab_pin.sym} -40 1000 0 1 {name=l202 lab=pd_b}
N -60 1000 -40 1000 {lab=pd_b}
C {lab_pin.sym} -80 970 0 1 {name=l203 lab=vdd}
N -100 970 -80 970 {lab=vdd}
C {lab_pin.sym} -80 1030 0 1 {name=l204 lab=vss}
N -100 1030 -80 1030 {lab=vss}
C {nfet.sym} 100 1000 0 0 {name=Npd_ngate model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 140 970 0 1 {name=l205 lab=ngate}
N 120 970 140 970 {lab=ngate}
C {lab_pin.sym} 60 1000 0 0 {name=l206 lab=pd}
N 80 1000 60 1000 {lab=pd}
C {lab_pin.sym} 140 1030 0 1 {name=l207 lab=vss}
N 120 1030 140 1030 {lab=vss}
C {lab_pin.sym} 140 1000 0 1 {name=l208 lab=vss}
N 120 1000 140 1000 {lab=vss}
C {pfet.sym} 300 1000 0 0 {name=Npd_mirror model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 970 0 1 {name=l209 lab=vdd}
N 320 970 340 970 {lab=vdd}
C {lab_pin.sym} 260 1000 0 0 {name=l210 lab=pd_b}
N 280 1000 260 1000 {lab=pd_b}
C {lab_pin.sym} 340 1030 0 1 {name=l211 lab=loop_mirror}
N 320 1030 340 1030 {lab=loop_mirror}
C {lab_pin.sym} 340 1000 0 1 {name=l212 lab=vdd}
N 320 1000 340 1000 {lab=vdd}
C {nfet.sym} 500 1000 0 0 {name=Npd_tail model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 970 0 1 {name=l213 lab=loop_tail}
N 520 970 540 970 {lab=loop_tail}
C {lab_pin.sym} 460 1000 0 0 {name=l214 lab=pd}
N 480 1000 460 1000 {lab=pd}
C {lab_pin.sym} 540 1030 0 1 {name=l215 lab=vss}
N 520 1030 540 1030 {lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l216 lab=vss}
N 520 1000 540 1000 {lab=vss}
C {nfet.sym} 700 1000 0 0 {name=Npd_dump model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 970 0 1 {name=l217 lab=dump}
N 720 970 740 970 {lab=dump}
C {lab_pin.sym} 660 1000 0 0 {name=l218 lab=pd}
N 680 1000 660 1000 {lab=pd}
C {lab_pin.sym} 740 1030 0 1 {name=l219 lab=vss}
N 720 1030 740 1030 {lab=vss}
C {lab_pin.sym} 740 1000 0 1 {name=l220 lab=vss}
N 720 1000 740 1000 {lab=vss}
C {nfet.sym} 900 1000 0 0 {name=Npd_source model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 970 0 1 {name=l221 lab=source}
N 920 970 940 970 {lab=source}
C {lab_pin.sym} 860 1000 0 0 {name=l222 lab=pd}
N 880 1000 860 1000 {lab=pd}
C {lab_pin.sym} 940 1030 0 1 {name=l223 lab=vss}
N 920 1030 940 1030 {lab=vss}
C {lab_pin.sym} 940 1000 0 1 {name=l224 lab=vss}
N 920 1000 940 1000 {lab=vss}
C {nfet.sym} 1100 1000 0 0 {name=Npd_sink model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1140 970 0 1 {name=l225 lab=sink}
N 1120 970 1140 970 {lab=sink}
C {lab_pin.sym} 1060 1000 0 0 {name=l226 lab=pd}
N 1080 1000 1060 1000 {lab=pd}
C {lab_pin.sym} 1140 1030 0 1 {name=l227 lab=vss}
N 1120 1030 1140 1030 {lab=vss}
C {lab_pin.sym} 1140 1000 0 1 {name=l228 lab=vss}
N 1120 1000 1140 1000 {lab=vss}
T {all nfin 1: they hold nodes whose devices are off, and add under 0.1 fF to the steering nodes} -160 1080 0 0 0.15 0.15 {}
T {Npd_ngate: sinks off; Npd_mirror: Nloop5 off, so nothing drives ngate up} -160 1095 0 0 0.15 0.15 {}
T {Npd_tail: the slvt pair leaks the tail up to mid-supply with Nloop3 off} -160 1110 0 0 0.15 0.15 {}
T {Npd_source, Npd_dump, Npd_sink: the steering nodes have only off mirrors and leakage otherwise; source directly, since Nupdump passes a low level poorly} -160 1125 0 0 0.15 0.15 {}
