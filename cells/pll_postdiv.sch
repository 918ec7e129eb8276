v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {post-divider and bypass: one enable a source, each set on its own clock's falling edge through two flip-flops once every other source is idle; out = OR of clock AND enable} -1500 -1320 0 0 0.25 0.25 {}
T {static flip-flops throughout (state held while a clock stops); pd clears every enable flip-flop but the bypass enable, which drops on ref_in's next falling edge} -1500 -1290 0 0 0.2 0.2 {}
T {SELECTION: decode of post, bypass, hold and pd; static, 1 fin} -1100 -1320 0 0 0.2 0.2 {}
T {CLOCKS} -500 -1320 0 0 0.2 0.2 {}
T {ring: 2 fins into ring_b; ring_b to ring_f 2 fins, 4 to 12 gate fins each at 9.35 GHz (ff)} -500 -1295 0 0 0.15 0.15 {}
T {the /1 flip-flops on ring_e, three inverters past the ring's fall: an enable that fell with the gate's rise sped it and cut the last /1 high time by 2 ps (ff, 9.4 GHz); 51 ps from the ring's fall to the enable at ss on the post-divider bench's driver, under its 69 ps low time; behind the ring's own stages the enable can come after the next rise, so the first /1 high time after a release can be short at ss} -500 -1255 0 0 0.15 0.15 {}
T {each enable's flip-flops take the clock's complement, so an enable moves a gate delay and a clock-to-q after its clock falls at the output gate} -500 -1275 0 0 0.15 0.15 {}
T {toggles: static flip-flops, whose q and q_b are inverters, so that /2 keeps its duty; stopped by gating their clocks (1-fin NOR q rose 30 ps late: /2 at 43% duty)} -500 -1130 0 0 0.15 0.15 {}
T {clock gates 2 fins into the flip-flop's clock inverter and gates; q 2 fins, q_b 1 fin (its own d)} -500 -1110 0 0 0.15 0.15 {}
T {half_b and half 2 fins: 16 gate fins on half, and the quarter clock gate on half_b} -500 -940 0 0 0.15 0.15 {}
T {ref_in: 1 fin, a light load beside the detector; ref_d and ref_c 2 fins} -500 -500 0 0 0.15 0.15 {}
T {stop the toggles: half while neither /2 nor /4 is wanted or busy, quarter while /4 is neither; 1 fin} -500 -380 0 0 0.15 0.15 {}
T {ENABLES: request = wanted and every other source idle (both its flip-flops low); two flip-flops on the clock's falling edge; 1 fin} 100 -1320 0 0 0.2 0.2 {}
T {the /1 pair runs at the ring's fastest, 9.35 GHz at ff: clock-to-q under the 53 ps low time} 100 -1295 0 0 0.15 0.15 {}
T {bypass: waits for held (every ring source idle); pd clears its first flip-flop only, so that its enable drops on ref_in's falling edge} 100 -410 0 0 0.15 0.15 {}
T {held: no ring source busy; 2 fins for the route to the controller} 100 -60 0 0 0.15 0.15 {}
T {OUTPUT: out = OR of clock AND enable, a NAND a source} 1000 -1320 0 0 0.2 0.2 {}
T {a NAND a source, where an AOI took two: a clock beside a running one in the AOI's stack moved the /1 edges by 3 ps and cut the last /1 high time to 0.96 of the half-period (ff, 9.4 GHz)} 1000 -1295 0 0 0.15 0.15 {}
T {the /1 gate 2 fins and out 4 fins: the path takes 1.5 ps off the ring's high time at 8.4 GHz (tt), where 3 n and 2 p fins added 1.2 ps; the ring sees 4 gate fins here and 4 in ring_b, as it saw in the buffer's first stage} 1000 -1275 0 0 0.15 0.15 {}
T {the slower sources 2 fins, joined by a NAND3 and an inverter off the /1 path; the NAND3 6 n fins for its three-high stack: /2 read a 3.4% duty error at the stub with 2, 0.5% with 6 (tt, 4.2 GHz)} 1000 -1130 0 0 0.15 0.15 {}
N -1500 -1200 -1460 -1200 {lab=vdd}
N -1500 -1160 -1460 -1160 {lab=vss}
N -1500 -1120 -1460 -1120 {lab=ring}
N -1500 -1080 -1460 -1080 {lab=ref_in}
N -1500 -1040 -1460 -1040 {lab=post0}
N -1500 -1000 -1460 -1000 {lab=post1}
N -1500 -960 -1460 -960 {lab=bypass}
N -1500 -920 -1460 -920 {lab=hold}
N -1500 -880 -1460 -880 {lab=pd}
N -1440 -840 -1400 -840 {lab=out}
N -1440 -800 -1400 -800 {lab=held}
N -1140 -1200 -1160 -1200 {lab=post0}
N -1060 -1200 -1040 -1200 {lab=post0_b}
N -1100 -1230 -1100 -1240 {lab=vdd}
N -1100 -1170 -1100 -1160 {lab=vss}
N -1140 -1100 -1160 -1100 {lab=post1}
N -1060 -1100 -1040 -1100 {lab=post1_b}
N -1100 -1130 -1100 -1140 {lab=vdd}
N -1100 -1070 -1100 -1060 {lab=vss}
N -1140 -1000 -1160 -1000 {lab=bypass}
N -1060 -1000 -1040 -1000 {lab=bypass_b}
N -1100 -1030 -1100 -1040 {lab=vdd}
N -1100 -970 -1100 -960 {lab=vss}
N -1140 -900 -1160 -900 {lab=pd}
N -1140 -880 -1160 -880 {lab=bypass}
N -1140 -860 -1160 -860 {lab=hold}
N -1060 -880 -1040 -880 {lab=ring_ok}
N -1100 -920 -1100 -930 {lab=vdd}
N -1100 -840 -1100 -830 {lab=vss}
N -1140 -760 -1160 -760 {lab=ring_ok}
N -1060 -760 -1040 -760 {lab=ring_stop}
N -1100 -790 -1100 -800 {lab=vdd}
N -1100 -730 -1100 -720 {lab=vss}
N -890 -1220 -910 -1220 {lab=post0}
N -890 -1200 -910 -1200 {lab=post1}
N -890 -1180 -910 -1180 {lab=ring_stop}
N -810 -1200 -790 -1200 {lab=want1}
N -850 -1240 -850 -1250 {lab=vdd}
N -850 -1160 -850 -1150 {lab=vss}
N -890 -1100 -910 -1100 {lab=post0_b}
N -890 -1080 -910 -1080 {lab=post1}
N -890 -1060 -910 -1060 {lab=ring_stop}
N -810 -1080 -790 -1080 {lab=want2}
N -850 -1120 -850 -1130 {lab=vdd}
N -850 -1040 -850 -1030 {lab=vss}
N -890 -970 -910 -970 {lab=post1_b}
N -890 -950 -910 -950 {lab=ring_stop}
N -810 -960 -790 -960 {lab=want4}
N -850 -990 -850 -1000 {lab=vdd}
N -850 -930 -850 -920 {lab=vss}
N -890 -870 -910 -870 {lab=pd}
N -890 -850 -910 -850 {lab=bypass_b}
N -810 -860 -790 -860 {lab=want_ref}
N -850 -890 -850 -900 {lab=vdd}
N -850 -830 -850 -820 {lab=vss}
N -540 -1200 -560 -1200 {lab=ring}
N -460 -1200 -440 -1200 {lab=ring_b}
N -500 -1230 -500 -1240 {lab=vdd}
N -500 -1170 -500 -1160 {lab=vss}
N -390 -1200 -410 -1200 {lab=ring_b}
N -310 -1200 -290 -1200 {lab=ring_d}
N -350 -1230 -350 -1240 {lab=vdd}
N -350 -1170 -350 -1160 {lab=vss}
N -240 -1200 -260 -1200 {lab=ring_d}
N -160 -1200 -140 -1200 {lab=ring_e}
N -200 -1230 -200 -1240 {lab=vdd}
N -200 -1170 -200 -1160 {lab=vss}
N -90 -1200 -110 -1200 {lab=ring_e}
N -10 -1200 10 -1200 {lab=ring_f}
N -50 -1230 -50 -1240 {lab=vdd}
N -50 -1170 -50 -1160 {lab=vss}
N -700 -1060 -720 -1060 {lab=ring_b}
N -700 -1040 -720 -1040 {lab=stop_half}
N -620 -1050 -600 -1050 {lab=half_clock}
N -660 -1080 -660 -1090 {lab=vdd}
N -660 -1020 -660 -1010 {lab=vss}
N -540 -1050 -560 -1050 {lab=half_q_b}
N -540 -1020 -560 -1020 {lab=half_clock}
N -460 -1050 -440 -1050 {lab=half_q}
N -460 -1030 -440 -1030 {lab=half_q_b}
N -500 -1100 -500 -1110 {lab=vdd}
N -500 -1000 -500 -990 {lab=vss}
N -540 -880 -560 -880 {lab=half_q}
N -460 -880 -440 -880 {lab=half_b}
N -500 -910 -500 -920 {lab=vdd}
N -500 -850 -500 -840 {lab=vss}
N -390 -880 -410 -880 {lab=half_b}
N -310 -880 -290 -880 {lab=half}
N -350 -910 -350 -920 {lab=vdd}
N -350 -850 -350 -840 {lab=vss}
N -240 -880 -260 -880 {lab=half}
N -160 -880 -140 -880 {lab=half_c}
N -200 -910 -200 -920 {lab=vdd}
N -200 -850 -200 -840 {lab=vss}
N -700 -740 -720 -740 {lab=half_b}
N -700 -720 -720 -720 {lab=stop_quarter}
N -620 -730 -600 -730 {lab=quarter_clock}
N -660 -760 -660 -770 {lab=vdd}
N -660 -700 -660 -690 {lab=vss}
N -540 -730 -560 -730 {lab=quarter_q_b}
N -540 -700 -560 -700 {lab=quarter_clock}
N -460 -730 -440 -730 {lab=quarter_q}
N -460 -710 -440 -710 {lab=quarter_q_b}
N -500 -780 -500 -790 {lab=vdd}
N -500 -680 -500 -670 {lab=vss}
N -540 -560 -560 -560 {lab=quarter_q}
N -460 -560 -440 -560 {lab=quarter_b}
N -500 -590 -500 -600 {lab=vdd}
N -500 -530 -500 -520 {lab=vss}
N -390 -560 -410 -560 {lab=quarter_b}
N -310 -560 -290 -560 {lab=quarter}
N -350 -590 -350 -600 {lab=vdd}
N -350 -530 -350 -520 {lab=vss}
N -240 -560 -260 -560 {lab=quarter}
N -160 -560 -140 -560 {lab=quarter_c}
N -200 -590 -200 -600 {lab=vdd}
N -200 -530 -200 -520 {lab=vss}
N -540 -440 -560 -440 {lab=ref_in}
N -460 -440 -440 -440 {lab=ref_b}
N -500 -470 -500 -480 {lab=vdd}
N -500 -410 -500 -400 {lab=vss}
N -390 -440 -410 -440 {lab=ref_b}
N -310 -440 -290 -440 {lab=ref_d}
N -350 -470 -350 -480 {lab=vdd}
N -350 -410 -350 -400 {lab=vss}
N -240 -440 -260 -440 {lab=ref_d}
N -160 -440 -140 -440 {lab=ref_c}
N -200 -470 -200 -480 {lab=vdd}
N -200 -410 -200 -400 {lab=vss}
N -540 -330 -560 -330 {lab=want2}
N -540 -310 -560 -310 {lab=want4}
N -460 -320 -440 -320 {lab=quiet}
N -500 -350 -500 -360 {lab=vdd}
N -500 -290 -500 -280 {lab=vss}
N -390 -340 -410 -340 {lab=quiet}
N -390 -320 -410 -320 {lab=idle2}
N -390 -300 -410 -300 {lab=idle4}
N -310 -320 -290 -320 {lab=stop_half_b}
N -350 -360 -350 -370 {lab=vdd}
N -350 -280 -350 -270 {lab=vss}
N -240 -320 -260 -320 {lab=stop_half_b}
N -160 -320 -140 -320 {lab=stop_half}
N -200 -350 -200 -360 {lab=vdd}
N -200 -290 -200 -280 {lab=vss}
N -540 -210 -560 -210 {lab=want4}
N -540 -190 -560 -190 {lab=busy4}
N -460 -200 -440 -200 {lab=stop_quarter}
N -500 -230 -500 -240 {lab=vdd}
N -500 -170 -500 -160 {lab=vss}
N 60 -1220 40 -1220 {lab=busy2}
N 60 -1200 40 -1200 {lab=busy4}
N 60 -1180 40 -1180 {lab=busy_ref}
N 140 -1200 160 -1200 {lab=others1}
N 100 -1240 100 -1250 {lab=vdd}
N 100 -1160 100 -1150 {lab=vss}
N 210 -1210 190 -1210 {lab=want1}
N 210 -1190 190 -1190 {lab=others1}
N 290 -1200 310 -1200 {lab=request_b1}
N 250 -1230 250 -1240 {lab=vdd}
N 250 -1170 250 -1160 {lab=vss}
N 380 -1230 360 -1230 {lab=request_b1}
N 380 -1210 360 -1210 {lab=ring_e}
N 380 -1190 360 -1190 {lab=ring_f}
N 380 -1170 360 -1170 {lab=pd}
N 460 -1230 480 -1230 {lab=sync1}
N 420 -1250 420 -1260 {lab=vdd}
N 420 -1150 420 -1140 {lab=vss}
N 530 -1230 510 -1230 {lab=sync1}
N 610 -1230 630 -1230 {lab=sync_b1}
N 570 -1260 570 -1270 {lab=vdd}
N 570 -1200 570 -1190 {lab=vss}
N 700 -1230 680 -1230 {lab=sync_b1}
N 700 -1210 680 -1210 {lab=ring_e}
N 700 -1190 680 -1190 {lab=ring_f}
N 700 -1170 680 -1170 {lab=pd}
N 780 -1230 800 -1230 {lab=enable1}
N 740 -1250 740 -1260 {lab=vdd}
N 740 -1150 740 -1140 {lab=vss}
N 380 -1070 360 -1070 {lab=sync1}
N 380 -1050 360 -1050 {lab=enable1}
N 460 -1060 480 -1060 {lab=idle1}
N 420 -1090 420 -1100 {lab=vdd}
N 420 -1030 420 -1020 {lab=vss}
N 530 -1060 510 -1060 {lab=idle1}
N 610 -1060 630 -1060 {lab=busy1}
N 570 -1090 570 -1100 {lab=vdd}
N 570 -1030 570 -1020 {lab=vss}
N 60 -920 40 -920 {lab=busy1}
N 60 -900 40 -900 {lab=busy4}
N 60 -880 40 -880 {lab=busy_ref}
N 140 -900 160 -900 {lab=others2}
N 100 -940 100 -950 {lab=vdd}
N 100 -860 100 -850 {lab=vss}
N 210 -910 190 -910 {lab=want2}
N 210 -890 190 -890 {lab=others2}
N 290 -900 310 -900 {lab=request_b2}
N 250 -930 250 -940 {lab=vdd}
N 250 -870 250 -860 {lab=vss}
N 380 -930 360 -930 {lab=request_b2}
N 380 -910 360 -910 {lab=half_c}
N 380 -890 360 -890 {lab=half}
N 380 -870 360 -870 {lab=pd}
N 460 -930 480 -930 {lab=sync2}
N 420 -950 420 -960 {lab=vdd}
N 420 -850 420 -840 {lab=vss}
N 530 -930 510 -930 {lab=sync2}
N 610 -930 630 -930 {lab=sync_b2}
N 570 -960 570 -970 {lab=vdd}
N 570 -900 570 -890 {lab=vss}
N 700 -930 680 -930 {lab=sync_b2}
N 700 -910 680 -910 {lab=half_c}
N 700 -890 680 -890 {lab=half}
N 700 -870 680 -870 {lab=pd}
N 780 -930 800 -930 {lab=enable2}
N 740 -950 740 -960 {lab=vdd}
N 740 -850 740 -840 {lab=vss}
N 380 -770 360 -770 {lab=sync2}
N 380 -750 360 -750 {lab=enable2}
N 460 -760 480 -760 {lab=idle2}
N 420 -790 420 -800 {lab=vdd}
N 420 -730 420 -720 {lab=vss}
N 530 -760 510 -760 {lab=idle2}
N 610 -760 630 -760 {lab=busy2}
N 570 -790 570 -800 {lab=vdd}
N 570 -730 570 -720 {lab=vss}
N 60 -620 40 -620 {lab=busy1}
N 60 -600 40 -600 {lab=busy2}
N 60 -580 40 -580 {lab=busy_ref}
N 140 -600 160 -600 {lab=others4}
N 100 -640 100 -650 {lab=vdd}
N 100 -560 100 -550 {lab=vss}
N 210 -610 190 -610 {lab=want4}
N 210 -590 190 -590 {lab=others4}
N 290 -600 310 -600 {lab=request_b4}
N 250 -630 250 -640 {lab=vdd}
N 250 -570 250 -560 {lab=vss}
N 380 -630 360 -630 {lab=request_b4}
N 380 -610 360 -610 {lab=quarter_c}
N 380 -590 360 -590 {lab=quarter}
N 380 -570 360 -570 {lab=pd}
N 460 -630 480 -630 {lab=sync4}
N 420 -650 420 -660 {lab=vdd}
N 420 -550 420 -540 {lab=vss}
N 530 -630 510 -630 {lab=sync4}
N 610 -630 630 -630 {lab=sync_b4}
N 570 -660 570 -670 {lab=vdd}
N 570 -600 570 -590 {lab=vss}
N 700 -630 680 -630 {lab=sync_b4}
N 700 -610 680 -610 {lab=quarter_c}
N 700 -590 680 -590 {lab=quarter}
N 700 -570 680 -570 {lab=pd}
N 780 -630 800 -630 {lab=enable4}
N 740 -650 740 -660 {lab=vdd}
N 740 -550 740 -540 {lab=vss}
N 380 -470 360 -470 {lab=sync4}
N 380 -450 360 -450 {lab=enable4}
N 460 -460 480 -460 {lab=idle4}
N 420 -490 420 -500 {lab=vdd}
N 420 -430 420 -420 {lab=vss}
N 530 -460 510 -460 {lab=idle4}
N 610 -460 630 -460 {lab=busy4}
N 570 -490 570 -500 {lab=vdd}
N 570 -430 570 -420 {lab=vss}
N 210 -310 190 -310 {lab=want_ref}
N 210 -290 190 -290 {lab=held}
N 290 -300 310 -300 {lab=request_b_ref}
N 250 -330 250 -340 {lab=vdd}
N 250 -270 250 -260 {lab=vss}
N 380 -330 360 -330 {lab=request_b_ref}
N 380 -310 360 -310 {lab=ref_c}
N 380 -290 360 -290 {lab=ref_d}
N 380 -270 360 -270 {lab=pd}
N 460 -330 480 -330 {lab=sync_ref}
N 420 -350 420 -360 {lab=vdd}
N 420 -250 420 -240 {lab=vss}
N 530 -330 510 -330 {lab=sync_ref}
N 610 -330 630 -330 {lab=sync_b_ref}
N 570 -360 570 -370 {lab=vdd}
N 570 -300 570 -290 {lab=vss}
N 700 -330 680 -330 {lab=sync_b_ref}
N 700 -310 680 -310 {lab=ref_c}
N 700 -290 680 -290 {lab=ref_d}
N 700 -270 680 -270 {lab=vss}
N 780 -330 800 -330 {lab=enable_ref}
N 740 -350 740 -360 {lab=vdd}
N 740 -250 740 -240 {lab=vss}
N 380 -170 360 -170 {lab=sync_ref}
N 380 -150 360 -150 {lab=enable_ref}
N 460 -160 480 -160 {lab=idle_ref}
N 420 -190 420 -200 {lab=vdd}
N 420 -130 420 -120 {lab=vss}
N 530 -160 510 -160 {lab=idle_ref}
N 610 -160 630 -160 {lab=busy_ref}
N 570 -190 570 -200 {lab=vdd}
N 570 -130 570 -120 {lab=vss}
N 210 -20 190 -20 {lab=busy1}
N 210 0 190 0 {lab=busy2}
N 210 20 190 20 {lab=busy4}
N 290 0 310 0 {lab=held}
N 250 -40 250 -50 {lab=vdd}
N 250 40 250 50 {lab=vss}
N 960 -1210 940 -1210 {lab=ring}
N 960 -1190 940 -1190 {lab=enable1}
N 1040 -1200 1060 -1200 {lab=gated_ring}
N 1000 -1230 1000 -1240 {lab=vdd}
N 1000 -1170 1000 -1160 {lab=vss}
N 960 -1070 940 -1070 {lab=half}
N 960 -1050 940 -1050 {lab=enable2}
N 1040 -1060 1060 -1060 {lab=gated_half}
N 1000 -1090 1000 -1100 {lab=vdd}
N 1000 -1030 1000 -1020 {lab=vss}
N 960 -970 940 -970 {lab=quarter}
N 960 -950 940 -950 {lab=enable4}
N 1040 -960 1060 -960 {lab=gated_quarter}
N 1000 -990 1000 -1000 {lab=vdd}
N 1000 -930 1000 -920 {lab=vss}
N 960 -870 940 -870 {lab=ref_d}
N 960 -850 940 -850 {lab=enable_ref}
N 1040 -860 1060 -860 {lab=gated_ref}
N 1000 -890 1000 -900 {lab=vdd}
N 1000 -830 1000 -820 {lab=vss}
N 1160 -980 1140 -980 {lab=gated_half}
N 1160 -960 1140 -960 {lab=gated_quarter}
N 1160 -940 1140 -940 {lab=gated_ref}
N 1240 -960 1260 -960 {lab=gated_slow_b}
N 1200 -1000 1200 -1010 {lab=vdd}
N 1200 -920 1200 -910 {lab=vss}
N 1310 -960 1290 -960 {lab=gated_slow_b}
N 1390 -960 1410 -960 {lab=gated_slow}
N 1350 -990 1350 -1000 {lab=vdd}
N 1350 -930 1350 -920 {lab=vss}
N 1310 -1210 1290 -1210 {lab=gated_ring}
N 1310 -1190 1290 -1190 {lab=gated_slow}
N 1390 -1200 1410 -1200 {lab=out}
N 1350 -1230 1350 -1240 {lab=vdd}
N 1350 -1170 1350 -1160 {lab=vss}
C {iopin.sym} -1500 -1200 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -1460 -1200 0 1 {name=l1 lab=vdd}
C {iopin.sym} -1500 -1160 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -1460 -1160 0 1 {name=l2 lab=vss}
C {ipin.sym} -1500 -1120 0 0 {name=p3 lab=ring}
C {lab_pin.sym} -1460 -1120 0 1 {name=l3 lab=ring}
C {ipin.sym} -1500 -1080 0 0 {name=p4 lab=ref_in}
C {lab_pin.sym} -1460 -1080 0 1 {name=l4 lab=ref_in}
C {ipin.sym} -1500 -1040 0 0 {name=p5 lab=post0}
C {lab_pin.sym} -1460 -1040 0 1 {name=l5 lab=post0}
C {ipin.sym} -1500 -1000 0 0 {name=p6 lab=post1}
C {lab_pin.sym} -1460 -1000 0 1 {name=l6 lab=post1}
C {ipin.sym} -1500 -960 0 0 {name=p7 lab=bypass}
C {lab_pin.sym} -1460 -960 0 1 {name=l7 lab=bypass}
C {ipin.sym} -1500 -920 0 0 {name=p8 lab=hold}
C {lab_pin.sym} -1460 -920 0 1 {name=l8 lab=hold}
C {ipin.sym} -1500 -880 0 0 {name=p9 lab=pd}
C {lab_pin.sym} -1460 -880 0 1 {name=l9 lab=pd}
C {opin.sym} -1400 -840 0 0 {name=p10 lab=out}
C {lab_pin.sym} -1440 -840 0 0 {name=l10 lab=out}
C {opin.sym} -1400 -800 0 0 {name=p11 lab=held}
C {lab_pin.sym} -1440 -800 0 0 {name=l11 lab=held}
C {inverter.sym} -1100 -1200 0 0 {name=xpost0_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -1160 -1200 0 0 {name=l12 lab=post0}
C {lab_pin.sym} -1040 -1200 0 1 {name=l13 lab=post0_b}
C {lab_pin.sym} -1100 -1240 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -1100 -1160 0 1 {name=l15 lab=vss}
C {inverter.sym} -1100 -1100 0 0 {name=xpost1_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -1160 -1100 0 0 {name=l16 lab=post1}
C {lab_pin.sym} -1040 -1100 0 1 {name=l17 lab=post1_b}
C {lab_pin.sym} -1100 -1140 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -1100 -1060 0 1 {name=l19 lab=vss}
C {inverter.sym} -1100 -1000 0 0 {name=xbypass_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -1160 -1000 0 0 {name=l20 lab=bypass}
C {lab_pin.sym} -1040 -1000 0 1 {name=l21 lab=bypass_b}
C {lab_pin.sym} -1100 -1040 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -1100 -960 0 1 {name=l23 lab=vss}
C {nor3.sym} -1100 -880 0 0 {name=xring_ok nfin_n=1 nfin_p=1}
C {lab_pin.sym} -1160 -900 0 0 {name=l24 lab=pd}
C {lab_pin.sym} -1160 -880 0 0 {name=l25 lab=bypass}
C {lab_pin.sym} -1160 -860 0 0 {name=l26 lab=hold}
C {lab_pin.sym} -1040 -880 0 1 {name=l27 lab=ring_ok}
C {lab_pin.sym} -1100 -930 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -1100 -830 0 1 {name=l29 lab=vss}
C {inverter.sym} -1100 -760 0 0 {name=xring_stop nfin_n=1 nfin_p=1}
C {lab_pin.sym} -1160 -760 0 0 {name=l30 lab=ring_ok}
C {lab_pin.sym} -1040 -760 0 1 {name=l31 lab=ring_stop}
C {lab_pin.sym} -1100 -800 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -1100 -720 0 1 {name=l33 lab=vss}
C {nor3.sym} -850 -1200 0 0 {name=xwant1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} -910 -1220 0 0 {name=l34 lab=post0}
C {lab_pin.sym} -910 -1200 0 0 {name=l35 lab=post1}
C {lab_pin.sym} -910 -1180 0 0 {name=l36 lab=ring_stop}
C {lab_pin.sym} -790 -1200 0 1 {name=l37 lab=want1}
C {lab_pin.sym} -850 -1250 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -850 -1150 0 1 {name=l39 lab=vss}
C {nor3.sym} -850 -1080 0 0 {name=xwant2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} -910 -1100 0 0 {name=l40 lab=post0_b}
C {lab_pin.sym} -910 -1080 0 0 {name=l41 lab=post1}
C {lab_pin.sym} -910 -1060 0 0 {name=l42 lab=ring_stop}
C {lab_pin.sym} -790 -1080 0 1 {name=l43 lab=want2}
C {lab_pin.sym} -850 -1130 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -850 -1030 0 1 {name=l45 lab=vss}
C {nor2.sym} -850 -960 0 0 {name=xwant4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} -910 -970 0 0 {name=l46 lab=post1_b}
C {lab_pin.sym} -910 -950 0 0 {name=l47 lab=ring_stop}
C {lab_pin.sym} -790 -960 0 1 {name=l48 lab=want4}
C {lab_pin.sym} -850 -1000 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -850 -920 0 1 {name=l50 lab=vss}
C {nor2.sym} -850 -860 0 0 {name=xwant_ref nfin_n=1 nfin_p=1}
C {lab_pin.sym} -910 -870 0 0 {name=l51 lab=pd}
C {lab_pin.sym} -910 -850 0 0 {name=l52 lab=bypass_b}
C {lab_pin.sym} -790 -860 0 1 {name=l53 lab=want_ref}
C {lab_pin.sym} -850 -900 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -850 -820 0 1 {name=l55 lab=vss}
C {inverter.sym} -500 -1200 0 0 {name=xring_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} -560 -1200 0 0 {name=l56 lab=ring}
C {lab_pin.sym} -440 -1200 0 1 {name=l57 lab=ring_b}
C {lab_pin.sym} -500 -1240 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} -500 -1160 0 1 {name=l59 lab=vss}
C {inverter.sym} -350 -1200 0 0 {name=xring_d nfin_n=2 nfin_p=2}
C {lab_pin.sym} -410 -1200 0 0 {name=l60 lab=ring_b}
C {lab_pin.sym} -290 -1200 0 1 {name=l61 lab=ring_d}
C {lab_pin.sym} -350 -1240 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -350 -1160 0 1 {name=l63 lab=vss}
C {inverter.sym} -200 -1200 0 0 {name=xring_e nfin_n=2 nfin_p=2}
C {lab_pin.sym} -260 -1200 0 0 {name=l64 lab=ring_d}
C {lab_pin.sym} -140 -1200 0 1 {name=l65 lab=ring_e}
C {lab_pin.sym} -200 -1240 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} -200 -1160 0 1 {name=l67 lab=vss}
C {inverter.sym} -50 -1200 0 0 {name=xring_f nfin_n=2 nfin_p=2}
C {lab_pin.sym} -110 -1200 0 0 {name=l68 lab=ring_e}
C {lab_pin.sym} 10 -1200 0 1 {name=l69 lab=ring_f}
C {lab_pin.sym} -50 -1240 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} -50 -1160 0 1 {name=l71 lab=vss}
C {nor2.sym} -660 -1050 0 0 {name=xhalf_clock nfin_n=2 nfin_p=2}
C {lab_pin.sym} -720 -1060 0 0 {name=l72 lab=ring_b}
C {lab_pin.sym} -720 -1040 0 0 {name=l73 lab=stop_half}
C {lab_pin.sym} -600 -1050 0 1 {name=l74 lab=half_clock}
C {lab_pin.sym} -660 -1090 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -660 -1010 0 1 {name=l76 lab=vss}
C {flop_static.sym} -500 -1050 0 0 {name=xhalf nfin_q=2 nfin_q_b=1}
C {lab_pin.sym} -560 -1050 0 0 {name=l77 lab=half_q_b}
C {lab_pin.sym} -560 -1020 0 0 {name=l78 lab=half_clock}
C {lab_pin.sym} -440 -1050 0 1 {name=l79 lab=half_q}
C {lab_pin.sym} -440 -1030 0 1 {name=l80 lab=half_q_b}
C {lab_pin.sym} -500 -1110 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -500 -990 0 1 {name=l82 lab=vss}
C {inverter.sym} -500 -880 0 0 {name=xhalf_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} -560 -880 0 0 {name=l83 lab=half_q}
C {lab_pin.sym} -440 -880 0 1 {name=l84 lab=half_b}
C {lab_pin.sym} -500 -920 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -500 -840 0 1 {name=l86 lab=vss}
C {inverter.sym} -350 -880 0 0 {name=xhalf_out nfin_n=2 nfin_p=2}
C {lab_pin.sym} -410 -880 0 0 {name=l87 lab=half_b}
C {lab_pin.sym} -290 -880 0 1 {name=l88 lab=half}
C {lab_pin.sym} -350 -920 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -350 -840 0 1 {name=l90 lab=vss}
C {inverter.sym} -200 -880 0 0 {name=xhalf_c nfin_n=2 nfin_p=2}
C {lab_pin.sym} -260 -880 0 0 {name=l91 lab=half}
C {lab_pin.sym} -140 -880 0 1 {name=l92 lab=half_c}
C {lab_pin.sym} -200 -920 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} -200 -840 0 1 {name=l94 lab=vss}
C {nor2.sym} -660 -730 0 0 {name=xquarter_clock nfin_n=2 nfin_p=2}
C {lab_pin.sym} -720 -740 0 0 {name=l95 lab=half_b}
C {lab_pin.sym} -720 -720 0 0 {name=l96 lab=stop_quarter}
C {lab_pin.sym} -600 -730 0 1 {name=l97 lab=quarter_clock}
C {lab_pin.sym} -660 -770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} -660 -690 0 1 {name=l99 lab=vss}
C {flop_static.sym} -500 -730 0 0 {name=xquarter nfin_q=2 nfin_q_b=1}
C {lab_pin.sym} -560 -730 0 0 {name=l100 lab=quarter_q_b}
C {lab_pin.sym} -560 -700 0 0 {name=l101 lab=quarter_clock}
C {lab_pin.sym} -440 -730 0 1 {name=l102 lab=quarter_q}
C {lab_pin.sym} -440 -710 0 1 {name=l103 lab=quarter_q_b}
C {lab_pin.sym} -500 -790 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} -500 -670 0 1 {name=l105 lab=vss}
C {inverter.sym} -500 -560 0 0 {name=xquarter_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} -560 -560 0 0 {name=l106 lab=quarter_q}
C {lab_pin.sym} -440 -560 0 1 {name=l107 lab=quarter_b}
C {lab_pin.sym} -500 -600 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} -500 -520 0 1 {name=l109 lab=vss}
C {inverter.sym} -350 -560 0 0 {name=xquarter_out nfin_n=2 nfin_p=2}
C {lab_pin.sym} -410 -560 0 0 {name=l110 lab=quarter_b}
C {lab_pin.sym} -290 -560 0 1 {name=l111 lab=quarter}
C {lab_pin.sym} -350 -600 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -350 -520 0 1 {name=l113 lab=vss}
C {inverter.sym} -200 -560 0 0 {name=xquarter_c nfin_n=2 nfin_p=2}
C {lab_pin.sym} -260 -560 0 0 {name=l114 lab=quarter}
C {lab_pin.sym} -140 -560 0 1 {name=l115 lab=quarter_c}
C {lab_pin.sym} -200 -600 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -200 -520 0 1 {name=l117 lab=vss}
C {inverter.sym} -500 -440 0 0 {name=xref_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -560 -440 0 0 {name=l118 lab=ref_in}
C {lab_pin.sym} -440 -440 0 1 {name=l119 lab=ref_b}
C {lab_pin.sym} -500 -480 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -500 -400 0 1 {name=l121 lab=vss}
C {inverter.sym} -350 -440 0 0 {name=xref_d nfin_n=2 nfin_p=2}
C {lab_pin.sym} -410 -440 0 0 {name=l122 lab=ref_b}
C {lab_pin.sym} -290 -440 0 1 {name=l123 lab=ref_d}
C {lab_pin.sym} -350 -480 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} -350 -400 0 1 {name=l125 lab=vss}
C {inverter.sym} -200 -440 0 0 {name=xref_c nfin_n=2 nfin_p=2}
C {lab_pin.sym} -260 -440 0 0 {name=l126 lab=ref_d}
C {lab_pin.sym} -140 -440 0 1 {name=l127 lab=ref_c}
C {lab_pin.sym} -200 -480 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} -200 -400 0 1 {name=l129 lab=vss}
C {nor2.sym} -500 -320 0 0 {name=xquiet nfin_n=1 nfin_p=1}
C {lab_pin.sym} -560 -330 0 0 {name=l130 lab=want2}
C {lab_pin.sym} -560 -310 0 0 {name=l131 lab=want4}
C {lab_pin.sym} -440 -320 0 1 {name=l132 lab=quiet}
C {lab_pin.sym} -500 -360 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -500 -280 0 1 {name=l134 lab=vss}
C {nand3.sym} -350 -320 0 0 {name=xstop_half_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -410 -340 0 0 {name=l135 lab=quiet}
C {lab_pin.sym} -410 -320 0 0 {name=l136 lab=idle2}
C {lab_pin.sym} -410 -300 0 0 {name=l137 lab=idle4}
C {lab_pin.sym} -290 -320 0 1 {name=l138 lab=stop_half_b}
C {lab_pin.sym} -350 -370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -350 -270 0 1 {name=l140 lab=vss}
C {inverter.sym} -200 -320 0 0 {name=xstop_half nfin_n=1 nfin_p=1}
C {lab_pin.sym} -260 -320 0 0 {name=l141 lab=stop_half_b}
C {lab_pin.sym} -140 -320 0 1 {name=l142 lab=stop_half}
C {lab_pin.sym} -200 -360 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -200 -280 0 1 {name=l144 lab=vss}
C {nor2.sym} -500 -200 0 0 {name=xstop_quarter nfin_n=1 nfin_p=1}
C {lab_pin.sym} -560 -210 0 0 {name=l145 lab=want4}
C {lab_pin.sym} -560 -190 0 0 {name=l146 lab=busy4}
C {lab_pin.sym} -440 -200 0 1 {name=l147 lab=stop_quarter}
C {lab_pin.sym} -500 -240 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} -500 -160 0 1 {name=l149 lab=vss}
C {nor3.sym} 100 -1200 0 0 {name=xothers1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 40 -1220 0 0 {name=l150 lab=busy2}
C {lab_pin.sym} 40 -1200 0 0 {name=l151 lab=busy4}
C {lab_pin.sym} 40 -1180 0 0 {name=l152 lab=busy_ref}
C {lab_pin.sym} 160 -1200 0 1 {name=l153 lab=others1}
C {lab_pin.sym} 100 -1250 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 100 -1150 0 1 {name=l155 lab=vss}
C {nand2.sym} 250 -1200 0 0 {name=xrequest1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 190 -1210 0 0 {name=l156 lab=want1}
C {lab_pin.sym} 190 -1190 0 0 {name=l157 lab=others1}
C {lab_pin.sym} 310 -1200 0 1 {name=l158 lab=request_b1}
C {lab_pin.sym} 250 -1240 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 250 -1160 0 1 {name=l160 lab=vss}
C {flop_clear.sym} 420 -1200 0 0 {name=xsync1}
C {lab_pin.sym} 360 -1230 0 0 {name=l161 lab=request_b1}
C {lab_pin.sym} 360 -1210 0 0 {name=l162 lab=ring_e}
C {lab_pin.sym} 360 -1190 0 0 {name=l163 lab=ring_f}
C {lab_pin.sym} 360 -1170 0 0 {name=l164 lab=pd}
C {lab_pin.sym} 480 -1230 0 1 {name=l165 lab=sync1}
C {lab_pin.sym} 420 -1260 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 420 -1140 0 1 {name=l167 lab=vss}
C {inverter.sym} 570 -1230 0 0 {name=xsync_b1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -1230 0 0 {name=l168 lab=sync1}
C {lab_pin.sym} 630 -1230 0 1 {name=l169 lab=sync_b1}
C {lab_pin.sym} 570 -1270 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 570 -1190 0 1 {name=l171 lab=vss}
C {flop_clear.sym} 740 -1200 0 0 {name=xenable1}
C {lab_pin.sym} 680 -1230 0 0 {name=l172 lab=sync_b1}
C {lab_pin.sym} 680 -1210 0 0 {name=l173 lab=ring_e}
C {lab_pin.sym} 680 -1190 0 0 {name=l174 lab=ring_f}
C {lab_pin.sym} 680 -1170 0 0 {name=l175 lab=pd}
C {lab_pin.sym} 800 -1230 0 1 {name=l176 lab=enable1}
C {lab_pin.sym} 740 -1260 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 740 -1140 0 1 {name=l178 lab=vss}
C {nor2.sym} 420 -1060 0 0 {name=xidle1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 360 -1070 0 0 {name=l179 lab=sync1}
C {lab_pin.sym} 360 -1050 0 0 {name=l180 lab=enable1}
C {lab_pin.sym} 480 -1060 0 1 {name=l181 lab=idle1}
C {lab_pin.sym} 420 -1100 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 420 -1020 0 1 {name=l183 lab=vss}
C {inverter.sym} 570 -1060 0 0 {name=xbusy1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -1060 0 0 {name=l184 lab=idle1}
C {lab_pin.sym} 630 -1060 0 1 {name=l185 lab=busy1}
C {lab_pin.sym} 570 -1100 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 570 -1020 0 1 {name=l187 lab=vss}
C {nor3.sym} 100 -900 0 0 {name=xothers2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 40 -920 0 0 {name=l188 lab=busy1}
C {lab_pin.sym} 40 -900 0 0 {name=l189 lab=busy4}
C {lab_pin.sym} 40 -880 0 0 {name=l190 lab=busy_ref}
C {lab_pin.sym} 160 -900 0 1 {name=l191 lab=others2}
C {lab_pin.sym} 100 -950 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 100 -850 0 1 {name=l193 lab=vss}
C {nand2.sym} 250 -900 0 0 {name=xrequest2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 190 -910 0 0 {name=l194 lab=want2}
C {lab_pin.sym} 190 -890 0 0 {name=l195 lab=others2}
C {lab_pin.sym} 310 -900 0 1 {name=l196 lab=request_b2}
C {lab_pin.sym} 250 -940 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 250 -860 0 1 {name=l198 lab=vss}
C {flop_clear.sym} 420 -900 0 0 {name=xsync2}
C {lab_pin.sym} 360 -930 0 0 {name=l199 lab=request_b2}
C {lab_pin.sym} 360 -910 0 0 {name=l200 lab=half_c}
C {lab_pin.sym} 360 -890 0 0 {name=l201 lab=half}
C {lab_pin.sym} 360 -870 0 0 {name=l202 lab=pd}
C {lab_pin.sym} 480 -930 0 1 {name=l203 lab=sync2}
C {lab_pin.sym} 420 -960 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 420 -840 0 1 {name=l205 lab=vss}
C {inverter.sym} 570 -930 0 0 {name=xsync_b2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -930 0 0 {name=l206 lab=sync2}
C {lab_pin.sym} 630 -930 0 1 {name=l207 lab=sync_b2}
C {lab_pin.sym} 570 -970 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 570 -890 0 1 {name=l209 lab=vss}
C {flop_clear.sym} 740 -900 0 0 {name=xenable2}
C {lab_pin.sym} 680 -930 0 0 {name=l210 lab=sync_b2}
C {lab_pin.sym} 680 -910 0 0 {name=l211 lab=half_c}
C {lab_pin.sym} 680 -890 0 0 {name=l212 lab=half}
C {lab_pin.sym} 680 -870 0 0 {name=l213 lab=pd}
C {lab_pin.sym} 800 -930 0 1 {name=l214 lab=enable2}
C {lab_pin.sym} 740 -960 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 740 -840 0 1 {name=l216 lab=vss}
C {nor2.sym} 420 -760 0 0 {name=xidle2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 360 -770 0 0 {name=l217 lab=sync2}
C {lab_pin.sym} 360 -750 0 0 {name=l218 lab=enable2}
C {lab_pin.sym} 480 -760 0 1 {name=l219 lab=idle2}
C {lab_pin.sym} 420 -800 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 420 -720 0 1 {name=l221 lab=vss}
C {inverter.sym} 570 -760 0 0 {name=xbusy2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -760 0 0 {name=l222 lab=idle2}
C {lab_pin.sym} 630 -760 0 1 {name=l223 lab=busy2}
C {lab_pin.sym} 570 -800 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 570 -720 0 1 {name=l225 lab=vss}
C {nor3.sym} 100 -600 0 0 {name=xothers4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 40 -620 0 0 {name=l226 lab=busy1}
C {lab_pin.sym} 40 -600 0 0 {name=l227 lab=busy2}
C {lab_pin.sym} 40 -580 0 0 {name=l228 lab=busy_ref}
C {lab_pin.sym} 160 -600 0 1 {name=l229 lab=others4}
C {lab_pin.sym} 100 -650 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 100 -550 0 1 {name=l231 lab=vss}
C {nand2.sym} 250 -600 0 0 {name=xrequest4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 190 -610 0 0 {name=l232 lab=want4}
C {lab_pin.sym} 190 -590 0 0 {name=l233 lab=others4}
C {lab_pin.sym} 310 -600 0 1 {name=l234 lab=request_b4}
C {lab_pin.sym} 250 -640 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 250 -560 0 1 {name=l236 lab=vss}
C {flop_clear.sym} 420 -600 0 0 {name=xsync4}
C {lab_pin.sym} 360 -630 0 0 {name=l237 lab=request_b4}
C {lab_pin.sym} 360 -610 0 0 {name=l238 lab=quarter_c}
C {lab_pin.sym} 360 -590 0 0 {name=l239 lab=quarter}
C {lab_pin.sym} 360 -570 0 0 {name=l240 lab=pd}
C {lab_pin.sym} 480 -630 0 1 {name=l241 lab=sync4}
C {lab_pin.sym} 420 -660 0 1 {name=l242 lab=vdd}
C {lab_pin.sym} 420 -540 0 1 {name=l243 lab=vss}
C {inverter.sym} 570 -630 0 0 {name=xsync_b4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -630 0 0 {name=l244 lab=sync4}
C {lab_pin.sym} 630 -630 0 1 {name=l245 lab=sync_b4}
C {lab_pin.sym} 570 -670 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 570 -590 0 1 {name=l247 lab=vss}
C {flop_clear.sym} 740 -600 0 0 {name=xenable4}
C {lab_pin.sym} 680 -630 0 0 {name=l248 lab=sync_b4}
C {lab_pin.sym} 680 -610 0 0 {name=l249 lab=quarter_c}
C {lab_pin.sym} 680 -590 0 0 {name=l250 lab=quarter}
C {lab_pin.sym} 680 -570 0 0 {name=l251 lab=pd}
C {lab_pin.sym} 800 -630 0 1 {name=l252 lab=enable4}
C {lab_pin.sym} 740 -660 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 740 -540 0 1 {name=l254 lab=vss}
C {nor2.sym} 420 -460 0 0 {name=xidle4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 360 -470 0 0 {name=l255 lab=sync4}
C {lab_pin.sym} 360 -450 0 0 {name=l256 lab=enable4}
C {lab_pin.sym} 480 -460 0 1 {name=l257 lab=idle4}
C {lab_pin.sym} 420 -500 0 1 {name=l258 lab=vdd}
C {lab_pin.sym} 420 -420 0 1 {name=l259 lab=vss}
C {inverter.sym} 570 -460 0 0 {name=xbusy4 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -460 0 0 {name=l260 lab=idle4}
C {lab_pin.sym} 630 -460 0 1 {name=l261 lab=busy4}
C {lab_pin.sym} 570 -500 0 1 {name=l262 lab=vdd}
C {lab_pin.sym} 570 -420 0 1 {name=l263 lab=vss}
C {nand2.sym} 250 -300 0 0 {name=xrequest_ref nfin_n=1 nfin_p=1}
C {lab_pin.sym} 190 -310 0 0 {name=l264 lab=want_ref}
C {lab_pin.sym} 190 -290 0 0 {name=l265 lab=held}
C {lab_pin.sym} 310 -300 0 1 {name=l266 lab=request_b_ref}
C {lab_pin.sym} 250 -340 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 250 -260 0 1 {name=l268 lab=vss}
C {flop_clear.sym} 420 -300 0 0 {name=xsync_ref}
C {lab_pin.sym} 360 -330 0 0 {name=l269 lab=request_b_ref}
C {lab_pin.sym} 360 -310 0 0 {name=l270 lab=ref_c}
C {lab_pin.sym} 360 -290 0 0 {name=l271 lab=ref_d}
C {lab_pin.sym} 360 -270 0 0 {name=l272 lab=pd}
C {lab_pin.sym} 480 -330 0 1 {name=l273 lab=sync_ref}
C {lab_pin.sym} 420 -360 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 420 -240 0 1 {name=l275 lab=vss}
C {inverter.sym} 570 -330 0 0 {name=xsync_b_ref nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -330 0 0 {name=l276 lab=sync_ref}
C {lab_pin.sym} 630 -330 0 1 {name=l277 lab=sync_b_ref}
C {lab_pin.sym} 570 -370 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 570 -290 0 1 {name=l279 lab=vss}
C {flop_clear.sym} 740 -300 0 0 {name=xenable_ref}
C {lab_pin.sym} 680 -330 0 0 {name=l280 lab=sync_b_ref}
C {lab_pin.sym} 680 -310 0 0 {name=l281 lab=ref_c}
C {lab_pin.sym} 680 -290 0 0 {name=l282 lab=ref_d}
C {lab_pin.sym} 680 -270 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 800 -330 0 1 {name=l284 lab=enable_ref}
C {lab_pin.sym} 740 -360 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 740 -240 0 1 {name=l286 lab=vss}
C {nor2.sym} 420 -160 0 0 {name=xidle_ref nfin_n=1 nfin_p=1}
C {lab_pin.sym} 360 -170 0 0 {name=l287 lab=sync_ref}
C {lab_pin.sym} 360 -150 0 0 {name=l288 lab=enable_ref}
C {lab_pin.sym} 480 -160 0 1 {name=l289 lab=idle_ref}
C {lab_pin.sym} 420 -200 0 1 {name=l290 lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l291 lab=vss}
C {inverter.sym} 570 -160 0 0 {name=xbusy_ref nfin_n=1 nfin_p=1}
C {lab_pin.sym} 510 -160 0 0 {name=l292 lab=idle_ref}
C {lab_pin.sym} 630 -160 0 1 {name=l293 lab=busy_ref}
C {lab_pin.sym} 570 -200 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 570 -120 0 1 {name=l295 lab=vss}
C {nor3.sym} 250 0 0 0 {name=xheld nfin_n=2 nfin_p=2}
C {lab_pin.sym} 190 -20 0 0 {name=l296 lab=busy1}
C {lab_pin.sym} 190 0 0 0 {name=l297 lab=busy2}
C {lab_pin.sym} 190 20 0 0 {name=l298 lab=busy4}
C {lab_pin.sym} 310 0 0 1 {name=l299 lab=held}
C {lab_pin.sym} 250 -50 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 250 50 0 1 {name=l301 lab=vss}
C {nand2.sym} 1000 -1200 0 0 {name=xgate_ring nfin_n=2 nfin_p=2}
C {lab_pin.sym} 940 -1210 0 0 {name=l302 lab=ring}
C {lab_pin.sym} 940 -1190 0 0 {name=l303 lab=enable1}
C {lab_pin.sym} 1060 -1200 0 1 {name=l304 lab=gated_ring}
C {lab_pin.sym} 1000 -1240 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1000 -1160 0 1 {name=l306 lab=vss}
C {nand2.sym} 1000 -1060 0 0 {name=xgate_half nfin_n=2 nfin_p=2}
C {lab_pin.sym} 940 -1070 0 0 {name=l307 lab=half}
C {lab_pin.sym} 940 -1050 0 0 {name=l308 lab=enable2}
C {lab_pin.sym} 1060 -1060 0 1 {name=l309 lab=gated_half}
C {lab_pin.sym} 1000 -1100 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 1000 -1020 0 1 {name=l311 lab=vss}
C {nand2.sym} 1000 -960 0 0 {name=xgate_quarter nfin_n=2 nfin_p=2}
C {lab_pin.sym} 940 -970 0 0 {name=l312 lab=quarter}
C {lab_pin.sym} 940 -950 0 0 {name=l313 lab=enable4}
C {lab_pin.sym} 1060 -960 0 1 {name=l314 lab=gated_quarter}
C {lab_pin.sym} 1000 -1000 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1000 -920 0 1 {name=l316 lab=vss}
C {nand2.sym} 1000 -860 0 0 {name=xgate_ref nfin_n=2 nfin_p=2}
C {lab_pin.sym} 940 -870 0 0 {name=l317 lab=ref_d}
C {lab_pin.sym} 940 -850 0 0 {name=l318 lab=enable_ref}
C {lab_pin.sym} 1060 -860 0 1 {name=l319 lab=gated_ref}
C {lab_pin.sym} 1000 -900 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 1000 -820 0 1 {name=l321 lab=vss}
C {nand3.sym} 1200 -960 0 0 {name=xgate_slow_b nfin_n=6 nfin_p=2}
C {lab_pin.sym} 1140 -980 0 0 {name=l322 lab=gated_half}
C {lab_pin.sym} 1140 -960 0 0 {name=l323 lab=gated_quarter}
C {lab_pin.sym} 1140 -940 0 0 {name=l324 lab=gated_ref}
C {lab_pin.sym} 1260 -960 0 1 {name=l325 lab=gated_slow_b}
C {lab_pin.sym} 1200 -1010 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 1200 -910 0 1 {name=l327 lab=vss}
C {inverter.sym} 1350 -960 0 0 {name=xgate_slow nfin_n=2 nfin_p=2}
C {lab_pin.sym} 1290 -960 0 0 {name=l328 lab=gated_slow_b}
C {lab_pin.sym} 1410 -960 0 1 {name=l329 lab=gated_slow}
C {lab_pin.sym} 1350 -1000 0 1 {name=l330 lab=vdd}
C {lab_pin.sym} 1350 -920 0 1 {name=l331 lab=vss}
C {nand2.sym} 1350 -1200 0 0 {name=xout nfin_n=4 nfin_p=4}
C {lab_pin.sym} 1290 -1210 0 0 {name=l332 lab=gated_ring}
C {lab_pin.sym} 1290 -1190 0 0 {name=l333 lab=gated_slow}
C {lab_pin.sym} 1410 -1200 0 1 {name=l334 lab=out}
C {lab_pin.sym} 1350 -1240 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 1350 -1160 0 1 {name=l336 lab=vss}
