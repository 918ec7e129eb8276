v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_lf_schematic.py from its device list; edit the script, not this file} -400 -80 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 60 0 0 {name=p4 lab=vmid}
C {ipin.sym} -400 80 0 0 {name=p5 lab=preset}
C {res.sym} 0 200 0 0 {name=R1 value="\{8k*rscale\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 230 0 0 {name=l2 lab=zero}
C {capa.sym} 200 200 0 0 {name=C1 value="\{8p*cscale\}" m=1}
C {lab_pin.sym} 200 170 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 200 230 0 0 {name=l4 lab=vss}
C {capa.sym} 400 200 0 0 {name=C2 value="\{180f*cscale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 400 230 0 0 {name=l6 lab=vss}
C {nfet.sym} 600 200 0 0 {name=N1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 170 0 0 {name=l7 lab=preset_b}
C {lab_pin.sym} 620 230 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=preset}
C {lab_pin.sym} 620 200 0 0 {name=l10 lab=vss}
C {pfet.sym} 800 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l12 lab=preset_b}
C {lab_pin.sym} 780 200 0 0 {name=l13 lab=preset}
C {lab_pin.sym} 820 200 0 0 {name=l14 lab=vdd}
C {nfet.sym} 1000 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1020 170 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 1020 230 0 0 {name=l16 lab=vmid}
C {lab_pin.sym} 980 200 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 1020 200 0 0 {name=l18 lab=vss}
C {pfet.sym} 1200 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1220 170 0 0 {name=l19 lab=vctrl}
C {lab_pin.sym} 1220 230 0 0 {name=l20 lab=vmid}
C {lab_pin.sym} 1180 200 0 0 {name=l21 lab=preset_b}
C {lab_pin.sym} 1220 200 0 0 {name=l22 lab=vdd}
C {nfet.sym} 1400 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1420 170 0 0 {name=l23 lab=zero}
C {lab_pin.sym} 1420 230 0 0 {name=l24 lab=vmid}
C {lab_pin.sym} 1380 200 0 0 {name=l25 lab=preset}
C {lab_pin.sym} 1420 200 0 0 {name=l26 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=zero}
C {lab_pin.sym} 20 430 0 0 {name=l28 lab=vmid}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=preset_b}
C {lab_pin.sym} 20 400 0 0 {name=l30 lab=vdd}
T {zero resistor} 40 250 0 0 0.15 0.15 {}
T {C1/C2 = 43 with pump, switches and ring input} 440 250 0 0 0.15 0.15 {}
T {preset complement} 640 250 0 0 0.15 0.15 {}
T {lvt nfin 32: 0.36 kOhm at mid-rail and 0.665 V} 1040 250 0 0 0.15 0.15 {}
