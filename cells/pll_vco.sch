v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -1070 0 1 {name=p2 lab=vss}
C {ipin.sym} 1180 -760 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 360 0 0 {name=p4 lab=band0}
C {ipin.sym} -300 380 0 0 {name=p5 lab=band1}
C {ipin.sym} -300 400 0 0 {name=p6 lab=band2}
C {ipin.sym} -300 420 0 0 {name=p7 lab=band3}
C {ipin.sym} -300 440 0 0 {name=p8 lab=band4}
C {ipin.sym} -300 460 0 0 {name=p9 lab=band5}
C {ipin.sym} -300 -1040 0 0 {name=p10 lab=nbias}
C {ipin.sym} -300 -880 0 0 {name=p11 lab=pbias}
C {ipin.sym} -300 -980 0 0 {name=p12 lab=preset}
C {opin.sym} 900 -90 0 0 {name=p13 lab=out}
C {ipin.sym} -300 -1130 0 0 {name=p14 lab=pd}
T {nbias unused} -250 -1045 0 0 0.15 0.15 {}
T {BIAS COPY} -300 -1240 0 0 0.3 0.3 {}
T {fixed starve current: a degenerated copy of pbias, low-passed at 4 kHz} -300 -1195 0 0 0.2 0.2 {}
T {bypass closed while preset is high, so the filter follows the bias through start-up and band search} -300 -1170 0 0 0.2 0.2 {}
C {pfet.sym} 0 -880 0 0 {name=N1 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 -940 0 0 {name=l1 lab=vdd}
T {nfin 48: 120 uA, 2.5 uA a fin as in the} -280 -935 0 0 0.15 0.15 {}
T {pbias diode; charges C1 in about 30 ns} -280 -920 0 0 0.15 0.15 {}
C {nfet.sym} 0 -760 0 0 {name=N2 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 40 -760 0 1 {name=l2 lab=vss}
T {diode, 24 fins of the 36-fin copy} -280 -800 0 0 0.15 0.15 {}
C {lab_wire.sym} 120 -820 0 0 {name=l3 lab=replica}
C {res.sym} 20 -670 0 0 {name=R1 value="\{1.867k*rscale\}" m=1}
C {lab_wire.sym} 20 -715 0 0 {name=l4 lab=replica_source}
C {lab_pin.sym} 20 -620 0 0 {name=l5 lab=vss}
T {0.22 V of degeneration at 120 uA} -280 -680 0 0 0.15 0.15 {}
C {res.sym} 240 -760 0 0 {name=R2 value="\{10meg*rscale\}" m=1}
C {nfet.sym} 520 -760 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 500 -760 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 560 -760 0 1 {name=l7 lab=vss}
C {pfet.sym} 840 -760 2 1 {name=N4 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 820 -760 0 0 {name=l8 lab=preset_b}
C {lab_pin.sym} 880 -760 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 700 -700 0 0 {name=l10 lab=bias_ring}
C {inverter.sym} 700 -920 0 0 {name=xcomplement nfin_n=2 nfin_p=2}
C {lab_pin.sym} 700 -970 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 -870 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 800 -920 0 1 {name=l13 lab=preset_b}
T {preset complement} 760 -965 0 0 0.15 0.15 {}
C {capa.sym} 1000 -640 0 0 {name=C1 value="\{4p*cscale\}" m=1}
C {lab_pin.sym} 1000 -590 0 0 {name=l14 lab=vss}
T {R2: filter corner 4 kHz; noise of R2 falls as 1/f above it} 100 -665 0 0 0.15 0.15 {}
T {C1: with R2, the kT/C floor and the leakage across R2 meet here} 100 -650 0 0 0.15 0.15 {}
T {N3: bypass, rvt so it leaks little across R2 when hot} 100 -635 0 0 0.15 0.15 {}
T {N3 passes little: 0.09 to 0.15 V of drive at the replica's 0.52 to 0.58 V; kept, since without it the ring bench's operating point fails at ss and ff} 100 -605 0 0 0.15 0.15 {}
T {N4: nfin 24, about 1.5 kOhm near 0.55 V, so C1 settles in 100 ns at ss; 8 fins took 140 ns} 100 -620 0 0 0.15 0.15 {}
N -300 -880 -20 -880 {lab=pbias}
N 20 -940 20 -910 {lab=vdd}
N 20 -880 40 -880 {lab=vdd}
N 40 -880 40 -910 {lab=vdd}
N 20 -910 40 -910 {lab=vdd}
N 20 -850 20 -820 {lab=replica}
N 20 -820 20 -790 {lab=replica}
N -20 -760 -20 -820 {lab=replica}
N -20 -820 20 -820 {lab=replica}
N 20 -760 40 -760 {lab=vss}
N 20 -730 20 -715 {lab=replica_source}
N 20 -715 20 -700 {lab=replica_source}
N 20 -640 20 -620 {lab=vss}
N 20 -820 120 -820 {lab=replica}
N 120 -820 240 -820 {lab=replica}
N 240 -820 540 -820 {lab=replica}
N 540 -820 860 -820 {lab=replica}
N 240 -820 240 -790 {lab=replica}
N 540 -820 540 -790 {lab=replica}
N 860 -820 860 -790 {lab=replica}
N 240 -730 240 -700 {lab=bias_ring}
N 540 -730 540 -700 {lab=bias_ring}
N 860 -730 860 -700 {lab=bias_ring}
N 240 -700 540 -700 {lab=bias_ring}
N 540 -700 700 -700 {lab=bias_ring}
N 700 -700 860 -700 {lab=bias_ring}
N 860 -700 1000 -700 {lab=bias_ring}
N 540 -760 560 -760 {lab=vss}
N 860 -760 880 -760 {lab=vdd}
N -300 -980 620 -980 {lab=preset}
N 620 -980 620 -920 {lab=preset}
N 620 -920 660 -920 {lab=preset}
N 740 -920 800 -920 {lab=preset_b}
N 700 -970 700 -950 {lab=vdd}
N 700 -890 700 -870 {lab=vss}
N 1000 -700 1000 -670 {lab=bias_ring}
N 1000 -610 1000 -590 {lab=vss}
N 1000 -700 1080 -700 {lab=bias_ring}
N 1080 -700 1080 -460 {lab=bias_ring}
N 1080 -460 1620 -460 {lab=bias_ring}
N 1620 -460 1620 -640 {lab=bias_ring}
N 1620 -640 1680 -640 {lab=bias_ring}
T {CONTROL CURRENT} 1180 -1240 0 0 0.3 0.3 {}
T {tuning: resistor-degenerated complementary pair on vctrl, Kv/f near 0.5 /V with the light starve} 1180 -1195 0 0 0.2 0.2 {}
C {pfet.sym} 1300 -880 0 0 {name=N9 model=pmos_rvt l=20n nfin=512}
C {res.sym} 1320 -960 0 0 {name=R5 value="\{2.5k*rscale\}" m=1}
C {lab_pin.sym} 1320 -1010 0 0 {name=l15 lab=vdd}
C {lab_wire.sym} 1320 -920 0 0 {name=l16 lab=source_p}
C {lab_pin.sym} 1340 -880 0 1 {name=l17 lab=vdd}
C {nfet.sym} 1300 -640 0 0 {name=N8 model=nmos_rvt l=20n nfin=512}
C {lab_pin.sym} 1340 -640 0 1 {name=l18 lab=vss}
C {res.sym} 1320 -540 0 0 {name=R4 value="\{2.5k*rscale\}" m=1}
C {lab_wire.sym} 1320 -590 0 0 {name=l19 lab=source_n}
C {lab_pin.sym} 1320 -490 0 0 {name=l20 lab=vss}
T {N8: nfin 512, 1/gm small beside R4; the chain scales with the ring} 1380 -1060 0 0 0.15 0.15 {}
T {N9: nfin 512, takes current away as vctrl falls} 1380 -1045 0 0 0.15 0.15 {}
T {R4 and R5: 2.5k each, set Kv/f} 1380 -1030 0 0 0.15 0.15 {}
N 1180 -760 1280 -760 {lab=vctrl}
N 1280 -880 1280 -760 {lab=vctrl}
N 1280 -760 1280 -640 {lab=vctrl}
N 1320 -1010 1320 -990 {lab=vdd}
N 1320 -930 1320 -920 {lab=source_p}
N 1320 -920 1320 -910 {lab=source_p}
N 1320 -880 1340 -880 {lab=vdd}
N 1320 -850 1320 -760 {lab=starve_p}
N 1320 -760 1320 -670 {lab=starve_p}
N 1320 -640 1340 -640 {lab=vss}
N 1320 -610 1320 -590 {lab=source_n}
N 1320 -590 1320 -570 {lab=source_n}
N 1320 -510 1320 -490 {lab=vss}
C {nfet.sym} 1700 -640 0 0 {name=N7 model=nmos_rvt l=20n nfin=144}
C {lab_pin.sym} 1740 -640 0 1 {name=l21 lab=vss}
C {res.sym} 1720 -540 0 0 {name=R3 value="\{311*rscale\}" m=1}
C {lab_wire.sym} 1720 -590 0 0 {name=l22 lab=fixed_source}
C {lab_pin.sym} 1720 -490 0 0 {name=l23 lab=vss}
T {N7: nfin 144, 720 uA, 6 times the replica} 1380 -600 0 0 0.15 0.15 {}
T {R3: 1.867k x 24 / 144; degeneration sets the noise near 4kT/R} 1380 -585 0 0 0.15 0.15 {}
N 1320 -760 1720 -760 {lab=starve_p}
N 1720 -760 1720 -670 {lab=starve_p}
N 1720 -640 1740 -640 {lab=vss}
N 1720 -610 1720 -590 {lab=fixed_source}
N 1720 -590 1720 -570 {lab=fixed_source}
N 1720 -510 1720 -490 {lab=vss}
T {STARVE MIRROR} 1880 -1240 0 0 0.3 0.3 {}
C {pfet.sym} 1900 -880 0 0 {name=N10 model=pmos_rvt l=20n nfin=120}
C {lab_pin.sym} 1920 -930 0 0 {name=l24 lab=vdd}
T {N10: diode, headers mirror 1.6:1} 1880 -1060 0 0 0.15 0.15 {}
T {N11: copy to the footer diode} 1880 -1045 0 0 0.15 0.15 {}
T {N12: diode, footers mirror 1.6:1} 1880 -1030 0 0 0.15 0.15 {}
C {pfet.sym} 2100 -880 0 0 {name=N11 model=pmos_rvt l=20n nfin=120}
C {lab_pin.sym} 2120 -930 0 0 {name=l25 lab=vdd}
C {nfet.sym} 2100 -640 0 0 {name=N12 model=nmos_rvt l=20n nfin=120}
C {lab_pin.sym} 2120 -590 0 0 {name=l26 lab=vss}
C {lab_wire.sym} 1820 -400 0 0 {name=l27 lab=starve_p}
C {lab_wire.sym} 2220 -300 0 0 {name=l28 lab=starve_n}
N 1720 -760 1820 -760 {lab=starve_p}
N 1820 -760 1920 -760 {lab=starve_p}
N 1920 -760 2060 -760 {lab=starve_p}
N 1920 -930 1920 -910 {lab=vdd}
N 1920 -880 1940 -880 {lab=vdd}
N 1940 -880 1940 -910 {lab=vdd}
N 1920 -910 1940 -910 {lab=vdd}
N 1920 -850 1920 -820 {lab=starve_p}
N 1920 -820 1920 -760 {lab=starve_p}
N 1880 -880 1880 -820 {lab=starve_p}
N 1880 -820 1920 -820 {lab=starve_p}
N 2060 -760 2060 -880 {lab=starve_p}
N 2060 -880 2080 -880 {lab=starve_p}
N 2120 -930 2120 -910 {lab=vdd}
N 2120 -880 2140 -880 {lab=vdd}
N 2140 -880 2140 -910 {lab=vdd}
N 2120 -910 2140 -910 {lab=vdd}
N 2120 -850 2120 -700 {lab=starve_n}
N 2120 -700 2120 -670 {lab=starve_n}
N 2080 -640 2080 -700 {lab=starve_n}
N 2080 -700 2120 -700 {lab=starve_n}
N 2120 -640 2140 -640 {lab=vss}
N 2140 -640 2140 -610 {lab=vss}
N 2120 -610 2140 -610 {lab=vss}
N 2120 -610 2120 -590 {lab=vss}
N 1820 -760 1820 -400 {lab=starve_p}
N 1820 -400 1820 -160 {lab=starve_p}
N 2120 -700 2220 -700 {lab=starve_n}
N 2220 -700 2220 -300 {lab=starve_n}
N 2220 -300 2220 200 {lab=starve_n}
T {RING} 100 -340 0 0 0.3 0.3 {}
T {three starved stages with ring3 fed back to stage 1; the band bits load every stage alike} 100 -295 0 0 0.2 0.2 {}
C {ring_stage.sym} 300 0 0 0 {name=xstage1}
C {ring_stage.sym} 1100 0 0 0 {name=xstage2}
C {ring_stage.sym} 1600 0 0 0 {name=xstage3}
C {lab_pin.sym} 300 -100 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1100 -100 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1600 -100 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 240 80 3 0 {name=l32 lab=band0}
C {lab_pin.sym} 260 80 3 0 {name=l33 lab=band1}
C {lab_pin.sym} 280 80 3 0 {name=l34 lab=band2}
C {lab_pin.sym} 300 80 3 0 {name=l35 lab=band3}
C {lab_pin.sym} 320 80 3 0 {name=l36 lab=band4}
C {lab_pin.sym} 340 80 3 0 {name=l37 lab=band5}
C {lab_pin.sym} 360 80 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 1040 80 3 0 {name=l39 lab=band0}
C {lab_pin.sym} 1060 80 3 0 {name=l40 lab=band1}
C {lab_pin.sym} 1080 80 3 0 {name=l41 lab=band2}
C {lab_pin.sym} 1100 80 3 0 {name=l42 lab=band3}
C {lab_pin.sym} 1120 80 3 0 {name=l43 lab=band4}
C {lab_pin.sym} 1140 80 3 0 {name=l44 lab=band5}
C {lab_pin.sym} 1160 80 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 1540 80 3 0 {name=l46 lab=band0}
C {lab_pin.sym} 1560 80 3 0 {name=l47 lab=band1}
C {lab_pin.sym} 1580 80 3 0 {name=l48 lab=band2}
C {lab_pin.sym} 1600 80 3 0 {name=l49 lab=band3}
C {lab_pin.sym} 1620 80 3 0 {name=l50 lab=band4}
C {lab_pin.sym} 1640 80 3 0 {name=l51 lab=band5}
C {lab_pin.sym} 1660 80 3 0 {name=l52 lab=vss}
C {lab_wire.sym} 480 0 0 0 {name=l53 lab=ring1}
C {lab_wire.sym} 1350 0 0 0 {name=l54 lab=ring2}
C {lab_wire.sym} 960 320 0 0 {name=l55 lab=ring3}
N 1820 -160 1480 -160 {lab=starve_p}
N 1480 -160 980 -160 {lab=starve_p}
N 980 -160 180 -160 {lab=starve_p}
N 200 -40 180 -40 {lab=starve_p}
N 180 -40 180 -160 {lab=starve_p}
N 1000 -40 980 -40 {lab=starve_p}
N 980 -40 980 -160 {lab=starve_p}
N 1500 -40 1480 -40 {lab=starve_p}
N 1480 -40 1480 -160 {lab=starve_p}
N 2220 200 1480 200 {lab=starve_n}
N 1480 200 980 200 {lab=starve_n}
N 980 200 180 200 {lab=starve_n}
N 200 40 180 40 {lab=starve_n}
N 180 40 180 200 {lab=starve_n}
N 1000 40 980 40 {lab=starve_n}
N 980 40 980 200 {lab=starve_n}
N 1500 40 1480 40 {lab=starve_n}
N 1480 40 1480 200 {lab=starve_n}
N 300 -100 300 -80 {lab=vdd}
N 1100 -100 1100 -80 {lab=vdd}
N 1600 -100 1600 -80 {lab=vdd}
N 400 0 480 0 {lab=ring1}
N 480 0 560 0 {lab=ring1}
N 560 0 1000 0 {lab=ring1}
N 1200 0 1350 0 {lab=ring2}
N 1350 0 1500 0 {lab=ring2}
N 1700 0 1780 0 {lab=ring3}
N 1780 0 1780 320 {lab=ring3}
N 1780 320 960 320 {lab=ring3}
N 960 320 120 320 {lab=ring3}
N 120 320 120 0 {lab=ring3}
N 120 0 200 0 {lab=ring3}
T {BUFFER} 560 -260 0 0 0.3 0.3 {}
T {keeps divider and output loads off the ring} 560 -225 0 0 0.15 0.15 {}
T {xbuffer nfin 2: light load on ring1; xdriver nfin 6: drives divider clock and output buffer} 560 -210 0 0 0.15 0.15 {}
C {inverter.sym} 640 -90 0 0 {name=xbuffer nfin_n=2 nfin_p=2}
C {inverter.sym} 800 -90 0 0 {name=xdriver nfin_n=6 nfin_p=6}
C {lab_pin.sym} 640 -145 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 640 -60 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 800 -145 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 800 -60 0 0 {name=l59 lab=vss}
C {lab_wire.sym} 720 -90 0 0 {name=l60 lab=buffer}
N 560 0 560 -90 {lab=ring1}
N 560 -90 600 -90 {lab=ring1}
N 640 -145 640 -120 {lab=vdd}
N 800 -145 800 -120 {lab=vdd}
N 680 -90 720 -90 {lab=buffer}
N 720 -90 760 -90 {lab=buffer}
N 840 -90 900 -90 {lab=out}
C {lab_pin.sym} 180 -20 0 0 {name=l201 lab=pd}
N 200 -20 180 -20 {lab=pd}
C {lab_pin.sym} 180 20 0 0 {name=l202 lab=pd_b}
N 200 20 180 20 {lab=pd_b}
C {lab_pin.sym} 980 -20 0 0 {name=l203 lab=pd}
N 1000 -20 980 -20 {lab=pd}
C {lab_pin.sym} 980 20 0 0 {name=l204 lab=pd_b}
N 1000 20 980 20 {lab=pd_b}
C {lab_pin.sym} 1480 -20 0 0 {name=l205 lab=pd}
N 1500 -20 1480 -20 {lab=pd}
C {lab_pin.sym} 1480 20 0 0 {name=l206 lab=pd_b}
N 1500 20 1480 20 {lab=pd_b}
T {POWER-DOWN} -300 600 0 0 0.3 0.3 {}
T {pd high: the stages lose their supply and every ring node is held low; the bias copy held low} -300 640 0 0 0.2 0.2 {}
T {with preset high the filter holds vctrl low, so N9 holds starve_p at vdd and N8 is off} -300 665 0 0 0.2 0.2 {}
C {inverter.sym} -200 760 0 0 {name=xpd_complement nfin_n=1 nfin_p=1}
C {lab_pin.sym} -260 760 0 0 {name=l207 lab=pd}
N -240 760 -260 760 {lab=pd}
C {lab_pin.sym} -140 760 0 1 {name=l208 lab=pd_b}
N -160 760 -140 760 {lab=pd_b}
C {lab_pin.sym} -180 730 0 1 {name=l209 lab=vdd}
N -200 730 -180 730 {lab=vdd}
C {lab_pin.sym} -180 790 0 1 {name=l210 lab=vss}
N -200 790 -180 790 {lab=vss}
C {nfet.sym} 0 760 0 0 {name=Npd_ring1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 40 730 0 1 {name=l211 lab=ring1}
N 20 730 40 730 {lab=ring1}
C {lab_pin.sym} -40 760 0 0 {name=l212 lab=pd}
N -20 760 -40 760 {lab=pd}
C {lab_pin.sym} 40 790 0 1 {name=l213 lab=vss}
N 20 790 40 790 {lab=vss}
C {lab_pin.sym} 40 760 0 1 {name=l214 lab=vss}
N 20 760 40 760 {lab=vss}
C {nfet.sym} 200 760 0 0 {name=Npd_ring2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 240 730 0 1 {name=l215 lab=ring2}
N 220 730 240 730 {lab=ring2}
C {lab_pin.sym} 160 760 0 0 {name=l216 lab=pd}
N 180 760 160 760 {lab=pd}
C {lab_pin.sym} 240 790 0 1 {name=l217 lab=vss}
N 220 790 240 790 {lab=vss}
C {lab_pin.sym} 240 760 0 1 {name=l218 lab=vss}
N 220 760 240 760 {lab=vss}
C {nfet.sym} 400 760 0 0 {name=Npd_ring3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 440 730 0 1 {name=l219 lab=ring3}
N 420 730 440 730 {lab=ring3}
C {lab_pin.sym} 360 760 0 0 {name=l220 lab=pd}
N 380 760 360 760 {lab=pd}
C {lab_pin.sym} 440 790 0 1 {name=l221 lab=vss}
N 420 790 440 790 {lab=vss}
C {lab_pin.sym} 440 760 0 1 {name=l222 lab=vss}
N 420 760 440 760 {lab=vss}
C {nfet.sym} 600 760 0 0 {name=Npd_replica model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 640 730 0 1 {name=l223 lab=replica}
N 620 730 640 730 {lab=replica}
C {lab_pin.sym} 560 760 0 0 {name=l224 lab=pd}
N 580 760 560 760 {lab=pd}
C {lab_pin.sym} 640 790 0 1 {name=l225 lab=vss}
N 620 790 640 790 {lab=vss}
C {lab_pin.sym} 640 760 0 1 {name=l226 lab=vss}
N 620 760 640 760 {lab=vss}
C {nfet.sym} 800 760 0 0 {name=Npd_starve_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 840 730 0 1 {name=l227 lab=starve_n}
N 820 730 840 730 {lab=starve_n}
C {lab_pin.sym} 760 760 0 0 {name=l228 lab=pd}
N 780 760 760 760 {lab=pd}
C {lab_pin.sym} 840 790 0 1 {name=l229 lab=vss}
N 820 790 840 790 {lab=vss}
C {lab_pin.sym} 840 760 0 1 {name=l230 lab=vss}
N 820 760 840 760 {lab=vss}
T {xpd_complement: nfin 1, drives the stages' static footer gates} -300 840 0 0 0.15 0.15 {}
T {Npd_ring1 to Npd_ring3: nfin 1, the least load on the ring nodes; an unpowered stage drives nothing against them} -300 855 0 0 0.15 0.15 {}
T {Npd_replica: holds the replica low, so bias_ring and N7 are off; its diode alone floats with pbias at vdd} -300 870 0 0 0.15 0.15 {}
T {Npd_starve_n: holds starve_n low; N12's diode alone leaves it tens of mV up} -300 885 0 0 0.15 0.15 {}
