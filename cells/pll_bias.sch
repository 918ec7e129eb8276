v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_bias_schematic.py from its device list; edit the script, not this file} -400 -80 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=preset}
C {opin.sym} -400 60 0 0 {name=p4 lab=nbias}
C {opin.sym} -400 80 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 100 0 0 {name=p6 lab=vmid}
C {nfet.sym} 0 200 0 0 {name=N1 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 200 0 0 {name=N2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 200 0 0 {name=N4 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l14 lab=sense}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=drive}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vdd}
C {pfet.sym} 800 200 0 0 {name=N5 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=drive}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vdd}
C {res.sym} 1000 200 0 0 {name=R1 value="\{36k*rscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 1000 230 0 0 {name=l22 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=N6 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 170 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 1220 230 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1180 200 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 1220 200 0 0 {name=l26 lab=vss}
C {nfet.sym} 1400 200 0 0 {name=N7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 170 0 0 {name=l27 lab=drive}
C {lab_pin.sym} 1420 230 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 1380 200 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1420 200 0 0 {name=l30 lab=vss}
C {pfet.sym} 0 400 0 0 {name=N8 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=mirror}
C {lab_pin.sym} 20 400 0 0 {name=l34 lab=vdd}
C {pfet.sym} 200 400 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l36 lab=drive}
C {lab_pin.sym} 180 400 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 220 400 0 0 {name=l38 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 420 430 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l41 lab=nbias}
C {lab_pin.sym} 420 400 0 0 {name=l42 lab=vss}
C {capa.sym} 600 400 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l44 lab=drive}
C {res.sym} 800 400 0 0 {name=R2 value="\{400k*rscale\}" m=1}
C {lab_pin.sym} 800 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 430 0 0 {name=l46 lab=kick}
C {nfet.sym} 1000 400 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l47 lab=kick}
C {lab_pin.sym} 1020 430 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1020 400 0 0 {name=l50 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=N12 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l51 lab=drive}
C {lab_pin.sym} 1220 430 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=kick}
C {lab_pin.sym} 1220 400 0 0 {name=l54 lab=vss}
C {res.sym} 1400 400 0 0 {name=R3 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1400 430 0 0 {name=l56 lab=vmid}
C {res.sym} 0 600 0 0 {name=R4 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=vmid}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=vss}
C {nfet.sym} 200 600 0 0 {name=N13 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l59 lab=preset_b}
C {lab_pin.sym} 220 630 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l61 lab=preset}
C {lab_pin.sym} 220 600 0 0 {name=l62 lab=vss}
C {pfet.sym} 400 600 0 0 {name=N14 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 420 630 0 0 {name=l64 lab=preset_b}
C {lab_pin.sym} 380 600 0 0 {name=l65 lab=preset}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=vdd}
C {pfet.sym} 600 600 0 0 {name=N15 model=pmos_rvt l=20n nfin=300}
C {lab_pin.sym} 620 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l68 lab=top}
C {lab_pin.sym} 580 600 0 0 {name=l69 lab=preset_b}
C {lab_pin.sym} 620 600 0 0 {name=l70 lab=vdd}
C {res.sym} 800 600 0 0 {name=R5 value="\{330*rscale\}" m=1}
C {lab_pin.sym} 800 570 0 0 {name=l71 lab=top}
C {lab_pin.sym} 800 630 0 0 {name=l72 lab=vmid}
C {res.sym} 1000 600 0 0 {name=R6 value="\{330*rscale\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=vmid}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=bottom}
C {nfet.sym} 1200 600 0 0 {name=N16 model=nmos_rvt l=20n nfin=215}
C {lab_pin.sym} 1220 570 0 0 {name=l75 lab=bottom}
C {lab_pin.sym} 1220 630 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=preset}
C {lab_pin.sym} 1220 600 0 0 {name=l78 lab=vss}
T {nfin 4 diode: 10 uA, 2.5 uA per mirror fin} 40 250 0 0 0.15 0.15 {}
T {nfin 4 diode: 10 uA, 2.5 uA per mirror fin} 240 250 0 0 0.15 0.15 {}
T {copies nbias into the pbias diode} 440 250 0 0 0.15 0.15 {}
T {current source: sense held at the nbias Vgs} 640 250 0 0 0.15 0.15 {}
T {same size and drain voltage as N4} 840 250 0 0 0.15 0.15 {}
T {sets 10 uA = Vgs(N1) / R1, same kind as the filter R} 1040 250 0 0 0.15 0.15 {}
T {nfin 8: low Vgs leaves headroom for the tail} 1240 250 0 0 0.15 0.15 {}
T {amplifier load} 1440 250 0 0 0.15 0.15 {}
T {tail 5 uA} 440 450 0 0 0.15 0.15 {}
T {dominant pole of the reference loop} 640 450 0 0 0.15 0.15 {}
T {start-up: pulls drive low while nbias is off} 1240 450 0 0 0.15 0.15 {}
T {20k: the off preset switches leak into vmid when hot} 1440 450 0 0 0.15 0.15 {}
T {preset complement} 40 650 0 0 0.15 0.15 {}
T {nfin 300 and 215: about 40 Ohm each, so R5 and R6 set vmid and its 0.19 kOhm source in preset; preset time constant 5.2 ns at ss} 440 650 0 0 0.15 0.15 {}
